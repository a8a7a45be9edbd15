# Layout of adder_top (blocks/adder_top/adder_top.sch): the adder biased by its
# own reference, each placed whole as drawn and signed off in its own folder
# (blocks/adder/layout.tcl, blocks/bias/layout.tcl), routed by emsoma::block:
# both right of the spine, the reference below the adder; their supplies and
# the bias current (bias IOUT -> adder IBIAS) on the spine's Metal3 columns,
# IBIAS (the adder's termination, a high-impedance node) apart from the
# supply columns. The reference left of the spine, beside the adder, left
# 201 x 380 um empty above it: 0.391 mm2; stacked, 0.360 mm2 (measured).
# The area is the adder's (0.279 mm2, blocks/adder/README.md): the brief's
# 0.04 mm2 is not met by this floorplan.
uses adder bias

case adder_top {
    set a [namespace eval :: [dict get $::cases adder]]
    set b [namespace eval :: [dict get $::cases bias]]
    emsoma::block adder_top [list ports {VDD VSS VIN1 VIN2 VREF VOUT} pitch 0.55 \
        order {R {- IBIAS - VDD VSS}} insts [list \
        [list B $b R {VDD VDD VSS VSS IOUT IBIAS}] \
        [list A $a R {VDD VDD VSS VSS VIN1 VIN1 VIN2 VIN2 VREF VREF VOUT VOUT IBIAS IBIAS}] ]]
}
