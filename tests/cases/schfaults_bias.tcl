# Schematic-level planted faults on the bias reference (issue 6). The bench
# (blocks/bias/bench.tcl) builds each faulty netlist from the good xschem
# netlist by running 'edit' in a safe interpreter on the text in $net, runs the
# benches named by the fault's check on it, and writes result rows whose block
# is the fault id. flow/run_tests.tcl counts a fault as caught only when that
# check FAILS at some view/corner under the good cell's limits (bias/spec.yaml).
# The layout versions of these faults are planted by the lead later.

# Start-up injector cut: MS1's drain no longer reaches PG (its connection cut),
# so nothing pulls the core out of its zero-current state.
schfault bias_fault_startup_open {
    cell   bias
    expect startup_time
    edit   { if {![regsub -line {^(XMS1 )PG } $net {\1ms1_cut } net]} { error "MS1 not found" } }
}

# The start-up injector removed altogether.
schfault bias_fault_startup_removed {
    cell   bias
    expect startup_time
    edit   { if {![regsub -line {^XMS1 .*$} $net {* MS1 removed by the fault} net]} { error "MS1 not found" } }
}

# PTAT resistor R1 at half its value (every segment half as long).
schfault bias_fault_r1_half {
    cell   bias
    expect iout
    edit   { if {![regsub -all -line {^(XR1\[\d+\] .* l=)50e-6} $net {\125e-6} net]} { error "R1 not found" } }
}

# CTAT resistor R2 at half its value.
schfault bias_fault_r2_half {
    cell   bias
    expect iout
    edit   { if {![regsub -all -line {^(XR2\[\d+\] .* l=)50e-6} $net {\125e-6} net]} { error "R2 not found" } }
}

# The follower loop's compensation capacitor MCC removed: the M1-MF loop keeps
# a few degrees of phase margin.
schfault bias_fault_mcc_removed {
    cell   bias
    expect loop_pm
    edit   { if {![regsub -line {^XMCC .*$} $net {* MCC removed by the fault} net]} { error "MCC not found" } }
}

# M2's cascode removed (M2's drain straight on PG, as before issue 7's redesign):
# PG carries M2's drain junction and conductance, and the supply ripple in IOUT
# at 10 kHz is several times the limit.
schfault bias_fault_cascode_removed {
    cell   bias
    expect iout_ripple_10k
    edit   {
        if {![regsub -line {^XMC2 .*$} $net {* MC2 removed by the fault} net]} { error "MC2 not found" }
        if {![regsub -line {^(XM2 )D2 } $net {\1PG } net]} { error "M2 not found" }
    }
}
