# Benches of the top, adder_top (issue 7): the adder biased by its own
# reference (blocks/bias: its IOUT drives the adder's IBIAS), no ideal current
# source anywhere. The measurements are the adder's (blocks/adder/bench_procs.tcl,
# shared with blocks/adder/bench.tcl) with ::ideal_ibias 0, on
#   view schematic  xschem's netlist of blocks/adder_top/adder_top.sch
#   view pex        Magic's extraction of the top's layout (bench::netlist pex
#                   adder_top: build/units/adder_top/pex/adder_top.spice, also
#                   published as build/adder_top/pex/adder_top.spice)
# In the bench's copy of either netlist a zero-volt source VMIB sits between
# the reference's IOUT and the adder's IBIAS (subcircuit adder_top only: the
# line "XB VDD VSS IBIAS bias" becomes "XB VDD VSS IBIASB bias" + "VMIB IBIASB
# IBIAS 0"; in the extraction, where the reference's cells sit in the top, the
# same at the IOUT pin of its cell with that pin, bias_pco), so the current the
# reference gives the adder is read as i(v.xt.vmib) in every view.
#
#   linearity   nonlinearity, gain error of each input, virtual ground, output
#               span, supply current of the whole top (adder + reference)
#   op          offset; the IBIAS node and the reference's current into it;
#               the operating point the start-up must reach (VIN1 2.0, VIN2 1.2 V)
#   step, ac    settling, slew; bandwidth, PSRR at DC and 10 kHz (the VDD ripple
#               reaches VOUT through the adder and through the reference's IOUT)
#   startup     VDD 0 -> full in 10 us, nothing else helps the reference start:
#               VOUT within 0.1 % FS of its operating point (startup) and the
#               reference's IOUT within 1 % of its operating point (startup_ibias)
#   montecarlo  gain of each input (kit mismatch of adder and reference, fixed
#               seeds 1..n): extraction at tt (both forms), more in the full form
#   faults      tests/cases/schfaults_adder_top.tcl: netlist edits of the top's
#               schematic, each run on the bench of the check it names
# Bench conditions as the adder's datasheet: VREF 0.75 V through 1 kohm,
# VOUT loaded with 0.5 pF.
# Corners: tt, ss_m40_3v0, ff_125_3v6 in both views.
# EMSOMA_SHORT=1 (make test): the same rows, a coarser DC step, 6 Monte Carlo
# runs on the extraction at tt and none on the schematic. `make` (full form)
# adds Monte Carlo runs (extraction 30 at tt, 12 at ss and ff; schematic 40,
# 20, 20 with the offset).
source [file join $env(EMSOMA_TOP) flow bench.tcl]

set blk adder_top
set short [expr {[info exists env(EMSOMA_SHORT)] && $env(EMSOMA_SHORT) eq "1"}]
set vref 0.75; set rvref 1k; set cl 0.5p
set ibias 500n          ;# (the adder bench's ideal source; unused here: ideal_ibias 0)
set vlo 0.3; set vhi 3.0
set out [file normalize [lindex $argv 0]]
source [file join $::top blocks adder bench_procs.tcl]
# deck folders cleared at the start: no figure or plot of an earlier run (or view) is read
file delete -force [file join $::build benches $blk]
file mkdir [file join $::build benches $blk]

set ideal_ibias 0
set idd_note "max over the sweeps, whole top: adder and reference"
set mc_mirrors {}
set startup_target op
set startup_probe v.xt.vmib
# Start-up integration: the extraction's junction diodes of the isolated wells
# and the reference's zero-current state make the power-up stiff, and no one
# setting runs every corner (measured on both views; ngspice CPU seconds with
# its default two threads, on a loaded machine):
#   A  gear, trtol 2, itl4 100, chgtol 1e-15 (docs/kit-notes.md): runs tt
#      (schematic 17 s, extraction 41 s) and ss, -40 C (21 s, 48 s); at ff,
#      125 C it stalls at 1e-18 s steps on the schematic (stopped after the
#      time limit: 741 s of CPU lost) and stops at 3.9 us on the extraction
#   B  gear, trtol 2: runs ff, 125 C (12 s, 26 s); stops on an isolbox
#      diode at ss, -40 C (kit notes)
#   (gear, trtol 1, itl4 50 ran nowhere that A or B did not: stalled at ff on
#   the schematic, stopped at 5.7 us at ff on the extraction)
#   C  trap, trtol 2: with the redesigned reference (branch ref) A and B both
#      stop at 4.0 us at ff, 125 C on the schematic ("timestep too small",
#      node vref, as the reference's core starts); C runs it (12 s); plain
#      gear ran it with MBN at 1u but needed over 900 s with MBN at 2u, and
#      trap with the default trtol stops at 3.1 us; on the extraction at ff
#      B runs
#   D  gear, trtol 2, itl4 100, chgtol 1e-16: with the final reference A, B
#      and C all stop (5.9, 4.8, 3.6 us, on isolbox diodes) on the extraction
#      at ss, -40 C; D runs it (51 s), and so do gear trtol 1 itl4 100 chgtol
#      1e-15, A with reltol 5e-4 and A with abstol 1e-13, all four settling
#      VOUT in 142.9-143.1 us (measured by hand on the bench's deck)
#   E  A with rshunt 1e13 (the decks' 1e12 overridden): with the adder of the
#      wells merge and the redesigned reference, A, B, C, D all stop at ss,
#      -40 C on the schematic, on the adder's own nodes (xs1/xs2 nbu stacks'
#      inner node m, as GN rises and the stacks turn on from the bottom, at
#      51.6 us; C at 40 us on an isolbox diode); so did twelve other settings
#      (reltol 5e-4, abstol 1e-13, trtol 1 or 3, chgtol 1e-14, maxord 2,
#      vntol 1e-7, gmin 1e-13, klu, tmax 20n or 0.1u, tstep 0.25u or 1u, trap
#      xmu 0.2). An ideal current source replaying the reference's own IOUT
#      waveform stops the same way (28.6 us), a plain 5-18 us ramp to 467 nA
#      does not: the stall is the adder's, set off by the shape of its bias
#      current's arrival. E runs it (13 s). Its operating point equals the
#      decks' (1.3865 V with rshunt 1e12 or 1e13); the transient parks 1.4 mV
#      above it from 120 us on (a node held only by leakage), inside the
#      2.0 mV band but not settled to it: a finding for the adder.
# So each corner tries the setting measured to run it first, the others after
# it (each stopped after startup_timeout s of CPU time); the row's detail
# names the one used.
set su_A ".option method=gear trtol=2 itl4=100 chgtol=1e-15"
set su_B ".option method=gear trtol=2"
set su_C ".option method=trap trtol=2"
set su_D ".option method=gear trtol=2 itl4=100 chgtol=1e-16"
set su_E ".option method=gear trtol=2 itl4=100 chgtol=1e-15 rshunt=1e13"
proc su_options {corner} {
    if {$corner eq "ff_125_3v6"} { return [list $::su_B $::su_A $::su_C $::su_D $::su_E] }
    if {$corner eq "ss_m40_3v0" && $::view eq "schematic"} { return [list $::su_E $::su_A $::su_B $::su_C $::su_D] }
    return [list $::su_A $::su_B $::su_C $::su_D $::su_E]
}
proc startup_at {corner args} {
    set ::startup_options [su_options $corner]
    startup $corner {*}$args
}
set startup_timeout 300

# --- the top's netlist in a bench ---------------------------------------------------
# The pins of subcircuit adder_top, in the order of its .subckt line; the deck
# places it as XT with the bench's node of each pin (VSS is ground).
proc subckt_pins {text file} {
    if {![regexp -nocase -line {^\.subckt\s+adder_top\s+(.*)$} $text -> pins]} { die "adder_top bench: no subcircuit adder_top in $file" }
    set pins [string toupper [regexp -all -inline {\S+} $pins]]
    if {[lsort $pins] ne [lsort {VDD VSS VIN1 VIN2 VREF VOUT}]} { die "adder_top bench: pins of adder_top in $file are '$pins', not VDD VSS VIN1 VIN2 VREF VOUT" }
    return $pins
}
proc top_call {pins} {
    return "XT [join [lmap p $pins {expr {$p eq {VSS} ? 0 : $p}}]] adder_top"
}
# The bench's copy of a netlist with VMIB between the reference's output and
# IBIAS (inside subcircuit adder_top): at the one instance of subcircuit bias
# (the schematic), or, in the extraction, where the layout places the
# reference's cells in the top itself (blocks/adder_top/layout.tcl), at the
# IOUT pin of the one instance, placed in adder_top, of a reference's cell
# that has that pin (the output cascode's array, subcircuit bias_pco; before
# the redesign the output array bias_pa).
proc probed {text file name} {
    set lines {}; set in 0; set hit 0
    # the reference's cells with a pin IOUT, and that pin's position
    set iout {}
    foreach {- c pins} [regexp -all -nocase -line -inline {^\.subckt\s+(bias_\S+)\s+(.*)$} $text] {
        set k [lsearch -exact [string toupper [regexp -all -inline {\S+} $pins]] IOUT]
        if {$k >= 0} { dict set iout [string tolower $c] $k }
    }
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+adder_top\s} $l]} { set in 1 }
        if {$in && [regexp -nocase {^\.ends} $l]} { set in 0 }
        set t [regexp -all -inline {\S+} $l]
        set c [string tolower [lindex $t end]]
        # (Magic may append ports to the placed cell for nets the parent's
        # shapes couple to: XB VDD VSS IBIAS B/PG B/PC B/VB bias; IOUT stays third)
        if {$in && [regexp -nocase {^(X\S+ \S+ \S+ )(\S+)((?: \S+)* bias)\s*$} $l -> a n b]} {
            set l "$a${n}B$b\nVMIB ${n}B $n 0"; incr hit
        } elseif {$in && [regexp -nocase {^X} $l] && [dict exists $iout $c]} {
            set k [expr {[dict get $iout $c] + 1}]
            set n [lindex $t $k]
            lset t $k ${n}B
            set l "[join $t]\nVMIB ${n}B $n 0"; incr hit
        }
        lappend lines $l
    }
    if {$hit != 1} { die "adder_top bench: the reference's output (one instance of subcircuit bias, or of its cell with pin IOUT: [dict keys $iout]) found $hit times in adder_top of $file, not once" }
    set f [file join $::build benches $::blk $name]
    writefile $f [join $lines \n]
    return $f
}
# ngspice name of an inner net of the adder (VG1, VG2) in an extraction: a net
# of adder_top's own named NET or PATH/NET (Magic names the placed adder's nets
# A/VG1 ...), else NET inside the instance of subcircuit adder. Read through a
# VCVS probe: an extracted name holds a '/', which an expression would divide by.
proc pex_node {text name file} {
    set body {}; set in 0
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+adder_top\s} $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} break
        if {$in && $l ne "" && [string index $l 0] ne "*"} { lappend body $l }
    }
    set hits {}
    foreach l $body {
        foreach t [lrange [regexp -all -inline {\S+} $l] 1 end] {
            if {[string first = $t] >= 0} break
            if {[regexp -nocase "(^|/)$name\$" $t]} { lappend hits $t }
        }
    }
    set hits [lsort -unique $hits]
    if {[llength $hits] == 1} { return "xt.[string tolower [lindex $hits 0]]" }
    if {[llength $hits] > 1} { die "adder_top bench: more than one net for $name in adder_top of $file: $hits" }
    foreach l $body {
        set t [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $t end]] eq "adder" && [string match -nocase x* [lindex $t 0]]} {
            return "xt.[string tolower [lindex $t 0]].[string tolower $name]"
        }
    }
    die "adder_top bench: no net $name in adder_top of $file (neither a net of the top nor an instance of subcircuit adder)"
}
# Set up a view: ::view ::net ::nettext ::dut_call ::vg1 ::vg2 (and k from the netlist).
proc use_view {view file} {
    set ::view $view
    set text [readfile $file]
    set pins [subckt_pins $text $file]
    set ::net [probed $text $file adder_top.$view.probed.spice]
    set ::nettext [readfile $::net]
    set call [top_call $pins]
    if {$view eq "schematic"} {
        set ::dut_call $call
        set ::vg1 xt.xa.vg1; set ::vg2 xt.xa.vg2
    } else {
        set ::dut_call "$call
EPVG1 PVG1 0 [pex_node $text VG1 $file] 0 1
EPVG2 PVG2 0 [pex_node $text VG2 $file] 0 1"
        set ::vg1 pvg1; set ::vg2 pvg2
    }
    # k and the full-scale span from the schematic's chains (the extraction
    # has the same resistors as one merged rppd per segment: not counted)
    if {$view eq "schematic"} { read_design $::nettext $file }
}

# --- op: offset, the reference's current, the start-up's target -----------------------
# At VIN1 = VIN2 = VREF: offset, V(IBIAS), i(VMIB); then (target 1) VIN1 2.0 V,
# VIN2 1.2 V: the operating point proc startup settles to (cached for it).
proc opcheck {corner {unit ""} {netfile ""} {target 1}} {
    if {$unit eq ""} { set unit $::blk }
    if {$netfile eq ""} { set netfile $::net }
    set pre [expr {$unit eq $::blk ? "" : "${unit}_"}]
    set body ".control
op
let off = v(vout)-v(vref)
echo \"offset \$&off\" >> results.txt
let vib = v(xt.ibias)
echo \"vibias \$&vib\" >> results.txt
let ib = i($::startup_probe)
echo \"ibias \$&ib\" >> results.txt
"
    if {$target} {
        append body "alter V1 dc = 2.0
alter V2 dc = 1.2
op
let vop = v(vout)
echo \"vop \$&vop\" >> results.txt
let iop = i($::startup_probe)
echo \"iop \$&iop\" >> results.txt
"
    }
    append body ".endc"
    set r [bench::run $::blk ${pre}op_[viewtag]$corner [deck $corner $body netlist $netfile]]
    if {$target} { dict set ::startup_opcache "$unit $::view $corner" [dict filter $r key vop iop] }
    bench::row $unit $::view offset $corner [format %.4f [expr {1e3*[dict get $r offset]}]] mV "V(VOUT)-V(VREF) at VIN1 = VIN2 = VREF"
    bench::row $unit $::view ibias_pin_voltage $corner [format %.4f [dict get $r vibias]] V "V(IBIAS): the reference's IOUT into the adder's IBIAS termination"
    bench::row $unit $::view ibias_current $corner [format %.3f [expr {1e9*abs([dict get $r ibias])}]] nA "the reference's IOUT into the adder's IBIAS (VMIB), VIN = VREF"
    return $r
}

# --- Monte Carlo of the gain (the issue's short fixed-seed run) ---------------------
# The adder's proc montecarlo with 'gain': one small-signal run per seed at
# VIN1 = VIN2 = VREF (VIN1 ac 1, VIN2 ac 1 at 90 degrees: Re and Im of VOUT at
# 1 Hz are the two gains), no separate operating point. Seeds 1..n. 12 runs in
# the short form: a 1-sigma estimate from n runs has a relative standard error
# of about 1/sqrt(2(n-1)), 32 % at 6 runs (the first version of this bench),
# 21 % at 12; the extraction's gain sigma sits near 0.27 % against 0.5, so at
# 6 runs a CI run crossed the limit with a probability of about 1e-2 per row,
# at 12 about 1e-4 (blocks/adder/README.md, Monte Carlo).

# every figure of one view at one corner
proc corner_benches {c} {
    linearity $::blk $c $::net
    opcheck $c
    step $c
    ac $c
}

# tt and the issue's two extremes, in both views. The schematic's sf_27_3v3 and
# fs_27_3v3 are left out: about 90 s of ngspice CPU each (linearity, op, step,
# AC). Measured once (2026-12-16, schematic) every row passed there, close to
# tt: supply 3.68 / 3.50 uA (tt 3.59), reference 507 / 482 nA (495), offset
# -0.82 / -1.23 mV (-1.02), settling 38.3 / 39.7 us (38.9), PSRR at 10 kHz
# 30.5 / 30.5 dB (30.5).
set corners {tt ss_m40_3v0 ff_125_3v6}
set su_corners {tt ss_m40_3v0 ff_125_3v6}

# the extraction must exist before anything is measured (make builds it first:
# the bench's target depends on every extraction)
set pexfile [bench::netlist pex $blk]

# ================================================================ schematic
set schfile [dict get [xschem_netlist [file join $::top blocks adder_top adder_top.sch]] sim]
use_view schematic $schfile
foreach c $corners { corner_benches $c }
foreach c $su_corners { startup_at $c }
if {!$short} {
    montecarlo tt tt {mos_tt_mismatch res_typ_mismatch} 40
    montecarlo ss_m40_3v0 ss_m40_3v0 {mos_ss_mismatch res_wcs_mismatch} 20
    montecarlo ff_125_3v6 ff_125_3v6 {mos_ff_mismatch res_bcs_mismatch} 20
}

# schematic faults: each netlist edit (of the probed schematic) runs the bench
# of the check it names at the corners it names (default tt); rows carry the
# fault id as block, judged under adder_top's limits (flow/run_tests.tcl)
set ff [file join $::top tests cases schfaults_adder_top.tcl]
if {[file exists $ff]} {
    foreach {id spec} [read_schfaults $ff] {
        set fn [fault_netlist $id $spec]
        set check [lindex [dict get $spec expect] 0]
        set fc [expr {[dict exists $spec corners] ? [dict get $spec corners] : {tt}}]
        foreach c $fc {
            switch -glob $check {
                startup* {
                    # judged against the good top's operating point at the
                    # corner: a reference that stays off has its own (zero-
                    # current) solution, which must not count as 'settled'
                    dict set ::startup_opcache "$id schematic $c" [dict get $::startup_opcache "$blk schematic $c"]
                    startup_at $c $id $fn
                }
                ibias_current - offset { opcheck $c $id $fn 0 }
                gain_err_in1 { linearity $id $c $fn in1 }
                gain_err_in2 { linearity $id $c $fn in2 }
                ve_max { linearity $id $c $fn sum }
                nonlinearity - supply_current - out_span { linearity $id $c $fn }
                default { die "adder_top bench: fault $id expects $check, which this bench does not run for faults" }
            }
        }
    }
}

# ================================================================ extraction
use_view pex $pexfile
foreach c $su_corners { corner_benches $c }
foreach c $su_corners { startup_at $c }
montecarlo tt tt {mos_tt_mismatch res_typ_mismatch} [expr {$short ? 12 : 30}] gain
if {!$short} {
    montecarlo ss_m40_3v0 ss_m40_3v0 {mos_ss_mismatch res_wcs_mismatch} 16 gain
    montecarlo ff_125_3v6 ff_125_3v6 {mos_ff_mismatch res_bcs_mismatch} 16 gain
}
set ::view schematic
bench::write $out
