# Plant one fault into a private copy of a good cell (Magic).
# Environment: EMSOMA_LIB, EMSOMA_CASES (case file of the good cell),
# EMSOMA_FAULTS (fault file), EMSOMA_FAULT (fault id), EMSOMA_GOOD (folder of
# the good cell's layout views), EMSOMA_OUT (folder for the faulty views).
# A fault file holds   fault ID {cell C expect CHECK (redraw MAP | plant SCRIPT)}:
#   redraw MAP   - draw the good case again with 'string map MAP' applied to its
#                  body (e.g. a device drawn at another width); with 'in B', to
#                  the body of case B, a block the cell places whole (uses B);
#   plant SCRIPT - Tcl run in Magic on a copy of the good layout with the good
#                  contract in $contract (helpers in lib/emsoma/faults.tcl).
# The faulty cell keeps the good cell's name and reference netlist, so every
# check runs on it exactly as on the good cell.
source [file join $env(EMSOMA_LIB) emsoma.tcl]

set ::cases [dict create]
set ::faults [dict create]
proc case {name body} { dict set ::cases $name $body }
# 'uses B ..' in a case file: the cases of blocks/B/layout.tcl too (a block
# placed whole in another; flow.tcl units makes the drawing depend on them)
proc uses {args} {
    foreach b $args { uplevel #0 [list source [file join [file dirname [file normalize $::env(EMSOMA_CASES)]] .. $b layout.tcl]] }
}
proc fault {id spec} { dict set ::faults $id $spec }

set status 0
if {[catch {
    source $env(EMSOMA_CASES)
    source $env(EMSOMA_FAULTS)
    set id $env(EMSOMA_FAULT)
    set spec [dict get $::faults $id]
    set cell [dict get $spec cell]
    set good [file normalize $env(EMSOMA_GOOD)]
    set out  [file normalize $env(EMSOMA_OUT)]
    file delete -force $out
    file mkdir $out
    set f [open $good/$cell.contract]; set contract [read $f]; close $f
    cd $out
    if {[dict exists $spec redraw]} {
        # 'in B': the map applies to the case of a block placed whole (uses B)
        set target [expr {[dict exists $spec in] ? [dict get $spec in] : $cell}]
        if {![dict exists $::cases $target]} { error "fault $id: no case '$target'" }
        set tbody [string map [dict get $spec redraw] [dict get $::cases $target]]
        if {$tbody eq [dict get $::cases $target]} { error "fault $id: redraw map changes nothing" }
        dict set ::cases $target $tbody
        set body [dict get $::cases $cell]
        # the wells drawn are the faulty layout's own (an isolation fault has none)
        emsoma::write_isolbox [namespace eval :: $body] $cell.isolbox
    } elseif {[dict exists $spec plant]} {
        foreach m [glob -directory $good *.mag] { file copy $m $out }
        load $cell -silent
        # read every subcell now: writeall would otherwise write the not-yet-read
        # (lazily loaded) subcells as stubs without their magscale line
        select top cell
        expand
        select clear
        namespace eval :: [list set contract $contract]
        namespace eval :: [dict get $spec plant]
        emsoma::write_isolbox $contract $cell.isolbox
    } else {
        error "fault $id: needs 'redraw' or 'plant'"
    }
    load $cell -silent
    select top cell
    writeall force
    gds write $cell.gds
    foreach ext {cdl contract structure} { file copy -force $good/$cell.$ext $out/$cell.$ext }
    puts "EMSOMA-FAULT-OK $id"
} err]} {
    puts stderr "EMSOMA-FAULT-ERROR: $err"
    if {[info exists ::env(EMSOMA_DEBUG)]} { puts stderr $::errorInfo }
    set status 1
}
exit $status
