# Shared helpers for the flow scripts (plain tclsh).
# Every kit tool runs with PDK=ihp-sg13g2 (the machine default is another kit).

proc die {msg} { puts stderr "emsoma: $msg"; exit 1 }

proc readfile {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc writefile {f data} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $data; close $h }

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { die "PDK_ROOT is not set (the kit lives in \$PDK_ROOT/ihp-sg13g2)" }
set ::env(PDK) ihp-sg13g2
proc kitdir {} { return [file join $::env(PDK_ROOT) ihp-sg13g2] }
set ::python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set ::ncpu [expr {[info exists ::env(EMSOMA_JOBS)] ? $::env(EMSOMA_JOBS) : 2}]
set ::magicrc [file join [kitdir] libs.tech magic ihp-sg13g2.magicrc]

# Run a command, output to log; on failure print the log tail and stop.
# run_logged -anyexit LOG cmd...: the exit code is not a verdict (the caller reads the report).
proc run_logged {log args} {
    set any 0
    if {$log eq "-anyexit"} { set any 1; set log [lindex $args 0]; set args [lrange $args 1 end] }
    file mkdir [file dirname $log]
    # a hung tool must not hang the run: every step has a time limit
    # (3000 s: the adder's benches on both views take about 20 min on 2 cores)
    set limit [expr {[info exists ::env(EMSOMA_STEP_TIMEOUT)] ? $::env(EMSOMA_STEP_TIMEOUT) : 3000}]
    if {[catch {exec timeout $limit {*}$args >& $log} err opts] && !$any} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS" && [lindex [dict get $opts -errorcode] 2] == 124} {
            die "[file tail [lindex $args 0]] stopped at the step time limit of $limit s (EMSOMA_STEP_TIMEOUT), log $log"
        }
        set tail [lrange [split [readfile $log] \n] end-25 end]
        die "[file tail [lindex $args 0]] failed ($code), log $log:\n[join $tail \n]"
    }
}

proc python {args} { run_logged_tee $::python {*}$args }

# Run and echo output (short tools whose output is the summary line).
proc run_logged_tee {args} {
    if {[catch {exec {*}$args 2>@1} out]} { die "[join $args] failed:\n$out" }
    if {$out ne ""} { puts $out }
}

# Magic, headless with the kit's rc; env is a key/value list of variables.
proc magic {script env log} {
    foreach {k v} $env { set ::env($k) $v }
    run_logged $log magic -dnull -noconsole -rcfile $::magicrc $script
    foreach {k v} $env { unset ::env($k) }
}

# Netlist an xschem schematic into build/xschem/NAME/: NAME.spice (simulation,
# top as .subckt) and NAME.lvs.spice (element lines for KLayout LVS). The LVS
# form is made from the simulation netlist (sim_to_cdl), not by xschem's own
# lvs_netlist mode: that mode writes rppd as 'R.. a b expr_eng(...) $SUB=..
# $[rppd]' with a formula value over continuation lines, and vectored
# instances (R1[19:0]) lose their prefix after the first one.
proc xschem_netlist {sch} {
    set name [file rootname [file tail $sch]]
    set out [file join $::build xschem $name]
    file mkdir $out/home
    set rc [file join [kitdir] libs.tech xschem xschemrc]
    set save $::env(HOME)
    set ::env(HOME) $out/home   ;# xschem writes ~/.xschem on every run
    # xschem looks up relative symbol names (a block's own cells, e.g. ncv.sym)
    # from its working directory: netlist from the schematic's folder
    set sch [file normalize $sch]
    set here [pwd]
    cd [file dirname $sch]
    file mkdir $out/sim
    # every block folder is on the symbol path: a block's schematic may place
    # another block's symbol (adder_top holds adder.sym and bias.sym)
    set libpath [join [lsort [glob -nocomplain -type d [file join $::top blocks *]]] :]
    set tcl "set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$libpath"
    set rcode [catch {run_logged $out/sim.log xschem -n -s -q -x --rcfile $rc --tcl $tcl -o $out/sim $sch} err]
    cd $here
    set ::env(HOME) $save
    if {$rcode} { error $err }
    file copy -force $out/sim/$name.spice $out/$name.spice
    writefile $out/$name.lvs.spice [sim_to_cdl [readfile $out/$name.spice]]
    return [dict create sim $out/$name.spice lvs $out/$name.lvs.spice]
}

# Simulation netlist -> element-line netlist: calls of the kit's device
# subcircuits (X.. sg13_hv_nmos/pmos, X.. rppd) become M/R element lines with
# the same nodes and parameters; calls of our own subcircuits stay X lines.
# Instance names lose xschem's vector brackets (XR1[3] -> R1_3).
#
# The kit's isolated-well device (X.. isolbox, pins p-well, n-well, substrate)
# becomes a D element line (the kit LVS reader takes 'D.. S I Bn isolbox l= w=',
# as the kit's own xschem LVS netlist writes it), its I pin on a net of its own
# (NBL_<inst>): the kit deck extracts I as the nBuLay, which it connects to
# nothing (measured: the layout's I net holds that one terminal; the n-well
# ring's net is not it). LVS then checks the well's p-well and substrate nets
# and its size (area and perimeter); the ring's net is the extraction's.
#
# Then the top subcircuit (the first one) is flattened: every call of a
# subcircuit defined in the file is replaced by its elements, instance and net
# names joined by '_' (XC1 -> XM1 -> net n1: C1_M1_n1; XIB[9] -> m: IB9_m).
# KLayout flattens them anyway (the layout has no such cells), but with names
# of its own; here the layout can carry the same names on its nets: parallel
# identical units (ten nbs units between IBIAS and VSS) are otherwise told
# apart only by guessing (MatchWithWarning), and a name on one net of each
# unit settles it.
# A subcircuit that is itself a laid-out block (blocks/NAME/layout.tcl: the
# adder and the bias inside adder_top) keeps its own net names, unprefixed:
# its layout cell carries the names its own sign-off uses, and the flat LVS
# names a net by its label alone, not by the instance path (measured: with
# prefixed names 23 unit nets of adder_top matched only by guessing). The
# block's device names still get the instance prefix. Two such blocks sharing
# an inner net name would join it in the reference: LVS reports the mismatch.
proc sim_to_cdl {text} {
    return [cdl_flatten [sim_to_cdl_lines $text] [laid_out_blocks]]
}
proc laid_out_blocks {} {
    return [lmap f [glob -nocomplain [file join $::top blocks * layout.tcl]] {string tolower [file tail [file dirname $f]]}]
}

proc cdl_flatten {text {keep {}}} {
    # subcircuits: name -> {pins lines}; the top is the first
    set subs [dict create]; set order {}; set head {}; set cur {}
    foreach l [split $text \n] {
        set t [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $t 0]] eq ".subckt"} {
            set cur [string tolower [lindex $t 1]]
            lappend order $cur
            dict set subs $cur [list [lindex $t 1] [lrange $t 2 end] {}]
            continue
        }
        if {[string tolower [lindex $t 0]] eq ".ends"} { set cur {}; continue }
        if {$cur eq {}} { append head $l \n; continue }
        if {![llength $t] || [string index [lindex $t 0] 0] eq "*"} continue
        set s [dict get $subs $cur]
        lset s 2 [concat [lindex $s 2] [list $l]]
        dict set subs $cur $s
    }
    if {![llength $order]} { return $text }
    set top [lindex $order 0]
    lassign [dict get $subs $top] tname tpins
    set out "$head.subckt $tname [join $tpins]\n"
    foreach l [cdl_expand $subs $top {} [dict create] [lsearch -all -inline -not -exact $keep $top]] { append out $l \n }
    append out ".ends $tname\n"
    return $out
}

# Lines of subcircuit 'sub' with its nets renamed: 'map' maps its pins to the
# caller's nets, other nets get the prefix; calls of known subcircuits expand.
# 'keep': subcircuits whose inner nets keep their own names (laid-out blocks);
# 'netprefix' prefixes this call's inner nets, 'prefix' its device names (they
# differ only inside a kept block: its nets unprefixed, its devices prefixed).
proc cdl_expand {subs sub prefix map {keep {}} {netprefix -}} {
    if {$netprefix eq "-"} { set netprefix $prefix }
    set out {}
    lassign [dict get $subs $sub] sname pins lines
    proc _net {n prefix map} {
        if {[dict exists $map [string tolower $n]]} { return [dict get $map [string tolower $n]] }
        if {$prefix eq {} || $n eq "0"} { return $n }
        return ${prefix}_$n
    }
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set name [lindex $w 0]
        set k [string toupper [string index $name 0]]
        # the call's model/subcircuit: first word after the nodes (no '=')
        set pi [lsearch -regexp [lrange $w 1 end] {=}]
        set words [expr {$pi < 0 ? [lrange $w 1 end] : [lrange $w 1 $pi]}]
        set params [expr {$pi < 0 ? {} : [lrange $w [expr {$pi + 1}] end]}]
        set model [lindex $words end]
        set nodes [lrange $words 0 end-1]
        set iname [string map {[ {} ] {}} [string range $name 1 end]]
        if {$k eq "X" && [dict exists $subs [string tolower $model]]} {
            set sp [lindex [dict get $subs [string tolower $model]] 1]
            set m [dict create]
            foreach a $sp b $nodes { dict set m [string tolower $a] [_net $b $netprefix $map] }
            set np [expr {$prefix eq {} ? $iname : "${prefix}_$iname"}]
            if {[string tolower $model] in $keep} {
                set nnp {}
            } else {
                set nnp [expr {$netprefix eq {} ? $iname : "${netprefix}_$iname"}]
            }
            lappend out {*}[cdl_expand $subs [string tolower $model] $np $m $keep $nnp]
            continue
        }
        set nn {}
        foreach n $nodes { lappend nn [_net $n $netprefix $map] }
        set nm [expr {$prefix eq {} ? $name : "$k${prefix}_$iname"}]
        lappend out [join [concat $nm $nn $model $params]]
    }
    return $out
}

proc sim_to_cdl_lines {text} {
    set lines {}
    foreach l [split [string map [list "\n+" " "] $text] \n] { lappend lines $l }
    set out "* element-line (LVS) form of an xschem simulation netlist\n"
    foreach l $lines {
        if {[regexp -nocase {^X(\S+)\s+(.*)$} $l -> inst rest]} {
            set w [regexp -all -inline {\S+} $rest]
            set mi [lsearch -regexp $w {^(sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos|sg13_lv_pmos|rppd)$}]
            if {[lsearch -exact $w isolbox] == 3} {
                # the I terminal on a net of its own: the kit deck connects the
                # device's I terminal to nBuLay only, and nBuLay to nothing else
                # (diode_connections.lvs; no connect of nbulay_drw to nwell_drw),
                # so in the layout it is always a net of its own
                set inst [string map {[ _ ] {}} $inst]
                set l "D$inst [lindex $w 0] NBL_$inst [lrange $w 2 end]"
            } elseif {$mi >= 0} {
                set inst [string map {[ _ ] {}} $inst]
                set k [expr {[string match *rppd [lindex $w $mi]] ? "R" : "M"}]
                set inst [regsub {^[MR]} $inst {}]
                set l "$k$inst [join $w]"
            }
        }
        append out $l \n
    }
    return $out
}
