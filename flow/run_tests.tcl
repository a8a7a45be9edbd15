#!/usr/bin/env tclsh
# The test tally of 'make test'. Counts as one test each:
#   - every row of the specification checker (build/summary.tsv);
#   - every planted fault (tests/cases/faults_*.tcl): it passes only if the
#     check it names FAILS on the faulty cell under the good cell's limits
#     (and, where the fault names a rule, that rule is among the violations);
#   - every fault caught by an Rppd.* rule: the rule must not fire on the
#     GDS as Magic wrote it (the proof of flow/gds_fix.py);
#   - every schematic-level planted fault (tests/cases/schfaults_*.tcl): the
#     same, on the faulty netlist a block's bench builds and simulates;
#   - every generator parameter test (build/results/generator.tests.tsv);
#   - the DRC tile itself: no marker outside the cells;
#   - every planted tile fault (tests/cases/tile_faults.tcl): as a planted fault.
# Ends with the line "N passed, M failed"; exits 1 if anything failed.
set flowdir [file dirname [file normalize [info script]]]
set top [file dirname $flowdir]
set build [file join $top build]
source [file join $flowdir common.tcl]
source [file join $flowdir spec.tcl]

set pass 0; set fail 0
proc tally {name ok detail} {
    if {$ok} { incr ::pass } else { incr ::fail; puts "FAILED: $name -- $detail" }
}

# 1. specification rows
catch {exec tclsh [file join $flowdir spec_check.tcl] >@stdout 2>@stderr}
set sum [file join $build summary.tsv]
if {![file exists $sum]} { tally spec_check 0 "no build/summary.tsv" } else {
    foreach line [lrange [split [string trimright [readfile $sum] \n] \n] 1 end] {
        set f [split $line \t]
        tally "spec [join [lrange $f 0 3] /]" [expr {[lindex $f 9] eq "PASS"}] "measured [lindex $f 4]"
    }
}

# 2. planted faults
set results [results_load [file join $build results]]
set specrows {}
foreach sf [glob -nocomplain $top/blocks/*/spec.yaml] {
    foreach r [spec_rows [spec_load $sf]] { lappend specrows $r }
}
# caught when the named check fails on the faulty unit at any view/corner where
# the good cell's specification has that row (and, if a rule is named, that rule
# is among the violations)
proc judge_fault {id cell check rule} {
    set seen {}; set caught 0
    foreach r $::specrows {
        lassign $r b v c k p
        if {$b ne $cell || $c ne $check} continue
        set key [list $id $v $c $k]
        if {![dict exists $::results $key]} continue
        lassign [dict get $::results $key] m unit detail
        set st [lindex [spec_judge [dict get $p spec] $m] 0]
        set hit [expr {$st eq "FAIL" && ($rule eq "" || [lsearch [split $detail ,] $rule] >= 0)}]
        lappend seen "$v/$k=$m[expr {$hit ? {(FAIL)} : {}}]"
        if {$hit} { set caught 1 }
    }
    if {![llength $seen]} { set seen [list "no $check result for the faulty cell"] }
    puts [format "  %-30s %-22s %-11s %s" $id $check [expr {$caught ? "caught" : "NOT CAUGHT"}] [join $seen {, }]]
    tally "fault $id ($check)" $caught [join $seen {, }]
}
puts "\n== planted faults"
foreach uf [lsort [glob -nocomplain $build/units/*/unit.tcl]] {
    set u [readfile $uf]
    if {[dict get $u kind] ne "fault"} continue
    lassign [dict get $u expect] check rule
    judge_fault [dict get $u id] [dict get $u cell] $check $rule
}
# schematic faults (tests/cases/schfaults_*.tcl, 'fault' or 'schfault' ID {cell
# CELL expect CHECK ...}): netlist edits that a block's bench runs on, writing
# result rows with the fault id as block (no layout unit); judged the same way
puts "\n== schematic-level planted faults"
foreach ff [lsort [glob -nocomplain $top/tests/cases/schfaults_*.tcl]] {
    set i [interp create -safe]
    $i eval {set ::faults {}; proc fault {id spec} { lappend ::faults $id $spec }; proc schfault {id spec} { lappend ::faults $id $spec }}
    $i eval [readfile $ff]
    set faults [$i eval {set ::faults}]
    interp delete $i
    foreach {id spec} $faults { judge_fault $id [dict get $spec cell] [lindex [dict get $spec expect] 0] "" }
}

# 2b. rppd GDS fix (flow/gds_fix.py): a fault caught by an Rppd.* rule must
# not be caught by it on the GDS as Magic wrote it (flow.tcl drc runs both in
# the same tile): the fix is what makes the deck see the resistor.
foreach uf [lsort [glob -nocomplain $build/units/*/unit.tcl]] {
    set u [readfile $uf]
    if {[dict get $u kind] ne "fault"} continue
    lassign [dict get $u expect] check rule
    if {![string match Rppd.* $rule]} continue
    set id [dict get $u id]
    set kf [list $id layout drc_errors -]; set kn [list ${id}__nofix layout drc_errors -]
    if {![dict exists $results $kf] || ![dict exists $results $kn]} {
        tally "gds_fix proof $id" 0 "no DRC result of the fixed or the unfixed GDS"
        continue
    }
    set fixed [split [lindex [dict get $results $kf] 2] ,]
    set unfixed [split [lindex [dict get $results $kn] 2] ,]
    set ok [expr {[lsearch $fixed $rule] >= 0 && [lsearch $unfixed $rule] < 0}]
    puts [format "  %-30s %-22s %s" "$id (gds_fix)" $rule "fixed GDS: [join $fixed ,]; as Magic wrote it: [join $unfixed ,]"]
    tally "gds_fix proof $id: $rule only with the fix" $ok "fixed: [join $fixed ,]; unfixed: [join $unfixed ,]"
}

# 3. generator parameter tests
set gt [file join $build results generator.tests.tsv]
if {![file exists $gt]} { tally generator_tests 0 "no results" } else {
    set n 0
    foreach line [split [string trimright [readfile $gt] \n] \n] {
        lassign [split $line \t] name st detail
        tally $name [expr {$st eq "PASS"}] $detail
        incr n
    }
    puts "\n== generator tests: $n run"
}

# 4. nothing outside the cells in the DRC tile
set key [list _tile layout drc_errors -]
tally "drc tile: no marker outside the cells" [expr {[dict exists $results $key] && [lindex [dict get $results $key] 0] == 0}] \
    [expr {[dict exists $results $key] ? [dict get $results $key] : "no result"}]

# 5. planted tile faults (issue 7): not layout units (a fill.py knob on the
# finished tile); judged like the planted faults above, against the spec rows
# of the tile they were planted on
set tilespec [dict create]
foreach b [dict get [spec_load $top/blocks/tile/spec.yaml] blocks] { dict set tilespec $b 1 }
foreach tf [lsort [glob -nocomplain $top/tests/cases/tile_faults*.tcl]] {
    set i [interp create -safe]
    $i eval {set ::faults {}; proc tile_fault {id spec} { dict set ::faults $id $spec }}
    $i invokehidden source $tf
    set tfaults [$i eval {set ::faults}]
    interp delete $i
    puts "\n== planted tile faults ([file tail $tf])"
    dict for {id spec} $tfaults {
        set cell [dict get $spec tile]
        lassign [dict get $spec expect] check rule
        set seen {}; set caught 0
        foreach r $specrows {
            lassign $r b v c k p
            # the finished tile's rows (blocks/tile/spec.yaml names the tile
            # adder_top; the faults are planted on the stand-in, judged alike)
            if {$c ne $check || ![dict exists $tilespec $b]} continue
            set key [list $id $v $c $k]
            if {![dict exists $results $key]} continue
            lassign [dict get $results $key] m unit detail
            set st [lindex [spec_judge [dict get $p spec] $m] 0]
            set hit [expr {$st eq "FAIL" && ($rule eq "" || [lsearch [split $detail ,] $rule] >= 0)}]
            lappend seen "$v/$k=$m[expr {$hit ? {(FAIL)} : {}}]"
            if {$hit} { set caught 1 }
        }
        if {![llength $seen]} { set seen [list "no $check result for the faulty tile"] }
        puts [format "  %-30s %-22s %-11s %s" $id $check [expr {$caught ? "caught" : "NOT CAUGHT"}] [join $seen {, }]]
        tally "tile fault $id ($check)" $caught [join $seen {, }]
    }
}

puts "\n$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
