# Isolated-bulk NMOS (emsoma::mos iso 1, issue 3 priority 2): the device in
# its own p-well (nBuLay under an n-well ring), bulk B on the p-well's tap.
case hvnmos_iso {
    emsoma::mos hvnmos_iso {type n w 2.0 l 1.0 fingers 2 iso 1}
}
# Two isolated devices with different bulk nets B1, B2 and separate n-well
# rings NW1, NW2, nBuLays NBL.c apart, inside a p+ substrate ring VSS: LVS
# must keep B1, B2 and VSS apart (the isolation test); the planted faults
# (nBuLay removed, ring opened) merge B1 into VSS.
case hvnmos_iso_pair {
    set a [emsoma::mos hvnmos_iso_pair_a {type n w 2.0 l 1.0 fingers 2 iso 1}]
    set b [emsoma::mos hvnmos_iso_pair_b {type n w 2.0 l 1.0 fingers 2 iso 1}]
    # a plain NMOS on the substrate (bulk VSS): keeps the VSS net in both
    # netlists, so a broken isolation shows as M1's bulk on VSS
    set p [emsoma::mos hvnmos_iso_pair_p {type n w 2.0 l 1.0 fingers 2}]
    # the top cell carries the pins: the subcells' own labels go
    foreach s {hvnmos_iso_pair_a hvnmos_iso_pair_b hvnmos_iso_pair_p} {
        load $s -silent; select top cell; erase labels
    }
    lassign [dict get $a bbox] ax0 ay0 ax1 ay1
    lassign [dict get $b bbox] bx0 by0 bx1 by1
    lassign [dict get $p bbox] px0 py0 px1 py1
    emsoma::cell_begin hvnmos_iso_pair_core
    emsoma::place hvnmos_iso_pair_a $ax0 $ay0
    set xb [expr {$ax1 + [emsoma::rule nbl_s_diffnet]}]
    emsoma::place hvnmos_iso_pair_b $xb $by0
    set xp [expr {$xb + $bx1 - $bx0 + [emsoma::rule nbl_s_diffnet]}]
    emsoma::place hvnmos_iso_pair_p $xp $py0
    emsoma::lift_pins hvnmos_iso_pair_a 0 0 {D D1 G G1 S S1 B B1 NW NW1}
    emsoma::lift_pins hvnmos_iso_pair_b [expr {$xb - $bx0}] 0 {D D2 G G2 S S2 B B2 NW NW2}
    emsoma::lift_pins hvnmos_iso_pair_p [expr {$xp - $px0}] 0 {D D3 G G3 S S3 B VSS}
    set core [dict create cell hvnmos_iso_pair_core ports {D1 G1 S1 B1 NW1 D2 G2 S2 B2 NW2 D3 G3 S3 VSS} \
        elements [list {M1 D1 G1 S1 B1 sg13_hv_nmos W=4u L=1u ng=2 m=1} {M2 D2 G2 S2 B2 sg13_hv_nmos W=4u L=1u ng=2 m=1} \
                       {M3 D3 G3 S3 VSS sg13_hv_nmos W=4u L=1u ng=2 m=1}]]
    set c [emsoma::guardring hvnmos_iso_pair $core {type p net VSS}]
    dict set c iso [list hvnmos_iso_pair_a [dict get $a iso] hvnmos_iso_pair_b [dict get $b iso]]
    set c
}

# A unit array in an isolated p-well (emsoma::mosarray iso 1): two 5u/30u
# one-finger NMOS (three series gates, inner nodes bare diffusion), the first
# drawn drain first so both share their source column, rail dummies on their
# own diffusion; the n-well ring on the source net S (strapped to its riser). A p+ ring on VSS around it ties
# the substrate (the isolbox device's third terminal).
case hvnmos_iso_array {
    set a [emsoma::mosarray mosarray hvnmos_iso_array_a [dict create type n w 5.0 l 30.0 uf 1 \
        rows [list [list {dev MA d DA g G s S flip 1} {dev MB d DB g G s S}]] \
        dummies 1 dstyle rail bare 1 ring 1 rail B bulk B ports {DA DB G S B} iso 1 iso_net S]]
    emsoma::guardring hvnmos_iso_array $a {type p net VSS}
}
