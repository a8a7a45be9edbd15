# Current-mirror benches (issue 3): every mirror test cell, its reference
# netlist (view schematic) and its Magic extraction (view pex), at tt and the
# two extreme corners.
#
# Bias: Iin = 250 nA per square of the input device (W/L = units*uf*w/l), so
# every cell runs at the adder's current density (gm/Id about 17-20, moderate
# inversion). NMOS mirrors sink into OUT from a voltage source, PMOS mirrors
# source into it; the output voltage is measured from the rail:
# Vo = |V(OUT) - V(rail)|, nominal Vo = VDD/2.
#   gain_error      100*(Iout/(ratio*Iin) - 1) at nominal Vo, worst output (%)
#   gain_error_max  largest |gain error| of output 1 over Vo from compliance+0.1 V to VDD (%)
#   rout            small-signal output resistance at nominal Vo (AC, 10 Hz), output 1 (MOhm)
#   compliance      smallest Vo down to which Iout stays within 1 % of its nominal
#                   value off the saturation line through nominal Vo (slope 1/rout) (V)
#   mc_sigma        Monte Carlo (kit *_mismatch section of the corner, seeds 1..N; seed 0 is not repeatable)
#                   standard deviation of the gain error of output 1 at nominal Vo (%)
#   mc_pelgrom      mc_sigma / Pelgrom estimate, where the estimate is
#                   sqrt((gm/Id)^2 (Avt^2/WL_in + Avt^2/WL_out) + Ab^2/WL_in + Ab^2/WL_out)
#                   with Avt, Ab read from the kit's mismatch library and gm/Id
#                   measured (1 % step of Iin at the lower pair's gate node)
# Thesis comparison (typ cells, schematic, tt): every device's gm, gds, gmb
# from the operating point, put into the thesis' Table 2.1-2.3 expressions
# (rows *_thesis, not in the specification: the datasheet prints them beside
# the measured figures).
# Cells: the typical and large test points (mirror_*_typ, mirror_*_large) and
# their planted faults; the small points (minimum-length units, not meant for
# precision mirrors) are sign-off points only (DRC, LVS, structure).
# Monte Carlo runs on the reference netlist at every corner and on the
# extracted netlist at tt (its every finger is a device: 200 runs of a large
# cell's extraction take minutes). EMSOMA_SHORT=1: 20 runs, extracted-netlist
# Monte Carlo of the typical cells only, a 50 mV sweep step (full form: 200
# runs, 20 mV). Decks run EMSOMA_JOBS at a time.
source [file join $env(EMSOMA_TOP) flow bench.tcl]

set short   [expr {[info exists env(EMSOMA_SHORT)] && $env(EMSOMA_SHORT) eq "1"}]
set nmc     [expr {$short ? 20 : 200}]
set vstep   [expr {$short ? 0.05 : 0.02}]
set corners {tt ss_m40_3v0 ff_125_3v6}
set jsq     250e-9   ;# A per square of the input device

# Mismatch coefficients of the kit (per device: sigma = coeff/sqrt(W*L in um^2)).
proc kit_mismatch {} {
    set f [file join [kitdir] libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    set out {}
    foreach line [split [readfile $f] \n] {
        if {[regexp {^\.param\s+sg13g2_hv_([np])mos_(delvto|factuo)_mm\s*=\s*(\S+)} $line -> t k v]} {
            dict set out $t $k $v
        }
    }
    return $out
}
set mm [kit_mismatch]

proc contract_of {cell} {
    return [readfile [file join $::build units $cell layout $cell.contract]]
}

# Good mirror cells benched (typical and large points).
proc mirror_cells {} {
    set out {}
    foreach f [lsort [glob -nocomplain [file join $::build units mirror_* unit.tcl]]] {
        set u [readfile $f]
        if {[dict get $u kind] eq "good" && [regexp {_(typ|large)$} [dict get $u cell]]} { lappend out [dict get $u cell] }
    }
    return $out
}

# Parallel decks: prep writes a deck into build/benches/mirrors/NAME/ (as
# bench::run does), run_all runs every prepared deck, EMSOMA_JOBS at a time.
# a fresh start: a deck folder left by an earlier run (e.g. a Monte Carlo no
# longer asked for) must not be read as this run's figure
file delete -force [file join $::build benches mirrors]
set ::pending {}
proc prep {name deck} {
    set dir [file join $::build benches mirrors $name]
    file delete -force $dir
    file mkdir $dir
    bench::spiceinit $dir
    writefile $dir/deck.spice $deck
    lappend ::pending $dir
    return $dir
}
proc run_all {} {
    if {![llength $::pending]} return
    set list [file join $::build benches mirrors pending.txt]
    writefile $list [join $::pending \n]\n
    exec xargs -P $::ncpu -I@ sh -c "cd @ && [bench::timer] ngspice -b deck.spice > ngspice.log 2>&1; true" < $list
    foreach dir $::pending {
        if {![file exists $dir/results.txt]} {
            set tail [lrange [split [readfile $dir/ngspice.log] \n] end-20 end]
            die "bench mirrors/[file tail $dir]: ngspice wrote no results ($dir/ngspice.log):\n[join $tail \n]"
        }
    }
    set ::pending {}
}
proc results_of {dir} {
    set out [dict create]
    foreach line [split [readfile $dir/results.txt] \n] {
        if {[llength $line] == 2} { dict set out [lindex $line 0] [lindex $line 1] }
    }
    return $out
}

# Circuit around the DUT: supply, input current, one voltage source per output
# (a sweep node vo and a zero-volt ammeter Vk per output; AC 1 on output 1).
proc circuit {c net vdd iin} {
    set type [dict get $c type]
    set cell [dict get $c cell]
    set s "Vdd vdd 0 $vdd\nVs vo 0 [expr {$vdd/2.0}]\n"
    if {$type eq "n"} { append s "Iin vdd IN $iin\n" } else { append s "Iin IN 0 $iin\n" }
    set k 0
    set pins {}
    foreach p [dict get $c ports] {
        if {$p eq "IN"} { lappend pins IN } elseif {$p in {VSS}} { lappend pins 0 } elseif {$p in {VDD}} { lappend pins vdd } else {
            incr k
            append s "V$k $p vo 0[expr {$k == 1 ? " AC 1" : ""}]\n"
            lappend pins $p
        }
    }
    append s "Xdut [join $pins] $cell\n"
    return $s
}

# Output voltage measured from the rail, and Iout sign, per polarity.
proc vo_expr {type vdd} { return [expr {$type eq "n" ? "v(vo)" : "($vdd - v(vo))"}] }
proc isign {type} { return [expr {$type eq "n" ? -1 : 1}] }

# The lower pair's gate node in the schematic netlist (gm/Id for Pelgrom).
proc gate_node {c} { return [expr {[dict get $c kind] eq "simple" ? "in" : "xdut.x"}] }

proc main_deck {c unit view corner vdd iin} {
    global vstep
    set type [dict get $c type]; set sg [isign $type]
    set net [bench::netlist $view $unit]
    set nout [llength [dict get $c outs]]
    set d "* [dict get $c cell] $view $corner\n[bench::corner_lines $corner].include $net\n"
    append d ".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
    append d [circuit $c $net $vdd $iin]
    append d ".control\nop\n"
    set r [dict get $c ratio]
    for {set k 1} {$k <= $nout} {incr k} {
        append d "let e$k = 100*($sg*i(v$k)/([lindex $r $k-1]*$iin) - 1)\necho \"err$k \$&e$k\" >> results.txt\n"
    }
    append d "ac lin 1 10 10\nlet ro = 1e-6/abs(real(i(v1)))\necho \"rout \$&ro\" >> results.txt\n"
    append d "dc Vs 0 $vdd $vstep\n"
    append d "let vout = [vo_expr $type $vdd]\nlet iout = $sg*i(v1)\nwrdata sweep.txt vout iout\n"
    if {$view eq "schematic"} {
        # gm/Id of the lower pair: 1 % step of Iin at its gate node
        set g [gate_node $c]
        append d "dc Iin $iin [expr {1.01*$iin}] [expr {0.01*$iin}]\n"
        append d "let gmid = ln(1.01)/abs(v($g)\[1\] - v($g)\[0\])\necho \"gmid \$&gmid\" >> results.txt\n"
    }
    append d ".endc\n.end\n"
    return $d
}

proc mc_deck {c unit view corner vdd iin} {
    global nmc
    set type [dict get $c type]; set sg [isign $type]
    set net [bench::netlist $view $unit]
    set mos [dict get $bench::corners $corner mos]
    set d "* [dict get $c cell] $view $corner Monte Carlo\n.lib cornerMOShv.lib ${mos}_mismatch\n"
    append d ".temp [dict get $bench::corners $corner temp]\n.include $net\n"
    append d ".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
    append d [circuit $c $net $vdd $iin]
    set r [lindex [dict get $c ratio] 0]
    append d ".control\nlet n = 0\nwhile n < $nmc\n  let seed = n + 1\n  setseed \$&seed\n  mc_source\n  op\n"
    append d "  let e = 100*($sg*i(v1)/($r*$iin) - 1)\n  echo \"mc \$&e\" >> mc.txt\n  let n = n + 1\nend\n"
    append d "echo \"done 1\" > results.txt\n.endc\n.end\n"
    return $d
}

# Thesis Table 2.1-2.3 expressions with the devices' own small-signal parameters.
proc thesis_deck {c unit vdd iin} {
    set net [bench::netlist schematic $unit]
    set cell [dict get $c cell]
    set d "* $cell thesis parameters\n[bench::corner_lines tt].include $net\n"
    append d ".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
    append d [circuit $c $net $vdd $iin]
    append d ".control\nop\n"
    set mt [expr {[dict get $c type] eq "n" ? "nmos" : "pmos"}]
    # the devices M1..M4 of the netlist simulated (generator: XMM<i>_<k>; xschem: XM<i>)
    foreach line [split [readfile $net] \n] {
        set name [string tolower [lindex $line 0]]
        if {![regexp {^xmm?([1-4])(_\d+)?$} $name -> i]} continue
        foreach q {gm gds gmb ids} {
            append d "let p = @n.xdut.$name.nsg13_hv_$mt\[$q\]\necho \"${q}$i \$&p\" >> results.txt\n"
        }
    }
    append d "echo \"vin \$&v(in)\" >> results.txt\n"
    append d "let vg = v([gate_node $c])\necho \"vg1 \$&vg\" >> results.txt\n.endc\n.end\n"
    return $d
}

# Read the sweep (vout iout), return {compliance gain_error_max}.
# Compliance: scanning down from nominal Vo, the first Vo at which Iout leaves
# the saturation line (the tangent at nominal Vo, slope 1/rout) by 1 % of its
# nominal value. (Plain "99 % of nominal" would measure channel-length
# modulation of a low-rout mirror rather than its saturation knee: the simple
# NMOS mirror loses 1 % 0.35 V below nominal while still saturated.)
proc sweep_figures {dir ratio iin vdd rout} {
    set pts {}
    foreach line [split [readfile [file join $dir sweep.txt]] \n] {
        if {[llength $line] >= 4} { lappend pts [list [lindex $line 1] [lindex $line 3]] }
    }
    set pts [lsort -real -index 0 $pts]
    set vn [expr {$vdd/2.0}]
    set inom {}
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a va ia; lassign $b vb ib
        if {$va <= $vn && $vb >= $vn} { set inom [expr {$ia + ($ib-$ia)*($vn-$va)/($vb-$va)}]; break }
    }
    set dev {}
    foreach p $pts {
        lassign $p v i
        lappend dev [list $v [expr {abs($i - ($inom + ($v - $vn)/($rout*1e6))) / $inom}]]
    }
    set vc [lindex $pts 0 0]
    for {set k [expr {[llength $dev]-1}]} {$k > 0} {incr k -1} {
        lassign [lindex $dev $k] vb db
        lassign [lindex $dev $k-1] va da
        if {$vb > $vn} continue
        if {$da > 0.01 && $db <= 0.01} { set vc [expr {$va + ($vb-$va)*(0.01-$da)/($db-$da)}]; break }
    }
    set emax 0.0
    foreach p $pts {
        lassign $p v i
        if {$v < $vc + 0.1} continue
        set e [expr {100.0*($i/($ratio*$iin) - 1)}]
        if {abs($e) > abs($emax)} { set emax $e }
    }
    return [list $vc [expr {abs($emax)}]]
}

proc mc_stats {dir} {
    set xs {}
    foreach line [split [readfile [file join $dir mc.txt]] \n] {
        if {[lindex $line 0] eq "mc"} { lappend xs [lindex $line 1] }
    }
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
    return [list $n $m [expr {sqrt($s/($n-1))}]]
}

# Thesis expressions (Table 2.1 ro, 2.2 gain error, 2.3 Vout,min) from the
# small-signal parameters p (gm1.. gds1.. gmb1.. ids1..) and Vin.
proc thesis_figures {kind p vin vg1 vo} {
    dict with p {}
    set ro_alt {}
    set rds1 [expr {1.0/$gds1}]; set rds2 [expr {1.0/$gds2}]
    set lam [expr {$gds2/$ids2}]
    set k [expr {$gm2**2/(2.0*$ids2)}]          ;# square law: gm = sqrt(2 k I)
    set vov [expr {sqrt(2.0*$ids1/$k)}]
    set vt [expr {$vg1 - $vov}]   ;# Vgs of the lower input device minus Vov
    switch $kind {
        simple {
            set ro $rds2
            set err [expr {$lam*($vo - $vin)}]
            set vmin $vov
        }
        cascode {
            set rds4 [expr {1.0/$gds4}]
            set ro [expr {$rds2 + $rds4 + $rds2*$rds4*($gm4 - $gmb4)}]
            set ro_alt [expr {$rds2 + $rds4 + $rds2*$rds4*($gm4 + $gmb4)}]
            set err [expr {$lam**2*sqrt($ids1/(2.0*$k))*($vo - $vin)}]
            set vmin [expr {2*$vov + $vt}]
        }
        wilson {
            set rds3 [expr {1.0/$gds3}]
            set a [expr {$rds2/(1 + $rds2*$gm2)}]
            set ro [expr {$a + $rds3 + $a*$rds3*($gm3*(1 + $gm1*$rds1) - $gmb3)}]
            set err [expr {-$lam*$vin/(2*(1 + $lam*$vin))}]
            set vmin [expr {2*$vov + $vt}]
        }
        iwilson {
            set rds3 [expr {1.0/$gds3}]; set rds4 [expr {1.0/$gds4}]
            set a [expr {$rds2/(1 + $rds2*$gm2)}]
            set x [expr {1 + $gm1*$rds1*(1 + $rds4*$gmb4/(1 + $gm4*$rds4))}]
            set ro [expr {$a + $rds3 + $a*$rds3*($gm3*$x - $gmb3)}]
            set err [expr {$lam**2*sqrt($ids1/(2.0*$k))*($vo - $vin)}]
            set vmin [expr {2*$vov + $vt}]
        }
    }
    if {$ro_alt eq {}} { set ro_alt $ro }
    return [list [expr {$ro/1e6}] [expr {100.0*$err}] $vmin [expr {$ro_alt/1e6}]]
}

# pass 1: write every deck; pass 2: run them; pass 3: read the figures
set jobs {}
foreach cell [mirror_cells] {
    set c [contract_of $cell]
    set win [expr {[dict get $c units]*[dict get $c uf]*[dict get $c w]}]
    set iin [format %.4g [expr {$jsq*$win/[dict get $c l]}]]
    foreach unit [bench::units_for $cell {gain_error gain_error_max rout compliance mc_sigma mc_pelgrom}] {
        foreach corner $corners {
            set vdd [bench::vdd $corner]
            foreach view {schematic pex} {
                set tag ${unit}_${view}_$corner
                prep $tag [main_deck $c $unit $view $corner $vdd $iin]
                # Monte Carlo: the good cells (a planted fault is judged on its
                # main deck, unless its check is a Monte Carlo figure)
                set mcfault [expr {$unit ne $cell && [lindex [dict get [readfile [file join $::build units $unit unit.tcl]] expect] 0] ni {mc_sigma mc_pelgrom}}]
                if {!$mcfault && ($view eq "schematic" || ($corner eq "tt" && (!$short || [string match *_typ $cell])))} {
                    prep ${tag}_mc [mc_deck $c $unit $view $corner $vdd $iin]
                }
            }
        }
    }
    if {[string match *_typ $cell]} {
        prep ${cell}_thesis [thesis_deck $c $cell [bench::vdd tt] $iin]
    }
}
run_all

foreach cell [mirror_cells] {
    set c [contract_of $cell]
    set type [dict get $c type]
    set win [expr {[dict get $c units]*[dict get $c uf]*[dict get $c w]}]
    set wl_in [expr {$win*[dict get $c l]}]
    set iin [format %.4g [expr {$jsq*$win/[dict get $c l]}]]
    set r1 [lindex [dict get $c ratio] 0]
    set wl_out [expr {[dict get $c units]*$r1*[dict get $c uf]*[dict get $c wout]*[dict get $c l]}]
    set avt [dict get $mm $type delvto]; set ab [dict get $mm $type factuo]
    foreach unit [bench::units_for $cell {gain_error gain_error_max rout compliance mc_sigma mc_pelgrom}] {
        foreach corner $corners {
            set vdd [bench::vdd $corner]
            set gmid {}
            foreach view {schematic pex} {
                set tag ${unit}_${view}_$corner
                set dir [file join $::build benches mirrors $tag]
                set res [results_of $dir]
                set cond "Iin=[format %g [expr {$iin*1e9}]]nA Vo=[format %g [expr {$vdd/2.0}]]V"
                set worst 0.0
                dict for {k v} $res {
                    if {[string match err* $k] && abs($v) >= abs($worst)} { set worst $v }
                }
                bench::row $unit $view gain_error $corner [format %.4f $worst] % $cond
                bench::row $unit $view rout $corner [format %.5g [dict get $res rout]] MOhm $cond
                lassign [sweep_figures $dir $r1 $iin $vdd [dict get $res rout]] vc emax
                bench::row $unit $view compliance $corner [format %.4f $vc] V "Iout 1 % off the saturation line"
                bench::row $unit $view gain_error_max $corner [format %.4f $emax] % "output 1, Vo from compliance+0.1 V to VDD"
                if {$view eq "schematic"} { set gmid [dict get $res gmid] }
                # Monte Carlo
                set mdir ${dir}_mc
                if {![file exists $mdir]} continue
                lassign [mc_stats $mdir] n m s
                set pel [expr {100.0*sqrt($gmid**2*($avt**2/$wl_in + $avt**2/$wl_out) + $ab**2/$wl_in + $ab**2/$wl_out)}]
                bench::row $unit $view mc_sigma $corner [format %.4f $s] % "N=$n seeds 1..$n, mean [format %.3f $m] %"
                bench::row $unit $view mc_pelgrom $corner [format %.4f [expr {$s/$pel}]] ratio \
                    "Pelgrom [format %.3f $pel] % (gm/Id [format %.2f $gmid], WL [format %g $wl_in]/[format %g $wl_out] um2)"
            }
        }
    }
    # thesis expressions, typical cells
    if {[string match *_typ $cell]} {
        set vdd [bench::vdd tt]
        set res [results_of [file join $::build benches mirrors ${cell}_thesis]]
        set vin [expr {$type eq "n" ? [dict get $res vin] : $vdd - [dict get $res vin]}]
        set vg1 [expr {$type eq "n" ? [dict get $res vg1] : $vdd - [dict get $res vg1]}]
        set p {}
        dict for {k v} $res { if {$k ni {vin vg1}} { dict set p $k [expr {abs($v)}] } }
        lassign [thesis_figures [dict get $c kind] $p $vin $vg1 [expr {$vdd/2.0}]] ro err vmin ro_alt
        bench::row $cell schematic rout_thesis tt [format %.5g $ro] MOhm "Table 2.1 with the devices' gm, gds, gmb"
        bench::row $cell schematic rout_thesis_alt tt [format %.5g $ro_alt] MOhm "Table 2.1, cascode with gm4 + gmb4 (the usual sign)"
        bench::row $cell schematic gain_error_thesis tt [format %.4f $err] % "Table 2.2, lambda = gds2/Id2, Vo = VDD/2"
        bench::row $cell schematic compliance_thesis tt [format %.4f $vmin] V "Table 2.3, k = gm2^2/(2 Id2), Vt = Vgs1 - Vov"
    }
}
bench::write [lindex $argv 0]
