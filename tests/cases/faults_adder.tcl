# Planted faults on the adder's layout (issue 5). Each is drawn from the good
# case (blocks/adder/layout.tcl) with one change and must fail the named check
# under the good cell's limits: the bench faults on their extraction
# (blocks/adder/bench.tcl runs the linearity bench at tt and ss on it), the
# structure faults in the layout check.

# Isolation removed: the converters' eight stacks drawn on the substrate (p+
# rings on VSS, no nBuLay, no n-well rings). The body effect returns (thesis
# eq. 61): the virtual ground moves by about 28 mV at full input.
fault f_adder_iso_removed {
    cell   adder
    expect ve_max
    redraw {{set cv_iso 1} {set cv_iso 0}}
}

# Mirror output device at half W: XMP's output stack (MP_O, 10u/20u) drawn
# 5u wide: the sum of the I+i currents reaches VOUT at half weight.
fault f_adder_mirror_half_w_layout {
    cell   adder
    expect gain_err_in1
    redraw {{{dev MP_O d MP_mo g SUMP s VDD}} {{dev MP_O d MP_mo g SUMP s VDD w 5.0}}}
}

# A guard ring removed: the nbs stacks (IBIAS termination, NR, NV) drawn with
# tap strips instead of their p+ ring.
fault f_adder_no_ring {
    cell   adder
    expect gates_outside_ring_p
    redraw {{adder_nbs [dict merge $opts [dict create type n} {adder_nbs [dict merge $opts [dict create ring 0 type n}}
}

# Dummies removed: the nbu stacks (the sinks and their reference, both
# arrays) drawn without their rail dummies.
fault f_adder_no_dummy {
    cell   adder
    expect dummies_missing_mos
    redraw {{adder_nbu[string tolower $h] [dict merge $opts [dict create type n} {adder_nbu[string tolower $h] [dict merge $opts [dict create dummies 0 type n}}
}
