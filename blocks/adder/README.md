# adder: open-loop nanopower voltage adder

Two V/I converters after the thesis (sec. 1.2, Fig. 1.10; ch. 3, Fig. 3.1), each with
its input resistor into its virtual ground and complementary outputs; the I + i and
I - i outputs of both converters are summed, mirrored and subtracted at VOUT, so the
bias currents cancel and 2 (i1 + i2) flows in the passive load R0 to VREF:

    V(VOUT) = V(VREF) + k (V(VIN1) + V(VIN2) - 2 V(VREF)),   k = R0/Rin = 57/152 = 0.375

All devices are sg13_hv_nmos, sg13_hv_pmos and rppd; the body effect of the
converters is removed by isolated p-wells (nBuLay), one per device pair, tied to
the pair's source. The hand analysis behind every size is `analysis/REPORT.md`
(`make analysis`); the specification is `spec.yaml`; `make` writes `datasheet.md`.

## Pins (subcircuit `adder`, in this order)

| pin | direction | function and requirement |
|---|---|---|
| VDD | supply | 3.0-3.6 V. The adder draws 2.7 uA (IBIAS excluded), independent of the inputs |
| VSS | ground | 0 V, the p-substrate |
| VIN1 | input | 0.3-3.0 V. Rin = 7.83 Mohm (rppd) to the virtual ground VG1, which sits within 0.5 mV of VREF: the source delivers (VIN1 - VREF)/Rin, -58 to +287 nA |
| VIN2 | input | as VIN1 |
| VREF | reference | 0.75 V +-0.05 V, brought out as a pin (no ideal source inside the block). It is the converters' ground and the output reference: the VREF source must **sink** 4I + 4(i1 + i2): 0.57-1.97 uA over the input range at tt, 0.42-2.10 uA over all bench conditions (IBIAS +-15 %, 125 C with the isolation leakage), with a source impedance of at most 1 kohm (the benches use exactly that; 1 kohm moves VREF by 1.4 mV over the input range, 0.03 % of gain). Above 0.85 V the converters run out of headroom at 3.0 V, ss, -40 C; below 0.65 V the sinks at VG do |
| VOUT | output | 0.41-2.44 V (full scale 2.025 V). High impedance: R0 = 2.94 Mohm to VREF in parallel with the cascoded mirrors (> 6 Gohm). Load at most 0.5 pF and no DC load (the bandwidth row holds with 0.5 pF); buffer it for anything else |
| IBIAS | bias input | 500 nA +-15 % flowing **into** the pin (the bias block's IOUT). Terminated in ten self-cascoded NMOS units (nbs); the pin sits at 0.72 V (tt), 0.59-0.82 V over the corners (bench row ibias_pin_voltage): the bias block's output must comply down to 0.5 V |

## Cells

| cell | what |
|---|---|
| `adder.sch` | top: bias distribution, two converters with their 2I sources (XT) and sinks (XS), Rin and R0 chains, the output mirrors XMP, XMD, XMN |
| `vi_converter.sch` | the eight-NMOS V/I converter and its four isolated wells (isolbox) |
| `ncv.sch` | converter NMOS: seven 5u/10u in series (W/L 5u/70u), bulk pin = its well |
| `pmirror.sch` | PMOS 1:1 wide-swing cascode mirror (XMP, XMD) |
| `nmirror.sch` | NMOS 1:1 self-cascoded mirror (XMN) |
| `pbu.sch` | PMOS 50 nA unit with cascode (top sources, PMOS reference) |
| `nbu.sch` | NMOS 50 nA unit, self-cascoded (sinks, GN) |
| `nbs.sch` | small NMOS 50 nA unit (IBIAS termination, the 50 nA copies) |

Resistors are chains of equal straight rppd segments, 0.5u x 100u (51.5 kohm each):
RIN1, RIN2 152 segments, R0 57. The isolated wells are drawn in the schematic as
the kit's `isolbox` with the drawn size of each well's nBuLay (80.475u x 18.85u;
KLayout LVS compares area and perimeter): the wells of the (M1, M2) and (M3, M4)
pairs have their isolation on the well itself (A, B), those of (M5, M6) at VG and
(M7, M8) at VREF have it at VREF. With the A and B isolation at VDD (as first
drawn) the wells' junction capacitance carried 25 of the 33 mV/V of 10 kHz supply
ripple at VOUT; on the well, the junction has no voltage, and the isolation's
leakage to the substrate leaves A into O1 and B into O4, where it cancels in
O4 - O1 (analysis/REPORT.md, section 2).

## Layout (`layout.tcl`)

The adder is drawn whole from the library and routed on `emsoma::block`'s
two-sided spine; `make` signs it off with the kit's full KLayout DRC deck (0
markers), KLayout LVS against `adder.sch` (match with pins and sizes, no black
boxes) and the structure check (guard rings around every device and resistor,
dummies on the matched arrays). Bounding box 475.2 x 226.0 um = 0.107 mm2
(the first layout, 562 x 496 um = 0.279 mm2, had the same cells on two
plain stacks).

Floorplan (left of the spine mirrored; a far instance's stubs run on Metal4
over the near one beside it):

    L2  [PCW]  [PB PM NMC NBS]  |     | [CV2 PV] [RB]   R2
    L1  [NBUA NBUB NC]  [RC]    |spine| [CV1]    [RA]   R1

| part | what |
|---|---|
| CV1, CV2 | the V/I converter (`vi_converter.sch`), one sub-block placed twice: four isolated p-wells (`emsoma::mosarray iso 1`: p+ ring on the pair's bulk, nBuLay under an n-well ring), each holding its pair of 5u/70u stacks one above the other; each converter with its input resistor beyond it |
| NBS, NBUA, NBUB, NC | the nbs and nbu units: bottom stacks in rail-dummied arrays (1u/20u in rows of three; 2.5u/50u in rows of two, in two arrays each with a GN reference unit in its middle row, XMN's 7.5u/50u stacks with the second), cascodes in one array of two rows |
| PB, PM | the pbu stacks (2u/20u, rows of three) and the pmirror stacks (10u/20u, two rows), rail dummies |
| PCW | the 23 PMOS cascodes, each in its own n-well (bulk = its source, as in `pbu.sch`, `pmirror.sch`) |
| NMC, PV | XMN's cascodes (100u/2u each); MPV |
| RA, RB, RC | RIN1, RIN2 and R0, each its own rppd array with dummy segments and a p+ ring |

Latch-up distance (LU.a, LU.b: every P+ and N+ active within 20 um of its
well or substrate tie) sets the arrays' heights: the pbu stacks in rows of
two (47 um tall) failed LU.a in the kit deck, and an array of all 20 nbu
stacks broke LU.b, which the kit's KLayout deck does not check (the first
layout's 44 um array broke it by one row as well; checked with a script of
our own), so the nbu stacks are two arrays of at most 37 um.

Net names follow the flattened schematic (`T13_m` is the inner net of pbu unit
XT1[3]): LVS tells the parallel identical units apart by these names.
The extracted netlist (Magic, parasitic capacitance, the wells' junctions as
isolbox) is `build/adder/pex/adder.spice`, subcircuit `adder` with the
schematic's pins; `bench.tcl` runs the benches on it at tt, ss_m40_3v0 and
ff_125_3v6 (view pex in `spec.yaml`; the datasheet shows both views).

What the extraction showed, and what the layout does about it (measured):

- *Well size is a design figure.* A well's p-well to nBuLay junction (0.61
  fF/um2) sits on A, B (when their isolation was at VDD: PSRR at 10 kHz) and VG (to VREF: the
  converter loop's settling). Drawn with the pair in one row and rail dummies
  the wells were 1830 um2 of p-well (2.1 x the estimate): the schematic with
  those sizes settled in 67 us at ff and had 23.9 dB PSRR at 10 kHz. Two rows,
  no dummies (each stack is one finger of seven 10 um gates) and the p+ ring
  0.30 um from the array give 1202 um2.
- *R0 apart from RIN1.* Interdigitated, the input line coupled into the output
  resistor (6 fF per neighbouring pair of bodies): bandwidth 62 -> 42 kHz.
- *The supply's ripple rides on the PMOS bias nets* (GP, VCP, the cascodes'
  sources, and SUMP, O1 at the PMOS mirrors' gates): their capacitance to
  the high-impedance nets (X, VG, VOUT, ND, GN, IBIAS) becomes current into X
  and the sinks. PSRR at 10 kHz is the tightest row on the extraction: 25.5-
  26.1 dB on the first layout, 26.7 / 26.1 / 26.5 dB (tt / ss -40 C / ff
  125 C) on this one. Earlier compact floorplans (0.150-0.251 mm2) had
  failed the row, one with the converters beside each other (the far one's
  Metal4 stubs crossed the near one: 20.6 dB); here the converters sit one
  above the other at the spine and only their input resistors' stubs (VIN,
  VG, VSS) cross them.
- *The signal must stay off the bias nets too.* An order of the spine
  columns that put the high-impedance nets side by side (27.4 / 26.8 / 27.5
  dB) settled in 52-63 us against 50: VOUT beside GN coupled 34 fF, and the
  output's step came back as a 6 % dip 10 us later (the same extraction with
  that one capacitor taken out settled in 39 us). The order now (`order`):
  the NMOS bias nets beside VSS, the virtual grounds and VREF, the signal nets
  one column apart, the ripple nets together, then the units' inner nets on
  shared columns (`share 1`); settling 39 / 35 / 48 us on the extraction.
- *Area.* 0.107 mm2 against the hand estimate's 0.048 mm2: the instances' own
  boxes are 0.080 mm2 (the three rppd arrays 0.036, the converters 0.017 of
  which 0.012 is isolated well, the PMOS cascodes' cell 0.008, the MOS stacks
  0.019), the spine (44 um: 74 column places at 0.55 um, 64 used) 0.010, the
  link and port rows 0.005 and the gaps (4 um between shelves and beside a
  shelf's near column, 2 um within a column, NBL.c and NW.b1) and unfilled
  corners 0.013.

## Benches (`bench.tcl`)

Linearity (both inputs together and each alone, 0.3-3.0 V), virtual ground,
offset, supply and VREF current, mirrors in place (gain, output resistance),
step (settling, slew), AC (bandwidth, PSRR at DC and 10 kHz), power-up, supply
sensitivity, Monte Carlo (mismatch at tt, ss and ff, and process statistics),
the schematic faults of `tests/cases/schfaults_adder.tcl`, and the hand analysis
against simulation. The procedures live in `bench_procs.tcl`, shared with the
top's bench (`blocks/adder_top/bench.tcl`: the adder biased by its reference). `EMSOMA_SHORT=1` runs fewer Monte Carlo points and a coarser
DC step.

### Monte Carlo and its sampling error

A 1-sigma estimate from n runs has a relative standard error of about
1/sqrt(2(n-1)): 15 % at 24 runs, 21 % at 12, 32 % at 6. The seeds are fixed
(a run repeats exactly), but any change of the netlist redraws the numbers
every device gets, so a row whose true value lies within a few standard
errors of its limit passes or fails by the draw: XMN's in-place ratio read
0.417 % on main and 0.513 % (against 0.5) after the wells changed, from the
same seeds 1..24. The benches therefore size each Monte Carlo from its margin
(`bench.tcl` has the numbers; P is the chance that a run crosses the limit if
the true sigma is the best estimate from long runs):

| rows | how | runs (short form) | best estimate | margin | standard error | P before -> now |
|---|---|---|---|---|---|---|
| mirror_sigma_p1/p2/n/m78/m56, mc_tt (0.5 %) | each mirror alone at its in-place bias | 400 (24 in place before) | 0.358, 0.360, 0.431, 0.430, 0.430 % (3000 runs) | 16 % (XMN, M8/M7, M5/M6) | 3.5 % (14.7 %) | 0.12 -> 4e-6 per row |
| mirror_sigma_max, mc_ss_m40_3v0 (0.6 %) | alone | 150 (12) | 0.476 % (M8/M7, 1500 runs) | 26 % | 5.8 % (21 %) | 0.10 -> 7e-6 |
| mirror_sigma_max, mc_ff_125_3v6 (0.6 %) | alone | 50 (12) | 0.369 % | 63 % | 10 % (21 %) | 2e-3 -> 3e-9 |
| gain_err_sigma_in1/in2 schematic, mc_tt (0.5 %) | whole adder | 24 | 0.256 % (200 runs, inputs pooled) | 95 % | 14.7 % | 2e-9 |
| the same, mc_ss / mc_ff | whole adder | 16 (12) | 0.271 / 0.218 % (100 runs) | 85 / 129 % | 18 % | 1e-4 -> 8e-6 / 2e-8 -> 1e-10 |
| gain_err_sigma_in1/in2 extraction, mc_tt / ss / ff | whole adder, small-signal run alone | 12 / 16 / 8 (6) | as the schematic (40 runs of the extraction at ss: 0.29 %) | 72-129 % | 21 / 18 / 27 % (32 %) | 2e-3 / 5e-3 to 1e-2 / 8e-5 -> 2e-5 / 8e-6 to 9e-5 / 5e-6 |
| offset_sigma, mc_tt / ss (30 mV) | whole adder | 24 / 16 (12) | 15.2 / 17.7 mV | 98 / 69 % | 15 / 18 % | 7e-10 / 9e-4 -> 2e-4 |

The mirrors alone: `bench_procs.tcl` (`mirror_alone_mc`) reads the adder's
operating point at VIN1 = VIN2 = VREF at the corner, then runs the cells of
the netlist (pmirror for XMP and XMD, nmirror for XMN: input current forced,
VC and the output held at their in-place voltages; the converter's ncv pairs
M8/M7 and M5/M6 in their wells, bulk = source, gate, drains and source held)
with the corner's kit mismatch section, about 75-130 ms of ngspice CPU a run
for all five. To first order a ratio's mismatch is the same whether the input
current or the gate voltage is held, so both forms measure the in-place
figure; the whole-adder runs still report the in-place ratios
(`mirror_sigma_inplace_*`, not judged). Each run ends with `destroy all` and
`remcirc`: without them ngspice keeps every mc_source's circuit (3 MB a run)
and slows down as it grows (400 runs: 56 s against 29 s of CPU, same
figures). A planted fault (`adder_xmn_small`, XMN's stacks at a tenth of
their length) reads 3.2 % and must fail mirror_sigma_n.

Cost, measured on this branch's short bench (ngspice CPU from the cpu.txt
files, default two OpenMP threads, the bench pinned to three cores of a
shared machine; the same conditions for both): 2280 s before, 2516 s after.
Of the difference, the mirrors alone take 94 s (400/150/50 runs and their
three bias points, the planted fault 8 s), the schematic Monte Carlo 153 ->
190 s (16 runs at ss and ff), the extraction's 232 -> 284 s (36 small-signal
runs instead of 18 runs of operating point plus small-signal run: a run
without the separate operating point costs about two thirds, not half); the
rest, unchanged, read 1895 and 1948 s (machine load). At 125 C the mirror
alone's mean ratio (terminal currents) and the in-place nominal one (the
devices' ids) differ by the drain junctions' leakage (XMP: +0.005 % against
-0.061 %, nominal, ff); the sigma does not see it.

Not robust yet: `hand_gain_sigma_err` and `hand_offset_sigma_err` compare the
24 runs at tt with the hand's Pelgrom figures (limit +-30 %). Their best
estimates are +20 % (VIN1; +15 % with VIN2 pooled) and +3 %, so at 24 runs
they fail with a probability of about 26 % and 5 % each time the draws
change (they pass on this netlist: +24 %, -21 %). More runs alone cannot fix
the first (8 % from its limit: about 800 runs); the hand estimate has to come
closer first (the mirrors alone read 6-13 % above their Pelgrom figures:
the kit's per-instance dW, dL, the series stacks, the self-cascode), then
about 100 runs at tt.

xschem: the block's own symbols are found by relative name, so open the
schematics from this folder (`cd blocks/adder; xschem adder.sch` with the kit's
xschemrc); the flow netlists them from here too.

## Power-up and sequencing

VDD and IBIAS first, then VREF and the inputs: with an input up and VDD still
low, the inputs would drive the converters through Rin while their bias is off. From the supply ramp the output is valid after about
110 us at tt (bench row `startup`): the bias nodes charge at 50-100 nA over the
gates of the mismatch-sized units. Doubling the reference branches (XNR, XPS,
XGN) gives 91 us for 150 nA more.
