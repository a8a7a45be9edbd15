# Layout of adder_top (blocks/adder_top/adder_top.sch): the adder biased by its
# own reference, routed by emsoma::block. The adder is placed whole as drawn
# and signed off in its own folder (blocks/adder/layout.tcl), right of the
# spine; the reference's cells (blocks/bias/layout.tcl: the same arrays and
# resistor, drawn by its case, which lists them in ::bias_insts) are stacked
# left of the spine, beside the adder, in one column no taller than the
# adder: 599.8 x 232.9 um = 0.140 mm2. The reference as a block (201.5 x
# 125.9 um) beside the adder would leave 201.5 x 100 um empty above it
# (0.160 mm2); below the adder it made 0.360 mm2 (measured on main).
# Their supplies and the bias current (the reference's IOUT -> the adder's
# IBIAS) are on the spine's Metal3 columns, IBIAS (the adder's termination, a
# high-impedance node) kept off the supply columns.
uses adder bias

case adder_top {
    set a [namespace eval :: [dict get $::cases adder]]
    # drawing the reference's case draws its cells and lists them in ::bias_insts
    namespace eval :: [dict get $::cases bias]
    set insts {}
    # bottom to top: the resistor, the NMOS arrays, then the PMOS ones (as in
    # the reference's own block, where the NMOS face the spine from the right)
    foreach name {R NA NF NCC NS1 PA PS PCP PCB} {
        set i [lsearch -inline -index 0 $::bias_insts $name]
        lassign $i inst c side map
        # the reference's output is the adder's bias input
        set m {}
        dict for {port net} $map { dict set m $port [expr {$net eq "IOUT" ? "IBIAS" : $net}] }
        lappend insts [list B$inst $c L $m]
    }
    lappend insts [list A $a R {VDD VDD VSS VSS VIN1 VIN1 VIN2 VIN2 VREF VREF VOUT VOUT IBIAS IBIAS}]
    emsoma::block adder_top [list ports {VDD VSS VIN1 VIN2 VREF VOUT} pitch 0.55 compact 1 \
        order {L {- IBIAS - PC PG A B S2 Y VSS VDD} R {- IBIAS - VDD VSS}} insts $insts]
}
