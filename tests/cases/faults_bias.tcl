# Planted faults on the bias reference's layout (issue 6). Each runs through
# extraction and the bias bench (view pex) and must fail the named check.

# The start-up switch MS1 drawn with its drain on its own source (A) instead
# of PG: the device is there, its connection to PG is cut.
fault f_bias_startup_open {
    cell   bias
    expect startup_time
    redraw {
        {[bias_unit MS1 PG Y A]} {[bias_unit MS1 A Y A]}
        {ports {PG Y A A1 VSS}]]} {ports {Y A A1 VSS}]]}
        {[list NS1 $ns1 R {A1 A1 PG PG Y Y A A VSS VSS}]} {[list NS1 $ns1 R {A1 A1 Y Y A A VSS VSS}]}
    }
}

# R1 (the PTAT resistor) drawn with half its segments: half its value.
fault f_bias_r1_half {
    cell   bias
    expect iout
    redraw {{{R1 20}} {{R1 10}}}
}
