# emsoma design-rule table: every layout number the generators use.
# Values in microns (areas in um^2) from SG13G2_os_layout_rules.pdf (kit 0.3.0,
# libs.doc) and the KLayout deck's sg13g2_tech_default.json. One rule per line,
# kit rule id in the comment. Generators hold no literal microns: they read here.
namespace eval emsoma {
    variable rules [dict create]

    dict set rules grid           0.005 ;# grid: all coordinates on the 5 nm manufacturing grid (OffGrid)
    # Activ
    dict set rules act_w          0.15  ;# Act.a  min Activ width
    dict set rules act_s          0.21  ;# Act.b  min Activ space
    dict set rules act_sd_ext     0.23  ;# Act.c  min drain/source extension past gate
    # ThickGateOx (written by Magic's cifout around hv diffusion; we size taps for it)
    dict set rules tgo_enc_act    0.27  ;# TGO.a  ThickGateOx extension over Activ
    dict set rules tgo_w          0.86  ;# TGO.f  min ThickGateOx width
    dict set rules tap_w_min      0.32  ;# TGO.f  tap Activ width below which 2*TGO.a+w < TGO.f (KIT-NOTES hazard 2)
    # GatPoly
    dict set rules hvn_l_min      0.45  ;# Gat.a3 min channel length 3.3 V NFET
    dict set rules hvp_l_min      0.40  ;# Gat.a4 min channel length 3.3 V PFET
    dict set rules poly_s         0.18  ;# Gat.b  min GatPoly space
    dict set rules poly_endcap    0.18  ;# Gat.c  min GatPoly extension over Activ
    dict set rules poly_act_s     0.07  ;# Gat.d  min GatPoly space to Activ
    # pSD / taps near gates inside ThickGateOx
    dict set rules psd_gate_s     0.40  ;# pSD.j1 min pSD space to NFET gate in TGO (and pSD.i1 enclosure of PFET gate)
    dict set rules psd_enc_act    0.03  ;# pSD.c1 pSD enclosure of P+Activ in PWell (cifout grows it)
    # Cont
    dict set rules cont_w         0.16  ;# Cnt.a  Cont width (min = max)
    dict set rules cont_s         0.18  ;# Cnt.b  min Cont space
    dict set rules cont_act_enc   0.07  ;# Cnt.c  min Activ enclosure of Cont
    dict set rules cont_poly_enc  0.07  ;# Cnt.d  min GatPoly enclosure of Cont
    dict set rules pcont_act_s    0.14  ;# Cnt.e  min Cont on GatPoly space to Activ
    dict set rules cont_gate_s    0.11  ;# Cnt.f  min Cont on Activ space to GatPoly
    # Metal1
    dict set rules m1_w           0.16  ;# M1.a   min Metal1 width
    dict set rules m1_s           0.18  ;# M1.b   min Metal1 space
    dict set rules m1_s_wide      0.22  ;# M1.e   min Metal1 space if one line is wider than 0.3
    dict set rules m1_endcap      0.05  ;# M1.c1  min Metal1 endcap enclosure of Cont
    dict set rules m1_area        0.09  ;# M1.d   min Metal1 area (um^2)
    # Metal2 and Via1 (routing)
    dict set rules via1_w         0.19  ;# V1.a   Via1 width (min = max)
    dict set rules via1_s         0.22  ;# V1.b   min Via1 space
    dict set rules m1_enc_via1    0.05  ;# V1.c1  Metal1 endcap enclosure of Via1 (V1.c 0.01 on the sides)
    dict set rules m2_w           0.20  ;# M2.a (Mn.a) min Metal2 width
    dict set rules m2_s           0.21  ;# M2.b (Mn.b) min Metal2 space
    dict set rules m2_enc_via1    0.05  ;# M2.c1 (Mn.c1 of Vn) Metal2 endcap enclosure of Via1
    # NWell
    dict set rules nw_w           0.62  ;# NW.a   min NWell width
    dict set rules nw_s_diffnet   1.80  ;# NW.b1  min PWell width between NWell regions of different nets
    dict set rules nw_enc_hvp     0.62  ;# NW.c1  NWell enclosure of P+Activ inside ThickGateOx
    dict set rules nw_hvn_s       0.62  ;# NW.d1  NWell space to N+Activ inside ThickGateOx
    dict set rules nw_enc_hvtap   0.62  ;# NW.e1  NWell enclosure of NWell tie inside ThickGateOx
    dict set rules nw_hvptap_s    0.62  ;# NW.f1  NWell space to substrate tie (P+) inside ThickGateOx
    # Model range of the 3.3 V devices (ngspice PSP cards, KIT-NOTES), not a layout rule
    dict set rules model_w_min    0.30  ;# model: W per finger >= 0.30 (also 2*Cnt.c + Cnt.a)
    dict set rules model_w_max    10.0  ;# model: W per finger <= 10
    dict set rules model_l_max    10.0  ;# model: L <= 10 (longer is built from series devices)
    # Latch-up
    dict set rules lu_tie_dist    20.0  ;# LU.a/LU.b max space from P+/N+ Activ to its well/substrate tie
}

proc emsoma::rule {name} {
    variable rules
    if {![dict exists $rules $name]} { error "emsoma: no rule '$name' in rules.tcl" }
    return [dict get $rules $name]
}

# --- rppd (resistor arrays)
# Rules of the p+ poly resistor (rppd) and of its Metal2 routing, read by
# emsoma::rarray (lib/emsoma/rarray.tcl).
namespace eval emsoma {
    dict set rules rppd_w_min     0.50  ;# Rppd.a min GatPoly (body) width
    dict set rules rppd_l_min     0.50  ;# Rppd.e min SalBlock (body) length
    dict set rules rppd_cont_s    0.20  ;# Rppd.c SalBlock (body end) to Cont: min AND max 0.20 (exact)
    dict set rules rppd_poly_s    0.40  ;# Sal.c+Sal.d body to unrelated GatPoly (SalBlock 0.20 over the body side, then 0.20 space)
    dict set rules rppd_diff_s    0.40  ;# Sal.c+Sal.d body to Activ (guard-ring tap)
    dict set rules m2_area        0.144 ;# M2.d   min Metal2 area (um^2)
    dict set rules m1_enc_via1_side 0.01 ;# V1.c  Metal1 enclosure of Via1 on the non-endcap sides
}

# --- MOS arrays (mirror, ccpair) ----------------------------------------------
# Numbers of the unit-array generator (mosarray.tcl), the mirrors and the
# common-centroid pairs. Kit rules first, then our routing pitches (design
# choices, derived from the kit rules named beside them).
namespace eval emsoma {
    dict set rules via1_m1_enc_side  0.01  ;# V1.c   Metal1 enclosure of Via1 (sides; V1.c1 0.05 on the two ends)
    dict set rules via1_m2_enc_side  0.005 ;# Mn.c   Metal2 enclosure of Via1 (sides; Mn.c1 0.05 on the two ends)
    dict set rules via1_area_border  0.005 ;# Magic cifout: a via1 area is the 0.19 cut plus this border (squares-grid 5 190 220)
    dict set rules m2_s_wide         0.24  ;# Mn.e   min Metal2 space if one line is wider than 0.39
    # routing choices (not kit rules): Metal2 track and Metal1 riser widths with margin
    dict set rules m2_track_w        0.24  ;# Metal2 routing track: >= Mn.a 0.20, holds Via1 + 2*Mn.c with 0.02 margin
    dict set rules m1_riser_w        0.21  ;# Metal1 riser/stub: V1.a + 2*V1.c (Cont 0.16 inside, Cnt/M1.c 0 on sides)
    dict set rules gate_act_s_extra  0.04  ;# margin added to Cnt.e for gate contacts above the channel (as emsoma::mos)
    dict set rules tap_w_margin      0.08  ;# tap Activ width margin over max(TGO.f tap width, Cont + 2 Cnt.c) (as emsoma::mos)
    # isolated NMOS (emsoma::mos iso 1): nBuLay and the n-well ring (layout rules 5.3, 6.5)
    dict set rules nbl_w             1.00  ;# NBL.a  min nBuLay width
    dict set rules nbl_s_diffnet     3.20  ;# NBL.c  min PWell width between nBuLay regions of different nets
    dict set rules nbl_enc_isoact    1.24  ;# nmosi.b min nBuLay enclosure of Iso-PWell-Activ
    dict set rules nw_isoact_s       0.39  ;# nmosi.c min NWell space to Iso-PWell-Activ (NW.d1/NW.f1 0.62 rule in TGO)
    dict set rules nmosi_ring_w      0.62  ;# nmosi.d min NWell-and-nBuLay ring width around Iso-PWell-Activ
    dict set rules iso_ring_gap      0.30  ;# p ring to the NMOS array inside an isolated p-well: M1.e 0.22 (ring Metal1 to the risers) with margin; the array's diffusion and gates sit further in (pSD.j1 0.40 to gates holds)
    # generator limits (not kit rules)
    dict set rules series_max        8     ;# at most this many series devices per finger (l <= 8 x model_l_max)
    dict set rules array_units_max   200   ;# at most this many units in one array row
}

# --- block assembly (emsoma::block: two-sided routing spine) -----------------
namespace eval emsoma {
    dict set rules via_n_w          0.19  ;# Vn.a   Via2/Via3 width (min = max)
    dict set rules via_n_s          0.22  ;# Vn.b   min Via2/Via3 space
    dict set rules mn_enc_via_side  0.005 ;# Vn.c/Mn.c  Metal(n) enclosure of Via(n)/Via(n-1), sides
    dict set rules mn_enc_via_end   0.05  ;# Vn.c1/Mn.c1 Metal(n) endcap enclosure of a via
    dict set rules mn_w             0.20  ;# Mn.a   min Metal2-5 width
    dict set rules mn_s             0.21  ;# Mn.b   min Metal2-5 space
    # routing choices (not kit rules)
    dict set rules spine_w          0.30  ;# Metal3 spine column width (>= Mn.a; Via2 0.20 area + 2 x 0.05)
    dict set rules spine_pitch      0.70  ;# spine column pitch: width + 0.40 (> Mn.b 0.21 with room for the 0.29 via pads)
    dict set rules stub_w           0.24  ;# Metal2 stub width: = m2_track_w of the arrays, so stubs at their 0.45 pitch keep Mn.b
    dict set rules block_gap        4.00  ;# space between stacked instances: > NBL.c 3.2 (isolated wells) and n-well to p+ ring 0.62 + ring widths
    dict set rules spine_gap        1.50  ;# space between instances and the spine columns
    dict set rules share_gap        1.00  ;# two nets on one spine column (share 1): stub centre to stub centre beyond Mn.b + the column ends (stub_w/2 + 0.10 each side)
}
