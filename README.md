# emsoma

Magic layout primitives (Tcl, namespace `emsoma::`) for the IHP SG13G2 open
PDK's 3.3 V devices (`sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`), with one flow that
draws, signs off (KLayout DRC and LVS with the kit's decks), extracts (Magic)
and characterises (ngspice) every cell against a written specification.

## Set-up: two commands

    make          # main job: draw, sign off and characterise every block; summary and datasheets
    make test     # everything 'make' does, plus planted faults and generator tests;
                  # ends with the line "N passed, M failed", exit 1 on any failure

`make help` lists the other targets. Both start with `make env-check`, which
stops with a clear message when a tool or the kit is missing, and installs what
can be installed (Debian: `tcllib`, `gnuplot-nox`; PyPI: `klayout`, `docopt`,
`pyyaml` for `$PYTHON_EXE`).

What the machine must have: Magic 8.3, KLayout 0.30 with Python, ngspice 45
(with OSDI), xschem, tclsh 8.6, and the kit at `$PDK_ROOT/ihp-sg13g2`
(`PDK_ROOT` defaults to `/opt/pdk`). Every kit tool runs with `PDK=ihp-sg13g2`
(set by the Makefile; the machine default is another kit). `NPROC=N` sets the
parallel jobs (default: all cores).

## Layout of the repository

| folder | what |
|---|---|
| `lib/emsoma/` | the generators: `rules.tcl` (every design-rule number, with kit rule id), `util.tcl`, `mos.tcl` (single devices), `guardring.tcl`, `mosarray.tcl` (unit-transistor arrays), `mirror.tcl` (simple, cascode, Wilson, improved Wilson), `ccpair.tcl` (common-centroid pairs), `rarray.tcl` (rppd resistor arrays), `route.tcl` and `block.tcl` (block assembly on a routing spine), `faults.tcl` (fault planting helpers) |
| `flow/` | the flow: `flow.tcl` (one entry for every step), Magic scripts, KLayout Python (`gds_fix.py`, `drc_tile.py`, `drc_split.py`, `lvs_result.py`, `structure_check.py`, `layout_png.py`), the specification checker `spec_check.tcl`, `run_tests.tcl`, `bench.tcl` (ngspice helpers) |
| `blocks/<block>/` | per block: `spec.yaml` (the specification table), xschem schematics, `bench.tcl` (ngspice benches) |
| `tests/cases/` | test inputs we wrote: `cells_*.tcl` (parameter points), `faults_*.tcl` (planted faults), `generator_errors.tcl` |
| `build/` | every output (ignored by git): `units/<cell>/` (layout, LVS, extraction), `drc/`, `results/`, `summary.tsv` |

## The flow

1. **Draw** (`flow.tcl draw`): Magic runs a case from `tests/cases/cells_*.tcl`;
   the generator returns a *contract* (ports, reference netlist as element
   lines, guard rings, cut points for fault planting). Magic writes the GDS;
   `gds_fix.py` adds the rppd implant layers Magic leaves out (EXTBlock,
   pSD: KIT-NOTES hazard 1), and the kit's isolbox recognition (Recog.diode
   and a TEXT label) on every isolated well the contract lists. A cell with an xschem schematic
   (`blocks/*/<cell>.sch`) is checked against xschem's LVS netlist instead
   of the generator's (its LVS form flattened, with net names the layout can
   carry: `T13_m` is net m of instance XT1[3]).
2. **DRC** (`flow.tcl drc`): the kit's `run_drc.py`, full rule set, flat, on
   one tile holding every cell 25 um apart (beyond the 20 um latch-up tie
   distance, so no cell borrows a neighbour's tie); `drc_split.py` gives each
   cell its own markers. Density rules run only on a finished tile
   (`--no_density` on cells). The deck costs about a minute of fixed
   start-up per run, which is why all cells share one run.
3. **LVS** (`flow.tcl lvs`): the kit's `run_lvs.py`; `lvs_result.py` reads the
   database: every circuit, device, net and pin pair must be *Match*, device
   counts equal, and the top pins the same by name (the deck's strict port
   mode is not kept in the database; without this a net cut off its pin still
   "matches" by topology: found by the planted open).
4. **Structure** (`structure_check.py`): every NMOS gate inside a contacted
   p+ ring, every PMOS gate inside a contacted n-well ring, where the
   contract says the cell has rings (KLayout DRC does not ask for rings).
5. **Extraction** (`flow.tcl pex`): Magic, default extract options, parasitic
   C (`cthresh 0`); substrate node named `0` (the p-substrate is ground).
   Then corrections, each measured (docs/kit-notes.md): rppd bodies merged into
   their heads without the body-to-bulk capacitance the model already has;
   the gate area's poly capacitance (the kit's Magic tech counts fets as
   poly) taken off; a subcell's floating substrate node `PATH/0` tied to 0;
   isolated wells (`CELL.isolbox` from the contract) modelled by the kit's
   `isolbox`. A block with `blocks/<b>/layout.tcl` is published as
   `build/<b>/pex/<b>.spice`.
6. **Benches** (`blocks/*/bench.tcl`): ngspice on xschem's netlist
   (view `schematic`) and on the extracted one (view `pex`), per corner.
7. **Specification checker** (`spec_check.tcl`): every row of every
   `blocks/*/spec.yaml` at every view and corner it names; prints measured,
   limits, the brief's figure, margin, PASS/FAIL; writes `build/summary.tsv`
   (`block view check corner measured unit min max brief status`). A figure
   that no step produced is a FAIL.

8. **Finished tile** (`flow.tcl tile CELL GDS OUTDIR`, `make klayout-fill
   TILE_CELL= TILE_GDS=`): `fill.py` (our own fill generator) writes the tile:
   the design, a prBoundary (189/0) and fill on the kit's filler datatypes
   (x/22), kept from the drawn layers by the kit's filler rules (AFil, GFil,
   MFil, TM1Fil, TM2Fil; every number in one table with its rule id) and off
   resistor bodies, NWell, nBuLay, PWell:block, TRANS, IND. The boundary is the
   design's bounding box plus the smallest margin (10-200 um, filled) that puts
   every global density 2 points inside its kit window. Then the kit's
   `run_drc.py` runs the full deck *with* density; `tile_result.py` writes
   `drc_errors_tile` (all markers) and the kit's measured global densities
   (`density_activ` ... `density_topmetal2`) to `build/results/CELL.tile.tsv`,
   judged by `blocks/tile/spec.yaml`. The finished tile is `adder_top`; the
   planted tile faults (`tests/cases/tile_faults.tcl`) run on a small
   stand-in (`tests/cases/tile_standin.tcl`), judged by the same rows.

## Tests (`make test`)

One test per specification row, per planted fault, per generator-parameter
case, plus "no DRC marker outside the cells". Planted faults
(`tests/cases/faults_*.tcl`) are drawn from the good cell (re-drawn with one
parameter changed, or edited in Magic on a copy) and run through the same
checks; a fault passes only when the check it names *fails* under the good
cell's limits (and, for DRC, the named rule fired).

## Time of `make test`

The brief's budget is 60 minutes on a 2-core machine. That is **not met
yet** (issue 7 stays open on it).

| run | when | wall | result |
|---|---|---|---|
| clean clone, 8 cores (`.ci/run`, NPROC 8) | 2026-12-16, before adder_top | 28.5 min (97 min CPU) | 1151 passed, 0 failed |
| clean clone pinned to 2 cores (`taskset -c 0,1`, NPROC 2), the other 6 cores busy with a `make` | 2026-12-16, with adder_top's layout | 81 min | 966 passed, 201 failed: the adder's bench stopped at its 60-minute step limit |
| clean clone, 8 cores (`.ci/run`), quiet machine | 2026-12-16, with adder_top's layout and the Monte Carlo warm start | 18.4 min | 1167 passed, 0 failed |

Shares of the 2-core run (`make timing`, seconds of each step; steps run two
at a time):

| step | s | share |
|---|---|---|
| bench bias (in parallel with the adder's, which stopped at 3600 s) | 3369 | 59 % |
| bench mirrors | 630 | 11 % |
| lvs (85 cells and faults) | 541 | 9.5 % |
| drc (one run, 44 cells) | 372 | 6.5 % |
| tile (adder_top: fill and the full deck with density) | 318 | 5.6 % |
| pex (50 cells) | 219 | 3.8 % |
| draw, structure, tile faults, the rest | 270 | 4.7 % |

Recorded ngspice CPU in that run was adder 3382 s, bias 1280 s and mirrors
892 s. On the quiet 8-core run the same benches recorded 1873 s, 424 s and
276 s: the pinned run shared the machine's memory and caches with a `make` on
the other six cores, so it shows the shares more reliably than the total. A
2-core run on a quiet machine has not been measured. On 8 cores the adder short bench was 2632 s; the Monte Carlo warm
start since then takes about 390 s off it (its Monte Carlo went from 713 to
325 s). What remains is the adder's and the reference's short benches: about
1 h of ngspice CPU between them.

## Corners

| name | MOS | rppd | T | VDD |
|---|---|---|---|---|
| tt | mos_tt | res_typ | 27 C | 3.3 V |
| ss_m40_3v0 | mos_ss | res_wcs | -40 C | 3.0 V |
| ff_125_3v6 | mos_ff | res_bcs | 125 C | 3.6 V |
| sf_27_3v3 / fs_27_3v3 | mos_sf / mos_fs | res_typ | 27 C | 3.3 V |

## Benchmark

`make bench` (not a test: nothing in it passes or fails on a time) draws, in
one Magic session (Tcl `time`; Tcl `clock` does not exist inside Magic), the
same single devices with emsoma and with the kit's own Magic generators
(`magic::gencell sg13g2::sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`; 20 calls each),
then every emsoma generator at its typical (and for mirror, ccpair, rarray a
large) test point (10 calls each), and times the sign-off steps of one cell per
generator as the whole tool runs the flow makes (from tclsh, one cell after
the other). One run on 2026-12-16, machine with 8 cores shared with other jobs
(load about 11), pinned to 3 cores, `NPROC=3`; total 5.5 min:

| device drawn | emsoma / kit drawing time |
|---|---|
| HV NMOS W 2 um, L 1 um, 2 fingers | 0.08 (3.4 / 41 ms) |
| HV PMOS W 10 um, L 5 um, 3 fingers | 0.08 (4.0 / 49 ms) |
| rppd w 0.5 um, l 60 um | 0.16 (4.8 / 30 ms) |

| generator (test point) | ms per call |
|---|---|
| mos (hvnmos_typ device; hvpmos_large device) | 4.3; 5.9 |
| guardring (p ring; n ring, around a 2-finger device) | 4.9; 4.4 |
| mirror simple / cascode / Wilson / improved Wilson (n, typ) | 26 / 44 / 32 / 43 |
| mirror cascode large (l 12 um as 2 series devices, ratio 1:2, dummy rows) | 300 |
| ccpair typ (2-D, 4 units each) / large (PMOS, l 15 um, 8 units each) | 62 / 344 |
| rarray small_dr / typ_cc (98 segments) | 18 / 90 |
| block (block_demo: two mirrors, a resistor array, routing) | 64 |

mosarray, the engine under the mirrors and pairs, is timed through them.

| cell (generator) | draw | DRC (kit deck, cell alone) | LVS | extraction | total |
|---|---|---|---|---|---|
| hvnmos_typ (mos, guardring) | 1 % | 90 % | 8 % | 1 % | 64 s |
| mirror_iwilson_n_typ (mirror) | 1 % | 87 % | 11 % | 1 % | 65 s |
| ccpair_n_typ (ccpair) | 1 % | 87 % | 10 % | 1 % | 64 s |
| rppd_array_typ_cc (rarray, 98 segments) | 1 % | 86 % | 9 % | 4 % | 66 s |
| block_demo (block) | 1 % | 86 % | 11 % | 1 % | 59 s |

Almost all of a cell's sign-off time is the DRC deck's fixed start-up (about
50-57 s whatever the cell), which is why `make` runs one DRC over a tile of all
cells. Drawing is under a second per cell including Magic's start-up and the
GDS fix (and xschem's netlist where the cell has a schematic). The kit's
generators also fill in their parameter dialogue defaults and checks on each
call; the ratio is of the calls as a user makes them. Times on a shared
machine vary by tens of percent between runs; the ratios and shares much less.
