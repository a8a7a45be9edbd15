# Layout of adder_top (blocks/adder_top/adder_top.sch): the adder biased by its
# own reference, each placed whole as drawn and signed off in its own folder
# (blocks/adder/layout.tcl, blocks/bias/layout.tcl), routed by emsoma::block:
# the reference on the left of the spine, the adder on the right, their
# supplies and the bias current (bias IOUT -> adder IBIAS) on the spine's
# Metal3 columns. The reference's IOUT is the adder's IBIAS termination, a
# high-impedance node; its column sits apart from the supply columns.
uses adder bias

case adder_top {
    set a [namespace eval :: [dict get $::cases adder]]
    set b [namespace eval :: [dict get $::cases bias]]
    emsoma::block adder_top [list ports {VDD VSS VIN1 VIN2 VREF VOUT} pitch 0.55 \
        order {L {VDD VSS - IBIAS -} R {- IBIAS - VDD VSS}} insts [list \
        [list B $b L {VDD VDD VSS VSS IOUT IBIAS}] \
        [list A $a R {VDD VDD VSS VSS VIN1 VIN1 VIN2 VIN2 VREF VREF VOUT VOUT IBIAS IBIAS}] ]]
}
