# Planted faults on adder_top's layout (issue 7). Each is drawn from the good
# case (blocks/adder_top/layout.tcl; 'in B' edits the case of the block B it
# places whole) and must fail the named check under the good cell's limits.
# The specification-level faults (ratio at unity, mirror at half W, start-up
# opened, judged on the figures) are planted on the schematic too
# (tests/cases/schfaults_adder_top.tcl).

# A key device mis-sized: the reference's follower MF (5u/2u units) at 4 um.
fault f_top_missized_mf {
    cell   adder_top
    expect lvs
    in     bias
    redraw {{[bias_unit MF DF A B]} {[bias_unit MF DF A B 4.0]}}
}

# Two nets shorted: the inputs VIN1 and VIN2 joined on Metal3 at the top pins.
fault f_top_short_vin {
    cell   adder_top
    expect lvs
    plant  { emsoma::fault_short $contract VIN1 VIN2 }
}

# A net opened: the reference's output stub cut from the IBIAS column (the
# adder loses its bias).
fault f_top_open_ibias {
    cell   adder_top
    expect lvs
    plant  { emsoma::fault_open $contract BPCO_IOUT }
}

# A spacing cut: a Metal3 square 0.10 um from the VOUT pin (M3.b 0.21).
fault f_top_m3_spacing {
    cell   adder_top
    expect {drc_errors M3.b}
    plant  { emsoma::fault_spacing $contract VOUT m3 0.10 }
}

# The compensation removed: the converters' wells drawn on the substrate (the
# body-effect compensation of this design is isolation, not a ratio).
fault f_top_iso_removed {
    cell   adder_top
    expect lvs
    in     adder
    redraw {{set cv_iso 1} {set cv_iso 0}}
}

# A mirror output at half W: XMP's output stack MP_O at 5 of 10 um.
fault f_top_mirror_half_w {
    cell   adder_top
    expect lvs
    in     adder
    redraw {{{dev MP_O d MP_mo g SUMP s VDD}} {{dev MP_O d MP_mo g SUMP s VDD w 5.0}}}
}

# The start-up device opened: MS1's drain on its own source instead of PG.
fault f_top_startup_open {
    cell   adder_top
    expect lvs
    in     bias
    redraw {
        {[bias_unit MS1 PG Y A]} {[bias_unit MS1 A Y A]}
        {ports {PG Y A A1 VSS}]]} {ports {Y A A1 VSS}]]}
        {[list NS1 $ns1 R {A1 A1 PG PG Y Y A A VSS VSS}]} {[list NS1 $ns1 R {A1 A1 Y Y A A VSS VSS}]}
    }
}

# A guard ring removed: the reference's follower MF drawn without its p+ ring.
fault f_top_no_ring {
    cell   adder_top
    expect gates_outside_ring_p
    in     bias
    redraw {{dummies 1 ring 1 rail VSS bulk VSS ports {DF A B VSS}} {dummies 1 ring 0 rail VSS bulk VSS ports {DF A B VSS}}}
}

# Dummies removed: the reference's K = 8 pair array drawn without dummies.
fault f_top_no_dummy {
    cell   adder_top
    expect dummies_missing_mos
    in     bias
    redraw {{dummies 1 ring 1 rail VSS bulk VSS ports {A B D2 S2 VSS}} {dummies 0 ring 1 rail VSS bulk VSS ports {A B D2 S2 VSS}}}
}
