# emsoma::mosarray: the unit-transistor array engine under the mirrors
# (mirror.tcl) and the common-centroid pairs (ccpair.tcl).
#
# Why unit rows rather than placed emsoma::mos cells: matched devices share
# one diffusion row (same orientation, same neighbours, no per-device edge),
# so interdigitated and common-centroid orders are just the order of units
# along a row, and dummies are further fingers of the same row.
#
# A row is a list of units; a unit is uf gate fingers of width w between
# uf+1 contact columns S D S D ... S (uf even: both ends are source columns,
# each unit carries current both ways, so a gradient along x and the
# source/drain asymmetry cancel inside the unit; uf odd, for devices drawn as
# one finger: the unit ends on its drain and the next unit starts a new
# diffusion). Neighbouring units with the
# same source net and width share their source column; otherwise the
# diffusion is broken (Act.b), and with dummies on, each side of the break
# gets a dummy finger.
#
# Per row, bottom to top (y):
#   Metal2 tracks, one per column net ... every column's Metal1 runs down to its
#                                          net's track (Via1), none goes up;
#   the diffusion row with its columns;
#   a poly contact above every gate finger (its own, no poly bar), a Metal1 stub
#   up to the Metal2 track of that gate's net.
# At the left of the array, one vertical Metal1 riser per net ties all that
# net's tracks together (Via1); ports are labelled on the risers. The rail
# riser (dummy gates, taps, ring) is the leftmost one.
#
# Dummies (dummies 1): one finger at each end of every row and on both sides
# of every break, gate on the rail (off: NMOS gate to VSS/bulk, PMOS gate to
# VDD/bulk), both its columns on the neighbouring unit's source net (no
# current); dummies 2: also a dummy row below and above the array, every
# finger and column on the rail. Dummies are real devices in the reference
# netlist, except those with all four terminals on the rail: the kit's LVS
# drops such a device from the layout netlist (KLayout's purge of devices with
# all terminals on one net) but keeps it in the schematic, so the reference
# leaves them out; the structure check (contract 'dummies') still counts them.
#
# Channel length above the model's 10 um: each finger is ns = ceil(l/10)
# gates of l/ns in series with contacted diffusion between them, and the
# inner node k (counted from the source) of every finger of a device is one
# net <dev>_n<k> on its own track: the device is ns devices in series, each
# the parallel of all its fingers. Strapping the inner nodes changes nothing
# electrically (parallel identical chains sit at the same potentials) and
# keeps LVS unambiguous: with floating inner nodes every chain is
# interchangeable and KLayout can only match the nets by guessing
# (MatchWithWarning, measured on the first try). Dummy fingers put their
# inner columns on their own source net.
#
# Bulk: ring 1 -> emsoma::guardring around the array (net = rail), tied to the
# rail riser by a Metal1 strap; ring 0 -> tap strips below and above the array
# on the rail riser (PMOS: n-well drawn over the array and its taps).

namespace eval emsoma {}

# --- unit orders ---------------------------------------------------------------
# Interdigitated: units of every device spread evenly along the row (unit j of
# a device with n units sits at (j+0.5)/n of the row); ties by device order.
proc emsoma::pattern_id {labels counts} {
    set keys {}
    foreach lab $labels n $counts {
        for {set j 0} {$j < $n} {incr j} { lappend keys [list [expr {($j + 0.5) / $n}] [lsearch $labels $lab] $lab] }
    }
    set out {}
    foreach k [lsort -real -index 0 [lsort -integer -index 1 $keys]] { lappend out [lindex $k 2] }
    return $out
}

# Common centroid (1-D): an interdigitated half, the unit of the one device
# with an odd count (if any) in the middle, then the half mirrored: every
# device's centroid is the row's centre. More than one odd count has no
# common-centroid order: refused (rule cc).
proc emsoma::pattern_cc {gen labels counts} {
    set odd {}; set half {}
    foreach lab $labels n $counts {
        if {$n % 2} { lappend odd $lab }
        lappend half [expr {$n / 2}]
    }
    if {[llength $odd] > 1} {
        fail $gen cc "unit counts [join $counts :] of devices [join $labels :] have [llength $odd] odd counts ([join $odd {, }]): a common-centroid row allows at most one"
    }
    set h [pattern_id $labels $half]
    return [concat $h $odd [lreverse $h]]
}

# Centroid of each label in a list of rows of labels: dict label -> {x y}.
proc emsoma::pattern_centroids {rows} {
    set sum [dict create]
    set r 0
    foreach row $rows {
        set i 0
        foreach lab $row {
            dict lappend sum $lab [list $i $r]
            incr i
        }
        incr r
    }
    set out [dict create]
    dict for {lab pts} $sum {
        set sx 0.0; set sy 0.0
        foreach p $pts { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
        dict set out $lab [list [expr {$sx / [llength $pts]}] [expr {$sy / [llength $pts]}]]
    }
    return $out
}

# --- series split of a long channel -----------------------------------------------
# Returns {ns ls}: number of series gates and the length of each.
proc emsoma::series_split {gen l} {
    set lmax [rule model_l_max]
    set ns [expr {int(ceil($l / $lmax - 1e-9))}]
    if {$ns < 1} { set ns 1 }
    set ls [expr {$l / $ns}]
    if {![ongrid $ls]} {
        fail $gen grid "l = $l um split into $ns series devices of [format %g $ls] um is off the [rule grid] um grid (choose l = $ns x a grid value)"
    }
    return [list $ns [snap $ls]]
}

# Items of one finger from column to column: ns gates, contacted inner columns
# between them (nets in 'inner', or all 'net0' for a dummy whose both sides
# are net0).
proc emsoma::finger_items {ns g dev w dummy net0 net1 {inner {}}} {
    set out {}
    for {set k 0} {$k < $ns} {incr k} {
        if {$k > 0} { lappend out [list col [expr {$dummy ? $net0 : [lindex $inner $k-1]}] $w] }
        lappend out [list gate $g $dev $w $dummy]
    }
    return $out
}

# Rank of a net along a device's channel: source 0, inner node k, drain ns.
proc emsoma::net_rank {dev net devnets ns} {
    if {$net eq [dict get $devnets $dev d]} { return $ns }
    if {[regexp "^${dev}_n(\\d+)\$" $net -> k]} { return $k }
    return 0
}

# --- the engine ------------------------------------------------------------------
# Options of the engine beyond the mirrors' and pairs' (all optional):
#   bare 0|1      1: a column whose net occurs in no other column of the array
#                 and is no port (the inner node of a one-finger series device)
#                 is drawn as bare diffusion between its gates: no contact, no
#                 track, no riser. Each such node is a single diffusion, so LVS
#                 sees the same chain as the schematic and nothing needs strapping.
#   unit 'flip 1' (uf odd): the unit is drawn drain first (D ... S), so two
#                 one-finger units can share a column: a flipped unit followed
#                 by a plain one shares their common source. With uf odd, any
#                 unit whose first column carries the previous unit's last net
#                 (and width) shares that column instead of breaking.
#   track_order LIST  the column tracks of every row, from the diffusion
#                 downwards: these nets first, in this order ('-' leaves a
#                 track empty: space between two nets that must not couple;
#                 the ring follows the lowest drawn track, so a trailing '-'
#                 changes nothing); a net a row does not have is skipped
#                 there; the row's other column nets follow in their order of
#                 first appearance (the default, track_order {}). What it
#                 controls is which nets run side by side along a row (tracks
#                 0.45 um apart) and which one lies next to the ring
#                 (blocks/bias/layout.tcl: supply coupling).
#   gtrack_order LIST  the same for the gate tracks, from the diffusion
#                 upwards (the last one lies next to the ring).
#   dstyle share|rail   share (default): a dummy shares the column of its
#                 neighbour (as above); rail: a dummy is one gate of length
#                 l/ns on its own diffusion, every terminal on the rail. LVS
#                 drops it (all terminals on one net), so units whose source is
#                 not the rail need no dummy devices in the schematic; one
#                 rail dummy stands between the units at a break.
#   iso 0|1, iso_net NET   1 (NMOS, ring 1): the ring (p+, on the rail = the
#                 bulk) sits in an isolated p-well: nBuLay under an n-well
#                 ring (emsoma::iso_well) on net iso_net (a port; joined by
#                 Metal2 to the riser when the array has that net already).
#                 The p ring sits iso_ring_gap from the array (no n-well inside).
#                 The contract's 'isolbox' lists the well (cell, outer and
#                 inner boxes, nets s = rail, i = iso_net) for the kit's LVS
#                 device isolbox (flow/gds_fix.py draws its recognition layer)
#                 and for the extraction (flow.tcl pex adds the junction model);
#                 its reference element is 'D.. rail NAME_nbl iso_sub isolbox w= l='
#                 (iso_sub: the substrate's net, default VSS; the I terminal on
#                 a net of its own: the kit's LVS leaves nBuLay unconnected, see
#                 flow/common.tcl sim_to_cdl).
proc emsoma::mosarray_check {gen p} {
    set p [dict merge {bare 0 dstyle share iso 0 iso_net {} iso_sub VSS track_order {} gtrack_order {}} $p]
    dict with p {}
    foreach key {track_order gtrack_order} {
        set to [set $key]
        foreach n $to {
            if {$n ne "-" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} { fail $gen usage "$key entry '$n' is neither a net name nor '-'" }
        }
        set named [lsearch -all -inline -exact -not $to -]
        if {[llength $named] != [llength [lsort -unique $named]]} { fail $gen usage "$key '$to' names a net twice" }
    }
    check_enum $gen bare $bare {0 1}
    check_enum $gen dstyle $dstyle {share rail}
    check_enum $gen iso $iso {0 1}
    if {$iso} {
        if {$type ne "n" || !$ring} {
            fail $gen usage "iso = 1 needs type = n and ring = 1 (type = $type, ring = $ring): the isolated p-well holds NMOS and their p+ ring"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $iso_net]} { fail $gen usage "iso_net = '$iso_net' is not a net name" }
    }
    foreach row $rows {
        foreach u $row {
            if {[dict exists $u flip] && [dict get $u flip] ni {0 1}} {
                fail $gen usage "unit [dict get $u dev]: flip = '[dict get $u flip]' must be 0 or 1"
            }
            if {[dict exists $u flip] && [dict get $u flip] && $uf % 2 == 0} {
                fail $gen usage "unit [dict get $u dev]: flip = 1 needs an odd uf (uf = $uf begins and ends on the source)"
            }
        }
    }
    return $p
}

# A rail dummy (dstyle rail): one gate on its own diffusion, every terminal on the rail.
proc emsoma::rail_dummy {rail uw} {
    return [list [list col $rail $uw] [list gate $rail DUMMY $uw 1] [list col $rail $uw]]
}

# p: type w l uf rows dummies ring rail bulk ports (see the header), and the
# options above. Each unit in rows: dict with dev d g s, optionally w (default
# p's w) and flip.
proc emsoma::mosarray {gen name p} {
    set p [mosarray_check $gen $p]
    dict with p {}
    lassign [series_split $gen $l] ns ls
    set model [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    if {$type eq "n"} {
        set diff hvndiff; set dcon hvndc; set tapd hvpsd; set tapc hvpsc
    } else {
        set diff hvpdiff; set dcon hvpdc; set tapd hvnsd; set tapc hvnsc
    }
    set c    [rule cont_w];     set enc  [rule cont_act_enc]; set cg  [rule cont_gate_s]
    set pend [rule poly_endcap]; set penc [rule cont_poly_enc]; set m1e [rule m1_endcap]
    set tw   [rule m2_track_w]
    set tp   [expr {$tw + [rule m2_s]}]
    set vh   [via1_half]
    set m1x  [dict get $vh m1x]; set m1y [dict get $vh m1y]
    set vb   [expr {[dict get $vh v] + [rule via1_area_border]}]
    set devnets [dict create]
    foreach row $rows { foreach u $row { dict set devnets [dict get $u dev] $u } }
    set core [expr {$ring ? "${name}_core" : $name}]
    # a rail dummy: one gate on its own diffusion, every terminal on the rail

    # 1. rows of items: {col NET W} {gate NET DEV W DUMMY} {break}; a finger of
    #    ns series gates is ns gate items with contacted inner columns between
    set rowitems {}
    foreach row $rows {
        set items {}
        set lastcol {}; set lastw {}
        foreach u $row {
            set uw [expr {[dict exists $u w] ? [dict get $u w] : $w}]
            set s [dict get $u s]; set d [dict get $u d]; set g [dict get $u g]; set dv [dict get $u dev]
            set flip [expr {[dict exists $u flip] ? [dict get $u flip] : 0}]
            set first [expr {$flip ? $d : $s}]
            if {![llength $items]} {
                if {$dummies && $dstyle eq "rail"} {
                    lappend items {*}[rail_dummy $rail $uw] [list break]
                } elseif {$dummies} { lappend items [list col $first $uw] {*}[finger_items $ns $rail DUMMY $uw 1 $first $first] }
                lappend items [list col $first $uw]
            } elseif {$lastcol ne $first || $lastw != $uw} {
                if {$dummies && $dstyle eq "rail"} {
                    lappend items [list break] {*}[rail_dummy $rail [expr {min($lastw, $uw)}]] [list break]
                } else {
                    if {$dummies} { lappend items {*}[finger_items $ns $rail DUMMY $lastw 1 $lastcol $lastcol] [list col $lastcol $lastw] }
                    lappend items [list break]
                    if {$dummies} { lappend items [list col $first $uw] {*}[finger_items $ns $rail DUMMY $uw 1 $first $first] }
                }
                lappend items [list col $first $uw]
            }
            for {set f 1} {$f <= $uf} {incr f} {
                # finger f runs from column f-1 to column f (S D S D ... S; a
                # flipped unit D S)
                set srcleft [expr {($f % 2 == 1) != $flip}]
                set left  [expr {$srcleft ? $s : $d}]
                set right [expr {$srcleft ? $d : $s}]
                set inner {}
                for {set k 1} {$k < $ns} {incr k} {
                    # inner node k counted from the source side: <dev>_n<k>
                    lappend inner ${dv}_n[expr {$srcleft ? $k : $ns - $k}]
                }
                lappend items {*}[finger_items $ns $g $dv $uw 0 {} {} $inner] [list col $right $uw]
            }
            # the unit's last column: the next unit shares it if it begins on
            # the same net (uf even: always the source; uf odd: the drain, or
            # the source of a flipped unit), else the diffusion breaks
            set lastcol $right
            set lastw $uw
        }
        if {$dummies && $dstyle eq "rail"} {
            lappend items [list break] {*}[rail_dummy $rail $lastw]
        } elseif {$dummies} { lappend items {*}[finger_items $ns $rail DUMMY $lastw 1 $lastcol $lastcol] [list col $lastcol $lastw] }
        lappend rowitems $items
    }
    # bare columns (bare 1): nets in exactly one column of the array, no port, not the rail
    set bare_nets {}
    if {$bare} {
        set ncol [dict create]
        foreach items $rowitems {
            foreach it $items { if {[lindex $it 0] eq "col"} { dict incr ncol [lindex $it 1] } }
        }
        dict for {n k} $ncol {
            if {$k == 1 && $n ni $ports && $n ne $rail} { lappend bare_nets $n }
        }
    }
    # dummy rows below and above: as many fingers as the widest row spans
    if {$dummies >= 2} {
        set fpitch [expr {$c + 2*$cg + $ls}]
        set wmax 0.0
        foreach items $rowitems {
            set x [expr {[llength [lsearch -all -index 0 $items gate]] * $fpitch \
                         + [llength [lsearch -all -index 0 $items break]] * ($c + 2*$enc + [rule act_s])}]
            set wmax [expr {max($wmax, $x)}]
        }
        set nd [expr {max(1, int(ceil($wmax / $fpitch - 1e-9)))}]
        set drow [list [list col $rail $w]]
        for {set i 0} {$i < $nd} {incr i} { lappend drow [list gate $rail DUMMY $w 1] [list col $rail $w] }
        set rowitems [concat [list $drow] $rowitems [list $drow]]
    }

    # 2. x positions: columns, gate stacks, diffusion segments per row
    set geo {}
    foreach items $rowitems {
        set cols {}; set gates {}; set segs {}
        set seg0 0.0; set prev {}; set lastcx 0.0; set gend 0.0; set segw $w
        foreach it $items {
            switch [lindex $it 0] {
                col {
                    set cx [expr {$prev eq "gate" ? $gend + $cg : $seg0 + $enc}]
                    lappend cols [list [lindex $it 1] $cx [lindex $it 2]]
                    set lastcx $cx; set segw [lindex $it 2]
                }
                gate {
                    set gx [expr {$lastcx + $c + $cg}]
                    set gend [expr {$gx + $ls}]
                    lappend gates [list [lindex $it 1] [lindex $it 2] [lindex $it 3] [lindex $it 4] $gx \
                                       [lindex [lindex $cols end] 0]]
                }
                break {
                    set se [expr {$lastcx + $c + $enc}]
                    lappend segs [list $seg0 $se $segw]
                    set seg0 [expr {$se + [rule act_s]}]
                }
            }
            set prev [lindex $it 0]
        }
        lappend segs [list $seg0 [expr {$lastcx + $c + $enc}] $segw]
        # right column of each gate: the column that follows it
        set g2 {}
        set ci 0
        foreach gt $gates {
            set gx [lindex $gt 4]
            while {[lindex $cols $ci 1] < $gx} { incr ci }
            lappend g2 [concat $gt [list [lindex $cols $ci 0]]]
        }
        lappend geo [dict create cols $cols gates $g2 segs $segs]
    }

    # 3. y: per row, tracks and extents (row-local, diffusion bottom at 0)
    set ylist {}
    set yoff 0.0
    set prevhi1 {}; set prevhi2 {}
    set rgeo {}
    foreach rg $geo {
        set wr 0.0
        foreach s [dict get $rg segs] { set wr [expr {max($wr, [lindex $s 2])}] }
        set cnets {}; foreach col [dict get $rg cols] { if {[lindex $col 0] ni $cnets && [lindex $col 0] ni $bare_nets} { lappend cnets [lindex $col 0] } }
        set gnets {}; foreach gt [dict get $rg gates] { if {[lindex $gt 0] ni $gnets} { lappend gnets [lindex $gt 0] } }
        set yct0 [expr {$wr + [rule pcont_act_s] + [rule gate_act_s_extra]}]
        set yg0  [expr {$yct0 + $c + $vb}]
        set yc0  [expr {-$tw / 2.0}]
        # column tracks from the diffusion down: track_order first ('-' an
        # empty track), then the rest in order of first appearance
        set tseq {}
        foreach n $track_order { if {$n eq "-" || $n in $cnets} { lappend tseq $n } }
        foreach n $cnets { if {$n ni $tseq} { lappend tseq $n } }
        set ctrk {}; set i 0
        foreach n $tseq { if {$n ne "-"} { dict set ctrk $n [expr {$yc0 - $i*$tp}] }; incr i }
        set ntrk [llength $tseq]
        set gseq {}
        foreach n $gtrack_order { if {$n eq "-" || $n in $gnets} { lappend gseq $n } }
        foreach n $gnets { if {$n ni $gseq} { lappend gseq $n } }
        set gtrk {}; set i 0
        foreach n $gseq { if {$n ne "-"} { dict set gtrk $n [expr {$yg0 + $i*$tp}] }; incr i }
        set ngtrk [llength $gseq]
        set lo1 [expr {$yc0 - ($ntrk-1)*$tp - $m1y}]
        set lo2 [expr {$yc0 - ($ntrk-1)*$tp - $tw/2.0}]
        set hi1 [expr {$yg0 + ($ngtrk-1)*$tp + $m1y}]
        set hi2 [expr {$yg0 + ($ngtrk-1)*$tp + $tw/2.0}]
        if {$prevhi1 ne {}} {
            set yoff [expr {max($prevhi1 + [rule m1_s] - $lo1, $prevhi2 + [rule m2_s] - $lo2)}]
            set yoff [snap [expr {$yoff + [rule grid]}]]
        }
        set prevhi1 [expr {$yoff + $hi1}]; set prevhi2 [expr {$yoff + $hi2}]
        lappend rgeo [dict merge $rg [dict create y $yoff wr $wr yct0 $yct0 ctrk $ctrk gtrk $gtrk \
                                          lo1 [expr {$yoff + $lo1}] hi1 [expr {$yoff + $hi1}]]]
    }

    # 4. nets and their risers (rail leftmost, then ports, then internal nets)
    set nets [list $rail]
    foreach n $ports { if {$n ni $nets} { lappend nets $n } }
    foreach rg $rgeo {
        foreach n [concat [dict keys [dict get $rg ctrk]] [dict keys [dict get $rg gtrk]]] {
            if {$n ni $nets} { lappend nets $n }
        }
    }
    set rp [expr {[rule m1_riser_w] + [rule m1_s]}]
    set xr_last [expr {$enc + $c/2.0 - $m1x - [rule m1_s_wide] - $m1x}]
    set xr {}
    set i 0
    foreach n $nets { dict set xr $n [snap [expr {$xr_last - ([llength $nets]-1-$i)*$rp}]]; incr i }

    # 5. draw
    cell_begin $core
    set vias [dict create]     ;# net -> list of via y on its riser
    set dboxes {}
    set elems {}
    set xmax 0.0
    set fingers [dict create]
    foreach rg $rgeo {
        set y0 [dict get $rg y]
        set ctrk [dict get $rg ctrk]; set gtrk [dict get $rg gtrk]
        set yct0 [expr {$y0 + [dict get $rg yct0]}]
        foreach s [dict get $rg segs] {
            lassign $s sx0 sx1 sw
            paint $diff $sx0 $y0 $sx1 [expr {$y0 + $sw}]
            set xmax [expr {max($xmax, $sx1)}]
        }
        set trackx [dict create]   ;# net -> max via x on this row's track
        foreach col [dict get $rg cols] {
            lassign $col net cx cw
            if {$net in $bare_nets} continue
            set yt [expr {$y0 + [dict get $ctrk $net]}]
            paint $dcon $cx [expr {$y0 + $enc}] [expr {$cx + $c}] [expr {$y0 + $cw - $enc}]
            paint m1 $cx [expr {$yt - $m1y}] [expr {$cx + $c}] [expr {$y0 + $cw - $enc + $m1e}]
            via1 [expr {$cx + $c/2.0}] $yt
            dict lappend trackx "c $net" [expr {$cx + $c/2.0}]
        }
        foreach gt [dict get $rg gates] {
            lassign $gt net dev gw dummy gx lnet rnet
            set yt [expr {$y0 + [dict get $gtrk $net]}]
            set x0 $gx
            set xm [expr {$x0 + $ls/2.0}]
            paint poly $x0 [expr {$y0 - $pend}] [expr {$x0 + $ls}] [expr {$yct0 + $c + $penc}]
            paint pc [expr {$xm - $c/2.0}] $yct0 [expr {$xm + $c/2.0}] [expr {$yct0 + $c}]
            m1_vline $xm [expr {$yct0 - $m1e}] $yt
            via1 $xm $yt
            dict lappend trackx "g $net" $xm
            if {$dummy} { lappend dboxes [list mos $x0 $y0 [expr {$x0 + $ls}] [expr {$y0 + $gw}]] }
            # reference netlist: D on the side nearer the device's drain
            if {$dummy} { set dn $lnet; set sn $rnet } else {
                if {[net_rank $dev $rnet $devnets $ns] >= [net_rank $dev $lnet $devnets $ns]} {
                    set dn $rnet; set sn $lnet
                } else { set dn $lnet; set sn $rnet }
            }
            dict lappend fingers [list $dev $dn $net $sn $gw] 1
        }
        dict for {key xs} $trackx {
            lassign $key kind net
            set yt [expr {$y0 + [dict get [expr {$kind eq "c" ? $ctrk : $gtrk}] $net]}]
            set xa [expr {[dict get $xr $net] - [dict get $vh m2x]}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + [dict get $vh m2x]}]
            m2_track $xa $xb $yt
            via1 [dict get $xr $net] $yt
            dict lappend vias $net $yt
        }
    }
    # parallel fingers of one device between the same nets: one element (W total)
    if {1} {
        set k 0
        dict for {key ones} $fingers {
            lassign $key dev dn g sn gw
            set nf [llength $ones]
            # a device with every terminal on one net (a dummy on the rail) is
            # dropped by the kit's LVS from the layout (KLayout purges it) but
            # not from the schematic: it stays out of the reference netlist
            if {$dn eq $g && $sn eq $g && $bulk eq $g} continue
            lappend elems [list M${dev}_[incr k] $dn $g $sn $bulk $model \
                               W=[fmt [expr {$gw * $nf}]]u L=[fmt $ls]u ng=$nf m=1]
        }
    }
    # a rail that no column touches (no dummies, no unit sourced on it: cascode
    # arrays) still needs its riser, for the ring strap and its port: a short
    # one below the rows (the port takes the router's Via1)
    if {![dict exists $vias $rail]} {
        set ylo_rows 1e9
        foreach rg $rgeo { set ylo_rows [expr {min($ylo_rows, [dict get $rg lo1])}] }
        dict set vias $rail [list [snap [expr {$ylo_rows - [rule m1_s_wide] - $m1y}]]]
    }
    # risers: each net's vias joined; at least the Metal1 minimum area long
    set rmin [expr {[rule m1_area] / [rule m1_riser_w] + [rule grid]}]
    set riser [dict create]
    foreach n $nets {
        if {![dict exists $vias $n]} { fail $gen usage "net $n is a port but no device touches it" }
        set ys [dict get $vias $n]
        set ya [expr {[tcl::mathfunc::min {*}$ys] - $m1y}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + $m1y}]
        if {$yb - $ya < $rmin} { set ya [expr {$yb - $rmin}] }
        dict set riser $n [list $ya $yb]
    }
    set ylo_all 1e9; set yhi_all -1e9
    foreach rg $rgeo {
        set ylo_all [expr {min($ylo_all, [dict get $rg lo1])}]
        set yhi_all [expr {max($yhi_all, [dict get $rg hi1])}]
    }
    dict for {n r} $riser {
        set ylo_all [expr {min($ylo_all, [lindex $r 0])}]
        set yhi_all [expr {max($yhi_all, [lindex $r 1])}]
    }
    # taps (no ring): strips below and above on the rail riser
    if {!$ring} {
        set tapw [expr {max([rule tap_w_min], $c + 2*$enc) + [rule tap_w_margin]}]
        set gbot [expr {[dict get [lindex $rgeo 0] y] - $pend}]
        set last [lindex $rgeo end]
        set gtop [expr {[dict get $last y] + [dict get $last yct0] + $c + $penc}]
        set pg [expr {[rule psd_gate_s] + [rule psd_enc_act] + 2*[rule grid]}]
        set m1s [rule m1_s_wide]
        # bottom strip: contact line centred, its Metal1 m1s below everything else
        set ct1 [snap [expr {min($ylo_all - $m1s, $gbot - $pg - ($tapw - $c)/2.0)}]]
        set ct0 [expr {$ct1 - $c}]
        set ct2 [snap [expr {max($yhi_all + $m1s, $gtop + $pg + ($tapw - $c)/2.0)}]]
        set ct3 [expr {$ct2 + $c}]
        set xa [expr {[dict get $xr $rail] - $m1x}]
        foreach {y0c y1c} [list $ct0 $ct1 $ct2 $ct3] {
            set ym [expr {($y0c + $y1c)/2.0}]
            paint $tapd $xa [expr {$ym - $tapw/2.0}] [expr {$xmax + $enc}] [expr {$ym + $tapw/2.0}]
            paint $tapc [expr {$xa + $enc}] $y0c [expr {$xmax}] $y1c
            paint m1 [expr {$xa + $enc - $m1e}] $y0c [expr {$xmax + $m1e}] $y1c
        }
        lassign [dict get $riser $rail] ya yb
        dict set riser $rail [list [expr {min($ya, $ct0)}] [expr {max($yb, $ct3)}]]
    }
    dict for {n r} $riser { m1_vline [dict get $xr $n] {*}$r }
    # PMOS: the core cell holds its own n-well (Magic extracts every cell on
    # its own: a core without n-well gives PMOS without a bulk node, dropped)
    if {$type eq "p"} {
        lassign [bbox_of $core] bx0 by0 bx1 by1
        set e [rule nw_enc_hvp]
        paint nwell [expr {$bx0 - $e}] [expr {$by0 - $e}] [expr {$bx1 + $e}] [expr {$by1 + $e}]
    }
    # isolated p-well (iso 1): Magic extracts every cell on its own, so the
    # core holds its p-well over nBuLay too (else its NMOS get the substrate
    # as bulk: measured, the body effect came back in the extraction); the
    # ring cell's well and nBuLay cover it (KLayout merges them)
    if {$iso} {
        lassign [bbox_of $core] bx0 by0 bx1 by1
        paint dnwell $bx0 $by0 $bx1 $by1
        paint pwell $bx0 $by0 $bx1 $by1
    }
    # ports on the risers, in order, each centred on the net's lowest Via1 (a
    # block router lands its own Via1 on the port: it must coincide with the
    # riser's via, a partly overlapping cut merges into an illegal V1.a shape)
    set i 0
    foreach n $ports {
        set yv [tcl::mathfunc::min {*}[dict get $vias $n]]
        set xm [dict get $xr $n]
        set h [expr {[rule m1_riser_w]/2.0}]
        port $n m1 [expr {$xm - $h}] [expr {$yv - $m1y}] [expr {$xm + $h}] [expr {$yv + $m1y}] [incr i]
    }
    set out [dict create cell $core ports $ports elements $elems model $model \
                 bbox [bbox_of $core] dummies $dboxes rail $rail nets $nets core $core \
                 series [list $ns $ls] \
                 riser_x [dict get $xr $rail] riser_y [dict get $riser $rail]]
    if {$ring} {
        # n ring (PMOS): the core's n-well already keeps NW.c1 around the
        # devices, so the ring needs only Act.b from it; p ring: NW.f1 default
        set rp [dict create type [expr {$type eq "n" ? "p" : "n"}] net $rail]
        if {$type eq "p"} { dict set rp gap [rule act_s] }
        # in an isolated p-well the ring encloses NMOS only: it may come closer
        # (the well's area is junction capacitance on the bulk net)
        if {$iso} { dict set rp gap [rule iso_ring_gap]; dict set rp nwell 0 }
        set out [guardring $name $out $rp]
        # the ring carries the rail: a Metal1 strap from the ring to the rail riser
        set ix0 [lindex [dict get [lindex [dict get $out rings] end] inner] 0]
        set ya [lindex [dict get $out riser_y] 0]
        paint m1 [expr {$ix0 - [rule m1_w]}] $ya [expr {[dict get $out riser_x]}] [expr {$ya + [rule m1_riser_w]}]
    }
    if {$iso} {
        # isolated p-well around the ring (the ring's cell is the current cell)
        set have [expr {$iso_net in $nets}]
        set ib [iso_well $name [llength [dict get $out ports]] [expr {$have ? {} : $iso_net}]]
        if {$have} {
            # the n-well ring joins the riser of its net: Metal2 from the riser's
            # lowest Via1 (its port, if it is one) to a Via1 on the ring's left side
            set yv [tcl::mathfunc::min {*}[dict get $vias $iso_net]]
            lassign [dict get $ib tap] tx0 ty0 tx1 ty1
            set tw [expr {[dict get $ib tap_w]}]
            set xv [expr {$tx0 + $tw / 2.0}]
            via1 $xv $yv
            m2_track [expr {$xv - [dict get $vh m2x]}] [expr {[dict get $xr $iso_net] + [dict get $vh m2x]}] $yv
        } else {
            dict lappend out ports $iso_net
        }
        dict set out bbox [bbox_of $name]
        # the kit's LVS extracts the well as an isolbox device (flow/gds_fix.py
        # draws its recognition layer): S = p-well, I = n-well/nBuLay, Bn = substrate
        lassign [dict get $ib outer] ox0 oy0 ox1 oy1
        dict lappend out elements [list DISO_$name $rail ${name}_nbl $iso_sub isolbox \
            w=[fmt [expr {$ox1 - $ox0}]]u l=[fmt [expr {$oy1 - $oy0}]]u]
        dict set out isolbox [list [dict create cell $name s $rail i $iso_net \
            outer [dict get $ib outer] inner [dict get $ib inner]]]
    }
    return $out
}
