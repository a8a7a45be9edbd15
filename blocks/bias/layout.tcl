# Layout of the bias reference (blocks/bias/bias.sch), built from the library
# and routed by emsoma::block. Every device is drawn in a unit array in a guard
# ring; the matched arrays (PA, NA, NF: the mirrors, the K = 8 pair, the
# follower) and the resistors carry dummies at every edge; the start-up devices
# and the MOS capacitors match nothing and carry none (MS1 keeps its two: its
# array has no other device on the VSS rail riser, which ties the ring). The rppd array and the
# PMOS arrays face the spine from the left, the NMOS arrays from the right.
#   PA   PMOS l 10: MP1 MP2 MOP (PG mirror) and MPC MOC (PC mirror), 2 x 2 um units
#   PS   PMOS start-up sensor MS4A-D: one 0.3 um finger of 4 x 10 um in series
#   PCP  PMOS capacitor MCP (start-up coupling)
#   PCB  PMOS capacitor MCB (B to VDD: supply feed-forward, PSRR)
#   NA   NMOS l 4: M1, M2 (K = 8 in units: M2 M2 M2 M2 M1 M2 M2 M2 M2) and MS5
#   NF   NMOS follower MF; NCC NMOS capacitor MCC; NS1 start-up switch MS1
#   R    rppd: R1 (20) and R2 (72) segments of 0.5 x 50 um, interdigitated
# Schematic fingers (ng) follow these units (same total W).

proc bias_unit {dev d g s {w {}}} {
    set u [list dev $dev d $d g $g s $s]
    if {$w ne {}} { lappend u w $w }
    return $u
}

case bias {
    set pa_order [emsoma::pattern_id {MP1 MP2 MOP MPC MOC} {1 1 2 3 3}]
    set pdev [dict create MP1 {A PG} MP2 {PG PG} MOP {IOUT PG} MPC {PC PC} MOC {IOUT PC}]
    # 10 units in rows of 3, 4, 3 (the interdigitated order, read row by row)
    set units {}
    foreach lab $pa_order { lassign [dict get $pdev $lab] d g; lappend units [bias_unit $lab $d $g VDD] }
    set rows {}; set i 0
    foreach n {3 4 3} { lappend rows [lrange $units $i [expr {$i + $n - 1}]]; incr i $n }
    set pa [emsoma::mosarray bias bias_pa [dict create type p w 2.0 l 10.0 uf 2 rows $rows \
        dummies 1 ring 1 rail VDD bulk VDD ports {A PG IOUT PC VDD}]]
    set ps [emsoma::mosarray bias bias_ps [dict create type p w 0.3 l 40.0 uf 1 \
        rows [list [list [bias_unit MS4 Y PG VDD]]] dummies 0 ring 1 rail VDD bulk VDD ports {Y PG VDD}]]
    # MCP: six units (it must outweigh the layout's parasitics on Y)
    set mcp [bias_unit MCP VDD Y VDD]
    set pcp [emsoma::mosarray bias bias_pcp [dict create type p w 2.0 l 4.0 uf 2 \
        rows [list [list $mcp $mcp $mcp] [list $mcp $mcp $mcp]] dummies 0 ring 1 rail VDD bulk VDD ports {Y VDD}]]
    set mcb [bias_unit MCB VDD B VDD]
    set pcb [emsoma::mosarray bias bias_pcb [dict create type p w 2.0 l 10.0 uf 2 \
        rows [list [list $mcb $mcb]] dummies 0 ring 1 rail VDD bulk VDD ports {B VDD}]]
    # two rows: M2 M2 M1 M2 M2 / M2 M2 M2 M2 MS5 (M1 at the centre of the M2 units)
    set r1 {}; set r2 {}
    foreach lab {M2 M2 M1 M2 M2} { lappend r1 [expr {$lab eq "M1" ? [bias_unit M1 A B VSS] : [bias_unit M2 PG B S2]}] }
    foreach lab {M2 M2 M2 M2} { lappend r2 [bias_unit M2 PG B S2] }
    lappend r2 [bias_unit MS5 Y B VSS 0.75]
    set na [emsoma::mosarray bias bias_na [dict create type n w 10.0 l 4.0 uf 2 rows [list $r1 $r2] \
        dummies 1 ring 1 rail VSS bulk VSS ports {A B PG S2 Y VSS}]]
    set nf [emsoma::mosarray bias bias_nf [dict create type n w 5.0 l 2.0 uf 2 \
        rows [list [list [bias_unit MF PC A B]]] dummies 1 ring 1 rail VSS bulk VSS ports {PC A B VSS}]]
    set ncc [emsoma::mosarray bias bias_ncc [dict create type n w 10.0 l 10.0 uf 2 \
        rows [list [list [bias_unit MCC VSS A VSS]]] dummies 0 ring 1 rail VSS bulk VSS ports {A VSS}]]
    set ns1 [emsoma::mosarray bias bias_ns1 [dict create type n w 0.3 l 10.0 uf 1 \
        rows [list [list [bias_unit MS1 PG Y A]]] dummies 1 ring 1 rail VSS bulk VSS ports {PG Y A VSS}]]
    set r [emsoma::rarray bias_r {w 0.5 l 50 res {{R1 20} {R2 72}} pattern id dummies 1 ring 1 sub VSS}]
    # the instances in ::bias_insts too: adder_top places them beside the adder
    set ::bias_insts [list \
        [list R   $r   L {R1_A S2 R1_B VSS R2_A B R2_B VSS VSS VSS}] \
        [list PA  $pa  L {A A PG PG IOUT IOUT PC PC VDD VDD}] \
        [list PS  $ps  L {Y Y PG PG VDD VDD}] \
        [list PCP $pcp L {Y Y VDD VDD}] \
        [list PCB $pcb L {B B VDD VDD}] \
        [list NA  $na  R {A A B B PG PG S2 S2 Y Y VSS VSS}] \
        [list NF  $nf  R {PC PC A A B B VSS VSS}] \
        [list NCC $ncc R {A A VSS VSS}] \
        [list NS1 $ns1 R {PG PG Y Y A A VSS VSS}] ]
    emsoma::block bias [list ports {VDD VSS IOUT} insts $::bias_insts]
}
