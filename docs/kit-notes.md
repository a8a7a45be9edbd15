# Kit and tool notes: corrections and additions to ../shared/KIT-NOTES.md

Measured in this project (Magic 8.3.629, KLayout 0.30.8, ngspice 45, xschem,
kit ihp-sg13g2 0.3.0). Each line says what we saw and where the flow handles it.

## Corrections
- *rppd in GDS from Magic*: KIT-NOTES says Magic writes neither EXTBlock nor pSD
  for rppd. Here a body drawn as `pres` with `poly` heads and `pc` contacts comes
  out of `gds write` WITH pSD (14/0, grown 0.18 um) and SalBlock, also after the
  .mag is saved and reloaded; only EXTBlock (111/0) is missing. flow/gds_fix.py
  adds both (EXTBlock, and pSD where absent) around every poly shape touching
  PolyRes.
- *KLayout DRC run time*: about 50-55 s for a tiny cell on 2-8 cores, almost all
  of it fixed start-up of the ~37 rule tables (KIT-NOTES: 20-25 s). The flow
  therefore checks all cells of a run in one tile (flow/drc_tile.py).
- *run_drc.py exit code*: non-zero when violations are found; *run_lvs.py*: exit
  code 0 even when the netlists do not match. Neither code is a verdict: the flow
  reads the lyrdb / lvsdb.

## Additions
- *LVS strict port mode is not in the lvsdb*: the deck's `flag_missing_ports`
  fails a run whose layout lost a top pin (e.g. a net cut off its pin), but the
  cross-reference in the lvsdb still shows every pair as Match (the cut-off net is
  simplified away, the device net matches by topology). flow/lvs_result.py also
  compares the top circuits' pin names. Found by the planted open.
- *Magic hierarchical pins*: a label in a parent cell binds only to the parent's
  own paint; placed over a subcell's metal alone it is a floating port in
  extraction (KLayout LVS still joined it). emsoma::lift_pins paints the pin
  layer under each lifted label.
- *Magic substrate node*: extracted as a floating node `sub` tied only by
  capacitors; ngspice's gmin stepping then gives wrong currents (PMOS test cell:
  +15 % Id at |Vgs| 0.6 V tt, +640 % at ss/-40 C). The kit's extract section
  names it from `$SUB` at tech load: flow/magic_pex.tcl sets `SUB 0` and reloads
  the tech, so the substrate is ground.
- *Magic writeall with lazily loaded subcells*: after `load top`, subcells not
  yet read are written as stubs without `magscale 1 2`; on the next read their
  geometry is doubled. Expand the hierarchy before `writeall`.
- *Magic ext2spice hang*: a Metal1 shape 0.05 um from another gives an `inf`
  sidewall capacitance in the .ext and ext2spice does not return. Faults judged
  by layout checks are not extracted; every tool step has a time limit.
- *Magic Tcl*: inside a namespace, `paint` resolves to a namespace proc of that
  name if one exists; Magic's own commands are `magic::paint` etc.
- *HV PMOS schematic pin order*: the kit's sg13_hv_pmos symbol has S at the top
  pin and D at the bottom (mirror image of the NMOS symbol).
- *ngspice Monte Carlo, seed 0*: `setseed 0` is not repeatable: the same deck
  gave different mismatch draws on two runs (adder, mos_ss_mismatch), while
  seeds 1 and up repeat exactly. Found when a CI run read a Monte Carlo sigma
  of 0.61 % where the previous run had 0.48 % from the same seeds 0..11. Every
  bench seeds its runs from 1.
- *ngspice Monte Carlo*: `setseed N; mc_source` before every run, with
  `mos_tt_mismatch`: a 10u/4u 1:1 NMOS mirror at 250 nA gave sigma 3.25 %
  (30 runs), 0.23 s for all 30.
- *isolbox in KLayout LVS* (issue 5): the deck extracts the isolated well as
  device isolbox (terminals S p-well, I nBuLay, Bn substrate; a and p of the
  nBuLay) only where Recog.diode (99/31) touches the nBuLay and a TEXT (63/0)
  label 'isolbox' sits on it. Magic writes no 99/31 here: flow/gds_fix.py adds a
  0.3 um box at the n-well ring's outer corner. A Recog.diode box over the
  devices turns every transistor under it into a 'dantenna' diode (measured).
  The deck connects the I terminal to nBuLay and nBuLay to nothing (no
  connect of nbulay_drw to nwell_drw): I is always a net of its own, so the
  LVS form of a schematic puts each isolbox's I on a private net
  (flow/common.tcl) and lvs_result.py accepts such one-terminal nets paired
  with a warning. LVS therefore checks the well's p-well and substrate nets
  and its size, not the ring's net (the extraction carries that).
- *Magic gate-area capacitance*: the kit's extract section lists the fet
  types in allpoly, so every gate gets 87.4 aF/um2 of area capacitance to the
  bulk below it on top of the model's own gate capacitance (76 fF on one
  converter gate net of the adder). flow.tcl pex takes it off (pex_gatecap).
- *Magic rppd body capacitance*: the body node's capacitance to its bulk
  (7.8 fF for 0.5 x 100 um) duplicates the model's (r3_cmc ca/cp, 9.6 fF):
  flow/pex_rppd.tcl drops it before merging the body into its head.
- *Magic substrate under nBuLay*: a subcell whose area is all nBuLay/p-well
  has no substrate contact; its substrate node comes out in the parent as
  PATH/0, a floating node with parasitic (partly negative) capacitors to
  everything around. flow.tcl pex ties it to 0.
- *Magic extraction of isolated devices*: each cell is extracted on its own, so
  an array core inside a ring cell that holds the well needs its own p-well and
  nBuLay paint, or its NMOS get the substrate as bulk (the body effect came back
  in the adder's extraction).
- *KLayout flat LVS and net names* (issue 7): in the kit deck's flat mode a
  net is named by its label text alone, not by the path of the cell holding the
  label. A schematic that prefixes a placed block's nets (XA's T13_m -> A_T13_m)
  matched adder_top's 23 parallel unit nets only by guessing
  (MatchWithWarning). flow/common.tcl keeps the inner net names of laid-out
  blocks unprefixed; `--run_mode=deep` was no help (370 against 372 devices).
- *ngspice mc_source* re-reads the deck it stored, not the files the deck
  includes: a .nodeset file written inside a Monte Carlo deck (wrnodev) is not
  seen by the next run. Written by a deck of its own before, it halves the
  adder's schematic Monte Carlo (119.5 -> 56.3 s for 12 runs); on an extraction
  (627 nodesets) an operating point took 25-36 s instead of 10-16 s.
- *ngspice mc_source keeps every circuit*: each `mc_source` loads a new
  circuit and keeps the old ones with their plots (about 3 MB a run for the
  adder's five signal mirrors alone); the runs slow down as the process grows
  (100 runs 9.3 s, 400 runs 56 s of CPU and 1.25 GB). `destroy all` and
  `remcirc` at the end of each run keep it flat (7.2 s, 28.8 s, 19 MB; the
  numbers identical to the last digit). On the whole adder (8-12 runs a
  process) it made no difference (20 s against 21 s for 12 runs).
- *Kit mismatch per instance*: the mismatch sections draw `delvto` and
  `factuo` with sigma A/sqrt(m w l), but `w` and `l` each with 3 nm whatever
  m is (an m=5 instance gets one dW, not five). The draws are per instance of
  the device subcircuit, so copies of a cell in one deck are independent
  samples; each instance also costs about 1.6 ms of mc_source (the subcircuit
  includes the parameter library), so a copy per sample is no cheaper than a
  run per sample (and the operating point of 50 copies of the five mirrors
  took 6.9 s, against 13 ms for one).
- *isolbox diode in transients*: the adder_top extraction's start-up at ss,
  -40 C stops with "timestep too small" on the isolbox's dpwdnw diode with
  gear/trtol 2 and runs into the time limit with gear/trtol 1, itl4 50; gear,
  trtol 2, itl4 100, chgtol 1e-15 ran it through in 74 s (one try, measured).
- *KLayout fill_region* (flow/fill.py): with a free origin each polygon of the
  region (and each later pass) gets its own origin, so two fillers across a
  thin cut of the region can land closer than the filler space (two Metal2
  fillers 0.395 apart on adder_top, M2Fil.b). fill.py drops the smaller array
  of such a pair.
- *ngspice's OpenMP threads*: ngspice 45 here runs device evaluation on two
  OpenMP threads by default (`num_threads`, libgomp); the second mostly
  spins. With `set num_threads=1` in the deck folder's .spiceinit a
  schematic DC sweep of adder_top took 3.3 s of CPU instead of 5.4 s and an
  extraction operating point 4.3 s instead of 6.6 s, wall time within 10 %,
  output files identical (flow/bench.tcl bench::spiceinit). With several
  ngspice at once on a loaded machine the difference grows: adder_top's whole
  short bench 936 -> 355 s of CPU, 7.6 -> 4.9 min wall.
- *Start-up transients of adder_top, by corner* (the isolbox note above):
  gear, trtol 2, itl4 100, chgtol 1e-15 runs tt and ss, -40 C on the
  schematic and the extraction, but at ff, 125 C it stalls at 1e-18 s steps
  on the schematic (stopped by the time limit after 741 s of CPU) and stops
  at 3.9 us on the extraction; plain gear, trtol 2 runs ff, 125 C in both
  views. gear, trtol 1, itl4 50 stalled at ff on the schematic as well.
  blocks/adder_top/bench.tcl tries, per corner, the one measured to run it
  first. With the reference's start-up device opened (a planted fault) the
  schematic at ss, -40 C stops at 95.7 us with every setting.
- *ngspice operating point of the adder_top extraction*: always needs gmin
  stepping (a larger itl1 only costs time: 6.4 s at the default, 9.5 s at
  500, 12.9 s at 1000, still stepping); a .nodeset of the nominal point makes
  it slower (one after the other, load average 17: 8.0 s without, 12.7 s with
  the 173 nodes other than the rppd thermal nodes, 21.3 s with all 634). In a
  Monte Carlo run the ac analysis solves its own operating point, so a
  separate `op` doubles the cost of each run.
- *Latch-up rules in the KLayout deck*: the kit's deck implements LU.a (P+
  active in NWell within 20 um of an n-well tie) but not LU.b (N+ active in
  PWell within 20 um of a p+ tie; SG13G2_os_layout_rules 0.4, section 7.2).
  A guarded NMOS array more than about 40 um across in both directions
  breaks LU.b unseen: the first adder layout's 44 um nbu array did, by one
  row (found with a KLayout script of our own on Activ, pSD and NWell). The
  adder's arrays are sized for both rules now.
- *Magic `cellname list self`* stays on the cell that `load` read last, not
  the window's cell; `emsoma::bbox_of` compares against it, so two calls in a
  row for the same cell without a `getcell` between returned the current
  cell's box the second time (measured: a cascode cell read as 8.3 x 12.7
  instead of 8.0 x 10.1). emsoma::block reads its instances' boxes with
  `load`/`box values` directly.
- *Magic extraction exports a subcell's inner net* to the parent (as
  INST/NET) as soon as anything in the parent touches it, a parasitic
  capacitor of the parent's wiring included; otherwise it stays the
  instance's own node (PATH/NET in ngspice). The converters' C and D moved
  from the one to the other with the adder's floorplan: the adder bench finds
  devices by either name (pexdev::canon).
- *HV NMOS impact ionisation (PSP iavl) sets the DC supply sensitivity at ff,
  125 C*: the bias reference's follower MF (10u/2u, 199 nA, Vds 2.7 V) showed
  iavl 0.59 nA with a Vds derivative of about 2 nA/V, and M2 (160u/4u, drain on
  a node that follows VDD) 13.5 nA/V of the reference's 16 nA/V line
  sensitivity there; NMOS cascodes that leave the drain-side device about
  2 V cut it 5x (blocks/bias, analysis/BIAS-REPORT.md section 7). A PMOS
  output there (MOP, 8u/10u, 320 nA, Vsd 3.0 V) showed iavl 78 pA.
- *ngspice cph in loop-gain benches*: the continuous phase can read +215 deg
  at unity gain where -145 deg is meant (bias loop without MCC): wrap it to
  -180..180 before reading the margin (blocks/bias/bench.tcl loopgain).
- *adder_top schematic operating point at ss, -40 C*: without
  `.option rshunt=1e12` (the adder bench's option) an AC deck's op ran over
  14 CPU minutes without finishing; with it about a minute.
- *Magic hierarchical extraction near a PMOS array's edge*: the core cell is
  extracted with only its own n-well, so metal near its edge gets substrate
  capacitance that the ring cell's n-well covers in the real layout (bias_pa:
  PG and PC to substrate 3.0 and 3.5 fF hierarchical, 2.2 and 2.4 fF with the
  cell flattened before extraction). The flow keeps the hierarchical figure
  (pessimistic for nets that follow VDD, optimistic for the others there).
- *isolbox with its isolation on the well itself* (S = I, the adder's A and
  B wells since branch wells): the kit's isolbox is dpwdnw (S-I) plus
  ddnwpsub (I-B). With S = I its dpwdnw has both terminals on one net (no
  current reaches the circuit, by KCL), but its diodes' series resistance
  (rs 5e5) makes an inner node, and the well's ddnwpsub now hangs on a
  high-impedance node instead of VDD. Start-up transients then stop with
  "timestep too small" on d.*.xdpwdnw.dinner (or on ddnwpsub's douter when
  dpwdnw is taken out): the top's schematic at ss, -40 C stopped at 4-52 us
  with sixteen integration settings (gear, trap, maxord 1-2, trtol 1-10,
  itl4, chgtol, reltol, abstol, klu), measured one by one on a quiet
  machine; 0.7 pF from A and B to VSS let one setting run it (14.5 s of
  CPU) but not the others. What runs it: gear, trtol 2, itl4 100, chgtol
  1e-15 with rshunt 1e13 instead of the benches' 1e12 (blocks/adder_top,
  setting E). In AC and DC the tied well behaves: no well-to-isolation
  capacitance on A, B (PSRR at 10 kHz +8 dB on the extraction), and the
  substrate leakage (about 1 nA per well at 125 C) cancels in O4 - O1.
- *Time limits of ngspice runs*: a wall-clock `timeout` on a loaded
  machine stops runs that finish on a quiet one (CI on 8 shared cores at
  load 11-13 stopped three of adder_top's start-up settings at 300 s); the
  benches limit CPU time (`ulimit -t`) with 4 x that in wall time as a
  backstop, so which integration setting a row uses does not depend on the
  machine's load.
