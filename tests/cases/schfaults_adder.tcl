# Schematic-level planted faults of the adder (issue 5). Each one edits xschem's
# simulation netlist of blocks/adder/adder.sch inside one subcircuit
# (subst: subckt, regexp, replacement, applied line by line), the adder bench
# (blocks/adder/bench.tcl) runs its linearity bench at tt on the edited netlist
# with the fault id as block, and 'make test' (flow/run_tests.tcl) counts the
# fault as caught only if the named check FAILS under the adder's limits.

# Isolation removed: the eight converter NMOS back in the common p-substrate
# (bulk at VSS, no isolated wells). The body effect returns (thesis eq. 61):
# v_e grows to about 26 mV at full input (limit 5 mV) and the gain of each input
# drops by 1.2 %. Measured at tt, the nonlinearity after a best-fit line stays
# at 0.06 % FS (limit 0.1 %): the error of the body effect is mostly a gain
# error at this inversion level (analysis/REPORT.md), so the row that catches
# it is the virtual-ground excursion.
fault adder_noiso {
    cell adder
    expect ve_max
    subst {
        vi_converter {^(XM\d \S+ \S+ \S+) \S+ ncv$} {\1 VSS ncv}
        vi_converter {^XDW\d .*isolbox.*$} {* isolated well removed}
    }
}

# Mirror output device at half W: the output stack of the PMOS mirror cell
# (used by XMP and XMD) at 5u instead of 10u.
fault adder_mirror_half_w {
    cell adder
    expect gain_err_in1
    subst {
        pmirror {^(XMO\d .* )w=10u } {\1w=5u }
    }
}

# Mirror area cut tenfold: the stacks of XMN's cell (nmirror) with 1 um
# segments instead of 10 um (1.5u/50u -> 1.5u/5u per unit, five units a side
# as drawn). The ratio stays 1 (gain_err_in1 -0.21 % at tt, within its 0.5 %);
# its mismatch grows to 3.2 % (100 runs at tt, measured; the bench runs 50): caught by
# mirror_sigma_n, the mirror alone at the fault's
# own in-place bias (blocks/adder/bench.tcl runs the mirrors' Monte Carlo on
# this netlist). (One unit a side instead of five moved XMN only to about
# 0.51 %: at 400 nA in a fifth of the width its gm/Id falls, and with it the
# threshold term; too close to the limit to be a fault that must fail.)
fault adder_xmn_small {
    cell adder
    expect mirror_sigma_n
    subst {
        nmirror {^(XM[IO]\d .* )l=10u } {\1l=1u }
    }
}
