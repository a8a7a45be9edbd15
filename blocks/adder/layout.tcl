# Layout of the adder (blocks/adder/adder.sch), built from the library and
# routed by emsoma::block. Every device is a unit of an emsoma::mosarray in a
# guard ring; matched arrays carry dummies (dstyle rail: one gate on its own
# diffusion, all on the rail, so LVS drops them); long channels are one finger
# of series 10 um gates whose inner nodes are plain diffusion (bare 1), and two
# such units share their source column (the first one flipped).
#
#   CV    the V/I converter (vi_converter.sch), one cell placed twice: four
#         isolated p-wells (iso 1), each a pair of ncv stacks (5u/70u) one
#         above the other: WA (M1, M2) bulk A, WB (M3, M4) bulk B, each
#         with its isolation (n-well ring, nBuLay) on its own bulk (at VDD,
#         the junction carried the supply's ripple into A and B: 25 of 33
#         mV/V at 10 kHz); WVG (M5, M6) bulk VG and WVR (M7, M8) bulk VREF,
#         isolated at VREF. The wells carry no dummies: a well's p-well to
#         n-well junction (0.61 fF/um2) sits on the high-impedance node VG
#         (to VREF: the converter loop's settling) and its substrate junction
#         on A and B, so its area is a design figure. With the pair in one row
#         and rail dummies the hole was 1830 um2 (1.36 pF: settling 67 us at
#         ff, PSRR 10 kHz 23.9 dB, measured on the schematic with the drawn
#         sizes); two rows without dummies give 1262 um2. The stacks are one
#         finger of seven 10 um gates: the row ends touch one gate of seventy.
#   NBS   nbs units' bottom stacks (1u/20u): IB0-9 (the IBIAS termination), NR, NV
#   NBUA, NBUB  nbu units' bottom stacks (2.5u/50u), two arrays: GN0, GN2, S10-13,
#         S20-23 and GN1, GN3, S14-17, S24-27 with the XMN mirror stacks MN_I, MN_O
#         (7.5u/50u). One array of them was 56 um tall in rows of two: its
#         middle rows lay 27 um from the ring's ties (LU.b, 20 um, is not in
#         the kit's KLayout deck; the earlier 44 um array broke it by a row too)
#   NC    the nbs and nbu cascodes (2u/2u, 5u/2u), one finger each, in two rows
#   NMC   XMN's cascodes (100u/2u each, five units of two 10u fingers)
#   PB    pbu units' stacks (2u/20u): PR, PS0-3, T10-17, T20-27
#   PM    pmirror stacks (10u/20u) of XMP and XMD
#   PC    each PMOS cascode in its own n-well (bulk = its source, as drawn in
#         pbu.sch and pmirror.sch): one cell for the 21 pbu cascodes (10u/1u),
#         one for the 4 pmirror cascodes (40u/1u), placed per unit in the
#         sub-block PCW
#   PV    MPV (1u/10u), the cascode bias diode
#   RA RB RC  rppd arrays of 0.5u x 100u segments: RIN1, RIN2 and R0 each in
#         its own array. R0 interdigitated with RIN1 (first drawn so, for the
#         gain ratio) coupled the input line into the output resistor: 6 fF
#         between neighbouring bodies, the extraction's bandwidth fell from
#         62 to 42 kHz (measured); the arrays are apart now
# Net names follow the flattened schematic (flow/common.tcl sim_to_cdl): a
# unit XT1[3] of pbu has its inner net m as T13_m; these names on the spine
# tell LVS the parallel identical units apart.

# ---- the unit lists (schematic instance -> flattened name, drain net) -------
set adder_nbs {IB0 IBIAS IB1 IBIAS IB2 IBIAS IB3 IBIAS IB4 IBIAS IB5 IBIAS IB6 IBIAS IB7 IBIAS IB8 IBIAS IB9 IBIAS NR GP NV VCP}
set adder_nbu {GN0 GN GN1 GN GN2 GN GN3 GN S10 VG1 S11 VG1 S12 VG1 S13 VG1 S14 VG1 S15 VG1 S16 VG1 S17 VG1
               S20 VG2 S21 VG2 S22 VG2 S23 VG2 S24 VG2 S25 VG2 S26 VG2 S27 VG2}
set adder_pbu {PR GP PS0 GN PS1 GN PS2 GN PS3 GN T10 X1 T11 X1 T12 X1 T13 X1 T14 X1 T15 X1 T16 X1 T17 X1
               T20 X2 T21 X2 T22 X2 T23 X2 T24 X2 T25 X2 T26 X2 T27 X2}

# Rows of one-finger stack units sharing their source in pairs: 'order' lists
# unit names; unit dict from 'mk'. Every row holds 'per' units.
proc adder_pairs {order per mk} {
    set rows {}; set row {}; set i 0
    foreach u $order {
        set d [{*}$mk $u]
        if {$i % 2 == 0} { dict set d flip 1 }
        lappend row $d
        incr i
        if {[llength $row] == $per} { lappend rows $row; set row {}; set i 0 }
    }
    if {[llength $row]} { lappend rows $row }
    return $rows
}

case adder {
    # isolation of the converters' wells (a planted fault draws them on the substrate)
    set cv_iso 1
    set opts {bare 1 dstyle rail dummies 1 ring 1 uf 1}
    # units per row of the stack arrays (their aspect ratio, for the floorplan)
    set per_nbs 3; set per_nbu 2; set per_nc 20; set per_pb 3

    # ---- the V/I converter: four wells -------------------------------------
    # one stack per row (the two devices of a pair one above the other, same x
    # extent), no dummies: see the note on the wells' size above. Riser order:
    # the outputs O1, O4 (at the PMOS mirrors' gates, they carry the supply's
    # ripple) not beside the gate riser X. Row order and flip: the upper
    # row's farther column track runs beside the lower row's gate track, so
    # that track is the gate's own net or a quiet one (X beside X in WA and
    # WB, VG beside B, VREF beside A), never a high-impedance drain: O4 beside
    # X coupled 16.5 fF, C beside B 20 fF (measured)
    set wells {
        WA  A    A    {{{dev M1 d O1 g X s A}} {{dev M2 d X g X s C}}}    {A X C O1}
        WB  B    B    {{{dev M4 d O4 g X s B}} {{dev M3 d X g X s D}}}    {B X D O4}
        WVG VG   VREF {{{dev M5 d A g B s VG}} {{dev M6 d C g B s VG flip 1}}}   {VG A B C}
        WVR VREF VREF {{{dev M7 d D g A s VREF}} {{dev M8 d B g A s VREF flip 1}}} {VREF D A B}
    }
    set cv {}
    foreach {wn bulk isonet rows ports} $wells {
        set p [dict merge $opts [dict create type n w 5.0 l 70.0 rows $rows dummies 0]]
        if {$cv_iso} {
            dict set p rail $bulk; dict set p bulk $bulk; dict set p iso 1; dict set p iso_net $isonet
            dict set p ports $ports
            set map {}
            foreach n [concat $ports $isonet] { dict set map $n $n }
        } else {
            # wells on the substrate: bulk and ring on VSS (the body effect returns)
            set ports [concat [lsearch -all -inline -not -exact $ports $bulk] VSS]
            if {$bulk ni $ports} { set ports [linsert $ports 0 $bulk] }
            dict set p rail VSS; dict set p bulk VSS; dict set p ports $ports
            set map {}
            foreach n $ports { dict set map $n $n }
        }
        dict set cv $wn [list [emsoma::mosarray adder adder_cv_[string tolower $wn] $p] $map]
    }
    set cvports [expr {$cv_iso ? {X VG VREF O1 O4} : {VSS X VG VREF O1 O4}}]
    set cvi {}
    foreach {wn side} {WA R WB R WVG R WVR R} {
        lassign [dict get $cv $wn] c map
        lappend cvi [list $wn $c $side $map]
    }
    set cvo {X - VG - A - B - C - D - O1 - O4 - VREF VSS}
    set cvc [emsoma::block adder_cv [list ports $cvports pitch 0.55 compact 1 order [list L $cvo R $cvo] insts $cvi]]

    # ---- NMOS stacks -------------------------------------------------------------
    proc nbs_u {u} { return [list dev $u d ${u}_m g IBIAS s VSS] }
    set nbs [emsoma::mosarray adder adder_nbs [dict merge $opts [dict create type n w 1.0 l 20.0 \
        rows [adder_pairs {IB0 IB1 IB2 NR IB3 IB4 IB5 IB6 NV IB7 IB8 IB9} $per_nbs nbs_u] \
        rail VSS bulk VSS ports [concat [lmap {u d} $::adder_nbs {set u ${u}_m}] IBIAS VSS]]]]
    proc nbu_u {u} { return [list dev $u d ${u}_m g GN s VSS] }
    # two arrays (LU.b: every N+ within 20 um of a p+ tie, so an array with
    # its ring is at most about 40 um tall), each with two GN reference units
    # in its middle row and four sinks of each converter; XMN's pair with the second
    set nbu_halves {A {S10 S20 S11 S21 GN0 GN2 S12 S22 S13 S23} B {S14 S24 S15 S25 GN1 GN3 S16 S26 S17 S27}}
    foreach {h order} $nbu_halves {
        set rows [adder_pairs $order $per_nbu nbu_u]
        set ports [lmap u $order {set u ${u}_m}]
        if {$h eq "B"} {
            lappend rows [list [dict create dev MN_I d MN_mi g ND s VSS w 7.5 flip 1] [dict create dev MN_O d MN_mo g ND s VSS w 7.5]]
            lappend ports MN_mi MN_mo ND
        }
        set nbu$h [emsoma::mosarray adder adder_nbu[string tolower $h] [dict merge $opts [dict create type n w 2.5 l 50.0 rows $rows \
            rail VSS bulk VSS ports [concat $ports GN VSS]]]]
    }
    # cascodes: drain shared in pairs (the second of a pair flipped); no dummies (no ratio rests on them)
    set rows {}
    foreach {list w g per} [list $::adder_nbs 2.0 IBIAS $per_nc $::adder_nbu 5.0 GN $per_nc] {
        set row {}; set i 0
        foreach {u d} $list {
            set x [dict create dev ${u}C d $d g $g s ${u}_m w $w]
            if {$i % 2} { dict set x flip 1 }
            lappend row $x
            incr i
            if {[llength $row] == $per} { lappend rows $row; set row {}; set i 0 }
        }
        if {[llength $row]} { lappend rows $row }
    }
    set ncports {IBIAS GP VCP GN VG1 VG2 VSS}
    foreach {u d} [concat $::adder_nbs $::adder_nbu] { lappend ncports ${u}_m }
    set nc [emsoma::mosarray adder adder_nc [dict merge $opts [dict create type n w 5.0 l 2.0 rows $rows \
        dummies 0 rail VSS bulk VSS ports $ncports]]]
    set mci {}; set mco {}
    for {set k 0} {$k < 5} {incr k} {
        lappend mci [dict create dev MCI d ND g ND s MN_mi]
        lappend mco [dict create dev MCO d VOUT g ND s MN_mo]
    }
    set nmc [emsoma::mosarray adder adder_nmc [dict create type n w 10.0 l 2.0 uf 2 rows [list [concat $mci $mco]] \
        dummies 0 ring 1 rail VSS bulk VSS ports {ND VOUT MN_mi MN_mo VSS}]]

    # ---- PMOS stacks ---------------------------------------------------------------
    proc pbu_u {u} { return [list dev $u d ${u}_m g GP s VDD] }
    set pb [emsoma::mosarray adder adder_pb [dict merge $opts [dict create type p w 2.0 l 20.0 \
        rows [adder_pairs {T10 T20 T11 T21 T12 T22 PS0 T13 T23 PS1 PR PS2 T14 T24 PS3 T15 T25 T16 T26 T17 T27} $per_pb pbu_u] \
        rail VDD bulk VDD ports [concat [lmap {u d} $::adder_pbu {set u ${u}_m}] GP VDD]]]]
    set pm [emsoma::mosarray adder adder_pm [dict merge $opts [dict create type p w 10.0 l 20.0 \
        rows [list [list {dev MP_I d MP_mi g SUMP s VDD flip 1} {dev MP_O d MP_mo g SUMP s VDD}] \
                   [list {dev MD_I d MD_mi g O1 s VDD flip 1} {dev MD_O d MD_mo g O1 s VDD}]] \
        rail VDD bulk VDD ports {MP_mi MP_mo MD_mi MD_mo SUMP O1 VDD}]]]
    set pv [emsoma::mosarray adder adder_pv [dict create type p w 1.0 l 10.0 uf 1 \
        rows {{{dev MPV d VCP g VCP s VDD}}} dummies 0 ring 1 rail VDD bulk VDD ports {VCP VDD}]]
    # cascodes in their own n-wells (bulk = source M): one cell per size
    set pcu [emsoma::mosarray adder adder_pcu [dict create type p w 5.0 l 1.0 uf 2 \
        rows {{{dev C d D g VC s M}}} dummies 0 ring 1 rail M bulk M ports {M D VC}]]
    set pcm [emsoma::mosarray adder adder_pcm [dict create type p w 10.0 l 1.0 uf 4 \
        rows {{{dev C d D g VC s M}}} dummies 0 ring 1 rail M bulk M ports {M D VC}]]
    # one cell serves many units: its own port labels (M, D, VC) would join
    # every unit's net names ('M,T16_m'), and LVS could no longer tell the
    # units apart by name; the parent's labels name the nets
    foreach cl {adder_pcu adder_pcu_core adder_pcm adder_pcm_core} {
        load $cl -silent; select top cell; erase labels
    }
    set pci {}; set k 0
    set sides {L L+ R R+}
    foreach {u d} $::adder_pbu {
        lappend pci [list ${u}C $pcu [lindex $sides [expr {$k % 4}]] [list M ${u}_m D $d VC VCP]]
        incr k
    }
    foreach {u m d} {MPI MP_mi SUMP MPO MP_mo VOUT MDI MD_mi O1 MDO MD_mo ND} {
        lappend pci [list $u $pcm [lindex $sides [expr {$k % 4}]] [list M $m D $d VC VCP]]
        incr k
    }
    set pcports {VCP}
    foreach i $pci { dict for {a n} [lindex $i 3] { if {$n ni $pcports} { lappend pcports $n } } }
    # spine columns of the high-impedance nets apart from each other and from
    # the nets that carry the supply's ripple (the PMOS bias and cascode nodes):
    # adjacent columns coupled T10_m to X1 by 92 fF and VCP to VG2 by 50 fF,
    # PSRR at 10 kHz fell to 22.9 dB on the extraction (measured)
    set ord {- X1 - X2 - VOUT - SUMP - O1 - ND -}
    set pcw [emsoma::block adder_pcw [list ports $pcports gap 2.0 pitch 0.55 compact 1 order [list L $ord R $ord] insts $pci]]

    # ---- resistors ---------------------------------------------------------------------
    set ra [emsoma::rarray adder_ra {w 0.5 l 100 space 0.40 res {{RIN1 152}} pattern id dummies 1 ring 1 sub VSS}]
    set rb [emsoma::rarray adder_rb {w 0.5 l 100 space 0.40 res {{RIN2 152}} pattern id dummies 1 ring 1 sub VSS}]
    set rc [emsoma::rarray adder_rc {w 0.5 l 100 space 0.40 res {{R0 57}} pattern id dummies 1 ring 1 sub VSS}]

    # ---- the block -----------------------------------------------------------------------
    set map_pcw {}; foreach n $pcports { dict set map_pcw $n $n }
    set map_nc {}; foreach n $ncports { dict set map_nc $n $n }
    set map_nbs {}; foreach n [dict get $nbs ports] { dict set map_nbs $n $n }
    set map_nbuA {}; foreach n [dict get $nbuA ports] { dict set map_nbuA $n $n }
    set map_nbuB {}; foreach n [dict get $nbuB ports] { dict set map_nbuB $n $n }
    set map_pb {}; foreach n [dict get $pb ports] { dict set map_pb $n $n }
    set cvmap1 [dict create X X1 VG VG1 VREF VREF O1 O1 O4 SUMP]
    set cvmap2 [dict create X X2 VG VG2 VREF VREF O1 O1 O4 SUMP]
    if {!$cv_iso} { foreach m {cvmap1 cvmap2} { dict set $m VSS VSS } }
    # The floorplan (0.107 mm2; 0.279 before). PSRR at 10 kHz is the
    # tightest row on the extraction: the supply's ripple rides on the PMOS
    # bias nets (GP, VCP, the cascodes' sources T*_m, PR_m, PS*_m, and SUMP,
    # O1 at the PMOS mirrors' gates); their capacitance to the high-impedance
    # nets (X, VG, VOUT, ND, GN, IBIAS) turns it into signal. Measured before:
    # 30.1 dB at tt with no parasitic capacitor, 27.7 dB with those to ground
    # only; the first compact floorplans (0.150-0.251 mm2) gave 20.6-24.9 dB,
    # among them the converters beside each other (the far one's Metal4 stubs
    # crossed the near one: 20.6 dB).
    # Right of the spine the two converters one above the other, each with
    # its input resistor beyond it on the same shelf (RA's and RB's Metal4
    # stubs over their converter carry VIN, VG and VSS, no ripple), and MPV.
    # Left: a shelf of R0 with the NMOS stacks beyond it (the nbu stacks and
    # the cascodes), then a shelf of the PMOS stacks, XMN's cascodes and the
    # nbs stacks, the PMOS cascodes' cell beyond them. The arrays' aspect
    # ratios (units per row, above) fit these columns; LU.a keeps the pbu
    # stacks in rows of three (in rows of two, 47 um tall, their middle lay
    # farther than 20 um from the ring's ties: kit DRC). Instances stacked in
    # a column stand 2.0 um apart (stack_gap: NW.b1 1.8 between n-wells of
    # different nets), 4.0 um where a converter's isolated wells are (NBL.c).
    # Spine columns. Two couplings matter: the ripple nets (SUMP, O1, VCP,
    # GP, VDD and the pbu inner nets) on the high-impedance ones (PSRR), and
    # the nets that swing with the signal (VIN, X, ND, VOUT, SUMP, O1) on the
    # bias nets (GN, IBIAS, VCP, GP) and on the other converter (settling).
    # So: the NMOS bias nets beside VSS, then the virtual grounds and VREF,
    # the signal nets one column apart, the ripple nets together, and
    # beyond them the shared columns of the units' inner nets (share 1: the
    # nbu/nbs nets of the lower shelf and the pbu nets of the upper one take
    # the same columns). Measured on the extraction (tt / ss -40 C / ff 125
    # C): PSRR at 10 kHz 26.7 / 26.1 / 26.5 dB (first layout 26.1 / 25.5 /
    # 26.0), settling 39 / 35 / 48 us (limit 50). An order that grouped the
    # high-impedance nets (ND VOUT GN IBIAS VG1 VG2 X1 X2 side by side) gave
    # 27.4 / 26.8 / 27.5 dB on a 0.108 mm2 block but settled in 52-63 us:
    # VOUT beside GN coupled 34 fF, and the output's step, through GN's 10 pF
    # of nbu gates, came back as a 6 % dip 10 us later.
    set ordl {IBIAS GN VSS VG1 VG2 VREF X1 - X2 - ND - VOUT - SUMP O1 - VCP GP VDD}
    set ordr {VDD VCP - O1 SUMP - X2 - X1 - VG2 VG1 VREF VSS VIN1 VIN2}
    emsoma::block adder [list ports {VDD VSS VIN1 VIN2 VREF VOUT IBIAS} pitch 0.55 stack_gap 2.0 compact 1 share 1 \
        order [list L $ordl R $ordr] insts [list \
        [list CV1 $cvc R  $cvmap1] \
        [list RA  $ra  R+ {RIN1_A VIN1 RIN1_B VG1 VSS VSS}] \
        [list CV2 $cvc R  $cvmap2] \
        [list RB  $rb  R+ {RIN2_A VIN2 RIN2_B VG2 VSS VSS}] \
        [list PV  $pv  R^ {VCP VCP VDD VDD}] \
        [list RC  $rc  L  {R0_A VOUT R0_B VREF VSS VSS}] \
        [list NBUA $nbuA L+ $map_nbuA] \
        [list NBUB $nbuB L+ $map_nbuB] \
        [list NC  $nc  L+ $map_nc] \
        [list PB  $pb  L  $map_pb] \
        [list PM  $pm  L^ {MP_mi MP_mi MP_mo MP_mo MD_mi MD_mi MD_mo MD_mo SUMP SUMP O1 O1 VDD VDD}] \
        [list NMC $nmc L^ {ND ND VOUT VOUT MN_mi MN_mi MN_mo MN_mo VSS VSS}] \
        [list NBS $nbs L^ $map_nbs] \
        [list PCW $pcw L+ $map_pcw] ]]
}
