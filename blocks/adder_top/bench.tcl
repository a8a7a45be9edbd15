# Benches of the top, adder_top (issue 7): the adder biased by its own
# reference (blocks/bias: its IOUT drives the adder's IBIAS), no ideal current
# source anywhere. The measurements are the adder's (blocks/adder/bench_procs.tcl,
# shared with blocks/adder/bench.tcl), on
#   view schematic  xschem's netlist of blocks/adder_top/adder_top.sch, with a
#                   zero-volt source VMIB put in the reference's output (the
#                   bench's copy only) to read the current it gives the adder
#   view pex        the extraction of the top's layout, build/adder_top/pex/adder_top.spice
#                   (flow.tcl pex publishes it); subcircuit adder_top, the
#                   schematic's pins. Missing: the schematic's rows are written,
#                   then the bench stops with an error.
#
#   linearity   nonlinearity, gain error of each input, virtual ground, output
#               span, supply current of the whole top (adder + reference)
#   op          offset, the IBIAS node voltage and (schematic) the reference's current
#   step, ac    settling, slew; bandwidth, PSRR at DC and 10 kHz (the VDD ripple
#               reaches VOUT through the adder and through the reference's IOUT)
#   startup     VDD 0 -> full in 10 us, nothing else helps the reference start:
#               VOUT within 0.1 % FS of its operating point; (schematic) the
#               reference's IOUT within 1 % of its operating point
#   montecarlo  gain of each input (kit mismatch of adder and reference, fixed seeds 1..n)
#   faults      tests/cases/schfaults_adder_top.tcl: netlist edits of the top's
#               schematic that must fail the check they name
# Bench conditions as the adder's datasheet: VREF 0.75 V through 1 kohm,
# VOUT loaded with 0.5 pF. EMSOMA_SHORT=1 (make test) is the short form: the
# extraction at three corners, the schematic at tt (and its start-up at three),
# fewer Monte Carlo runs; `make` runs every corner and more runs.
# EMSOMA_ADDER_TOP_STANDIN=FILE runs the pex view on FILE instead (development
# against a stand-in extraction); it refuses to write build/results/ then.
source [file join $env(EMSOMA_TOP) flow bench.tcl]

set blk adder_top
set short [expr {[info exists env(EMSOMA_SHORT)] && $env(EMSOMA_SHORT) eq "1"}]
set vref 0.75; set rvref 1k; set cl 0.5p
set ibias 500n          ;# (the adder bench's ideal source; unused on the top)
set vlo 0.3; set vhi 3.0
set out [file normalize [lindex $argv 0]]
set standin [expr {[info exists env(EMSOMA_ADDER_TOP_STANDIN)] ? [file normalize $env(EMSOMA_ADDER_TOP_STANDIN)] : ""}]
if {$standin ne "" && [file dirname $out] eq [file normalize [file join $::build results]]} {
    die "adder_top bench: EMSOMA_ADDER_TOP_STANDIN is set: a stand-in's figures must not go to build/results/ (give another output file)"
}
source [file join $::top blocks adder bench_procs.tcl]
# deck folders cleared at the start: no figure or plot of an earlier run (or view) is read
file delete -force [file join $::build benches $blk]
file mkdir [file join $::build benches $blk]

set ideal_ibias 0
set idd_note "max over the sweeps, whole top: adder and reference"
set mc_mirrors {}
set startup_target op
# Start-up integration: gear as the adder's, but no one setting runs the top
# through at every corner (schematic, measured): trtol 1 (the adder's) stalls
# at 5.3 us of the ramp at ff, 125 C while the reference starts (a 1e-18 s
# step, for minutes); the default trtol stops on the isolbox diode at tt;
# trtol 2 runs tt and ff but stops on the isolbox diode at 82 us at ss, -40 C,
# where trtol 1 with itl4 50 runs. The settling time agrees within 1 us
# between the settings that run through (tt: 111.4-112.4 us for trtol 1, 2, 3).
# The bench tries them in turn (each stopped after startup_timeout seconds)
# and names the one used in the row's detail.
set startup_options [list ".option method=gear trtol=2" ".option method=gear trtol=1 itl4=50"]
set startup_timeout 600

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
# The body lines of subcircuit adder_top (continuations joined).
proc top_body {text} {
    set body {}; set in 0
    foreach l [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\.subckt\s+adder_top\s} $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} break
        if {$in} { lappend body $l }
    }
    return $body
}
# ngspice name of an inner net of the top (VG1, VG2, IBIAS) in an extraction:
# a net of adder_top's own named NET or PATH/NET, else NET inside the instance
# of subcircuit adder (or bias, for IBIAS = its IOUT)
proc pex_node {body name file} {
    set hits {}
    foreach l $body {
        if {[string index $l 0] eq "*" || $l eq ""} continue
        foreach t [lrange [regexp -all -inline {\S+} $l] 1 end] {
            if {[string first = $t] >= 0} break
            if {[regexp -nocase "(^|\[/.\])$name\$" $t]} { lappend hits $t }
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

# ================================================================ schematic
set ::view schematic
set schnet [dict get [xschem_netlist [file join $::top blocks adder_top adder_top.sch]] sim]
set schtext [readfile $schnet]
set pins [subckt_pins $schtext $schnet]
# the bench's copy with VMIB in the reference's output (inside adder_top only)
set probed {}; set in 0; set hit 0
foreach l [split $schtext \n] {
    if {[regexp -nocase {^\.subckt\s+adder_top\s} $l]} { set in 1 }
    if {$in && [regexp -nocase {^\.ends} $l]} { set in 0 }
    if {$in && [regexp {^(X\S+ \S+ \S+ )(\S+)( bias)$} $l -> a n b]} {
        set l "$a${n}_REF$b\nVMIB ${n}_REF $n 0"; incr hit
    }
    lappend probed $l
}
if {$hit != 1} { die "adder_top bench: the reference (an instance of bias) not found once in adder_top of $schnet" }
set nettext [join $probed \n]
set net [file join $::build benches $blk adder_top.probed.spice]
writefile $net $nettext
set dut_call [top_call $pins]
set vg1 xt.xa.vg1; set vg2 xt.xa.vg2; set nibias xt.ibias
set startup_probe v.xt.vmib
read_design $nettext $net

# offset at VIN1 = VIN2 = VREF; the IBIAS node; the reference's current (schematic);
# then the operating point the start-up bench settles to (VIN1 2.0 V, VIN2 1.2 V)
proc opcheck {corner} {
    set body ".control
op
let off = v(vout)-v(vref)
echo \"offset \$&off\" >> results.txt
let vib = v($::nibias)
echo \"vibias \$&vib\" >> results.txt
[expr {$::view eq {schematic} ? "let ib = i($::startup_probe)\necho \"ibias \$&ib\" >> results.txt" : ""}]
alter V1 dc = 2.0
alter V2 dc = 1.2
op
let vop = v(vout)
echo \"vop \$&vop\" >> results.txt
[expr {$::view eq {schematic} ? "let iop = i($::startup_probe)\necho \"iop \$&iop\" >> results.txt" : ""}]
.endc"
    set r [bench::run $::blk op_[viewtag]$corner [deck $corner $body]]
    # the start-up's target: VIN1 2.0 V, VIN2 1.2 V (proc startup)
    dict set ::startup_opcache "$::blk $::view $corner" [dict filter $r key vop iop]
    bench::row $::blk $::view offset $corner [format %.4f [expr {1e3*[dict get $r offset]}]] mV "V(VOUT)-V(VREF) at VIN1 = VIN2 = VREF"
    bench::row $::blk $::view ibias_pin_voltage $corner [format %.4f [dict get $r vibias]] V "V(IBIAS), the reference's output into the adder"
    if {[dict exists $r ibias]} {
        bench::row $::blk $::view ibias_current $corner [format %.3f [expr {1e9*abs([dict get $r ibias])}]] nA "the reference's IOUT into the adder's IBIAS"
    }
}

set corners {tt ss_m40_3v0 ff_125_3v6 sf_27_3v3 fs_27_3v3}
set sch_corners [expr {$short ? {tt} : $corners}]
foreach c $sch_corners {
    linearity $blk $c $net
    opcheck $c
    step $c
    ac $c
}
# operating point at the corners, cheap; the start-up at tt (short form: the
# extraction's start-up runs at the three corners) or the three corners
if {$short} { foreach c {ss_m40_3v0 ff_125_3v6} { opcheck $c } }
foreach c [expr {$short ? {tt} : {tt ss_m40_3v0 ff_125_3v6}}] { startup $c }
# Monte Carlo of the schematic: full form only (the short form's runs go to the extraction)
if {!$short} {
    montecarlo tt tt {mos_tt_mismatch res_typ_mismatch} 40
    montecarlo ss_m40_3v0 ss_m40_3v0 {mos_ss_mismatch res_wcs_mismatch} 20
    montecarlo ff_125_3v6 ff_125_3v6 {mos_ff_mismatch res_bcs_mismatch} 20
}

# schematic faults: each netlist edit (on the probed netlist) runs the bench of
# the check it names; rows carry the fault id as block
set ff [file join $::top tests cases schfaults_adder_top.tcl]
if {[file exists $ff]} {
    foreach {id spec} [read_schfaults $ff] {
        set fn [fault_netlist $id $spec]
        set check [lindex [dict get $spec expect] 0]
        switch -glob $check {
            startup* { startup tt $id $fn }
            gain_err_in1 { linearity $id tt $fn in1 }
            gain_err_in2 { linearity $id tt $fn in2 }
            nonlinearity - ve_max - supply_current { linearity $id tt $fn }
            default { die "adder_top bench: fault $id expects $check, which this bench does not run for faults" }
        }
    }
}

# ================================================================ extraction
set pexfile [file join $::build adder_top pex adder_top.spice]
if {$standin ne ""} { set pexfile $standin }
if {![file exists $pexfile]} {
    bench::write $out
    die "adder_top bench: no extracted netlist $pexfile (flow.tcl pex publishes it from blocks/adder_top/layout.tcl): the schematic's [llength $bench::rows] figure(s) are written to $out, the pex view is NOT measured"
}
set ::view pex
set net $pexfile
set ptext [readfile $net]
set pins [subckt_pins $ptext $net]
set body [top_body $ptext]
# the virtual grounds and IBIAS are read through VCVS probes (an extracted
# net name may hold a '/', which ngspice's expressions would divide by)
set dut_call "[top_call $pins]
EPVG1 PVG1 0 [pex_node $body VG1 $net] 0 1
EPVG2 PVG2 0 [pex_node $body VG2 $net] 0 1
EPIB PIB 0 [pex_node $body IBIAS $net] 0 1"
set vg1 pvg1; set vg2 pvg2; set nibias pib
set startup_probe ""
foreach c {tt ss_m40_3v0 ff_125_3v6} {
    linearity $blk $c $net
    opcheck $c
    step $c
    ac $c
    startup $c
}
set nmc_p [expr {$short ? 6 : 30}]
montecarlo tt tt {mos_tt_mismatch res_typ_mismatch} $nmc_p
if {!$short} {
    montecarlo ss_m40_3v0 ss_m40_3v0 {mos_ss_mismatch res_wcs_mismatch} 12
    montecarlo ff_125_3v6 ff_125_3v6 {mos_ff_mismatch res_bcs_mismatch} 12
}
if {$standin ne ""} {
    set bench::rows [lmap r $bench::rows {expr {[lindex $r 1] eq "pex" ? [lreplace $r 6 6 "STAND-IN [lindex $r 6]"] : $r}}]
}
set ::view schematic
bench::write $out
