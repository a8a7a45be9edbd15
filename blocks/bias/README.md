# bias: 500 nA current reference with start-up (issue 6)

Files: `bias.sch` / `bias.sym` (xschem, the source of record), `spec.yaml`
(specification table), `bench.tcl` (ngspice benches), `datasheet.tcl` (writes
`datasheet.md`), the hand analysis in `analysis/bias.tcl` (report:
`analysis/BIAS-REPORT.md`, `make analysis-bias`), schematic-level planted faults
in `tests/cases/schfaults_bias.tcl`.

## Pins (subcircuit order)

The same subcircuit `bias VDD VSS IOUT` is in the schematic netlist and in the
extracted one, `build/bias/pex/bias.spice` (Magic, parasitic C; written by `make`).


| pin | |
|---|---|
| VDD | 3.0-3.6 V |
| VSS | 0 V, the p-substrate (all NMOS bulks and rppd bodies) |
| IOUT | sources 500 nA (the cascode MCO's drain) into a load to VSS |

## How to use

Connect IOUT to the adder's `IBIAS` pin, nothing else: the adder terminates it in
ten self-cascoded NMOS diodes (about 0.72 V). The older rows use a diode-connected
sg13_hv_nmos 10u/4u as that load (bench only); the supply-rejection row
`iout_ripple_10k` uses the adder's own termination (its `nbs` cells). IOUT is a
source towards VSS only; it stays within 1 % of its value at 0.7 V up to at least
2.8 V at VDD = 3.0 V (row `compliance_vmax`). Output resistance and supply rejection:
rows `line_reg`, `psrr_dc`, `psrr_100k`, `iout_ripple_10k`. The block draws about
1 uA in total, IOUT included (row `idd`); the start-up settles to a few nA.

A second copy of the output (more mirrored outputs) is one more pair of PMOS
units: 2 units on PG (the PTAT part) and 3 units on PC (the CTAT part) per
500 nA; both must be present, in that ratio, for the temperature compensation;
their drains go to X (under the cascode MCO) or to a cascode of their own.

## Circuit in one paragraph

Weak-inversion beta multiplier M1 / M2 = 8 x M1 with R1 (20 rppd segments,
511 kohm) in M2's source: I(R1) = Ut ln 8 / R1 (PTAT). M1's gate-drain
connection is made through the follower MF, so M1's gate voltage sits across R2
(70 segments, 1.79 Mohm): I(R2) = Vgs(M1)/R2 (CTAT). IOUT = 2 I(R1) + I(R2)
flattens the temperature drift. Supply rejection by construction (next section):
the cascodes MC2 (on M2) and MCF (on MF), gates on A1 = A + Vgs(MX) with MX a
diode in MP1's branch; the output cascode MCO, gate VB = VDD - 2 Vsg (MB1, MB2 fed
by MBN). Start-up: MSL (a copy of M2 at B and S2) into the diode chain MSD,
mirrored onto Y by MS4, against MS5 (a copy of M1): Y is high while
I(M2)/I(M1) is near K, i.e. with the core off, and MS1 then feeds A from PG; MCP
lifts Y at power-up. MCC compensates the M1-MF loop. Analysis, numbers and
limits: `analysis/BIAS-REPORT.md` and `datasheet.md`.

## Supply rejection (issue 7: the top's PSRR at 10 kHz)

A capacitance or a conductance between a node that follows VDD (PG, PC: the PMOS
diodes' gates; X, VB, Z) and a node that follows VSS (A, A1, B, S2, D2, DF; IOUT,
which the adder holds at 0.72 V) carries the supply ripple, and the core turns a
current into PG into 3.2 times that current at IOUT (analysis, section 7). The
previous design had M2's 160 um drain on PG (about +9j nA/V at 10 kHz, and its
drain conductance, impact ionisation at ff/125 C, 13.5 nA/V DC) and cancelled the
capacitive part with MCB from B to VDD (-23j): a null that layout parasitics
moved (0.3 pF right on the schematic, 0.6 pF on the extraction). Now:

- no large NMOS drain on PG or PC: MC2, MCF (1u/2u) isolate M2 and MF; MX (1u/10u)
  lifts their gate A1 one Vgs above A at no extra current (MP1 already carries it);
- the outputs MOP, MOC drain into X under the cascode MCO (2u/1u), whose gate VB
  follows VDD: their gate-drain capacitance and output conductance no longer see
  the supply; MBN (2u/4u, gate B) feeds the VB stack about 11 nA (at 1u, 5 nA,
  VB settled too slowly at power-up: adder_top's extraction at ss, -40 C took
  156 us to settle, limit 150; now 143);
- MCB removed; nothing cancels anything.

IOUT ripple at 10 kHz into the adder's termination (nA/V, tt / ss -40 C 3.0 V /
ff 125 C 3.6 V): previous design 13.4 / 11.1 / 20.9 on the schematic and about 21
at tt on the extraction; now 0.68 / 0.89 / 0.87 (schematic) and 2.02 / 2.16 / 2.06
(extraction). Limit 4.0 nA/V, derived from the top's 25 dB in spec.yaml.

Not a tuned null: with every extracted wiring capacitance scaled (decks run by
hand on `build/units/bias/pex/bias.spice`, IOUT ripple at 10 kHz in nA/V, tt):

| wiring C scaled by | 0 | 0.5 | 1 | 2 |
|---|---|---|---|---|
| this design | 0.68 | 1.33 | 2.02 | 3.41 (ss 3.56, ff 3.41) |
| previous design | 11.1 (-9.2j) | 8.5 (+5.0j) | 20.8 (+19.2j) | 48.6 (+47j) |

The previous design's imaginary part crossed zero (MCB's null) and moved 28j per
unit of wiring; this one grows monotonically, 1.4j per unit. A planted fault
(tests/cases/schfaults_bias.tcl, bias_fault_cascode_removed: MC2 removed, M2's
drain back on PG) reads 11.0 / 10.9 / 15.7 nA/V and fails the row.

The extraction's share is wiring between the two kinds of node; each fF between PG
and a node that follows VSS costs about 0.2 nA/V at 10 kHz. The layout keeps them
apart (see below). Measured while drawing it: the cascoded core (without MCO yet)
in the previous floorplan extracted to 16.1 nA/V at tt (1.6 on its schematic); the
arrays, spine order and shield brought that to 3.8, MCO to 2.1, the final
placement of MB1, MB2 (VB's tracks short) and MBN at 2u to 2.0.

## Layout notes (for the lead)

- M1 (2 fingers 10u/4u) and M2 (16 fingers 10u/4u) share one array (M1 at the
  centre of the M2 units, dummies at the edges); MF in its own array (NF); the
  cascodes MC2, MCF one 1u/2u finger each (NC), tracks ordered so that each faces
  its own device's other terminal: DF PC PG D2.
- PMOS in 4 um fingers (flipped in pairs, neighbours share a column): PA holds
  only supply-side nets (MP2, MPC and the VB stack MB1, MB2); PO holds MP1 (drain
  A1) and the outputs (drain X): A1's track is short and next to the diffusion,
  the VDD track lowest beside the VDD ring. MP1 and MP2 are both the first finger
  of their rows, both drawn drain first. PCO: the cascode MCO alone.
- PA: MB1, MB2 first in the row, so VB's and VB1's tracks end after them (VB
  is slewed by MBN at power-up; with them last VB carried 90 fF of wiring).
- `emsoma::mosarray` options `track_order` / `gtrack_order` (added for this block;
  default unchanged) set which nets run side by side along a row and which lies
  next to the ring.
- Spine: the column orders group the supply-side nets (PC PG VB X VDD; Z, VB, PC,
  PG, VDD on the right) apart from the ground-side ones; the groups meet where VDD
  faces VSS or through Y. The instances on PG and PC (PA, PO, PCO; NS1, NC) are at
  the top of both stacks, so PG's and PC's columns are short; the instance order
  makes the links run VDD VSS S2 B A1 Y PC PG VB. A Metal1 plane on VDD
  (`bias_shield`) lies under the supply-side columns and the PC, PG, VB links.
- R1 and R2: 20 + 70 straight rppd segments, w 0.5 um, l 50 um, each its own
  instance (vectored `R1[19:0]`, `R2[69:0]` in the schematic), bodies on VSS.
- MCC (NMOS gate capacitor on A, 20u/10u) and MCP (PMOS gate capacitor from the
  start-up node Y to VDD, 24u/4u in 12 fingers: 4u/4u on the schematic did not
  start the extracted core at ss, -40 C) are devices in the LVS netlist.
- Bounding box 199 x 128 um (the previous 201 x 126 um).
