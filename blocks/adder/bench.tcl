# Adder benches (issue 5): ngspice on xschem's netlist of blocks/adder/adder.sch.
#
#   linearity   DC sweeps of VIN1 and VIN2 over 0.3-3.0 V, together and each alone:
#               nonlinearity after a best-fit line (% of the full-scale output
#               span), gain error of each input against k = R0/Rin, virtual-ground
#               excursion |V(VGk) - V(VREF)|, output offset, supply current
#   mirrors     gain of the three signal mirrors in place (XMP, XMD, XMN), and the
#               output resistance of XMP and XMN in place (VOUT forced at 0.6 and 2.2 V)
#   step        VIN1 0.5 -> 2.5 -> 0.5 V: settling to 0.1 % of the step, slew
#   ac          small-signal bandwidth VIN1 -> VOUT; PSRR at DC and 10 kHz
#   montecarlo  gain of each input, output offset (kit mismatch sections, fixed
#               seeds; process (stat) too), and the mismatch of every signal mirror:
#               judged on each mirror alone at its in-place bias (hundreds of runs),
#               the in-place ratios of the whole-adder runs reported beside
#   faults      tests/cases/schfaults_adder.tcl: netlist edits that must fail a check
#   hand        the hand analysis (build/results/analysis.tsv) against simulation
#
# Bench conditions (datasheet): IBIAS 500 nA from an ideal source on its own
# supply (the adder's supply current excludes it); VREF 0.75 V through 1 kOhm
# (the largest source impedance the datasheet allows); VOUT loaded with 0.5 pF.
# EMSOMA_SHORT=1: fewer Monte Carlo runs (CI); the corners are the same.
source [file join $env(EMSOMA_TOP) flow bench.tcl]

set blk adder
set short [expr {[info exists env(EMSOMA_SHORT)] && $env(EMSOMA_SHORT) eq "1"}]
set vref 0.75        ;# V, the datasheet's VREF
set rvref 1k         ;# largest VREF source impedance allowed (datasheet)
set cl 0.5p          ;# output load (datasheet)
set ibias 500n
set corners {tt ss_m40_3v0 ff_125_3v6 sf_27_3v3 fs_27_3v3}
# extra conditions for the linearity bench (brief rows: supply 3.0-3.6 V, IBIAS from
# a reference of 500 nA +-15 %, the VREF tolerance of the datasheet)
dict set bench::corners tt_27_3v0 {mos mos_tt res res_typ temp 27 vdd 3.0}
dict set bench::corners tt_27_3v6 {mos mos_tt res res_typ temp 27 vdd 3.6}
dict set bench::corners tt_ib425 {mos mos_tt res res_typ temp 27 vdd 3.3 ibias 425n}
dict set bench::corners tt_ib575 {mos mos_tt res res_typ temp 27 vdd 3.3 ibias 575n}
dict set bench::corners ssbcs_m40_3v0_ib425 {mos mos_ss res res_bcs temp -40 vdd 3.0 ibias 425n}
dict set bench::corners ss_m40_3v0_vref0v80 {mos mos_ss res res_wcs temp -40 vdd 3.0 vref 0.80}
dict set bench::corners ff_125_3v6_vref0v70 {mos mos_ff res res_bcs temp 125 vdd 3.6 vref 0.70}
set extra_corners {tt_27_3v0 tt_27_3v6 tt_ib425 tt_ib575 ssbcs_m40_3v0_ib425 ss_m40_3v0_vref0v80 ff_125_3v6_vref0v70}
set vlo 0.3; set vhi 3.0

# --- netlist: xschem, always fresh; design numbers read back from it --------------
# (the bench procedures are shared with the top's bench: bench_procs.tcl)
source [file join $::top blocks adder bench_procs.tcl]
set ::view schematic
set net [dict get [xschem_netlist [file join $::top blocks adder adder.sch]] sim]
set nettext [readfile $net]
set dut_call "XA VDD 0 VIN1 VIN2 VREF VOUT IBIAS adder"
set ideal_ibias 1
set vg1 xa.vg1; set vg2 xa.vg2
set idd_note "max over the sweeps, IBIAS excluded"
set mc_mirrors {p1 xmp.xco xmp.xci p XMP  p2 xmd.xco xmd.xci p XMD  n xmn.xco xmn.xci n XMN
                m78 xc1.xm8.xm1 xc1.xm7.xm1 n "M8/M7 (XC1)"  m56 xc1.xm5.xm1 xc1.xm6.xm1 n "M5/M6 (XC1)"}
set startup_target final; set startup_probe ""
# gear at its default trtol first: with the A and B wells' isolation on the
# wells and four GN units, gear with trtol 1 stopped at 38 us ('timestep too
# small' on a sink's cascode node, tt, schematic) where default gear ran through
set startup_options [list ".option method=gear" ".option method=gear trtol=1"]
set startup_timeout 600
read_design $nettext $net
bench::row $blk schematic rin_netlist tt [format %.5g [expr {$nrin*$rseg}]] ohm "$nrin segments [format %.4g $rseg] ohm"
bench::row $blk schematic r0_netlist tt [format %.5g [expr {$nr0*$rseg}]] ohm "$nr0 segments"
bench::row $blk schematic k_netlist tt [format %.5f $k] - "R0/Rin"

# --- run ---------------------------------------------------------------------------
set nl_tt 0
foreach c $corners {
    set nlc [linearity $blk $c $net]
    if {$c eq "tt"} { set nl_tt $nlc }
    mirrors $c
    set st [step $c]
    set f3 [ac $c]
    if {$c eq "tt"} { set f3_tt $f3 }
}

foreach c $extra_corners {
    set nlc [linearity $blk $c $net]
    if {[string match *ib4* $c] || [string match *ib5* $c]} {
        bench::row $blk schematic nonlinearity_ibias $c [format %.4f $nlc] "%FS" "IBIAS [cval $c ibias $ibias]"
    }
}
foreach c {tt ss_m40_3v0 ff_125_3v6} { startup $c }
supply_sensitivity

# --- Monte Carlo: run counts from the sampling error --------------------------------
# A 1-sigma estimate from n runs has a relative standard error of about
# 1/sqrt(2(n-1)) (bench_procs.tcl, mc_se): 15 % at 24 runs, 21 % at 12, 32 %
# at 6. The seeds are fixed, but any change of the netlist redraws the numbers
# every device gets, so a row whose true value lies within a few standard
# errors of its limit passes or fails by the draw (XMN in place read 0.417 %
# on main and 0.513 % on branch wells, seeds 1..24 both). P below: the
# probability that a run crosses the limit if the true sigma is the best
# estimate ((n-1) s^2/sigma^2 is chi-square with n-1 degrees of freedom).
# Best estimates measured 2026-12-16 on the schematic: each mirror alone,
# 3000 runs at tt, 1500 at ss and ff; the whole adder, 200 runs at tt and
# 100 at ss and ff; the extraction's gain, 40 runs at ss.
#
# - Mirror rows (0.5 % at mc_tt; 0.6 % for the largest at ss and ff), each
#   mirror alone at its in-place bias (bench_procs.tcl, mirror_alone_mc;
#   75-130 ms of ngspice CPU a run for all five):
#     tt: XMP 0.358, XMD 0.360, XMN 0.431, M8/M7 0.430, M5/M6 0.430 %
#     ss: 0.406, 0.406, 0.465, 0.476, 0.460 %;  ff: 0.296, 0.296, 0.368, 0.369, 0.356 %
#   In place in the whole adder (24 runs at tt, 12 at ss): P = 12 % for each
#   of XMN, M8/M7, M5/M6 at tt and 10 % for the largest at ss. Alone: 400
#   runs at tt (standard error 3.5 %, a 16 % margin is 4.3 of them: P 4e-6
#   per row), 150 at ss (26 % margin, 5.8 %: P 7e-6), 50 at ff (63 %, 10 %:
#   P 3e-9).
# - Gain sigma of each input (0.5 %), whole adder, VIN1 and VIN2 pooled (the
#   same quantity; correlated 0.7 through the common output mirrors): tt
#   0.256, ss 0.271, ff 0.218 %. Schematic: 24 runs at tt (P 2e-9); at ss and
#   ff 12 runs gave P 1e-4 and 2e-8, now 16 (P 8e-6, 1e-10). Extraction: the
#   same devices, so the same sigma (40 runs at ss: 0.296 and 0.284 %, within
#   their 11 % standard error of the schematic's 0.271): 6 runs gave P 2e-3
#   (tt), 5e-3 (ss; 1e-2 with the extraction's own 0.29 %), 8e-5 (ff) per
#   row. Now 12 at tt (P 2e-5), 16 at ss (8e-6; 9e-5 at 0.29 %), 8 at ff
#   (5e-6), each run the small-signal run alone (what = gain: it solves its
#   own operating point, so the separate one only doubled the run; 4 s of CPU
#   a run at ss): about the CPU of the 6 runs before.
# - Output offset sigma (30 mV): tt 15.2 mV (P 7e-10 at 24 runs), ss 17.7 mV
#   (P 9e-4 at 12 runs, 2e-4 at 16).
# - Not made robust here: hand_gain_sigma_err and hand_offset_sigma_err (the
#   tt runs against the hand's Pelgrom figures, limit +-30 %). The best
#   estimates are +20 % (VIN1; +15 % pooled) and +3 %, so at 24 runs P = 26 %
#   and 5 %; more runs alone do not fix the first (its true value is 8 % from
#   the limit: about 800 runs), the hand estimate must come closer first
#   (blocks/adder/README.md).
set nmc [expr {$short ? 24 : 80}]
set nmc_c [expr {$short ? 16 : 30}]
lassign [montecarlo tt tt {mos_tt_mismatch res_typ_mismatch} $nmc] gsig_tt offsig_tt
montecarlo ss_m40_3v0 ss_m40_3v0 {mos_ss_mismatch res_wcs_mismatch} $nmc_c
montecarlo ff_125_3v6 ff_125_3v6 {mos_ff_mismatch res_bcs_mismatch} $nmc_c
# (process statistics: the gain sigma is 0.006 %, no margin question)
montecarlo process tt {mos_tt_stat res_typ_stat} [expr {$short ? 12 : 30}]

# the signal mirrors alone at their in-place bias (rows mirror_sigma_*): the
# same run counts in the short and the full form (they are cheap, and the CI
# form must be robust by itself)
set mirror_alone {
    p1  {pmirror XMP in xa.sump out vout vc xa.vcp iin xmp.xci}
    p2  {pmirror XMD in xa.o1 out xa.nd vc xa.vcp iin xmd.xci}
    n   {nmirror XMN in xa.nd out vout iin xmn.xci}
    m78 {ncv "M8/M7 (XC1)" num {xa.xc1.b xa.xc1.a vref} den {xa.xc1.d xa.xc1.a vref}}
    m56 {ncv "M5/M6 (XC1)" num {xa.xc1.a xa.xc1.b xa.vg1} den {xa.xc1.c xa.xc1.b xa.vg1}}
}
set mirror_runs {tt 400 ss_m40_3v0 150 ff_125_3v6 50}
foreach c {tt ss_m40_3v0 ff_125_3v6} mos {mos_tt_mismatch mos_ss_mismatch mos_ff_mismatch} {
    mirror_alone_mc $blk $c $mos [dict get $mirror_runs $c] $net
}

# schematic faults: each edit runs the linearity bench at tt and ss (a mismatch
# fault, expecting a mirror_sigma row: the mirrors alone at tt); the fault's
# rows carry its id as block, so the checker judges them under the adder's limits
set ff [file join $::top tests cases schfaults_adder.tcl]
set faultnl {}
if {[file exists $ff]} {
    foreach {id spec} [read_schfaults $ff] {
        set fn [fault_netlist $id $spec]
        if {[string match mirror_sigma_* [lindex [dict get $spec expect] 0]]} {
            # a mismatch fault: the mirrors alone at the fault's own in-place bias
            mirror_alone_mc $id tt mos_tt_mismatch 50 $fn
        } else {
            foreach c {tt ss_m40_3v0} { linearity $id $c $fn }
        }
    }
}

# --- hand analysis against simulation ------------------------------------------------
set hand [dict create]
set af [file join $::build results analysis.tsv]
if {![file exists $af]} { die "adder bench: no hand analysis ($af); run 'make analysis'" }
foreach line [lrange [split [string trim [readfile $af]] \n] 1 end] {
    # (not k: it is the design's R0/Rin, read by the benches below)
    lassign [split $line \t] b v c kc m u d
    dict set hand $c $m
}
proc cmp {check handkey simval detail} {
    if {![dict exists $::hand $handkey]} { die "adder bench: hand figure $handkey missing" }
    set h [dict get $::hand $handkey]
    bench::row $::blk schematic $check tt [format %.2f [expr {100.0*($simval/$h - 1.0)}]] % \
        "sim [format %.4g $simval] vs hand [format %.4g $h] ($detail)"
}
cmp hand_rin_err rin_hand [expr {$nrin*$rseg}] "netlist Rin vs hand"
cmp hand_r0_err r0_hand [expr {$nr0*$rseg}] "netlist R0 vs hand"
cmp hand_bw_err bw_hand [expr {$f3_tt/1e3}] "bandwidth kHz"
cmp hand_gain_sigma_err gain_sigma_hand $gsig_tt "Monte Carlo gain sigma %, VIN1"
cmp hand_offset_sigma_err offset_sigma_hand $offsig_tt "Monte Carlo output offset sigma mV"
# supply current and body-effect v_e: from the rows written above
foreach r $bench::rows {
    lassign $r b v c kc m
    if {$b eq $blk && $v eq "schematic" && $c eq "supply_current" && $kc eq "tt"} { set idd_tt $m }
    if {$b eq "adder_noiso" && $c eq "ve_max" && $kc eq "tt"} { set ve_noiso $m }
}
cmp hand_idd_err idd_hand $idd_tt "supply current uA"
if {[info exists ve_noiso]} { cmp hand_ve_noiso_err ve_noiso_hand $ve_noiso "v_e with the body effect (isolation removed), mV" }

# --- the extracted layout (view pex) ------------------------------------------------
# The same benches on Magic's extraction of blocks/adder/layout.tcl (with the
# isolated wells' junction model, flow.tcl pex) at the three corners of the
# issue, and Monte Carlo of the gain with fewer runs. Each planted layout fault
# (tests/cases/faults_adder.tcl) whose check is a bench figure runs the
# linearity bench on its own extraction (rows with the fault id as block).
set ::view pex
set net [bench::netlist pex $blk]
set pexdevs [pexdev::load $net adder xa]
foreach c {tt ss_m40_3v0 ff_125_3v6} {
    linearity $blk $c $net
    mirrors $c
    step $c
    ac $c
}
# (the extraction is about ten times the schematic's nodes: fewer runs, the
# gains alone; run counts from the margins: see above)
montecarlo tt tt {mos_tt_mismatch res_typ_mismatch} [expr {$short ? 12 : 40}] gain
montecarlo ss_m40_3v0 ss_m40_3v0 {mos_ss_mismatch res_wcs_mismatch} [expr {$short ? 16 : 40}] gain
montecarlo ff_125_3v6 ff_125_3v6 {mos_ff_mismatch res_bcs_mismatch} [expr {$short ? 8 : 40}] gain
foreach u [lrange [bench::units_for $blk {ve_max nonlinearity gain_err_in1 gain_err_in2}] 1 end] {
    set fnet [bench::netlist pex $u]
    foreach c [expr {$short ? {tt} : {tt ss_m40_3v0}}] { linearity $u $c $fnet }
}
set ::view schematic

bench::write [lindex $argv 0]
