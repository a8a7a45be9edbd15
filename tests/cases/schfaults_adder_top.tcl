# Schematic-level planted faults of the top, adder_top (issue 7, part 3). Each
# one edits xschem's simulation netlist of blocks/adder_top/adder_top.sch inside
# one subcircuit (subst: subckt, regexp, replacement, applied line by line, as
# tests/cases/schfaults_adder.tcl); blocks/adder_top/bench.tcl runs the bench of
# the named check on the edited netlist (rows with the fault id as block), and
# 'make test' (flow/run_tests.tcl) counts the fault as caught only if that check
# FAILS under adder_top's limits (blocks/adder_top/spec.yaml).

# The reference's start-up device opened: the injector MS1's drain no longer
# reaches PG (as bias_fault_startup_open). Nothing pulls the reference out of
# its zero-current state when VDD ramps, so the adder never gets its bias and
# VOUT never reaches its operating point.
fault adder_top_startup_open {
    cell adder_top
    expect startup
    subst {
        bias {^(XMS1 )PG } {\1ms1_cut }
    }
}

# A mirror output at half W: the output stack of the adder's PMOS mirror cell
# (used by XMP and XMD) at 5u instead of 10u (as adder_mirror_half_w).
fault adder_top_mirror_half_w {
    cell adder_top
    expect gain_err_in1
    subst {
        pmirror {^(XMO\d .* )w=10u } {\1w=5u }
    }
}
