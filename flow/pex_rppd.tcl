# rppd body nodes in Magic's extracted netlist (KIT-NOTES hazard 4).
#
# Magic extracts an rppd as a subcircuit call 'X.. R1 R2 SUB rppd w= l=' whose
# pins are the two heads and the bulk; the resistor body (the pres area) comes
# out as a node of its own that only parasitic capacitors touch. ngspice has
# no DC path to such a node: a singular matrix, or gmin stepping "solving" it
# with wrong values. The body is the resistor itself, so its node is merged
# into the resistor's first head (the R1 pin): the body's coupling capacitance
# lands on that head (a lumped, one-sided placement of a distributed
# capacitance). Its capacitance to the resistor's own bulk (the substrate) is
# in the kit's model already (ca/cp of r3_cmc), so Magic's copy of it is
# dropped before the merge (drop_caps); until issue 5 it was counted twice.
#
# The .ext file of each cell names the body of every rppd device
# ('device rsubckt rppd ... "SUB" "BODY" .. "R1" .. "R2" ..'). A body that the
# hierarchy has made a port is merged through the parents' instance lines.
#   pex_rppd::fix SPICE EXTDIR   rewrites SPICE in place, returns the number
#                                of body nodes merged; errors if a body node
#                                is left with capacitors only.
namespace eval pex_rppd {
    variable subs      ;# subckt name -> {ports lines}
    variable order     ;# subckt names in file order
    variable head      ;# lines before the first .subckt
}

# Read the netlist: continuation lines joined, one list of tokens per line.
proc pex_rppd::read {file} {
    variable subs; variable order; variable head
    array unset subs; set order {}; set head {}
    set lines {}
    foreach l [split [readfile $file] \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set cur {}
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        set kw [string tolower [lindex $t 0]]
        if {$kw eq ".subckt"} {
            set cur [lindex $t 1]; lappend order $cur
            set subs($cur) [list [lrange $t 2 end] {}]
        } elseif {$kw eq ".ends"} {
            set cur {}
        } elseif {$cur ne {}} {
            lset subs($cur) 1 [concat [lindex $subs($cur) 1] [list $l]]
        } else {
            lappend head $l
        }
    }
}

proc pex_rppd::write {file} {
    variable subs; variable order; variable head
    set out [join $head \n]\n
    foreach s $order {
        lassign $subs($s) ports lines
        append out ".subckt $s [join $ports]\n"
        foreach l $lines { append out $l \n }
        append out ".ends\n"
    }
    writefile $file $out
}

# Rename node x to y in the lines of subckt s (whole tokens only).
proc pex_rppd::rename {s x y} {
    variable subs
    lassign $subs($s) ports lines
    set new {}
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        if {[lsearch -exact $t $x] < 0} { lappend new $l; continue }
        set r {}
        foreach w $t { lappend r [expr {$w eq $x ? $y : $w}] }
        lappend new [join $r]
    }
    set subs($s) [list $ports $new]
}

# Merge node x into node y inside subckt s (and through its ports upwards).
proc pex_rppd::merge {s x y} {
    variable subs; variable order
    if {$x eq $y} return
    lassign $subs($s) ports lines
    set kx [lsearch -exact $ports $x]
    set ky [lsearch -exact $ports $y]
    rename $s $x $y
    if {$kx < 0} return
    if {$ky < 0} {
        # y becomes the port in x's place: the parents' nets stay as they are
        lset ports $kx $y
        set subs($s) [list $ports [lindex $subs($s) 1]]
        return
    }
    # both ports: drop x's position, and merge the two actual nets in each parent
    set subs($s) [list [lreplace $ports $kx $kx] [lindex $subs($s) 1]]
    foreach p $order {
        if {$p eq $s} continue
        set todo {}
        lassign $subs($p) pports plines
        set new {}
        foreach l $plines {
            set t [regexp -all -inline {\S+} $l]
            set nonp [lsearch -all -inline -not -glob $t *=*]
            if {[string match -nocase x* [lindex $t 0]] && [lindex $nonp end] eq $s} {
                # instance of s: actuals are the tokens between the name and the subckt name
                set iname [expr {[llength $nonp] - 1}]
                set act [lrange $t 1 [expr {$iname - 1}]]
                lappend todo [list [lindex $act $kx] [lindex $act $ky]]
                set act [lreplace $act $kx $kx]
                set l [join [concat [lindex $t 0] $act [lrange $t $iname end]]]
            }
            lappend new $l
        }
        set subs($p) [list $pports $new]
        foreach m $todo { merge $p {*}$m }
    }
}

# Body -> first head of every rppd device of a cell, from its .ext file.
proc pex_rppd::bodies {extfile} {
    set out {}
    foreach l [split [readfile $extfile] \n] {
        if {![regexp {^device\s+rsubckt\s+rppd\s} $l]} continue
        set q [regexp -all -inline {"[^"]*"} $l]
        if {[llength $q] < 4} { error "pex_rppd: unexpected device line in $extfile: $l" }
        lassign [lmap v $q {string trim $v \"}] sub body r1 r2
        lappend out $body $r1 $sub
    }
    return $out
}

# Drop the capacitors between nodes x and y of subcircuit s. Used for a
# body's capacitance to its own bulk: the kit's rppd model holds it already
# (r3_cmc ca/cp: 9.6 fF for a 0.5 x 100 um segment, measured), and Magic's
# 7.8 fF on the body node came on top of it (measured on the adder: the
# input RC lines carried about twice their capacitance in the extraction).
proc pex_rppd::drop_caps {s x y} {
    variable subs
    lassign $subs($s) ports lines
    set new {}
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        if {[string match -nocase c* [lindex $t 0]] &&
            (([lindex $t 1] eq $x && [lindex $t 2] eq $y) || ([lindex $t 1] eq $y && [lindex $t 2] eq $x))} continue
        lappend new $l
    }
    set subs($s) [list $ports $new]
}

proc pex_rppd::fix {spice extdir} {
    variable subs; variable order
    read $spice
    set n 0
    set bodyset {}
    foreach s $order {
        set ext [file join $extdir $s.ext]
        if {![file exists $ext]} continue
        foreach {body r1 sub} [bodies $ext] {
            drop_caps $s $body $sub
            merge $s $body $r1
            lappend bodyset $s $body
            incr n
        }
    }
    # no rppd body may be left as a node that only capacitors touch
    foreach {s body} $bodyset {
        foreach l [lindex $subs($s) 1] {
            if {[lsearch -exact [regexp -all -inline {\S+} $l] $body] >= 0} {
                error "pex_rppd: body node $body of $s still in the netlist: $l"
            }
        }
    }
    if {$n} { write $spice }
    return $n
}
