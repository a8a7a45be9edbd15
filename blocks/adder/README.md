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
dummies on the matched arrays). Bounding box 562 x 496 um = 0.279 mm2.

| part | what |
|---|---|
| CV1, CV2 | the V/I converter (`vi_converter.sch`), one sub-block placed twice: four isolated p-wells (`emsoma::mosarray iso 1`: p+ ring on the pair's bulk, nBuLay under an n-well ring), each holding its pair of 5u/70u stacks one above the other |
| NBS, NBU, NC | the nbs and nbu units: bottom stacks in two rail-dummied arrays (1u/20u, 2.5u/50u; XMN's 7.5u/50u stacks with them), cascodes in one array |
| PB, PM | the pbu stacks (2u/20u) and the pmirror stacks (10u/20u), rail dummies |
| PCW | the 23 PMOS cascodes, each in its own n-well (bulk = its source, as in `pbu.sch`, `pmirror.sch`) |
| NMC, PV | XMN's cascodes (100u/2u each); MPV |
| RA, RB, RC | RIN1, RIN2 and R0, each its own rppd array with dummy segments and a p+ ring |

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
  sources): their capacitance to quiet nets and to ground becomes current into
  X and the sinks. Spine column order (`order`, empty columns) keeps the
  high-impedance nets (X, VG, VOUT, GN) off those nets, and the rows of the
  wells put a quiet track beside each gate track. PSRR at 10 kHz is the
  tightest row on the extraction (25.5-26.1 dB against 25); it moved between
  17 and 26 dB with the floorplan, and more compact floorplans (0.150-0.251
  mm2) failed it. Area is where this layout is weakest: 0.279 mm2 against the
  0.048 mm2 hand estimate (the spine's columns, the 23 single-cascode wells,
  the long 10 um-gate stacks' tracks, the rings, and the floorplan kept for
  PSRR).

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
