# emsoma utilities: painting on the grid, labels/ports, parameter checks,
# placing subcells and reading bounding boxes. Runs inside Magic (units microns).

namespace eval emsoma {
    variable pins       ;# pins(cell) = dict name -> {layer x0 y0 x1 y1}
    array set pins {}
}

# Round to the manufacturing grid (nm arithmetic avoids float drift).
proc emsoma::snap {v} {
    set g [expr {round([rule grid] * 1000)}]
    return [expr {round($v * 1000.0 / $g) * $g / 1000.0}]
}

proc emsoma::ongrid {v} {
    set g [expr {round([rule grid] * 1000)}]
    set n [expr {$v * 1000.0}]
    return [expr {abs($n - round($n)) < 1e-6 && (round($n) % $g) == 0}]
}

# Paint layer over box x0 y0 x1 y1 (any corner order), snapped to grid.
proc emsoma::paint {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0,$x1)}]]; set xb [snap [expr {max($x0,$x1)}]]
    set ya [snap [expr {min($y0,$y1)}]]; set yb [snap [expr {max($y0,$y1)}]]
    if {$xa >= $xb || $ya >= $yb} { error "emsoma::paint: empty box $layer $x0 $y0 $x1 $y1" }
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    magic::paint $layer
}

proc emsoma::erase_box {layer x0 y0 x1 y1} {
    foreach v {x0 y0 x1 y1} { set $v [snap [set $v]] }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    magic::erase $layer
}

# A port: label text on layer over the box, made a Magic port (order = idx).
proc emsoma::port {name layer x0 y0 x1 y1 {idx {}}} {
    variable pins
    foreach v {x0 y0 x1 y1} { set $v [snap [set $v]] }
    dict set pins([cellname list self]) $name [list $layer $x0 $y0 $x1 $y1]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0 0 0 0 c $layer
    magic::port make
    if {$idx ne {}} { magic::port index $idx }
}

# A net label (not a port): names the node in extraction (benches probe it).
proc emsoma::netlabel {name layer x0 y0 x1 y1} {
    foreach v {x0 y0 x1 y1} { set $v [snap [set $v]] }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0 0 0 0 c $layer
}

# --- parameter checking ----------------------------------------------------
# Every failure names the rule (kit id or model limit) and the offending value.
proc emsoma::fail {gen rule msg} {
    return -code error -errorcode [list EMSOMA PARAM $rule] "emsoma::$gen: $msg (rule $rule)"
}

proc emsoma::need_keys {gen params defaults} {
    dict for {k v} $params {
        if {![dict exists $defaults $k]} {
            fail $gen usage "unknown parameter '$k' (known: [join [dict keys $defaults] {, }])"
        }
    }
}

proc emsoma::check_int {gen key v lo {hi {}}} {
    if {![string is integer -strict $v] || $v < $lo || ($hi ne {} && $v > $hi)} {
        fail $gen usage "$key = '$v' must be an integer in \[$lo, [expr {$hi eq {} ? {inf} : $hi}]\]"
    }
}

proc emsoma::check_len {gen key v lo hi rule} {
    if {![string is double -strict $v]} { fail $gen usage "$key = '$v' is not a number" }
    if {![ongrid $v]} { fail $gen grid "$key = $v um is off the [rule grid] um grid" }
    if {$v < $lo - 1e-9} { fail $gen $rule "$key = $v um is below the minimum $lo um" }
    if {$hi ne {} && $v > $hi + 1e-9} { fail $gen $rule "$key = $v um is above the maximum $hi um" }
}

proc emsoma::check_enum {gen key v allowed} {
    if {$v ni $allowed} { fail $gen usage "$key = '$v' must be one of: [join $allowed {, }]" }
}

# --- cells -----------------------------------------------------------------
# Start drawing a fresh cell (erasing any earlier content of that name).
proc emsoma::cell_begin {name} {
    load $name -silent
    select top cell
    box values {*}[bbox_of $name]
    # erase everything in the cell, paint and subcells
    catch {select area; delete}
    catch {magic::erase *}
    variable pins
    set pins($name) {}
    return $name
}

# Bounding box of a cell in microns: x0 y0 x1 y1.
proc emsoma::bbox_of {cell} {
    set cur [cellname list self]
    if {$cur ne $cell} { load $cell -silent }
    select top cell
    set bb [box values]
    if {$cur ne $cell && $cur ne {}} { load $cur -silent }
    return $bb
}

# Place an instance of 'cell' with its lower-left bbox corner at x y.
# Returns the instance name.
proc emsoma::place {cell x y {inst {}}} {
    # getcell puts the lower-left corner of the cell's bbox at the box corner
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$inst ne {}} { identify $inst }
    set id [lindex [instance list self] end]
    select clear
    return $id
}

# Element line helpers for reference (LVS) netlists.
proc emsoma::fmt {v} { return [format %g $v] }

# Element-line subcircuit (CDL for KLayout LVS) from a contract's ports and elements.
proc emsoma::subckt {name ports elements} {
    set out ".subckt $name [join $ports]\n"
    foreach e $elements { append out [join $e] \n }
    append out ".ends $name\n"
    return $out
}

# Pins drawn in a cell so far (dict name -> {layer x0 y0 x1 y1}).
proc emsoma::pins_of {cell} {
    variable pins
    if {[info exists pins($cell)]} { return $pins($cell) }
    return {}
}

# Repeat a placed subcell's pins as ports of the current cell (same coordinates
# plus the placement offset dx dy), so the pins exist at the top of the hierarchy.
# The pin's layer is painted under the label in this cell as well: Magic binds a
# label only to paint of its own cell, and overlapping paint joins the nets.
proc emsoma::lift_pins {sub dx dy {rename {}}} {
    set i [llength [pins_of [cellname list self]]]
    dict for {n b} [pins_of $sub] {
        lassign $b layer x0 y0 x1 y1
        if {[dict exists $rename $n]} { set n [dict get $rename $n] }
        paint $layer [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}]
        port $n $layer [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}] [incr i]
    }
}

# The isolated wells of a contract ('isolbox': cell, outer and inner boxes in
# that cell, nets s (p-well) and i (n-well/nBuLay) of that cell), one line each:
#   CELL OX0 OY0 OX1 OY1 IX0 IY0 IX1 IY1 S I
# read by flow/gds_fix.py (the kit's isolbox recognition layer and label) and
# flow.tcl pex (the well's junction model in the extracted netlist).
proc emsoma::write_isolbox {contract file} {
    set f [open $file w]
    if {[dict exists $contract isolbox]} {
        foreach ib [dict get $contract isolbox] {
            puts $f [join [concat [dict get $ib cell] [dict get $ib outer] [dict get $ib inner] \
                               [dict get $ib s] [dict get $ib i]]]
        }
    }
    close $f
}
