# emsoma::block: assemble a block from drawn cells and route it in Tcl.
#
#   L instances (mirrored)    spine (Metal3 columns)     R instances
#   [ ..........pins ]-M2->| | | | ... | | | |<-M2-[ pins.......... ]
#                          left columns   right columns
#   a net used on both sides has one column in each half, joined by a Metal2
#   link above the instances; block ports are labelled on the columns' tops.
#
# Every generator of the library puts its ports at the left edge of its cell
# (mosarray risers, rarray terminal tracks, ring corners). Instances are stacked
# in two columns facing the spine: R instances as drawn, L instances mirrored
# (Magic getcell ... h) so their ports face the spine too. Each port gets a
# straight horizontal Metal2 stub (Via1 first if the port is on Metal1) to its
# net's Metal3 column on its own side. All left-half columns lie left of all
# right-half columns, so an L stub (ends in the left half) and an R stub (ends
# in the right half) never overlap, and stubs of one side are at distinct
# heights (stacked instances, ports 0.45 um apart or more inside one).
# Column order: 'order {L {..} R {..}}' puts the listed nets first on a side,
# '-' for an empty column (spacing for a sensitive net: parallel columns
# 0.25 um apart along a few hundred um couple 40-90 fF, measured on the adder).
# A block is itself an instance for a parent block: its ports are the tops of
# its spine columns, at staggered heights above everything else.
#
# Shelves: an instance on side L+ (R+) sits beside the previous L (R)
# instance, farther from the spine, on the same shelf (the shelf is as tall as
# its taller column). Its ports are lifted to Metal4 (Via1/Via2/Via3 as
# needed) and its stubs run on Metal4 over the near instance (which holds no
# Metal4) to a Via3 on the column; the columns of one side serve both.
# A shelf has two columns of instances: near (L, then L^ stacked above it)
# and far (L+, each further L+ stacked above the previous one, from the
# shelf's bottom). The far column starts beyond the widest near instance
# placed on the shelf before it; a later L^ may not be wider than that. The
# Metal4 stubs of far instances never meet each other: far instances of one
# shelf are stacked, shelves do not overlap in height, and the L stubs end
# left of every R column.
# stack_gap: the space between instances stacked in a shelf's column (L^
# on the near one, a further L+ on the far one; default: gap), at least
# NW.b1; where either of the two holds an isolated well, gap (NBL.c) applies.
# compact 1: the port rows start right above the Metal2 links drawn (one
# pitch per net on both sides) instead of one pitch per net of the block.
#
# Isolated wells: the children's 'isolbox' entries (cell, boxes in that cell,
# nets s and i of that cell) are passed up unchanged (one entry per cell).

namespace eval emsoma {}

proc emsoma::block_check {params} {
    set defs [dict create insts {} ports {} gap {} stack_gap {} pitch {} order {} compact 0 share 0]
    need_keys block $params $defs
    set p [dict merge $defs $params]
    if {![llength [dict get $p insts]]} { fail block usage "insts is empty" }
    set seen {}
    foreach i [dict get $p insts] {
        if {[llength $i] != 4} { fail block usage "instance '[lindex $i 0]' must be {INST CONTRACT SIDE NETMAP}" }
        lassign $i inst c side map
        if {$inst in $seen} { fail block usage "instance name '$inst' used twice" }
        lappend seen $inst
        check_enum block side $side {L R L+ R+ L^ R^}
        foreach k {cell ports elements} {
            if {![dict exists $c $k]} { fail block usage "instance $inst: contract lacks '$k'" }
        }
        dict for {port net} $map {
            if {$port ni [dict get $c ports]} { fail block usage "instance $inst: no port '$port' (has [dict get $c ports])" }
        }
        foreach port [dict get $c ports] {
            if {![dict exists $map $port]} { fail block usage "instance $inst: port '$port' is not connected" }
        }
    }
    check_enum block compact [dict get $p compact] {0 1}
    check_enum block share [dict get $p share] {0 1}
    if {[dict get $p gap] eq {}} { dict set p gap [rule block_gap] }
    if {[dict get $p stack_gap] eq {}} { dict set p stack_gap [dict get $p gap] }
    check_len block stack_gap [dict get $p stack_gap] [rule nw_s_diffnet] 100 NW.b1
    # spine pitch: the Via2/Via3 pads (0.29 along x) lie inside the 0.30 column,
    # so the columns need only Mn.b between them
    if {[dict get $p pitch] eq {}} { dict set p pitch [rule spine_pitch] }
    check_len block pitch [dict get $p pitch] [expr {[rule spine_w] + [rule mn_s]}] 10 Mn.b
    # instances with isolated wells (nBuLay) need NBL.c between them, others
    # NW.b1 (n-wells of different nets)
    set iso 0
    foreach i [dict get $p insts] {
        if {[dict exists [lindex $i 1] isolbox] && [llength [dict get [lindex $i 1] isolbox]]} { set iso 1 }
    }
    if {$iso} {
        check_len block gap [dict get $p gap] [rule nbl_s_diffnet] 100 NBL.c
    } else {
        check_len block gap [dict get $p gap] [rule nw_s_diffnet] 100 NW.b1
    }
    return $p
}

# Via2 centred at x y: 0.19 cut (Magic area: cut + border), Metal2 and Metal3
# pads 0.29 x stub width (endcap enclosure along x, Vn.c on the sides).
proc emsoma::via2_at {x y} {
    set a [expr {[rule via_n_w] / 2.0 + [rule via1_area_border]}]
    set ex [expr {[rule via_n_w] / 2.0 + [rule mn_enc_via_end]}]
    set ey [expr {[rule stub_w] / 2.0}]
    paint m2 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    paint m3 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    paint via2 [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
}

# Via3 centred at x y: Metal3 and Metal4 pads as via2_at's.
proc emsoma::via3_at {x y} {
    set a [expr {[rule via_n_w] / 2.0 + [rule via1_area_border]}]
    set ex [expr {[rule via_n_w] / 2.0 + [rule mn_enc_via_end]}]
    set ey [expr {[rule stub_w] / 2.0}]
    paint m3 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    paint m4 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    paint via3 [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
}

proc emsoma::block {name params} {
    set p [block_check $params]
    set gap [dict get $p gap]; set stgap [dict get $p stack_gap]
    set sgap [rule spine_gap]; set pitch [dict get $p pitch]; set sw [rule spine_w]
    set stw [rule stub_w]
    set bports [dict get $p ports]

    # nets and the sides they are used on
    set nets $bports
    set sides [dict create]
    foreach i [dict get $p insts] {
        set sd [string index [lindex $i 2] 0]
        dict for {port net} [lindex $i 3] {
            if {$net ni $nets} { lappend nets $net }
            if {![dict exists $sides $net] || $sd ni [dict get $sides $net]} {
                dict lappend sides $net $sd
            }
        }
    }
    foreach n $nets { if {![dict exists $sides $n]} { fail block usage "block port $n reaches no instance port" } }
    # placement in y (x follows from the spine's width, below): the L and R
    # stacks from y = 0 up. The current shelf of each side: dict with y0
    # (bottom), nw (widest near instance), ntop (top of the near column), foff
    # (far column offset, {} before the first far instance), ftop (top of the
    # far column), m4 (a near instance that routes on Metal4, {} if none),
    # top (the shelf's top)
    cell_begin $name
    set y [dict create L 0.0 R 0.0]
    set shelf [dict create]
    set metal4 0
    set geo {}
    foreach i [dict get $p insts] {
        lassign $i inst c side map
        set sd [string index $side 0]
        set far [expr {[string index $side 1] eq "+"}]
        set stack [expr {[string index $side 1] eq "^"}]
        # the instance's box (read directly: bbox_of compares with Magic's
        # 'cellname list self', which stays on the cell read last, so a second
        # bbox_of of that cell read the block's box instead: measured here)
        load [dict get $c cell] -silent
        select top cell
        lassign [box values] bx0 by0 bx1 by1
        load $name -silent
        set wd [expr {$bx1 - $bx0}]; set ht [expr {$by1 - $by0}]
        set cm4 [expr {[dict exists $c metal4] && [dict get $c metal4]}]
        set ciso [expr {[dict exists $c isolbox] && [llength [dict get $c isolbox]]}]
        if {($far || $stack) && ![dict exists $shelf $sd]} {
            fail block usage "instance $inst on side $side has no near instance on side $sd before it"
        }
        if {$far} {
            set sh [dict get $shelf $sd]
            if {[dict get $sh m4] ne {}} {
                fail block usage "instance $inst on side $side: its Metal4 stubs would cross the near instance [dict get $sh m4], which routes on Metal4"
            }
            if {[dict get $sh foff] eq {}} { dict set sh foff [expr {$sgap + [dict get $sh nw] + $gap}] }
            set g [expr {$ciso || [dict get $sh fiso] ? $gap : $stgap}]
            set Y [snap [expr {[dict get $sh ftop] eq {} ? [dict get $sh y0] : [dict get $sh ftop] + $g}]]
            set off [dict get $sh foff]
            dict set sh ftop [expr {$Y + $ht}]
            dict set sh fiso $ciso
        } elseif {$stack} {
            set sh [dict get $shelf $sd]
            if {[dict get $sh foff] ne {} && $sgap + $wd + $gap > [dict get $sh foff] + 1e-6} {
                fail block usage "instance $inst on side $side is wider than the near column of its shelf, whose far instances are placed already"
            }
            if {[dict get $sh foff] ne {} && $cm4} {
                fail block usage "instance $inst on side $side routes on Metal4 and its shelf has far instances"
            }
            set g [expr {$ciso || [dict get $sh niso] ? $gap : $stgap}]
            set Y [snap [expr {[dict get $sh ntop] + $g}]]
            set off $sgap
            dict set sh niso $ciso
            dict set sh nw [expr {max([dict get $sh nw], $wd)}]
            dict set sh ntop [expr {$Y + $ht}]
            if {$cm4} { dict set sh m4 [dict get $c cell] }
        } else {
            set Y [snap [dict get $y $sd]]
            set off $sgap
            set sh [dict create y0 $Y nw $wd ntop [expr {$Y + $ht}] foff {} ftop {} m4 [expr {$cm4 ? [dict get $c cell] : {}}] \
                        niso $ciso fiso 0]
        }
        dict set sh top [expr {max([dict get $sh ntop], [dict get $sh ftop] eq {} ? 0.0 : [dict get $sh ftop])}]
        dict set shelf $sd $sh
        lappend geo [list $inst $c $sd $map $far $Y $off $wd $bx0 $by0 $bx1]
        if {$far || $cm4} { set metal4 1 }
        dict set y $sd [expr {max([dict get $y $sd], [dict get $sh top] + $gap)}]
    }
    set top [expr {max([dict get $y L], [dict get $y R]) - $gap}]

    # columns: left half (nets used by L instances), then right half; per
    # side, the nets of 'order' first in that order ('-' leaves a column
    # empty: a sensitive net kept off its neighbours), then the others.
    # share 1: a net of one side that is no block port (its column ends at
    # its highest stub) and not in 'order' shares a column with such nets
    # whose stubs lie wholly below or above its own (left-edge packing by
    # the stubs' height span, share_gap apart), after the other columns
    set col [dict create]
    set k 1
    foreach sd {L R} {
        set seq {}
        if {[dict exists $p order $sd]} {
            foreach n [dict get $p order $sd] {
                if {$n eq "-" || ([dict exists $sides $n] && $sd in [dict get $sides $n])} { lappend seq $n }
            }
        }
        set pool {}
        foreach n $nets {
            if {$sd ni [dict get $sides $n] || $n in $seq} continue
            if {[dict get $p share] && $n ni $bports && [llength [dict get $sides $n]] == 1} {
                lappend pool $n
            } else { lappend seq $n }
        }
        foreach n $seq {
            if {$n ne "-"} { dict set col $n $sd [snap [expr {$k * $pitch}]] }
            incr k
        }
        if {[llength $pool]} {
            # height span of each pooled net's stubs on this side
            set ivals {}
            foreach n $pool {
                set ys {}
                foreach g $geo {
                    lassign $g inst c gsd map far Y off wd bx0 by0 bx1
                    if {$gsd ne $sd} continue
                    set cpins [expr {[dict exists $c pins] ? [dict get $c pins] : [pins_of [dict get $c cell]]}]
                    dict for {port net} $map {
                        if {$net ne $n || ![dict exists $cpins $port]} continue
                        lassign [dict get $cpins $port] layer x0 y0 x1 y1
                        lappend ys [snap [expr {($y0 + $y1) / 2.0 + $Y - $by0}]]
                    }
                }
                lappend ivals [list $n [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
            }
            set tracks {}   ;# per shared column: top of its last span
            set sg [rule share_gap]
            foreach iv [lsort -real -index 1 $ivals] {
                lassign $iv n ya yb
                set t 0
                while {$t < [llength $tracks] && [lindex $tracks $t] + $sg > $ya} { incr t }
                if {$t == [llength $tracks]} { lappend tracks $yb } else { lset tracks $t $yb }
                dict set col $n $sd [snap [expr {($k + $t) * $pitch}]]
            }
            incr k [llength $tracks]
        }
        if {$sd eq "L"} { incr k }
    }
    set spw [expr {$k * $pitch}]

    # placement in x: L stack right-aligned at -sgap, R stack left-aligned at spw + sgap
    set placed {}
    foreach g $geo {
        lassign $g inst c sd map far Y off wd bx0 by0 bx1
        if {$sd eq "R"} {
            set X [snap [expr {$spw + $off}]]
            box values ${X}um ${Y}um ${X}um ${Y}um
            getcell [dict get $c cell]
            set xf [list 1 [expr {$X - $bx0}]]      ;# x' = X + (x - bx0)
        } else {
            set X [snap [expr {-$off - $wd}]]
            box values ${X}um ${Y}um ${X}um ${Y}um
            getcell [dict get $c cell] h
            set xf [list -1 [expr {$X + $bx1}]]     ;# mirrored: x' = X + (bx1 - x)
        }
        identify $inst
        select clear
        lappend placed [list $inst $c $sd $map $xf [expr {$Y - $by0}] $far]
    }

    # stubs; reference netlist, rings and dummies in block coordinates
    set span [dict create]
    set elems {}; set rings {}; set dummies {}; set cuts [dict create]; set isolbox {}
    set e [expr {[rule via_n_w] / 2.0 + [rule mn_enc_via_end]}]
    foreach pl $placed {
        lassign $pl inst c side map xf yf far
        lassign $xf sx ox
        set cpins [expr {[dict exists $c pins] ? [dict get $c pins] : [pins_of [dict get $c cell]]}]
        dict for {port b} $cpins {
            if {![dict exists $map $port]} continue
            set net [dict get $map $port]
            lassign $b layer x0 y0 x1 y1
            set xa [expr {$sx * $x0 + $ox}]; set xb [expr {$sx * $x1 + $ox}]
            set px [snap [expr {($xa + $xb) / 2.0}]]
            set py [snap [expr {($y0 + $y1) / 2.0 + $yf}]]
            switch $layer {
                m1 { via1 $px $py }
                m2 {}
                m3 { if {!$far} { via2_at $px $py } }
                default { fail block usage "instance $inst port $port on $layer: only m1-m3 ports are routed" }
            }
            set cx [dict get $col $net $side]
            set sl [expr {$far ? "m4" : "m2"}]
            if {$far} {
                # lift to Metal4 at the port, Metal4 stub, Via3 on the column
                if {$layer ne "m3"} {
                    via2_at $px $py
                    # the lifted pads alone are below Mn.d: stretch them along the stub
                    set la [expr {[rule m2_area] / $stw + [rule grid]}]
                    set xo [expr {$px < $cx ? $px + $la : $px - $la}]
                    foreach lay {m2 m3} {
                        paint $lay [expr {min($px, $xo) - $e}] [expr {$py - $stw / 2.0}] \
                                   [expr {max($px, $xo) + $e}] [expr {$py + $stw / 2.0}]
                    }
                }
                via3_at $px $py
            }
            paint $sl [expr {min($px, $cx) - $e}] [expr {$py - $stw / 2.0}] \
                     [expr {max($px, $cx) + $e}] [expr {$py + $stw / 2.0}]
            if {$far} { via3_at $cx $py } else { via2_at $cx $py }
            # a cut across the stub's middle opens this port (planted faults)
            set xm [snap [expr {($px + $cx) / 2.0}]]
            dict set cuts ${inst}_$port [list $name [expr {$xm - 0.3}] [expr {$py - $stw}] [expr {$xm + 0.3}] [expr {$py + $stw}] $sl]
            dict lappend span "$net $side" $py
        }
        foreach el [dict get $c elements] {
            set out [list "[string index [lindex $el 0] 0]${inst}_[lindex $el 0]"]
            set model_at [lsearch -regexp $el {^(sg13_hv_nmos|sg13_hv_pmos|rppd|isolbox)$}]
            for {set j 1} {$j < [llength $el]} {incr j} {
                set t [lindex $el $j]
                if {$j < $model_at} {
                    if {[dict exists $map $t]} { set t [dict get $map $t] } else { set t ${inst}_$t }
                }
                lappend out $t
            }
            lappend elems $out
        }
        if {[dict exists $c rings]} {
            foreach r [dict get $c rings] {
                set nr [dict create type [dict get $r type]]
                foreach k {outer inner} {
                    lassign [dict get $r $k] a0 b0 a1 b1
                    set u0 [expr {$sx * $a0 + $ox}]; set u1 [expr {$sx * $a1 + $ox}]
                    dict set nr $k [list [expr {min($u0,$u1)}] [expr {$b0 + $yf}] [expr {max($u0,$u1)}] [expr {$b1 + $yf}]]
                }
                lappend rings $nr
            }
        }
        if {[dict exists $c isolbox]} {
            foreach ib [dict get $c isolbox] {
                if {[lsearch -index 1 $isolbox [dict get $ib cell]] < 0} { lappend isolbox $ib }
            }
        }
        if {[dict exists $c dummies]} {
            foreach d [dict get $c dummies] {
                lassign $d kind a0 b0 a1 b1
                set u0 [expr {$sx * $a0 + $ox}]; set u1 [expr {$sx * $a1 + $ox}]
                lappend dummies [list $kind [expr {min($u0,$u1)}] [expr {$b0 + $yf}] [expr {max($u0,$u1)}] [expr {$b1 + $yf}]]
            }
        }
    }
    # links (Metal2) above the instances for nets on both sides, then the columns
    set ylink [expr {$top + 1.0}]
    set nlink [llength $nets]
    if {[dict get $p compact]} {
        set nlink 0
        foreach n $nets { if {[llength [dict get $sides $n]] == 2} { incr nlink } }
    }
    set yports [expr {$ylink + $nlink * $pitch + 1.0}]
    set idx 0
    foreach n $nets {
        set both [expr {[llength [dict get $sides $n]] == 2}]
        set isport [expr {$n in $bports}]
        set yl {}
        if {$both} {
            set yl [snap $ylink]
            set ylink [expr {$ylink + $pitch}]
            paint m2 [expr {[dict get $col $n L] - $e}] [expr {$yl - $stw / 2.0}] \
                     [expr {[dict get $col $n R] + $e}] [expr {$yl + $stw / 2.0}]
            via2_at [dict get $col $n L] $yl
            via2_at [dict get $col $n R] $yl
        }
        foreach s [dict get $sides $n] {
            set ys [dict get $span "$n $s"]
            if {$yl ne {}} { lappend ys $yl }
            set cx [dict get $col $n $s]
            set ylo [expr {[tcl::mathfunc::min {*}$ys] - $stw / 2.0 - 0.1}]
            set yhi [expr {[tcl::mathfunc::max {*}$ys] + $stw / 2.0 + 0.1}]
            # at least the Metal3 minimum area (Mn.d) long
            set yhi [expr {max($yhi, $ylo + [rule m2_area] / $sw + [rule grid])}]
            set labelled [expr {$isport && $s eq [lindex [dict get $sides $n] 0]}]
            # block ports end at staggered heights (one spine pitch apart), so a
            # parent block's straight stubs to them never share a height
            set yp [expr {$yports + [lsearch $bports $n] * $pitch}]
            if {$labelled} { set yhi [expr {$yp + 0.5}] }
            paint m3 [expr {$cx - $sw / 2.0}] $ylo [expr {$cx + $sw / 2.0}] $yhi
            if {$labelled} { port $n m3 [expr {$cx - $sw / 2.0}] $yp [expr {$cx + $sw / 2.0}] $yhi [incr idx] }
            # internal nets keep their names in the extraction (benches probe them)
            if {!$isport} { netlabel $n m3 [expr {$cx - $sw / 2.0}] $ylo [expr {$cx + $sw / 2.0}] [expr {$ylo + $stw}] }
        }
    }
    return [dict create cell $name ports $bports elements $elems rings $rings \
                dummies $dummies cuts $cuts isolbox $isolbox metal4 $metal4 bbox [bbox_of $name]]
}
