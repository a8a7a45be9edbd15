# emsoma::guardring: a closed tap ring around any cell.
#   type p: p+ substrate ring (hvpsd/hvpsc) for NMOS, outside any n-well by NW.f1.
#   type n: n+ well ring (hvnsd/hvnsc) for PMOS, inside an n-well that covers the
#           ring and everything it encloses (NW.e1 margin outside the ring).
# The ring carries the bulk net (port 'net', default B) on Metal1 over its full width.

namespace eval emsoma {}

proc emsoma::guardring_defaults {} {
    return {
        type  p     ;# p: substrate ring for NMOS, n: n-well ring for PMOS
        width 0.40  ;# ring Activ width, um (>= tap_w_min for TGO.f)
        gap   0.62  ;# clearance from the enclosed cell's bbox, um (NW.f1 for p rings)
        net   B     ;# net (port) name of the ring
        nwell 1     ;# p ring: 1 if the enclosed cell may hold n-well (gap >= NW.f1); 0: NMOS only, as in an isolated p-well (gap >= M1.e, the ring's Metal1 to the cell's)
    }
}

proc emsoma::guardring_check {params} {
    set defs [defaults_dict [guardring_defaults]]
    need_keys guardring $params $defs
    set p [dict merge $defs $params]
    dict with p {
        check_enum guardring type $type {n p}
        check_len guardring width $width [rule tap_w_min] 20 TGO.f
        check_enum guardring nwell $nwell {0 1}
        if {$type eq "p" && $nwell} {
            set gmin [rule nw_hvptap_s]; set grule NW.f1
        } elseif {$type eq "p"} {
            set gmin [rule m1_s_wide]; set grule M1.e
        } else {
            set gmin [rule act_s]; set grule Act.b
        }
        check_len guardring gap $gap $gmin 100 $grule
        if {![regexp {^[A-Za-z_][A-Za-z0-9_!]*$} $net]} { fail guardring usage "net = '$net' is not a net name" }
    }
    return $p
}

# Wrap the cell of contract 'inner' into cell 'name' with a ring; returns the
# wrapper's contract (inner's elements, ports plus the ring net).
proc emsoma::guardring {name inner params} {
    set p [guardring_check $params]
    dict with p {}
    set c   [rule cont_w]
    set m1e [rule m1_endcap]
    if {$type eq "p"} { set tapd hvpsd; set tapc hvpsc } else { set tapd hvnsd; set tapc hvnsc }
    lassign [bbox_of [dict get $inner cell]] bx0 by0 bx1 by1
    cell_begin $name
    place [dict get $inner cell] $bx0 $by0 core
    set ix0 [expr {$bx0 - $gap}]; set iy0 [expr {$by0 - $gap}]
    set ix1 [expr {$bx1 + $gap}]; set iy1 [expr {$by1 + $gap}]
    set ox0 [expr {$ix0 - $width}]; set oy0 [expr {$iy0 - $width}]
    set ox1 [expr {$ix1 + $width}]; set oy1 [expr {$iy1 + $width}]
    foreach {x0 y0 x1 y1} [list $ox0 $oy0 $ox1 $iy0  $ox0 $iy1 $ox1 $oy1 \
                               $ox0 $iy0 $ix0 $iy1  $ix1 $iy0 $ox1 $iy1] {
        paint $tapd $x0 $y0 $x1 $y1
    }
    # contact line along the ring centre, Metal1 over the whole ring
    set h [expr {($width - $c) / 2.0}]
    set cx0 [expr {$ox0 + $h}]; set cy0 [expr {$oy0 + $h}]
    set cx1 [expr {$ox1 - $h}]; set cy1 [expr {$oy1 - $h}]
    foreach {x0 y0 x1 y1} [list $cx0 $cy0 $cx1 [expr {$cy0 + $c}]  $cx0 [expr {$cy1 - $c}] $cx1 $cy1 \
                               $cx0 [expr {$cy0 + $c}] [expr {$cx0 + $c}] [expr {$cy1 - $c}] \
                               [expr {$cx1 - $c}] [expr {$cy0 + $c}] $cx1 [expr {$cy1 - $c}]] {
        paint $tapc $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} [list $ox0 $oy0 $ox1 $iy0  $ox0 $iy1 $ox1 $oy1 \
                               $ox0 $iy0 $ix0 $iy1  $ix1 $iy0 $ox1 $iy1] {
        paint m1 $x0 $y0 $x1 $y1
    }
    if {$type eq "n"} {
        set e [rule nw_enc_hvtap]
        paint nwell [expr {$ox0 - $e}] [expr {$oy0 - $e}] [expr {$ox1 + $e}] [expr {$oy1 + $e}]
    }
    set iports [dict get $inner ports]
    lift_pins [dict get $inner cell] 0 0
    if {$net ni $iports} {
        lappend iports $net
        port $net m1 $ox0 $oy0 [expr {$ox0 + $width}] [expr {$oy0 + $width}] [llength $iports]
    }
    set ring [list type $type outer [list $ox0 $oy0 $ox1 $oy1] inner [list $ix0 $iy0 $ix1 $iy1]]
    set out [dict merge $inner [dict create cell $name ports $iports bbox [bbox_of $name]]]
    dict lappend out rings $ring
    return $out
}
