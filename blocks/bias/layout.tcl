# Layout of the bias reference (blocks/bias/bias.sch), built from the library
# and routed by emsoma::block. Every device is drawn in a unit array in a guard
# ring; the matched arrays (PA, NA, NF: the mirrors, the K = 8 pair, the
# follower) and the resistors carry dummies at every edge; the cascodes, the
# start-up devices and the MOS capacitors match nothing and carry none (MS1
# keeps its two: its array has no other device on the VSS rail riser, which
# ties the ring). The rppd array and the PMOS arrays face the spine from the
# left, the NMOS arrays from the right.
#   PA   PMOS l 10: MP1 MP2 MOP (PG mirror) and MPC MOC (PC mirror), 2 x 2 um units
#   PS   PMOS start-up mirror, l 40 (4 x 10 in series): MSD (diode on Z) and MS4 (Z -> Y)
#   PCP  PMOS capacitor MCP (start-up coupling)
#   NA   NMOS l 4: M1, M2 (K = 8 in units) and MX (the level shift A -> A1)
#   NC   NMOS l 2: the cascodes MC2 (M2's drain D2 -> PG) and MCF (MF's drain DF -> PC)
#   NF   NMOS follower MF; NCC NMOS capacitor MCC; NS1 start-up switch MS1
#   NSU  NMOS l 4: the start-up sensors MS5 (B, M1's copy) and MSL (B and S2, M2's copy)
#   R    rppd: R1 (20) and R2 (70) segments of 0.5 x 50 um, interdigitated
# Schematic fingers (ng) follow these units (same total W).
#
# Supply rejection is a layout property here (blocks/bias/README.md): a net
# that follows VDD (VDD, PG, PC, Z) must not face a net that follows VSS (VSS,
# A, A1, B, S2, D2, DF, IOUT) over a long run, or the coupling current is
# supply ripple in IOUT. The spine's column order keeps the two groups apart:
# they meet only where VDD faces VSS (harmless) or across an empty column.

proc bias_unit {dev d g s {w {}}} {
    set u [list dev $dev d $d g $g s $s]
    if {$w ne {}} { lappend u w $w }
    return $u
}


# VDD shield: Metal1 under the spine's columns of the nets that follow VDD
# (PC, PG, VB, X, VDD; Z on the right) and under the links of PC, PG, VB (the last ones) above the
# instances, so their capacitance goes to VDD rather than to the substrate
# (a substrate capacitance on PG is ripple in IOUT, 0.2 nA/V per fF at
# 10 kHz: blocks/bias/README.md). Geometry from emsoma::block's rules:
# column k of the order lists at k x pitch (one empty column between the
# sides), the links from 1 um above the highest instance, one pitch apart,
# in the order the block meets the nets used on both sides ('links'). The
# shield is tied to VDD by a Via1 under the VDD link.
proc bias_shield {order links lstrip rstrip} {
    set p [emsoma::rule spine_pitch]
    set k 1
    foreach n [dict get $order L] { if {$n ne "-"} { dict set x L $n [emsoma::snap [expr {$k * $p}]] }; incr k }
    incr k
    foreach n [dict get $order R] { if {$n ne "-"} { dict set x R $n [emsoma::snap [expr {$k * $p}]] }; incr k }
    # instance extents: the highest top (links) and the lowest bottom of the
    # instances on PC and PG (where the strips begin)
    set top -1e9
    foreach inst {R PA PO PCO PCP NA NF NCC NSU PS NS1 NC} {
        select clear; select cell $inst
        lassign [select bbox] bx0 by0 bx1 by1
        dict set bb $inst [list $bx0 $by0 $bx1 $by1]
        set top [expr {max($top, $by1)}]
    }
    select clear
    foreach n {VDD PC} { dict set yl $n [expr {$top + 1.0 + [lsearch $links $n] * $p}] }
    set yb [expr {$top + 1.0 + ([llength $links] - 1) * $p + 0.4}]
    set w [expr {[emsoma::rule spine_w] / 2.0 + 0.25}]
    set ly0 [expr {min([lindex [dict get $bb [lindex $lstrip 0]] 1], [lindex [dict get $bb [lindex $lstrip 1]] 1])}]
    set ry0 [expr {min([lindex [dict get $bb [lindex $rstrip 0]] 1], [lindex [dict get $bb [lindex $rstrip 1]] 1])}]
    set lx0 [expr {[dict get $x L PC] - $w}]; set lx1 [expr {[dict get $x L VDD] + $w}]
    set rx0 [expr {[dict get $x R Z] - $w}];  set rx1 [expr {[dict get $x R VDD] + $w}]
    emsoma::paint m1 $lx0 $ly0 $lx1 $yb
    emsoma::paint m1 $rx0 $ry0 $rx1 $yb
    emsoma::paint m1 $lx0 [expr {[dict get $yl PC] - 0.4}] $rx1 $yb
    emsoma::via1 [dict get $x L VDD] [dict get $yl VDD]
}

case bias {
    # PMOS mirrors in 4 um fingers, one finger per 4 um of W, flipped in
    # pairs so that neighbours share a column: short rows, short tracks.
    # PA: the diodes MP2 (PG) and MPC (PC) and the cascode bias MB1, MB2 (VB1,
    # VB): nets that all follow VDD. MB1, MB2 first: VB's and VB1's tracks end
    # after them (VB is slewed by MBN's few nA at power-up: its capacitance
    # sets how long the output waits for the cascode, 29.7 -> see README).
    # PO: MP1 (drain A1) and the outputs MOP, MOC (drain X, under the cascode
    # MCO): A1 VDD X VDD X ... with no break, MP1 and MP2 both first in their
    # rows and both drawn drain first. A1 is the one net here that follows
    # VSS: its track is the short one next to the diffusion. Gate tracks: VDD
    # (the dummies') uppermost, beside the ring. Rail dummies (own diffusion,
    # every terminal on VDD) at the row ends: no dummy diffusion on A1.
    set flip {flip 1}
    set pa [emsoma::mosarray bias bias_pa [dict create type p w 4.0 l 10.0 uf 1 rows [list [list \
        [bias_unit MB1 VB1 VB1 VDD 1.0] [bias_unit MB2 VB VB VB1 1.0] \
        [dict merge [bias_unit MP2 PG PG VDD] $flip] [bias_unit MPC PC PC VDD] \
        [dict merge [bias_unit MPC PC PC VDD] $flip] [bias_unit MPC PC PC VDD]]] \
        track_order {VB1 VB PG PC VDD} gtrack_order {VB1 VB PG PC VDD} \
        dummies 1 dstyle rail ring 1 rail VDD bulk VDD ports {PG PC VB VDD}]]
    set po [emsoma::mosarray bias bias_po [dict create type p w 4.0 l 10.0 uf 1 rows [list [list \
        [dict merge [bias_unit MP1 A1 PG VDD] $flip] [bias_unit MOP X PG VDD] \
        [dict merge [bias_unit MOP X PG VDD] $flip] [bias_unit MOC X PC VDD] \
        [dict merge [bias_unit MOC X PC VDD] $flip] [bias_unit MOC X PC VDD]]] \
        track_order {A1 X VDD} gtrack_order {PG PC VDD} \
        dummies 1 dstyle rail ring 1 rail VDD bulk VDD ports {PG PC A1 X VDD}]]
    # the output cascode MCO: IOUT is its drain and nothing else in the PMOS arrays
    set pco [emsoma::mosarray bias bias_pco [dict create type p w 2.0 l 1.0 uf 1 \
        rows [list [list [bias_unit MCO IOUT VB X]]] \
        dummies 0 ring 1 rail VDD bulk VDD ports {X VB IOUT VDD}]]
    # start-up mirror: MSD (diode, 0.3 um) and MS4 (2 um) on Z, each 4 x 10 um
    # in series, one row each
    set ps [emsoma::mosarray bias bias_ps [dict create type p w 0.3 l 40.0 uf 1 \
        rows [list [list [bias_unit MSD Z Z VDD]] [list [bias_unit MS4 Y Z VDD 2.0]]] \
        dummies 0 ring 1 rail VDD bulk VDD ports {Y Z VDD}]]
    # MCP: six units (it must outweigh the layout's parasitics on Y)
    set mcp [bias_unit MCP VDD Y VDD]
    set pcp [emsoma::mosarray bias bias_pcp [dict create type p w 2.0 l 4.0 uf 2 \
        rows [list [list $mcp $mcp $mcp] [list $mcp $mcp $mcp]] dummies 0 ring 1 rail VDD bulk VDD ports {Y VDD}]]
    # two rows: M2 M2 M1 M2 M2 / M2 M2 M2 M2 (M1 at the centre of the M2 units)
    set r1 {}; set r2 {}
    foreach lab {M2 M2 M1 M2 M2} { lappend r1 [expr {$lab eq "M1" ? [bias_unit M1 A B VSS] : [bias_unit M2 D2 B S2]}] }
    foreach lab {M2 M2 M2 M2} { lappend r2 [bias_unit M2 D2 B S2] }
    set na [emsoma::mosarray bias bias_na [dict create type n w 10.0 l 4.0 uf 2 rows [list $r1 $r2] \
        dummies 1 ring 1 rail VSS bulk VSS ports {A B D2 S2 VSS}]]
    set nf [emsoma::mosarray bias bias_nf [dict create type n w 5.0 l 2.0 uf 2 \
        rows [list [list [bias_unit MF DF A B]]] dummies 1 ring 1 rail VSS bulk VSS ports {DF A B VSS}]]
    # cascodes, one finger each: MCF (DF -> PC), then MC2 drawn drain first
    # (PG -> D2), so the tracks run DF PC PG D2: each faces its own device's
    # other terminal or the other drain, never a node of the other kind
    set nc [emsoma::mosarray bias bias_nc [dict create type n w 1.0 l 2.0 uf 1 \
        rows [list [list [bias_unit MCF PC A1 DF] [dict merge [bias_unit MC2 PG A1 D2] $flip]]] \
        dummies 0 ring 1 rail VSS bulk VSS ports {DF PC PG D2 A1 VSS}]]
    set ncc [emsoma::mosarray bias bias_ncc [dict create type n w 10.0 l 10.0 uf 2 \
        rows [list [list [bias_unit MCC VSS A VSS]]] dummies 0 ring 1 rail VSS bulk VSS ports {A VSS}]]
    # MS1 (PG -> A) drawn drain first, then MX (A -> A1): PG's track is short
    # and one empty track from A's
    set ns1 [emsoma::mosarray bias bias_ns1 [dict create type n w 0.3 l 10.0 uf 1 \
        rows [list [list [dict merge [bias_unit MS1 PG Y A] $flip] [bias_unit MX A1 A1 A 1.0]]] \
        track_order {PG - A A1} gtrack_order {Y A1} \
        dummies 0 ring 1 rail VSS bulk VSS ports {PG Y A A1 VSS}]]
    # MSL first (its S2 and Z tracks end after its own unit); Z and VB lowest, beside the VSS ring
    set nsu [emsoma::mosarray bias bias_nsu [dict create type n w 0.75 l 4.0 uf 2 \
        rows [list [list [bias_unit MSL Z B S2 0.6] [bias_unit MS5 Y B VSS] [bias_unit MBN VB B VSS 1.0]]] \
        track_order {S2 VSS - Y - Z VB} \
        dummies 0 ring 1 rail VSS bulk VSS ports {Y Z VB B S2 VSS}]]
    set r [emsoma::rarray bias_r {w 0.5 l 50 res {{R1 20} {R2 70}} pattern id dummies 1 ring 1 sub VSS}]
    # Stacks of about equal height, with the instances on PG and PC at the
    # top of both (PA, PO, PCO; NS1, NC): the columns of PG and PC reach the
    # links above the instances over a short run. Instances listed so that the
    # links run VDD VSS S2 B A1 Y PC PG VB (bottom up): the ground-side links
    # meet the supply-side ones through Y.
    set order {L {PC PG VB X VDD Y VSS IOUT S2 B A1} R {A A1 D2 DF B S2 VSS - Y Z VB PC PG VDD}}
    # the instances in ::bias_insts too: adder_top places them beside the adder
    set ::bias_insts [list \
        [list R   $r   L {R1_A S2 R1_B VSS R2_A B R2_B VSS VSS VSS}] \
        [list NA  $na  R {A A B B D2 D2 S2 S2 VSS VSS}] \
        [list NF  $nf  R {DF DF A A B B VSS VSS}] \
        [list NCC $ncc R {A A VSS VSS}] \
        [list PCP $pcp L {Y Y VDD VDD}] \
        [list NS1 $ns1 R {A1 A1 PG PG Y Y A A VSS VSS}] \
        [list PA  $pa  L {PC PC PG PG VB VB VDD VDD}] \
        [list NSU $nsu R {Y Y Z Z VB VB B B S2 S2 VSS VSS}] \
        [list PS  $ps  R {Y Y Z Z VDD VDD}] \
        [list PO  $po  L {PG PG PC PC A1 A1 X X VDD VDD}] \
        [list PCO $pco L {X X VB VB IOUT IOUT VDD VDD}] \
        [list NC  $nc  R {DF DF PC PC PG PG D2 D2 A1 A1 VSS VSS}] ]
    set c [emsoma::block bias [list ports {VDD VSS IOUT} order $order insts $::bias_insts]]
    bias_shield $order {VDD VSS S2 B A1 Y PC PG VB} {PA PO} {NS1 NC}
    set c
}
