# adder_top: the adder biased by its own reference

`adder_top.sch` places the adder (`blocks/adder`) and the 500 nA beta-multiplier
reference (`blocks/bias`); the reference's IOUT drives the adder's IBIAS inside
the block, so no bench current source is left:

    V(VOUT) = V(VREF) + k (V(VIN1) + V(VIN2) - 2 V(VREF)),   k = R0/Rin = 0.375

The specification is `spec.yaml`; `make` writes `datasheet.md` (pins, the
specification table with min/typ/max over corners and Monte Carlo, plots,
the layout's picture and area once the layout exists, and the thesis' measured
adder beside ours).

## Pins (subcircuit `adder_top`, in this order)

| pin | function and requirement |
|---|---|
| VDD | supply 3.0-3.6 V; the whole block (adder and reference) draws at most 4 uA (row supply_current) |
| VSS | ground, the p-substrate |
| VIN1, VIN2 | inputs 0.3-3.0 V, Rin = 7.83 Mohm to a virtual ground that follows VREF |
| VREF | 0.75 V +-0.05 V from a source of at most 1 kohm that sinks 0.4-2.1 uA (blocks/adder/README.md); bring it up after VDD |
| VOUT | output, 0.41-2.44 V, high impedance: at most 0.5 pF, no DC load |

The bench reads the order from the `.subckt` line of the netlist (schematic
and extraction), never from this table.

## Benches (`bench.tcl`)

The adder's measurements, from `blocks/adder/bench_procs.tcl` (the procedures
the adder's own bench uses: deck, linearity, step, ac, Monte Carlo, start-up,
schematic faults), with the top in the deck and no ideal IBIAS source:

- linearity (both inputs together and each alone, 0.3-3.0 V): nonlinearity,
  gain error of each input, virtual ground, output span, supply current of the
  whole top;
- op: offset, the IBIAS node and, on the schematic, the reference's current
  (the bench's copy of the netlist has a zero-volt source VMIB in IOUT);
- step (settling, slew), ac (bandwidth, PSRR at DC and 10 kHz: the supply's
  ripple reaches VOUT through the adder and through the reference's IOUT);
- start-up: VDD 0 -> full in 10 us, nothing else starts the reference; VOUT
  within 0.1 % FS of its operating point (computed by a separate operating
  point deck, so a reference stuck at zero current cannot look "settled"),
  and on the schematic the reference's current within 1 % of its own;
- Monte Carlo of the gain (kit mismatch of adder and reference, seeds 1..n);
- the schematic faults of `tests/cases/schfaults_adder_top.tcl` (the
  reference's start-up device opened; the PMOS mirror's output at half W).

Views: `schematic` (xschem's netlist of `adder_top.sch`) and `pex`, the
extraction of the top's layout, `build/adder_top/pex/adder_top.spice`
(published by `flow.tcl pex` from `blocks/adder_top/layout.tcl`). Without it
the bench writes the schematic's rows and stops with an error: the pex rows
then FAIL in the summary as not measured. `EMSOMA_ADDER_TOP_STANDIN=FILE`
runs the pex view on another file (development against a stand-in made of the
adder's and the reference's own extractions); the bench then refuses to write
into build/results/.

Short form (`EMSOMA_SHORT=1`, `make test`): the extraction at tt, ss_m40_3v0
and ff_125_3v6 (linearity, op, step, ac, start-up) and 6 Monte Carlo runs of
the gain; the schematic's linearity, step, ac and start-up at tt, its
operating point at the three corners, and the two faults (at tt). The full
form (`make`) adds the schematic's other corners, its start-up at three
corners and Monte Carlo (40 runs at tt, 20 at ss and ff), and 30 runs on the
extraction.

Start-up transients run with gear integration, but no one setting runs the top
through at every corner: trtol 1 (the adder's) stalls at ff, 125 C while the
reference starts (ngspice loops at a 1e-18 s step without end), the default
trtol stops on the kit's isolbox diode at tt, trtol 2 stops on it at ss,
-40 C. The bench tries trtol 2, then trtol 1 with itl4 50 (each stopped after
10 minutes), and names the one used in the row's detail; where several run
through, the settling time agrees within 1 us.

## What the top measures that the blocks alone do not

PSRR at 10 kHz: the reference's IOUT carries the supply's ripple (13 nA/V at
10 kHz on the schematic, 21 nA/V on the reference's extraction) into the
adder's IBIAS, whose sensitivity to VOUT is about 1.75 mV/nA there; it adds
to the adder's own coupling. On the schematic the two partly cancel (30.5 dB
at tt, the adder alone 29.6 dB); on a stand-in made of the two blocks'
extractions they add (21.4-21.5 dB at tt and ff, 20.6 dB at ss, against
25 dB; the adder's extraction alone has 25.5-26.1 dB). See the summary for the
real top's extraction.
