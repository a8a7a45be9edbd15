# emsoma::mos: 3.3 V MOS device (sg13_hv_nmos / sg13_hv_pmos), drawn from layers.
#
#   D strap (M1) ............................  top
#   gate bar (poly) + gate contact at the left, G port
#   | S | gate | D | gate | S | ...    contact columns alternate S, D
#   S strap (M1) ............................
#   bulk tap (p+ substrate tap for n, n+ well tap for p), B port
#
# fingers*mult gates share diffusion; S columns run down to the S strap,
# D columns up across the gate bar to the D strap. PMOS sits in an n-well
# enclosing diffusion and tap by NW.c1/NW.e1.

namespace eval emsoma {}

proc emsoma::mos_defaults {} {
    return {
        type    n      ;# n -> sg13_hv_nmos, p -> sg13_hv_pmos
        w       1.0    ;# width per finger, um (model range 0.3..10)
        l       0.45   ;# channel length, um (Gat.a3 0.45 n / Gat.a4 0.40 p .. model 10)
        fingers 1      ;# gate fingers per device (ng)
        mult    1      ;# parallel devices (m), drawn as further fingers
        tap     1      ;# 1: draw the bulk tap strip below the S strap (B port)
        strap   0.30   ;# width of the S/D straps, um
        iso     0      ;# 1 (NMOS, tap 1): isolated p-well: nBuLay under, n-well ring (port NW, tie to VDD) around; B is the p-well's own tap
    }
}

# Strip the comments out of a defaults block into a dict.
proc emsoma::defaults_dict {text} {
    set d [dict create]
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq {}} continue
        dict set d [lindex $line 0] [lindex $line 1]
    }
    return $d
}

proc emsoma::mos_check {params} {
    set defs [defaults_dict [mos_defaults]]
    need_keys mos $params $defs
    set p [dict merge $defs $params]
    dict with p {
        check_enum mos type $type {n p}
        set lmin [rule [expr {$type eq "n" ? "hvn_l_min" : "hvp_l_min"}]]
        set lrule [expr {$type eq "n" ? "Gat.a3" : "Gat.a4"}]
        check_len mos l $l $lmin {} $lrule
        if {$l > [rule model_l_max] + 1e-9} {
            fail mos model "l = $l um is above the model's [rule model_l_max] um: build long channels as series devices"
        }
        check_len mos w $w [rule model_w_min] [rule model_w_max] model
        check_int mos fingers $fingers 1 200
        check_int mos mult $mult 1 200
        check_enum mos tap $tap {0 1}
        check_len mos strap $strap [rule m1_w] {} M1.a
        check_enum mos iso $iso {0 1}
        if {$iso && ($type ne "n" || !$tap)} {
            fail mos usage "iso = 1 needs type = n and tap = 1 (type = $type, tap = $tap): the isolated p-well holds an NMOS and its own bulk tap"
        }
    }
    return $p
}

# Draw into cell 'name'; returns the contract dict
#   cell, ports (ordered), netlist (element-line subckt), model, bbox, gates
proc emsoma::mos {name params} {
    set p [mos_check $params]
    dict with p {}
    set model [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    if {$type eq "n"} {
        set diff hvndiff; set dcon hvndc; set tapd hvpsd; set tapc hvpsc
    } else {
        set diff hvpdiff; set dcon hvpdc; set tapd hvnsd; set tapc hvnsc
    }
    set c     [rule cont_w]
    set enc   [rule cont_act_enc]
    set cg    [rule cont_gate_s]
    set pend  [rule poly_endcap]
    set penc  [rule cont_poly_enc]
    set m1e   [rule m1_endcap]
    set m1s   [rule m1_s_wide]
    set nf    [expr {$fingers * $mult}]
    set pitch [expr {$c + 2*$cg + $l}]
    set xd1   [expr {$enc + $nf*$pitch + $c + $enc}]

    cell_begin $name
    # diffusion and S/D contact columns
    paint $diff 0 0 $xd1 $w
    set ybar0 [expr {$w + [rule pcont_act_s] + [rule cont_poly_enc] + 0.04}]  ;# Cnt.e + margin
    set ybar1 [expr {$ybar0 + $c + 2*$penc}]
    set yg0 [expr {$ybar0 + $penc - $m1e}]
    set yg1 [expr {$ybar1 - $penc + $m1e}]
    set yd0 [expr {$yg1 + $m1s + 0.03}]
    set yd1 [expr {$yd0 + $strap}]
    set ys1 [expr {-$pend - 0.07}]
    set ys0 [expr {$ys1 - $strap}]
    set scols {}; set dcols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x0 [expr {$enc + $k*$pitch}]
        set x1 [expr {$x0 + $c}]
        paint $dcon $x0 $enc $x1 [expr {$w - $enc}]
        if {$k % 2 == 0} {
            paint m1 $x0 $ys0 $x1 [expr {$w - $enc + $m1e}]
            lappend scols $x0
        } else {
            paint m1 $x0 [expr {$enc - $m1e}] $x1 $yd1
            lappend dcols $x0
        }
    }
    # gates and the poly bar that ties them, gate contact above column 0
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set x0 [expr {$enc + $c + $cg + $i*$pitch}]
        paint poly $x0 [expr {-$pend}] [expr {$x0 + $l}] $ybar0
        lappend gates [list $x0 0 [expr {$x0 + $l}] $w]
    }
    paint poly 0 $ybar0 [expr {$enc + $c + $cg + ($nf-1)*$pitch + $l}] $ybar1
    paint pc $enc [expr {$ybar0 + $penc}] [expr {$enc + $c}] [expr {$ybar1 - $penc}]
    # gate pad: M1 over the contact, stretched left to meet M1.d (min area)
    set gh [expr {$yg1 - $yg0}]
    set gx0 [snap [expr {min($enc - $m1e, $enc + $c + $m1e - [rule m1_area]/$gh - 0.01)}]]
    paint m1 $gx0 $yg0 [expr {$enc + $c + $m1e}] $yg1
    # straps
    paint m1 [lindex $scols 0] $ys0 [expr {[lindex $scols end] + $c}] $ys1
    if {[llength $dcols]} {
        paint m1 [lindex $dcols 0] $yd0 [expr {[lindex $dcols end] + $c}] $yd1
    }
    port D m1 [lindex $dcols 0] $yd0 [expr {[lindex $dcols 0] + $c}] $yd1 1
    port G m1 $enc $yg0 [expr {$enc + $c}] $yg1 2
    port S m1 [lindex $scols 0] $ys0 [expr {[lindex $scols 0] + $c}] $ys1 3
    # bulk tap strip: pSD.j1/pSD.i1 keep it psd_gate_s+psd_enc_act from the gate
    set ybot $ys0
    if {$tap} {
        set tw [expr {max([rule tap_w_min], $c + 2*$enc) + 0.08}]
        set yt1 [expr {min($ys0 - $m1s - ($tw - $c)/2 + $m1e, -[rule psd_gate_s] - [rule psd_enc_act] - 0.02)}]
        set yt1 [snap $yt1]
        set yt0 [expr {$yt1 - $tw}]
        paint $tapd 0 $yt0 $xd1 $yt1
        set ct0 [expr {$yt0 + ($tw - $c)/2}]
        paint $tapc $enc $ct0 [expr {$xd1 - $enc}] [expr {$ct0 + $c}]
        paint m1 [expr {$enc - $m1e}] $ct0 [expr {$xd1 - $enc + $m1e}] [expr {$ct0 + $c}]
        port B m1 $enc $ct0 [expr {$enc + $c}] [expr {$ct0 + $c}] 4
        set ybot $yt0
    }
    if {$type eq "p"} {
        set e [rule nw_enc_hvp]
        paint nwell [expr {-$e}] [expr {$ybot - $e}] [expr {$xd1 + $e}] [expr {$w + $e}]
    }
    set ports [expr {$tap ? {D G S B} : {D G S}}]
    set isobox {}
    if {$iso} {
        set isobox [iso_well $name [llength $ports]]
        lappend ports NW
    }
    set elems [list [list M1 D G S B $model W=[fmt [expr {$w*$fingers}]]u L=[fmt $l]u ng=$fingers m=$mult]]
    return [dict create cell $name ports $ports elements $elems model $model \
                type $type w $w l $l fingers $fingers mult $mult \
                bbox [bbox_of $name] gates $gates iso $isobox \
                cuts [list drain [list $name [lindex $dcols 0] [expr {$w + $m1e}] \
                                      [expr {[lindex $dcols end] + $c}] $yd0]]]
}

# Isolated p-well around everything drawn so far in the current cell (iso 1):
# an n-well ring (n+ tap, contacts, Metal1; port NW at index idx+1) at NW.d1 /
# NW.f1 from the cell's contents, nBuLay under the ring and everything inside
# (nmosi.b: 1.24 um beyond the iso-p-well Activ; nmosi.d: NWell AND nBuLay ring
# >= 0.62 um, here the whole ring), and Magic's pwell type in the hole, so
# Magic extracts the devices' bulk as the p-well node (pwell is not written to
# GDS; KLayout finds the isolated p-well from NWell holes over nBuLay).
# The n-well ring's port is named pname (none if pname is empty: the caller
# ties the ring). Returns {outer {x0 y0 x1 y1} inner {...} nbl {...} ring_w W
# tap {x0 y0 x1 y1} tap_w W} (tap: the outer box of the n+ tap ring).
proc emsoma::iso_well {name idx {pname NW}} {
    lassign [bbox_of $name] bx0 by0 bx1 by1
    set gap [expr {max([rule nw_hvn_s], [rule nw_hvptap_s], [rule nw_isoact_s])}]
    set c   [rule cont_w]
    set tw  [expr {max([rule tap_w_min], $c + 2*[rule cont_act_enc]) + [rule tap_w_margin]}]
    set e   [rule nw_enc_hvtap]
    set rw  [expr {2*$e + $tw}]
    set ix0 [expr {$bx0 - $gap}]; set iy0 [expr {$by0 - $gap}]
    set ix1 [expr {$bx1 + $gap}]; set iy1 [expr {$by1 + $gap}]
    set ox0 [expr {$ix0 - $rw}];  set oy0 [expr {$iy0 - $rw}]
    set ox1 [expr {$ix1 + $rw}];  set oy1 [expr {$iy1 + $rw}]
    if {$rw < [rule nmosi_ring_w]} { fail mos nmosi.d "n-well ring width $rw um is below [rule nmosi_ring_w] um" }
    if {$gap + $rw < [rule nbl_enc_isoact]} { fail mos nmosi.b "nBuLay enclosure [expr {$gap + $rw}] um is below [rule nbl_enc_isoact] um" }
    set sides [list $ox0 $oy0 $ox1 $iy0  $ox0 $iy1 $ox1 $oy1  $ox0 $iy0 $ix0 $iy1  $ix1 $iy0 $ox1 $iy1]
    foreach {x0 y0 x1 y1} $sides { paint nwell $x0 $y0 $x1 $y1 }
    # n+ tap ring in the middle of the n-well ring, contact line, Metal1
    set tx0 [expr {$ox0 + $e}]; set ty0 [expr {$oy0 + $e}]
    set tx1 [expr {$ox1 - $e}]; set ty1 [expr {$oy1 - $e}]
    foreach {x0 y0 x1 y1} [list $tx0 $ty0 $tx1 [expr {$ty0 + $tw}]  $tx0 [expr {$ty1 - $tw}] $tx1 $ty1 \
                               $tx0 $ty0 [expr {$tx0 + $tw}] $ty1  [expr {$tx1 - $tw}] $ty0 $tx1 $ty1] {
        paint hvnsd $x0 $y0 $x1 $y1
        paint m1 $x0 $y0 $x1 $y1
    }
    set h [expr {($tw - $c) / 2.0}]
    set cx0 [expr {$tx0 + $h}]; set cy0 [expr {$ty0 + $h}]
    set cx1 [expr {$tx1 - $h}]; set cy1 [expr {$ty1 - $h}]
    foreach {x0 y0 x1 y1} [list $cx0 $cy0 $cx1 [expr {$cy0 + $c}]  $cx0 [expr {$cy1 - $c}] $cx1 $cy1 \
                               $cx0 [expr {$cy0 + $c}] [expr {$cx0 + $c}] [expr {$cy1 - $c}] \
                               [expr {$cx1 - $c}] [expr {$cy0 + $c}] $cx1 [expr {$cy1 - $c}]] {
        paint hvnsc $x0 $y0 $x1 $y1
    }
    paint dnwell $ox0 $oy0 $ox1 $oy1
    paint pwell $ix0 $iy0 $ix1 $iy1
    if {$pname ne {}} { port $pname m1 $tx0 $ty0 [expr {$tx0 + $tw}] [expr {$ty0 + $tw}] [expr {$idx + 1}] }
    return [list outer [list $ox0 $oy0 $ox1 $oy1] inner [list $ix0 $iy0 $ix1 $iy1] nbl [list $ox0 $oy0 $ox1 $oy1] ring_w $rw \
                tap [list $tx0 $ty0 $tx1 $ty1] tap_w $tw]
}
