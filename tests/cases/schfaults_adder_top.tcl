# Schematic-level planted faults of the top, adder_top (issue 7). Each one
# edits xschem's simulation netlist of blocks/adder_top/adder_top.sch (the
# bench's copy, with the probe VMIB in the reference's output) inside one
# subcircuit: subst {SUBCKT REGEXP REPLACEMENT ...}, applied line by line as in
# tests/cases/schfaults_adder.tcl. blocks/adder_top/bench.tcl runs the bench of
# the named check on the edited netlist at 'corners' (default tt) and writes
# rows with the fault id as block; 'make test' (flow/run_tests.tcl) counts the
# fault as caught only if that check FAILS under adder_top's limits
# (blocks/adder_top/spec.yaml) at a view and corner where the good top has the
# row. The same faults are planted in the layout (tests/cases/faults_adder_top.tcl),
# where LVS and the structure check catch them; here the figures must.

# The compensating ratio at unity. The thesis compensates the converters' body
# effect by sizing: eq. 64 nulls v_e when gm_s/gm_i = 1/(1 + eta_s), i.e. the
# upper devices M1-M4 narrower than the lower M5-M8 ((W/L)s/(W/L)i = 0.66 at
# tt with these devices, analysis/REPORT.md section 2); at a ratio of unity
# nothing is compensated. This design compensates otherwise: all eight
# converter devices are alike (ncv, 5u/70u: the ratio IS unity) and each pair
# sits in its own isolated p-well (nBuLay) tied to its source, so eta = 0.
# The fault that stands for 'ratio at unity' therefore removes the
# compensation this design has: the converter NMOS back on the common
# substrate (bulk at VSS, the isolated wells gone), which leaves exactly the
# thesis' uncompensated case (unity ratio, body effect of eq. 61). On the adder
# alone v_e then grows to about 26 mV at full input (limit 5 mV) while the
# nonlinearity after a best-fit line stays inside its limit (the error is
# mostly a gain error at this inversion level), so the row that catches it is
# the virtual-ground excursion, on the sweep of both inputs together.
fault adder_top_ratio_unity {
    cell adder_top
    expect ve_max
    subst {
        vi_converter {^(XM\d \S+ \S+ \S+) \S+ ncv$} {\1 VSS ncv}
        vi_converter {^XDW\d .*isolbox.*$} {* isolated well removed}
    }
}

# A mirror output at half W: the output stack of the adder's PMOS mirror cell
# (pmirror, used by XMP and XMD) at 5u instead of 10u: XMP then copies half of
# sum(I + i) to VOUT and the gain of each input drops far beyond 0.5 %.
fault adder_top_mirror_half_w {
    cell adder_top
    expect gain_err_in1
    subst {
        pmirror {^(XMO\d .* )w=10u } {\1w=5u }
    }
}

# The reference's start-up device opened: the injector MS1's drain no longer
# reaches PG (as bias_fault_startup_open on the reference alone). Nothing
# pulls the reference out of its zero-current state when VDD ramps, so the
# adder gets no bias and VOUT does not reach its operating point. Judged on
# the start-up rows against the good top's operating point at the corner (the
# faulty netlist's own DC solution may be the zero-current one). Measured at
# tt: the reference's IOUT stays at 0.14 nA (good: 495 nA) and VOUT at VREF for
# the whole 300 us. At ss, -40 C the faulty top's transient stops ("timestep
# too small" at 95.7 us, on a sink's inner node of the unbiased adder) with
# every integration setting the bench tries, so the fault runs at tt only.
fault adder_top_startup_open {
    cell adder_top
    expect startup_ibias
    corners {tt}
    subst {
        bias {^(XMS1 )PG } {\1ms1_cut }
    }
}

# A key device mis-sized: the reference's PTAT resistor R1 at half its value
# (every segment 25 um instead of 50 um long). The reference's current, the
# adder's bias, moves out of 500 nA +-15 %.
fault adder_top_r1_half {
    cell adder_top
    expect ibias_current
    subst {
        bias {^(XR1\[\d+\] .* l=)50e-6} {\125e-6}
    }
}
