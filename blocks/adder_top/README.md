# adder_top: the adder biased by its own reference (issue 7, in progress)

`adder_top.sch` places the adder (`blocks/adder`) and the 500 nA beta-multiplier
reference (`blocks/bias`); the reference's IOUT drives the adder's IBIAS inside
the block, so no bench current source is left:

    V(VOUT) = V(VREF) + k (V(VIN1) + V(VIN2) - 2 V(VREF)),   k = R0/Rin = 0.375

## Pins (subcircuit `adder_top`, in this order)

| pin | function and requirement |
|---|---|
| VDD | supply 3.0-3.6 V (adder and reference) |
| VSS | ground, the p-substrate |
| VIN1, VIN2 | inputs 0.3-3.0 V, Rin = 7.83 Mohm to a virtual ground that follows VREF |
| VREF | 0.75 V +-0.05 V from a source of at most 1 kohm (blocks/adder/README.md); bring it up after VDD |
| VOUT | output, 0.41-2.44 V, high impedance: at most 0.5 pF, no DC load |

## What is signed off on main

- Layout (`layout.tcl`): the adder placed whole as drawn and signed off in
  its own folder, right of the spine; the reference's cells (the same arrays
  and resistor its own case draws, `::bias_insts`) stacked in one column left
  of the spine, beside the adder; routed by `emsoma::block`. Bounding box
  599.8 x 232.9 um = 0.140 mm2 (0.360 with the reference as a block below
  the adder; as a block beside it, 201.5 x 100 um would stay empty).
- Kit DRC, full deck: 0 markers. LVS against `adder_top.sch`: match, 372
  devices, pins and sizes. The flat LVS names a net by its label alone, so the
  reference netlist keeps the placed blocks' own net names
  (`flow/common.tcl`, `sim_to_cdl`); with instance-prefixed names 23 unit
  nets matched only by guessing.
- Finished tile (`blocks/tile/spec.yaml`): fill (`flow/fill.py`) and the full
  deck with density: 0 markers, every global density inside its window.
- Planted layout faults (`tests/cases/faults_adder_top.tcl`): a key device
  mis-sized, VIN1-VIN2 shorted, IBIAS opened, a Metal3 spacing cut, the
  converters' isolation removed, XMP's output at half W, the reference's
  start-up switch opened (LVS); a guard ring and dummies removed (structure).
- Extraction: `build/adder_top/pex/adder_top.spice` (subcircuit `adder_top`,
  the schematic's pins).

## What is not met (why issue 7 stays open)

- **Area.** 0.140 mm2 against the brief's 0.04 mm2, which cannot hold even
  the rppd arrays (453 segments at the minimum 0.9 um pitch: about 0.039
  mm2). It is the adder's layout (0.107 mm2, blocks/adder/README.md says
  where it goes) plus the reference's cells (0.011 mm2 of cells in a column
  110 um wide, 41 um of it empty above them) and the top's spine (15 um).
- **PSRR at 10 kHz on the extraction.** The reference's IOUT carries the
  supply's ripple into the adder's IBIAS (13 nA/V at 10 kHz on the schematic,
  21 nA/V on the extraction), and the adder's IBIAS -> VOUT sensitivity is
  about 1.75 mV/nA there. On the top's extraction at tt: 21.2 dB against the
  adder's 25 dB (schematic 30.5 dB: there the two paths partly cancel).
  Measured on the extraction, a larger MCB (the reference's B -> VDD
  feed-forward capacitor) reaches a null: x2 27.8 / 26.1 / 27.4 dB, x3
  39.3 / 36.7 / 32.8 dB at tt / ss -40 C / ff 125 C. But x2 breaks the
  reference's own rows: its start-up from a fast supply edge never completes
  at tt and at -40 C (schematic and extraction), and its schematic PSRR at
  100 kHz falls to 3 dB (limit 6). The fix needs the reference's supply
  coupling designed for the top, with its start-up re-checked.
- **Start-up transients on the extraction** need their own integration
  settings: at ss, -40 C the top's extraction stopped on the isolbox diode
  with gear/trtol 2 and with trtol 1, itl4 50; gear, trtol 2, itl4 100,
  chgtol 1e-15 ran it through (74 s).

The benches, specification rows and datasheet of the top (on the schematic
and on this extraction, sharing `blocks/adder/bench_procs.tcl`) are on branch
`top-bench`; they join `make test` when the rows above pass.
