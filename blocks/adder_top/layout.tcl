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
# high-impedance node) kept off the supply columns. The reference's columns
# are grouped as in its own block: the nets that follow VDD (PC PG VB X VDD,
# Z) apart from those that follow VSS (VSS A A1 B S2 D2 DF), Y between.
uses adder bias

case adder_top {
    set a [namespace eval :: [dict get $::cases adder]]
    # drawing the reference's case draws its cells and lists them in ::bias_insts
    namespace eval :: [dict get $::cases bias]
    set insts {}
    # bottom to top: the resistor, the NMOS arrays, the start-up's, then the
    # cells on PG and PC together (NS1, NC, PA, PO) and the output cascode
    # PCO, so that PG's and PC's columns are short (blocks/bias/README.md:
    # a net that follows VDD must not run beside one that follows VSS)
    foreach name {R NA NF NCC NSU PS PCP NS1 NC PA PO PCO} {
        set i [lsearch -inline -index 0 $::bias_insts $name]
        lassign $i inst c side map
        # the reference's output is the adder's bias input
        set m {}
        dict for {port net} $map { dict set m $port [expr {$net eq "IOUT" ? "IBIAS" : $net}] }
        lappend insts [list B$inst $c L $m]
    }
    lappend insts [list A $a R {VDD VDD VSS VSS VIN1 VIN1 VIN2 VIN2 VREF VREF VOUT VOUT IBIAS IBIAS}]
    emsoma::block adder_top [list ports {VDD VSS VIN1 VIN2 VREF VOUT} pitch 0.55 compact 1 \
        order {L {PC PG VB X VDD Z Y VSS A A1 B S2 D2 DF - IBIAS -} R {- IBIAS - VDD VSS}} insts $insts]
}
