# Generator parameter tests (Magic). Each test calls a generator with one bad
# parameter and expects an error whose code names the rule and whose message
# names the value; control cases (expect_ok) must draw without error.
# Environment: EMSOMA_LIB, EMSOMA_TESTS (test file), EMSOMA_OUT (result file,
# lines 'test<TAB>PASS|FAIL<TAB>detail').
source [file join $env(EMSOMA_LIB) emsoma.tcl]
set ::rows {}
set ::n 0
proc record {name ok detail} { lappend ::rows [list $name [expr {$ok ? "PASS" : "FAIL"}] $detail] }

# expect_error GEN PARAMS RULE VALUE: GEN's check must refuse PARAMS naming RULE and VALUE
proc expect_error {gen params rule value} {
    set name "gen_${gen}_[incr ::n]_rejects_$rule"
    set cell "gentest_[incr ::n]"
    if {$gen eq "guardring"} {
        set inner [emsoma::mos ${cell}_in {type n w 1 l 0.45}]
        set code [catch {emsoma::guardring $cell $inner $params} msg opts]
    } elseif {$gen eq "mosarray"} {
        # the unit-array engine takes its caller's name first
        set code [catch {emsoma::mosarray mosarray $cell $params} msg opts]
    } else {
        set code [catch {emsoma::$gen $cell $params} msg opts]
    }
    set ec [expr {$code ? [dict get $opts -errorcode] : {}}]
    set ok [expr {$code == 1 && [lindex $ec 0] eq "EMSOMA" && [lindex $ec 2] eq $rule
                  && [string first $value $msg] >= 0 && [string first $rule $msg] >= 0}]
    record $name $ok [expr {$code ? "error: $msg" : "no error for $params"}]
}

# expect_ok GEN PARAMS: a legal parameter set draws (guards against a check that refuses everything)
proc expect_ok {gen params} {
    set name "gen_${gen}_[incr ::n]_accepts"
    if {$gen eq "mosarray"} {
        set code [catch {emsoma::mosarray mosarray gentest_[incr ::n] $params} msg]
    } else {
        set code [catch {emsoma::$gen gentest_[incr ::n] $params} msg]
    }
    record $name [expr {$code == 0}] [expr {$code ? "error: $msg" : "drew $params"}]
}

set status 0
if {[catch {
    source $env(EMSOMA_TESTS)
    set f [open $env(EMSOMA_OUT) w]
    foreach r $::rows { puts $f [join $r \t] }
    close $f
    puts "EMSOMA-GENTEST-OK [llength $::rows] tests"
} err]} {
    puts stderr "EMSOMA-GENTEST-ERROR: $err\n$::errorInfo"
    set status 1
}
exit $status
