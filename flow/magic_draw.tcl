# Draw one cell of a case file in Magic and write its views.
# Environment: EMSOMA_LIB (lib/emsoma), EMSOMA_CASES (case file), EMSOMA_CELL,
# EMSOMA_OUT (output folder). Writes OUT/CELL.mag (+ subcells), OUT/CELL.gds,
# OUT/CELL.cdl (reference netlist, element lines), OUT/CELL.contract (Tcl dict)
# OUT/CELL.structure (expectations for structure_check.py) and OUT/CELL.isolbox
# (the isolated wells: flow/gds_fix.py, flow.tcl pex). Exit 1 on error.
# A case file holds   case NAME { body returning a contract }   entries.
source [file join $env(EMSOMA_LIB) emsoma.tcl]

set ::cases [dict create]
proc case {name body} { dict set ::cases $name $body }
# 'uses B ..' in a case file: the cases of blocks/B/layout.tcl too (a block
# placed whole in another; flow.tcl units makes the drawing depend on them)
proc uses {args} {
    foreach b $args { uplevel #0 [list source [file join [file dirname [file normalize $::env(EMSOMA_CASES)]] .. $b layout.tcl]] }
}

set status 0
if {[catch {
    source $env(EMSOMA_CASES)
    set cell $env(EMSOMA_CELL)
    set out  $env(EMSOMA_OUT)
    if {![dict exists $::cases $cell]} { error "no case '$cell' in $env(EMSOMA_CASES)" }
    file mkdir $out
    cd $out
    set contract [namespace eval :: [dict get $::cases $cell]]
    if {[dict get $contract cell] ne $cell} {
        error "case $cell returned a contract for cell [dict get $contract cell]"
    }
    dict set contract pins [emsoma::pins_of $cell]
    load $cell -silent
    select top cell
    writeall force
    gds write $cell.gds
    set f [open $cell.cdl w]
    puts $f "* reference netlist of $cell written by emsoma (element lines, for LVS)"
    puts -nonewline $f [emsoma::subckt $cell [dict get $contract ports] [dict get $contract elements]]
    close $f
    set f [open $cell.contract w]; puts $f $contract; close $f
    # expectations for the structure check (guard rings from the contract)
    set f [open $cell.structure w]
    puts $f "# structure expected of $cell (from its contract)"
    if {[dict exists $contract rings]} {
        foreach r [dict get $contract rings] { puts $f "ring [dict get $r type]" }
    }
    # dummies: {kind x0 y0 x1 y1} in top-cell coordinates (kind mos or res)
    if {[dict exists $contract dummies]} {
        foreach d [dict get $contract dummies] { puts $f "dummy [join $d]" }
    }
    close $f
    emsoma::write_isolbox $contract $cell.isolbox
    puts "EMSOMA-DRAW-OK $cell"
} err]} {
    puts stderr "EMSOMA-DRAW-ERROR: $err"
    if {[info exists ::env(EMSOMA_DEBUG)]} { puts stderr $::errorInfo }
    set status 1
}
exit $status
