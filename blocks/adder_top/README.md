# adder_top: the adder biased by its own reference (issue 7)

`adder_top.sch` places the adder (`blocks/adder`) and the 500 nA beta-multiplier
reference (`blocks/bias`); the reference's IOUT drives the adder's IBIAS inside
the block, so no bench current source is left:

    V(VOUT) = V(VREF) + k (V(VIN1) + V(VIN2) - 2 V(VREF)),   k = R0/Rin = 0.375

The specification is `spec.yaml`; `make` writes `datasheet.md` (pins, the
specification table with min/typ/max over corners and Monte Carlo, plots of
linearity, step, start-up with the reference's current and the Monte Carlo,
the layout's picture and area, and the thesis' measured adder beside ours).

## Pins (subcircuit `adder_top`, in this order)

| pin | function and requirement |
|---|---|
| VDD | supply 3.0-3.6 V; the whole block (adder, reference and the reference's 500 nA into the adder) draws at most 4 uA (row supply_current) |
| VSS | ground, the p-substrate |
| VIN1, VIN2 | inputs 0.3-3.0 V, Rin = 7.83 Mohm to a virtual ground that follows VREF |
| VREF | 0.75 V +-0.05 V from a source of at most 1 kohm that sinks 0.4-2.1 uA (blocks/adder/README.md); bring it up after VDD |
| VOUT | output, 0.41-2.44 V, high impedance: at most 0.5 pF, no DC load |

The bench reads the order from the `.subckt` line of each netlist (schematic
and extraction), never from this table.

## Layout and sign-off

- Layout (`layout.tcl`): the adder placed whole as drawn and signed off in
  its own folder, right of the spine; the reference's cells (the same arrays
  and resistor its own case draws, `::bias_insts`) stacked in one column left
  of the spine, beside the adder; routed by `emsoma::block`. Bounding box
  595.7 x 243.6 um = 0.145 mm2 with the redesigned reference and the wells
  merge's adder (the adder 475.6 x 236.4 um; the reference's column, bottom
  to top R NA NF NCC NSU PS PCP NS1 NC PA PO PCO, 101.4 um wide and 220.3 um
  high; the compact floorplan as first drawn was 599.8 x 232.9 um = 0.140
  mm2; 0.360 with the reference as a block below the adder; as a block
  beside it, 201.5 x 100 um would stay empty; row `area`, written by the
  structure step from the GDS; brief 0.04 mm2).
- Kit DRC, full deck: 0 markers. LVS against `adder_top.sch`: match, 399
  devices, pins and sizes. The flat LVS names a net by its label alone, so the
  reference netlist keeps the placed blocks' own net names
  (`flow/common.tcl`, `sim_to_cdl`).
- Finished tile (`blocks/tile/spec.yaml`): fill (`flow/fill.py`) and the full
  deck with density: 0 markers, every global density inside its window.
- Planted layout faults (`tests/cases/faults_adder_top.tcl`): a key device
  mis-sized, VIN1-VIN2 shorted, IBIAS opened, a Metal3 spacing cut, the
  converters' isolation removed, XMP's output at half W, the reference's
  start-up switch opened (LVS); a guard ring and dummies removed (structure).
- Extraction: `build/units/adder_top/pex/adder_top.spice`, published as
  `build/adder_top/pex/adder_top.spice` (subcircuit `adder_top`, the
  schematic's pins).

## Benches (`bench.tcl`)

The adder's measurements, from `blocks/adder/bench_procs.tcl` (the procedures
the adder's own bench uses: deck, linearity, step, ac, start-up, schematic
faults), with the top in the deck (`XT VDD 0 VIN1 VIN2 VREF VOUT adder_top`,
pin order from the netlist) and no ideal IBIAS source (`::ideal_ibias 0`).
In the bench's copy of each netlist a zero-volt source VMIB sits between the
reference's IOUT and the adder's IBIAS (`XB VDD VSS IBIAS bias` becomes
`XB VDD VSS IBIASB bias` + `VMIB IBIASB IBIAS 0`; in the extraction, where
the reference's cells sit in the top, the same at the IOUT pin of the one
placed cell that has it, the output cascode's `bias_pco`): the reference's
current is `i(v.xt.vmib)` on the schematic and on the extraction alike.

- linearity (both inputs together and each alone, 0.3-3.0 V): nonlinearity,
  gain error of each input, virtual ground, output span, supply current of the
  whole top;
- op: offset, the reference's current into the adder (row ibias_current,
  425-575 nA), and the operating point the start-up must reach;
- step (settling, slew), ac (bandwidth, PSRR at DC and 10 kHz: the supply's
  ripple reaches VOUT through the adder and through the reference's IOUT);
- start-up: VDD 0 -> full in 10 us, nothing else starts the reference; VOUT
  within 0.1 % FS of its operating point (row startup, computed by a separate
  operating point, so a reference stuck at zero current cannot look
  "settled") and the reference's current within 1 % of its own (row
  startup_ibias);
- Monte Carlo of the gain on the extraction at tt (kit mismatch of adder and
  reference, seeds 1..n; one small-signal run per seed, `mc_gain`);
- the schematic faults of `tests/cases/schfaults_adder_top.tcl`, at tt.

Views and corners: `schematic` (xschem's netlist of `adder_top.sch`) and
`pex` (the extraction), each at tt, ss_m40_3v0 and ff_125_3v6. The short
form (`EMSOMA_SHORT=1`, `make test`) writes the same rows with a coarser DC
step and 6 Monte Carlo runs; the full form (`make`) runs 30 Monte Carlo runs
on the extraction at tt and 12 at ss and ff, and the schematic's Monte Carlo
(40, 20, 20 runs, with the offset) for the datasheet. The schematic's
sf_27_3v3 and fs_27_3v3 are not run (about 90 s of ngspice CPU each; measured
once, every row passed there close to tt: bench.tcl says what).

Start-up integration: no one setting runs every corner (measured; bench.tcl
lists the CPU seconds and the settings tried). A: gear with trtol 2, itl4 100,
chgtol 1e-15 (the setting of docs/kit-notes.md) runs tt in both views and ss,
-40 C on the extraction, but stalls at ff, 125 C on the schematic (1e-18 s
steps until the time limit) and stops at 3.9 us there on the extraction; B:
plain gear with trtol 2 runs ff, 125 C and stops on an isolbox diode at ss,
-40 C; C (trap, trtol 2) and D (A with chgtol 1e-16) were added for the
redesigned reference. E (A with rshunt 1e13 instead of the decks' 1e12) is
the only one measured to run the schematic at ss, -40 C with the wells
merge's adder and the redesigned reference: A-D and twelve other settings
stop at 51.6 us on the adder's nbu stacks (inner node m, as GN rises and
the stacks turn on from the bottom). An ideal current source that replays
the reference's own IOUT waveform stops the same way (at 28.6 us); a plain
5-18 us ramp to 467 nA does not: the stall is the adder's, set off by the
shape of its bias current's arrival. E's operating point is the decks'
(1.3865 V with either rshunt), but its transient parks 1.4 mV above it from
120 us on (an adder node held only by leakage): inside the 2.0 mV band, not
settled to it. Each corner tries the setting measured to run it first and
the others after it (each stopped after 300 s); the row's detail names the
one used.

## Schematic faults (`tests/cases/schfaults_adder_top.tcl`)

| fault | edit | caught by | measured (tt) |
|---|---|---|---|
| adder_top_ratio_unity | the compensation removed: converters on the substrate, isolated wells gone (this design compensates the body effect by isolation, not by the thesis' device ratio; its ratio already is unity) | ve_max | 28.9 mV (limit 5) |
| adder_top_mirror_half_w | pmirror's output stack at 5u instead of 10u | gain_err_in1 | -49.5 % (limit +-0.5) |
| adder_top_startup_open | the reference's MS1 drain off PG | startup_ibias | 300 us: IOUT stays at 0.14 nA (limit 100 us) |
| adder_top_r1_half | the reference's R1 at half length (key device mis-sized) | ibias_current | 749 nA (limit 425-575) |

The start-up fault runs at tt only: at ss, -40 C the faulty top's transient
stops ("timestep too small" at 95.7 us on a node of the unbiased adder) with
every integration setting.

## What is not met (why issue 7 stays open)

Measured with the short form on the compact floorplan with the redesigned
reference (blocks/bias/README.md: cascoded core, output cascode, no tuned
MCB; the summary has today's figures). Before the redesign, on this
floorplan: PSRR at 10 kHz 22.3 / 21.4 / 22.1 dB on the extraction and
settle_rise 54.7 us at ff (on the first floorplan, 0.360 mm2, PSRR 21.2 /
20.3 / 21.1 dB and settle_rise 55.5 us at ff).

- **PSRR at 10 kHz** now passes: 42.2 / 41.4 / 37.7 dB at tt / ss / ff on
  the schematic, 34.4 / 33.5 / 34.5 dB on the extraction (limit 25). On the
  schematic the same adder with the previous reference reads 35.1 / 37.0 /
  29.3 dB and with an ideal IBIAS 43.1 / 42.4 / 38.4 dB (the reference now
  costs 0.7-1.0 dB; it cost 5.4-9.1). Those two by hand with VDD ac 1, VREF
  0.75 V through 1 kohm, VIN1 = VIN2 = 1.65 V, CL 0.5 pF, a deck that gives
  the bench's own figures with the redesigned reference.
- **Settling on the extraction at ff, 125 C** now passes: settle_rise 42.3
  us (tt 42.7, ss 40.7; schematic at ff 41.9; limit 50).
- **Start-up at ss, -40 C on the schematic** runs only with setting E (above):
  103.6 us against 150, the transient parking 1.4 mV above the operating
  point. The stall of the other settings is the adder's (an ideal source
  replaying the reference's current stalls too).
- **Area**: 0.145 mm2 against the brief's 0.04 mm2 (row area, limit 0.15
  with its written reason in spec.yaml), which cannot hold even
  the rppd arrays (453 segments at the minimum 0.9 um pitch: about 0.039
  mm2). It is the adder's layout (0.107 mm2, blocks/adder/README.md says
  where it goes) plus the reference's cells (a column 101.4 um wide left
  of the spine, 16 um lower than the adder) and the top's spine (15 um).
