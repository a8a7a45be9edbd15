# Bench procedures of the adder, shared by the adder's bench (blocks/adder/bench.tcl:
# the adder alone, IBIAS from an ideal source) and the top's (blocks/adder_top/bench.tcl:
# the adder biased by its reference). The sourcing bench sets, before using them:
#   ::blk ::short ::vref ::rvref ::cl ::ibias ::vlo ::vhi   bench conditions
#   ::net ::nettext ::view                                   netlist in use
#   ::dut_call       the line that places the block under test in a deck
#   ::ideal_ibias    1: an ideal 500 nA source on its own supply VDDB feeds IBIAS
#   ::vg1 ::vg2      ngspice names of the converters' virtual grounds
#   ::idd_note       what the supply-current row's figure includes
#   ::mc_mirrors     {tag path-out path-in type name ...}: mirror ratios in Monte Carlo
#   ::startup_target final | op, ::startup_probe, ::startup_options,
#   ::startup_timeout (see proc startup)
# and calls read_design to get k (R0/Rin) and the full-scale span ::fs.

# --- design numbers read back from the netlist (the adder's, also inside a top) ----
proc count_segments {text prefix} {
    return [llength [regexp -all -inline -line "^X${prefix}\\\[\\d+\\\] " $text]]
}
proc si {v} { return [expr [string map {e-6 *1e-6 u *1e-6 n *1e-9 p *1e-12 k *1e3} $v]] }
# sets ::nrin ::nr0 ::segw ::segl ::rseg ::k ::fs
proc read_design {text file} {
    set ::nrin [count_segments $text RIN1]
    set nrin2 [count_segments $text RIN2]
    set ::nr0  [count_segments $text R0]
    if {$::nrin == 0 || $::nrin != $nrin2 || $::nr0 == 0} { die "$::blk bench: resistor chains not found in $file" }
    # rppd segment w, l from the netlist (all segments are alike)
    regexp -line {^XR0\[\d+\] \S+ \S+ \S+ rppd w=(\S+) l=(\S+)} $text -> segw segl
    set ::segw [si $segw]; set ::segl [si $segl]
    # the kit symbol's value formula (heads 70e-6/w ohm, body 260 ohm/sq on w + 6 nm)
    set ::rseg [expr {70e-6/$::segw + 260.0*$::segl/($::segw + 6e-9)}]
    set ::k [expr {double($::nr0)/$::nrin}]
    set ::fs [expr {$::k*2*($::vhi-$::vlo)}]   ;# full-scale output span, both inputs 0.3 -> 3.0 V
}
# the ideal IBIAS source and its supply (adder alone); nothing on a top
proc bias_lines {which corner} {
    if {!$::ideal_ibias} { return "" }
    if {$which eq "vddb"} { return "VDDB VDDB 0 [bench::vdd $corner]\n" }
    return "IB VDDB IBIAS [cval $corner ibias $::ibias]\n"
}

proc dio_lib {corner} {
    set mos [dict get $bench::corners $corner mos]
    return [dict get {mos_tt dio_tt mos_ss dio_ss mos_ff dio_ff mos_sf dio_tt mos_fs dio_tt} $mos]
}
# A deck: corner libraries, the adder, the bench sources, then BODY (.control etc.).
# opts: vin1 vin2 vdd_ac vin1_ac lib_mos lib_res netlist
proc cval {corner key default} {
    set c [dict get $bench::corners $corner]
    return [expr {[dict exists $c $key] ? [dict get $c $key] : $default}]
}
proc deck {corner body args} {
    set vr [cval $corner vref $::vref]
    array set o [list vin1 $vr vin2 $vr vdd_ac 0 vin1_ac 0 netlist $::net mc {} extra {}]
    array set o $args
    set vdd [bench::vdd $corner]
    set T [dict get $bench::corners $corner temp]
    if {$o(mc) ne ""} {
        lassign $o(mc) mos res
        set libs ".lib cornerMOShv.lib $mos\n.lib cornerRES.lib $res\n.temp $T\n"
    } else { set libs [bench::corner_lines $corner] }
    return "* $::blk bench $corner
$libs.lib cornerDIO.lib [dio_lib $corner]
.option rshunt=1e12
.include $o(netlist)
VDD VDD 0 $vdd ac $o(vdd_ac)
[bias_lines vddb $corner]VREFS VREFS 0 $vr
RVREF VREFS VREF $::rvref
[bias_lines ib $corner]V1 VIN1 0 $o(vin1) ac $o(vin1_ac)
V2 VIN2 0 $o(vin2)
CL VOUT 0 $::cl
$o(extra)
$::dut_call
$body
.end
"
}
proc wrdata_read {file} {
    set lines [split [string trim [readfile $file]] \n]
    set cols [lindex $lines 0]
    set out [dict create]
    foreach c $cols { dict set out $c {} }
    foreach l [lrange $lines 1 end] { foreach c $cols v $l { dict lappend out $c $v } }
    return $out
}
# Run decks concurrently (one ngspice each) in build/benches/adder/NAME_k/; wait for
# all; every deck must write results.txt (as bench::run asks). Returns the folders.
proc run_parallel {name decks} {
    set dirs {}; set pipes {}
    set k 0
    foreach d $decks {
        set dir [file join $::build benches $::blk ${name}_$k]
        bench::deckdir $dir $d
        lappend pipes [open "|sh -c {cd '$dir' && exec [bench::timer] ngspice -b deck.spice > ngspice.log 2>&1}" r]
        lappend dirs $dir
        incr k
    }
    foreach p $pipes { catch {close $p} }
    foreach dir $dirs {
        if {![file exists $dir/results.txt]} { die "bench $::blk/[file tail $dir]: ngspice wrote no results ($dir/ngspice.log)" }
    }
    return $dirs
}

# least-squares line; returns {slope intercept maxabs-residual residuals}
proc fitline {xs ys} {
    set n [llength $xs]; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set b [expr {($n*$sxy-$sx*$sy)/($n*$sxx-$sx*$sx)}]; set a [expr {($sy-$b*$sx)/$n}]
    set m 0.0; set res {}
    foreach x $xs y $ys { set e [expr {$y-($a+$b*$x)}]; lappend res $e; if {abs($e)>$m} {set m [expr {abs($e)}]} }
    return [list $b $a $m $res]
}
proc maxabs {l} { set m 0.0; foreach v $l { if {abs($v) > $m} { set m [expr {abs($v)}] } }; return $m }
proc mean_sd {l} {
    set n [llength $l]; set s 0.0; foreach v $l { set s [expr {$s+$v}] }; set m [expr {$s/$n}]
    set q 0.0; foreach v $l { set q [expr {$q+($v-$m)**2}] }
    return [list $m [expr {$n > 1 ? sqrt($q/($n-1)) : 0.0}]]
}

# --- linearity, virtual ground, offset, supply current, mirrors: one corner -------
# sweep mode: sum (VIN2 follows VIN1), in1 (VIN2 at VREF), in2 (VIN1 at VREF)
proc dc_deck {unit corner mode netfile} {
    set step [expr {$::short ? ($::view eq "pex" ? 0.15 : 0.1) : 0.05}]
    set sweep [expr {$mode eq "in2" ? "dc V2 $::vhi $::vlo -$step" : "dc V1 $::vhi $::vlo -$step"}]
    # sum: VIN2 is driven by the VCVS (V2 disconnected onto a dummy node)
    set body ".control
set wr_singlescale
set wr_vecnames
$sweep
let ve1 = v($::vg1)-v(vref)
let ve2 = v($::vg2)-v(vref)
let idd = -i(vdd)
let vin = [expr {$mode eq "in2" ? "v(vin2)" : "v(vin1)"}]
let iref = i(vrefs)
wrdata sweep.txt vin v(vout) v(vref) ve1 ve2 idd iref
echo \"points \$&length(vin)\" >> results.txt
.endc"
    set d [deck $corner $body netlist $netfile]
    if {$mode eq "sum"} {
        set d [string map [list "V2 VIN2 0" "V2 VIN2x 0" "\n$::dut_call" "\nEV2 VIN2 0 VIN1 0 1\n$::dut_call"] $d]
    }
    return $d
}

# modes: the sweeps to run (a planted fault judged on one input needs one)
proc linearity {unit corner netfile {modes {sum in1 in2}}} {
    set nl {}; set ve 0.0; set idd {}
    # the three sweeps run side by side
    set decks {}
    foreach mode $modes { lappend decks [dc_deck $unit $corner $mode $netfile] }
    set dirs [run_parallel ${unit}_[viewtag]$corner $decks]
    foreach mode $modes dir $dirs {
        set d [wrdata_read [file join $dir sweep.txt]]
        set xs [dict get $d vin]; set ys {}
        foreach vo [dict get $d v(vout)] vr [dict get $d v(vref)] { lappend ys [expr {$vo - $vr}] }
        lassign [fitline $xs $ys] slope icpt mres res
        set span [expr {$mode eq "sum" ? $::fs : $::fs/2}]
        # nonlinearity in % of the full-scale output span (both inputs 0.3 -> 3.0 V)
        dict set nl $mode [expr {100.0*$mres/$::fs}]
        if {$mode ne "sum"} {
            bench::row $unit $::view gain_err_$mode $corner [format %.4f [expr {100.0*($slope/$::k - 1.0)}]] % \
                "slope [format %.6f $slope] vs k [format %.6f $::k]"
        } else {
            bench::row $unit $::view gain_err_sum $corner [format %.4f [expr {100.0*($slope/(2*$::k) - 1.0)}]] % "both inputs together"
            set vouts [dict get $d v(vout)]
            set irefs [dict get $d iref]
            bench::row $unit $::view vref_current $corner [format %.4f [expr {1e6*[tcl::mathfunc::max {*}$irefs]}]] uA \
                "current out of the VREF pin into the VREF source (which must sink it), [format %.4f [expr {1e6*[tcl::mathfunc::min {*}$irefs]}]] to [format %.4f [expr {1e6*[tcl::mathfunc::max {*}$irefs]}]] uA over the input range"
            bench::row $unit $::view out_span $corner [format %.4f [expr {abs([lindex $vouts 0]-[lindex $vouts end])}]] V \
                "VOUT [format %.3f [lindex $vouts end]]..[format %.3f [lindex $vouts 0]] V"
            if {$unit eq $::blk} {
                set f [open [file join $::build benches $::blk lin_[viewtag]${corner}.dat] w]
                foreach x $xs r $res e1 [dict get $d ve1] e2 [dict get $d ve2] {
                    puts $f [format "%.4f %.6e %.6e %.6e" $x [expr {100.0*$r/$::fs}] [expr {1e3*$e1}] [expr {1e3*$e2}]] }
                close $f
            }
        }
        set ve [expr {max($ve, 1e3*[maxabs [dict get $d ve1]], 1e3*[maxabs [dict get $d ve2]])}]
        lappend idd {*}[dict get $d idd]
        bench::row $unit $::view nl_$mode $corner [format %.4f [dict get $nl $mode]] "%FS" "max |residual| [format %.3f [expr {1e3*$mres}]] mV"
    }
    set nlmax [tcl::mathfunc::max {*}[dict values $nl]]
    bench::row $unit $::view nonlinearity $corner [format %.4f $nlmax] "%FS" \
        "[join [lmap m $modes {format "%s %.4f" $m [dict get $nl $m]}]]; FS [format %.4f $::fs] V"
    bench::row $unit $::view ve_max $corner [format %.4f $ve] mV "max |V(VG)-V(VREF)|, both converters, all sweeps"
    bench::row $unit $::view supply_current $corner [format %.4f [expr {1e6*[tcl::mathfunc::max {*}$idd]}]] uA \
        "$::idd_note (min [format %.4f [expr {1e6*[tcl::mathfunc::min {*}$idd]}]])"
    return $nlmax
}

# op at VIN1 = VIN2 = VREF: offset; mirror gains in place; then VOUT forced for r_out
# Drain current of a device named by its schematic path. On the extraction the
# device is every finger Magic extracted for it, found by its nets (pex_devices):
# the sum of their |ids| (Magic may name either end the drain).
proc ids {path type} {
    if {$::view eq "schematic"} { return "@n.xa.$path.nsg13_hv_${type}mos\[ids\]" }
    lassign [dict get $::pex_sel $path] t g n
    set ps [pexdev::find $::pexdevs $t $g $n]
    if {![llength $ps]} { die "adder bench: no extracted device for $path ($t, gate $g, at $n) in $::net" }
    return "([join [lmap q $ps {set q "abs(@n.$q.nsg13_hv_${type}mos\[ids\])"}] +])"
}
# the extracted devices behind each schematic device the benches read: type,
# gate net, source-or-drain net (top-level names; the converter's inner nets
# of instance CV1 as CV1/NET or xa.xcv1/NET, pexdev::canon); for the stacks,
# the device at the drain end
proc viewtag {} { return [expr {$::view eq "schematic" ? "" : "$::view\_"}] }
set pex_sel {
    xmp.xci {p VCP SUMP} xmp.xco {p VCP VOUT} xmd.xci {p VCP O1} xmd.xco {p VCP ND}
    xmn.xci {n ND ND}    xmn.xco {n ND VOUT}
    xc1.xm8.xm1 {n CV1/A CV1/B} xc1.xm7.xm1 {n CV1/A CV1/D}
    xc1.xm5.xm1 {n CV1/B CV1/A} xc1.xm6.xm1 {n CV1/B CV1/C}
}
# The devices of a hierarchical extracted netlist, flattened from subcircuit
# 'top' called as instance 'path': list of {type(n|p) ngspice-path d g s b l},
# nets by their top-level names (a subcircuit's own nets as PATH/NET).
namespace eval pexdev {}
proc pexdev::load {file top path} {
    set lines {}
    foreach l [split [readfile $file] \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
    }
    set subs [dict create]; set cur {}
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $t 0]]
        if {$k eq ".subckt"} { set cur [string tolower [lindex $t 1]]; dict set subs $cur [list [lrange $t 2 end] {}]; continue }
        if {$k eq ".ends"} { set cur {}; continue }
        if {$cur eq {} || [string index $k 0] ne "x"} continue
        set sd [dict get $subs $cur]; lset sd 1 [concat [lindex $sd 1] [list $t]]; dict set subs $cur $sd
    }
    set out {}
    pexdev::walk $subs [string tolower $top] $path {} out
    return $out
}
proc pexdev::walk {subs sub path map outv} {
    upvar $outv out
    lassign [dict get $subs $sub] ports lines
    foreach t $lines {
        set pi [lsearch -regexp $t {=}]
        set w [expr {$pi < 0 ? $t : [lrange $t 0 [expr {$pi - 1}]]}]
        set model [string tolower [lindex $w end]]
        set q {}
        foreach n [lrange $w 1 end-1] {
            if {[dict exists $map $n]} { lappend q [dict get $map $n] } elseif {$map eq {} || $n eq "0"} { lappend q $n } else { lappend q "$path/$n" }
        }
        set name [string tolower [lindex $t 0]]
        if {$model in {sg13_hv_nmos sg13_hv_pmos}} {
            regexp {l=(\S+)} $t -> l
            lappend out [list [string index $model 8] $path.$name {*}$q $l]
        } elseif {[dict exists $subs $model]} {
            set m {}
            foreach a [lindex [dict get $subs $model] 0] b $q { dict set m $a $b }
            pexdev::walk $subs $model $path.$name $m out
        }
    }
}
# ngspice paths of the devices of type t with gate net g and drain or source net n.
# A subcircuit's inner net is named either way: Magic exports it to the parent
# (CV1/D) when something there touches it (a parasitic capacitor of the
# parent's wiring), else it stays the instance's own (xa.xcv1/D); both name
# the same node here (the adder's floorplan moved C and D of the converters
# from the one to the other)
proc pexdev::canon {n} {
    # xa.xcv1.xwa/NET (instance path below the top's own, then the net) -> cv1/wa/NET
    if {[regexp {^([^/]*\.[^/]*)/(.+)$} $n -> path net]} {
        set n [join [concat [lmap c [lrange [split $path .] 1 end] {string range $c 1 end}] [list $net]] /]
    }
    return [string tolower $n]
}
proc pexdev::find {devs t g n} {
    set out {}
    set g [pexdev::canon $g]; set n [pexdev::canon $n]
    foreach d $devs {
        lassign $d dt p dn gn sn
        if {$dt eq $t && [pexdev::canon $gn] eq $g && ([pexdev::canon $dn] eq $n || [pexdev::canon $sn] eq $n)} { lappend out $p }
    }
    return $out
}
proc mirrors {corner} {
    set echo ""
    foreach {tag in out type} [list p1 xmp.xci xmp.xco p p2 xmd.xci xmd.xco p n xmn.xci xmn.xco n] {
        append echo "let g_$tag = [ids $out $type]/[ids $in $type]\necho \"mgain_$tag \$&g_$tag\" >> results.txt\n"
    }
    set body ".control
op
let off = v(vout)-v(vref)
echo \"offset \$&off\" >> results.txt
let vib = v(ibias)
echo \"vibias \$&vib\" >> results.txt
$echo
.endc"
    set r [bench::run $::blk mirrors_[viewtag]$corner [deck $corner $body]]
    # output resistance in place: VOUT forced by a bench source at 0.6 and 2.2 V
    set body ".control
op
let ip = [ids xmp.xco p]
let in = [ids xmn.xco n]
echo \"ip1 \$&ip\" >> results.txt
echo \"in1 \$&in\" >> results.txt
alter VF dc = 2.2
op
let ip = [ids xmp.xco p]
let in = [ids xmn.xco n]
echo \"ip2 \$&ip\" >> results.txt
echo \"in2 \$&in\" >> results.txt
.endc"
    set r2 [bench::run $::blk rout_[viewtag]$corner [deck $corner $body extra "VF VOUT 0 0.6"]]
    bench::row $::blk $::view offset $corner [format %.4f [expr {1e3*[dict get $r offset]}]] mV "V(VOUT)-V(VREF) at VIN1 = VIN2 = VREF"
    bench::row $::blk $::view ibias_pin_voltage $corner [format %.4f [dict get $r vibias]] V "V(IBIAS) with 500 nA flowing in"
    foreach tag {p1 p2 n} name {XMP XMD XMN} {
        bench::row $::blk $::view mirror_gain_err_$tag $corner [format %.4f [expr {100.0*([dict get $r mgain_$tag]-1.0)}]] % "$name in place, VIN = VREF"
    }
    foreach t {p n} name {XMP XMN} {
        set di [expr {abs([dict get $r2 i${t}2]-[dict get $r2 i${t}1])}]
        set ro [expr {$di > 0 ? 1.6/$di/1e9 : 1e6}]
        bench::row $::blk $::view mirror_rout_$t $corner [format %.4g $ro] Gohm "$name output, VOUT forced 0.6/2.2 V"
    }
}

# --- step: VIN1 0.5 -> 2.5 -> 0.5 V ---------------------------------------------
proc step {corner} {
    set lo 0.5; set hi 2.5
    set body ".control
set wr_singlescale
set wr_vecnames
tran 0.2u 240u
wrdata tran.txt v(vout)
let np = length(v(vout))
echo \"points \$&np\" >> results.txt
.endc"
    set d [deck $corner $body]
    set d [string map [list "V1 VIN1 0 $::vref ac 0" "V1 VIN1 0 pulse($lo $hi 20u 10n 10n 100u 300u)"] $d]
    bench::run $::blk step_[viewtag]$corner $d
    set w [wrdata_read [file join $::build benches $::blk step_[viewtag]$corner tran.txt]]
    set t [dict get $w time]; set v [dict get $w v(vout)]
    if {[lindex $t end] < 239e-6} { die "$::blk step $corner: the transient stopped at [lindex $t end] s (see its ngspice.log)" }
    proc valat {t v tt} { set last [lindex $v 0]; foreach a $t b $v { if {$a > $tt} { return $last }; set last $b }; return $last }
    set v0 [valat $t $v 19.9e-6]; set v1 [valat $t $v 119.9e-6]; set v2 [valat $t $v 239.9e-6]
    set out {}
    foreach {edge ts vs ve} [list rise 20e-6 $v0 $v1 fall 120e-6 $v1 $v2] {
        set stepv [expr {$ve-$vs}]; set band [expr {abs($stepv)*1e-3}]
        set last $ts; set maxsl 0.0; set pt ""; set pv ""
        foreach a $t b $v {
            if {$a < $ts} continue
            if {$a > $ts+99e-6} break
            if {abs($b-$ve) > $band} { set last $a }
            if {$pt ne "" && $a > $pt} { set sl [expr {abs($b-$pv)/($a-$pt)}]; if {$sl > $maxsl} { set maxsl $sl } }
            set pt $a; set pv $b
        }
        bench::row $::blk $::view settle_$edge $corner [format %.3f [expr {1e6*($last-$ts)}]] us \
            "to 0.1 % of a [format %.4f $stepv] V step (VIN1 $lo <-> $hi V)"
        bench::row $::blk $::view slew_$edge $corner [format %.4f [expr {1e-6*$maxsl}]] V/us "largest dV/dt"
        lappend out [expr {1e6*($last-$ts)}]
    }
    if {$corner eq "tt"} { file copy -force [file join $::build benches $::blk step_[viewtag]$corner tran.txt] [file join $::build benches $::blk step_[viewtag]tt.dat] }
    return $out
}

# --- ac: bandwidth and PSRR --------------------------------------------------------
proc ac {corner} {
    set body ".control
ac dec 20 1 10meg
let g = abs(v(vout))
meas ac g0 find g at=10
let g3 = g0/sqrt(2)
meas ac f3 when g=g3 fall=1
echo \"g0 \$&g0\" >> results.txt
echo \"f3 \$&f3\" >> results.txt
alter V1 ac = 0
alter VDD ac = 1
ac dec 10 1 100k
let p = abs(v(vout))
meas ac p0 find p at=10
meas ac p10k find p at=10e3
echo \"p0 \$&p0\" >> results.txt
echo \"p10k \$&p10k\" >> results.txt
.endc"
    set r [bench::run $::blk ac_[viewtag]$corner [deck $corner $body vin1 1.65 vin2 1.65 vin1_ac 1]]
    bench::row $::blk $::view bandwidth $corner [format %.4g [expr {[dict get $r f3]/1e3}]] kHz \
        "-3 dB, VIN1 -> VOUT, C_L $::cl; DC gain [format %.5f [dict get $r g0]]"
    bench::row $::blk $::view psrr_dc $corner [format %.2f [expr {-20*log10([dict get $r p0])}]] dB "VDD -> VOUT, output referred"
    bench::row $::blk $::view psrr_10k $corner [format %.2f [expr {-20*log10([dict get $r p10k])}]] dB "VDD -> VOUT at 10 kHz"
    return [dict get $r f3]
}

# --- Monte Carlo ---------------------------------------------------------------------
# Sampling error. A 1-sigma estimate s from n runs of a normal quantity has a
# relative standard error of about 1/sqrt(2(n-1)) ((n-1) s^2/sigma^2 is
# chi-square with n-1 degrees of freedom): 15 % at 24 runs, 21 % at 12, 32 %
# at 6. The seeds are fixed (repeatable), but any change of the netlist
# redraws the numbers every device gets, so a row whose true value lies
# within two or three standard errors of its limit passes or fails by the
# draw. Each row below carries its standard error in the detail; the run
# counts are chosen in the bench from the margins (blocks/adder/bench.tcl).
proc mc_se {n} { return [expr {$n > 1 ? 100.0/sqrt(2.0*($n - 1)) : 100.0}] }

# One run: setseed, mc_source, an operating point (offset, and the current
# ratio of every signal mirror in place, ::mc_mirrors), then one small-signal
# run for the gains of both inputs. what = gain: the small-signal run alone
# (it solves its own operating point, so that halves the run; no offset and
# in-place ratio rows). Returns {sigma of VIN1's gain, % ; offset sigma, mV
# (empty with what = gain)}. The top's bench calls it with the first four
# arguments and ::mc_mirrors empty: unchanged for it.
proc montecarlo {tag corner libs n {what all}} {
    set mm ""
    foreach {m a b t name} $::mc_mirrors {
        append mm "let r_$m = [ids $a $t]/[ids $b $t]\necho \"\$&n $m \$&r_$m\" >> mc.txt\n"
    }
    set opl ""
    if {$what ne "gain"} {
        set opl "  op
  let vo = v(vout)-v(vref)
  echo \"\$&n off \$&vo\" >> mc.txt
$mm"
    }
    # gains of both inputs from one small-signal run at VIN1 = VIN2 = VREF:
    # VIN1 drives ac 1, VIN2 ac 1 at 90 degrees, so at 1 Hz Re(VOUT) is the
    # gain of VIN1 and Im(VOUT) the gain of VIN2 (the large-signal slope differs
    # from it by the nonlinearity, below 0.05 %)
    # the runs are split in two ngspice processes (runs 0..h-1 and h..n-1, seed = run + 1)
    set h [expr {($n + 1)/2}]
    # warm start on the schematic: each run's operating point from the nominal
    # one (flow/bench.tcl). Not on an extraction: there the 600-odd .nodeset
    # lines made an operating point slower (adder_top, tt: 10-16 s cold,
    # 25-36 s warm, measured)
    set extra {}
    if {$::view eq "schematic"} {
        set wname mc_[viewtag]${tag}_warm
        bench::run $::blk $wname [deck $corner ".control\n[bench::mc_warm].endc" mc $libs vin1_ac 1]
        set extra [bench::mc_include [file join $::build benches $::blk $wname nodeset.inc]]
    }
    set decks {}
    foreach {a b} [list 0 $h $h $n] {
        set body ".control
let n = $a
while n < $b
  let seed = n + 1
  setseed \$&seed
  mc_source
$opl
  ac lin 1 1 1
  let g1 = real(v(vout))
  let g2 = imag(v(vout))
  echo \"\$&n v1 \$&g1\" >> mc.txt
  echo \"\$&n v2 \$&g2\" >> mc.txt
  let n = n + 1
end
echo \"done 1\" >> results.txt
.endc"
        set d [deck $corner $body mc $libs vin1_ac 1 extra $extra]
        lappend decks [string map [list "V2 VIN2 0 $::vref" "V2 VIN2 0 $::vref ac 1 90"] $d]
    }
    set raw ""
    foreach dir [run_parallel mc_[viewtag]$tag $decks] { append raw [readfile [file join $dir mc.txt]] }
    foreach l [split [string trim $raw] \n] { lassign $l i key v; set V($i,$key) $v }
    set g1 {}; set g2 {}; set off {}; set mtags {}
    if {$what ne "gain"} { foreach {m a b t name} $::mc_mirrors { lappend mtags $m; set M($m) {} } }
    for {set i 0} {$i < $n} {incr i} {
        if {![info exists V($i,v2)]} { die "$::blk MC $tag: run $i incomplete" }
        lappend g1 [expr {100.0*($V($i,v1)/$::k - 1.0)}]
        lappend g2 [expr {100.0*($V($i,v2)/$::k - 1.0)}]
        if {$what ne "gain"} { lappend off [expr {1e3*$V($i,off)}] }
        foreach m $mtags { lappend M($m) [expr {100.0*($V($i,$m)-1.0)}] }
    }
    set c mc_$tag
    set se [format %.1f [mc_se $n]]
    foreach nm {g1 g2} in {in1 in2} {
        lassign [mean_sd [set $nm]] m s
        bench::row $::blk $::view gain_err_mean_$in $c [format %.4f $m] % "$n runs"
        bench::row $::blk $::view gain_err_sigma_$in $c [format %.4f $s] % "$n runs, fixed seeds 1..$n: standard error $se % of the figure"
    }
    if {$what ne "gain"} {
        lassign [mean_sd $off] m s
        bench::row $::blk $::view offset_mean $c [format %.4f $m] mV "$n runs"
        bench::row $::blk $::view offset_sigma $c [format %.4f $s] mV "$n runs: standard error $se % of the figure"
    }
    # the mirrors' ratios in place: information (few runs); the judged rows
    # mirror_sigma_* come from each mirror alone (proc mirror_alone_mc)
    set smax 0.0
    set mnames [dict create]
    foreach {m a b t name} $::mc_mirrors { dict set mnames $m $name }
    foreach m $mtags {
        set name [dict get $mnames $m]
        lassign [mean_sd $M($m)] mu s
        bench::row $::blk $::view mirror_sigma_inplace_$m $c [format %.4f $s] % \
            "$name current ratio in place, whole-adder Monte Carlo, $n runs (standard error $se %), mean [format %.4f $mu] %; information: the judged figure is mirror_sigma_$m, the mirror alone"
        if {$s > $smax} { set smax $s; set wmax $name }
    }
    if {[llength $mtags]} { bench::row $::blk $::view mirror_sigma_inplace_max $c [format %.4f $smax] % "$wmax, in place, $n runs (standard error $se %); information" }
    if {$tag eq "tt"} {
        set f [open [file join $::build benches $::blk mc_gain_[viewtag]tt.dat] w]
        if {$what eq "gain"} { foreach a $g1 b $g2 { puts $f "$a $b" } } else { foreach a $g1 b $g2 o $off { puts $f "$a $b $o" } }
        close $f
    }
    set so [expr {$what eq "gain" ? "" : [lindex [mean_sd $off] 1]}]
    return [list [lindex [mean_sd $g1] 1] $so]
}

# --- Monte Carlo of each signal mirror alone, at its in-place bias --------------------
# Why alone: a 1-sigma estimate from n runs has a relative standard error of
# about 1/sqrt(2(n-1)) (15 % at 24 runs, 21 % at 12), and the whole adder costs
# about 2 s of ngspice CPU per run on the schematic, so its few runs cannot
# decide a row whose true value sits within 15-20 % of the limit: XMN read
# 0.417 % (main) and 0.513 % (branch wells) with the same seeds 1..24, only
# because adding devices changed the random numbers each device draws; 400
# runs of XMN alone gave 0.43 %. A mirror alone costs milliseconds per run, so
# hundreds of runs bring the standard error to a few % of the figure.
#
# ::mirror_alone (set by the bench): tag -> {kind name ...} for each signal mirror:
#   pmirror NAME in NODE out NODE vc NODE iin PATH   (pins IN OUT VC VDD)
#   nmirror NAME in NODE out NODE iin PATH           (pins IN OUT VSS)
#   ncv NAME num {D G S} den {D G S}                 (two stacks, bulk = source)
# NODE: ngspice node of the adder in the bench's deck (xa.sump); PATH: the
# input device (ids, as proc mirrors) whose current is the mirror's input.
#
# The bias: one operating point of the netlist under test at VIN1 = VIN2 = VREF
# (the bench's sources, the corner's libraries, nominal devices) gives every
# node voltage and the mirrors' input currents. Then the cells themselves
# (pmirror, nmirror, ncv from the same netlist) run alone:
# - XMP, XMD, XMN: the input current forced into IN (in place the converters'
#   outputs, high impedance, force it), VC at V(VCP), the output held at its
#   in-place voltage by a bench source; ratio = I(out)/I(in);
# - M8/M7 and M5/M6 (neither stack is a diode: the converter's loop sets the
#   gate): gate, drains and source held at their in-place voltages, bulk =
#   source (their isolated wells); ratio of the two stacks' currents. Holding
#   the gate instead of the input current changes the ratio's mismatch only
#   in second order (to first order each device moves by gm/Id dVt + dbeta/beta
#   either way, and the ratio by their difference).
# Seeds 1..n, setseed and mc_source before every run (kit mismatch section of
# the corner). Rows: mirror_sigma_TAG and mirror_sigma_max at corner mc_TAG
# (unit: the good block or a schematic fault's id), with n, the mean, the
# standard error and the nominal in-place ratio in the detail.
proc mirror_alone_bias {unit corner netfile} {
    set nodes {}
    set iins {}
    dict for {tag spec} $::mirror_alone {
        set kind [lindex $spec 0]
        if {$kind eq "ncv"} {
            foreach q [concat [dict get [lrange $spec 2 end] num] [dict get [lrange $spec 2 end] den]] { lappend nodes $q }
        } else {
            set o [lrange $spec 2 end]
            lappend nodes [dict get $o in] [dict get $o out]
            if {[dict exists $o vc]} { lappend nodes [dict get $o vc] }
            lappend iins $tag [dict get $o iin] [expr {$kind eq "pmirror" ? "p" : "n"}]
        }
    }
    set body ".control\nop\n"
    foreach q [lsort -unique $nodes] {
        set v q_[string map {. _} $q]
        append body "let $v = v($q)\necho \"v_$q \$&$v\" >> results.txt\n"
    }
    foreach {tag path t} $iins {
        append body "let i_$tag = abs([ids $path $t])\necho \"i_$tag \$&i_$tag\" >> results.txt\n"
    }
    # the in-place ratios of the nominal circuit (for the detail)
    foreach {m a b t name} $::mc_mirrors {
        append body "let r_$m = [ids $a $t]/[ids $b $t]\necho \"r_$m \$&r_$m\" >> results.txt\n"
    }
    append body ".endc"
    set pre [expr {$unit eq $::blk ? "" : "${unit}_"}]
    return [bench::run $::blk ${pre}mirror_bias_$corner [deck $corner $body netlist $netfile]]
}
proc mirror_alone_mc {unit corner mos n netfile} {
    set b [mirror_alone_bias $unit $corner $netfile]
    set text [readfile $netfile]
    set subs ""
    foreach s {pmirror nmirror ncv} {
        if {![regexp -nocase "(\\.subckt $s .*?\\.ends)" $text -> t]} { die "$::blk mirror Monte Carlo: no subckt $s in $netfile" }
        append subs $t \n
    }
    set T [dict get $bench::corners $corner temp]
    set vdd [bench::vdd $corner]
    set ckt "VDD VDD 0 $vdd\n"
    set meas ""
    dict for {tag spec} $::mirror_alone {
        set kind [lindex $spec 0]; set o [lrange $spec 2 end]
        switch $kind {
            pmirror - nmirror {
                set iin [dict get $b i_$tag]
                set vout [dict get $b v_[dict get $o out]]
                if {$kind eq "pmirror"} {
                    # the input current leaves IN (into the converters' drains); VC at V(VCP)
                    append ckt "I$tag IN$tag 0 $iin\nVO$tag OUT$tag 0 $vout\nVC$tag VC$tag 0 [dict get $b v_[dict get $o vc]]\n"
                    append ckt "X$tag IN$tag OUT$tag VC$tag VDD pmirror\n"
                    append meas "  let r = i(vo$tag)/$iin\n"
                } else {
                    # the input current flows into IN (from XMD's output)
                    append ckt "I$tag 0 IN$tag $iin\nVO$tag OUT$tag 0 $vout\nX$tag IN$tag OUT$tag 0 nmirror\n"
                    append meas "  let r = -i(vo$tag)/$iin\n"
                }
                append ckt ".nodeset v(IN$tag)=[dict get $b v_[dict get $o in]]\n"
            }
            ncv {
                foreach side {num den} {
                    lassign [dict get $o $side] d g s
                    append ckt "VD$tag$side D$tag$side 0 [dict get $b v_$d]\nVG$tag$side G$tag$side 0 [dict get $b v_$g]\nVS$tag$side S$tag$side 0 [dict get $b v_$s]\n"
                    append ckt "X$tag$side D$tag$side G$tag$side S$tag$side S$tag$side ncv\n"
                }
                append meas "  let r = i(vd${tag}num)/i(vd${tag}den)\n"
            }
            default { die "$::blk mirror Monte Carlo: unknown kind $kind ($tag)" }
        }
        append meas "  echo \"\$&n $tag \$&r\" >> mc.txt\n"
    }
    # 'destroy all' and 'remcirc' after each run: without them every mc_source
    # keeps its circuit and plots (3 MB a run here) and the runs slow down as
    # the process grows (measured on this deck: 100 runs 9.3 s, 400 runs 56 s
    # of CPU; with them 7.2 s and 28.8 s, the same numbers to the last digit)
    set deck "* $::blk: the signal mirrors alone at their in-place bias, $corner, $mos
.lib cornerMOShv.lib $mos
.temp $T
.option rshunt=1e12
$subs
$ckt
.control
let n = 0
while n < $n
  let seed = n + 1
  setseed \$&seed
  mc_source
  op
$meas  destroy all
  remcirc
  let n = n + 1
end
echo \"done 1\" >> results.txt
.endc
.end
"
    set pre [expr {$unit eq $::blk ? "" : "${unit}_"}]
    set name ${pre}mirror_mc_$corner
    bench::run $::blk $name $deck
    foreach l [split [string trim [readfile [file join $::build benches $::blk $name mc.txt]]] \n] {
        lassign $l i key v; set V($i,$key) $v
    }
    # relative standard error of a 1-sigma estimate from n samples
    set se [expr {100.0/sqrt(2.0*($n - 1))}]
    set smax 0.0; set wmax ""
    dict for {tag spec} $::mirror_alone {
        set e {}
        for {set i 0} {$i < $n} {incr i} {
            if {![info exists V($i,$tag)]} { die "$::blk mirror Monte Carlo $corner: run $i of $tag incomplete" }
            lappend e [expr {100.0*($V($i,$tag) - 1.0)}]
        }
        lassign [mean_sd $e] mu s
        set name [lindex $spec 1]
        bench::row $unit $::view mirror_sigma_$tag mc_$corner [format %.4f $s] % \
            "$name alone at its in-place bias, $n runs (seeds 1..$n): standard error [format %.1f $se] % of the figure; mean [format %.4f $mu] % (in place, nominal: [format %.4f [expr {100.0*([dict get $b r_$tag] - 1.0)}]] %)"
        if {$s > $smax} { set smax $s; set wmax $name }
    }
    bench::row $unit $::view mirror_sigma_max mc_$corner [format %.4f $smax] % "$wmax, each mirror alone, $n runs (standard error [format %.1f $se] %)"
    return $smax
}

# --- schematic faults: netlist edits from tests/cases/schfaults_adder.tcl ----------
proc read_schfaults {file} {
    set i [interp create -safe]
    $i eval {set ::faults {}; proc fault {id spec} { lappend ::faults $id $spec }}
    $i eval [readfile $file]
    set f [$i eval {set ::faults}]
    interp delete $i
    return $f
}
proc fault_netlist {id spec} {
    set text $::nettext
    # subst: list of {subckt regexp replacement}: applied to lines inside that subckt
    foreach {sub re rep} [dict get $spec subst] {
        set out {}; set in 0; set hits 0
        foreach line [split $text \n] {
            if {[regexp -nocase "^\\.subckt $sub " $line]} { set in 1 }
            if {$in && [regexp -nocase {^\.ends} $line]} { set in 0 }
            if {$in && [regexp -- $re $line]} { set line [regsub -- $re $line $rep]; incr hits }
            lappend out $line
        }
        if {!$hits} { die "schematic fault $id: '$re' matched nothing in subckt $sub" }
        set text [join $out \n]
    }
    set f [file join $::build benches $::blk fault_$id.spice]
    writefile $f $text
    return $f
}

# One deck in build/benches/BLK/NAME/ as bench::run, stopped after secs seconds
# of CPU time (an integration that stalls at a 1e-18 s step runs for ever); no
# results needed. CPU time, not wall time: on a loaded machine a wall limit
# stopped tries that run through on a quiet one (CI on 8 shared cores, load
# 11-13: three start-up settings of adder_top 'stopped after 300 s'), so which
# setting a row used depended on the load. Wall time 4 x secs as a backstop.
proc run_limited {name deck secs} {
    set dir [file join $::build benches $::blk $name]
    file delete -force $dir; file mkdir $dir
    bench::spiceinit $dir
    writefile $dir/deck.spice $deck
    catch {exec sh -c "cd '$dir' && ulimit -t $secs && exec timeout [expr {4*$secs}] [bench::timer] ngspice -b deck.spice > ngspice.log 2>&1"}
}

# --- power-up: VDD (and the IBIAS the bias block would give) ramp 0 -> VDD in 10 us ---
# unit, netfile: a planted fault's rows and netlist (default: the block's own).
# ::startup_target: "final" (VOUT's own last value: the adder with an ideal IBIAS)
# or "op" (VOUT's operating point with every source at its final value, from a
# separate deck: a block whose reference can stay at zero current would
# otherwise "settle" at the wrong value). ::startup_probe: a zero-volt source
# in the reference's output (top: VMIB, in the bench's copy of either view's
# netlist; "" for none) whose current is judged the same way (row
# startup_ibias, 1 % of its operating point, as the bias block's row).
# ::startup_opcache (optional): dict "unit view corner" -> {vop V iop A}, that
# operating point when another deck has computed it.
proc startup {corner {unit ""} {netfile ""}} {
    if {$unit eq ""} { set unit $::blk }
    if {$netfile eq ""} { set netfile $::net }
    set pre [expr {$unit eq $::blk ? "" : "${unit}_"}]
    set probe $::startup_probe
    set vdd [bench::vdd $corner]
    set wr "v(vout)[expr {$probe ne {} ? " i($probe)" : {}}]"
    set body ".control
set wr_singlescale
set wr_vecnames
tran 0.5u 300u
wrdata tran.txt $wr
let np = length(v(vout))
echo \"points \$&np\" >> results.txt
.endc"
    # VDD and IBIAS rise in 10 us; VREF and the inputs follow from 10 to 20 us (with
    # the inputs up before VDD the converters' wells would forward-bias into VDD).
    # gear integration, trtol 1: the kit's isolbox diode model stops the
    # default integration with 'timestep too small' during the ramp.
    # ::startup_options: integration options tried in turn until one runs the
    # transient through (the adder: one; the top's reference needs more, see its bench)
    set vr [cval $corner vref $::vref]
    set tried {}; unset -nocomplain t
    set sdir [file join $::build benches $::blk ${pre}startup_[viewtag]$corner]
    foreach f [glob -nocomplain ${sdir}_try*] { file delete -force $f }
    foreach opt $::startup_options {
        # a failed try stays beside, as NAME_tryK (its CPU time counts in make timing)
        if {[llength $tried]} { file rename -force $sdir ${sdir}_try[llength $tried] }
        set b [string map [list ".control" "$opt\n.control"] $body]
        set d [deck $corner $b vin1 2.0 vin2 1.2 netlist $netfile]
        set d [string map [list "VDD VDD 0 $vdd ac 0" "VDD VDD 0 pwl(0 0 10u $vdd)" \
                                "IB VDDB IBIAS [cval $corner ibias $::ibias]" "IB VDDB IBIAS pwl(0 0 10u [cval $corner ibias $::ibias])" \
                                "VREFS VREFS 0 $vr" "VREFS VREFS 0 pwl(0 0 10u 0 20u $vr)" \
                                "V1 VIN1 0 2.0 ac 0" "V1 VIN1 0 pwl(0 0 10u 0 20u 2.0)" "V2 VIN2 0 1.2" "V2 VIN2 0 pwl(0 0 10u 0 20u 1.2)"] $d]
        if {[llength $::startup_options] > 1} {
            run_limited ${pre}startup_[viewtag]$corner $d $::startup_timeout
        } else {
            bench::run $::blk ${pre}startup_[viewtag]$corner $d
        }
        if {![file exists [file join $::build benches $::blk ${pre}startup_[viewtag]$corner tran.txt]]} {
            lappend tried "$opt: no waveform (stopped after $::startup_timeout s of CPU)"; continue
        }
        set w [wrdata_read [file join $::build benches $::blk ${pre}startup_[viewtag]$corner tran.txt]]
        set t [dict get $w time]; set v [dict get $w v(vout)]
        lappend tried "$opt: [format %.3g [lindex $t end]] s"
        set used [string range $opt 8 end]
        if {[lindex $t end] >= 299e-6} break
    }
    if {![info exists t] || [lindex $t end] < 299e-6} { die "$::blk startup $corner: the transient stopped early with every option ([join $tried {; }]; see its ngspice.log)" }
    set how [expr {[llength $::startup_options] > 1 ? " (integration: $used)" : ""}]
    if {$::startup_target eq "op" && [info exists ::startup_opcache] && [dict exists $::startup_opcache "$unit $::view $corner"]} {
        # the operating point a cheaper deck of the bench already computed
        set r [dict get $::startup_opcache "$unit $::view $corner"]
        set vf [dict get $r vop]
        set what "its operating point"
    } elseif {$::startup_target eq "op"} {
        set ob ".control\nop\nlet vop = v(vout)\necho \"vop \$&vop\" >> results.txt\n"
        if {$probe ne ""} { append ob "let iop = i($probe)\necho \"iop \$&iop\" >> results.txt\n" }
        append ob ".endc"
        set r [bench::run $::blk ${pre}startup_op_[viewtag]$corner [deck $corner $ob vin1 2.0 vin2 1.2 netlist $netfile]]
        set vf [dict get $r vop]
        set what "its operating point"
    } else {
        set vf [lindex $v end]
        set what "its final value"
    }
    set band [expr {1e-3*$::fs}]; set last 0.0
    foreach a $t b $v { if {abs($b-$vf) > $band} { set last $a } }
    set tvout [expr {1e6*$last}]
    if {$::startup_target eq "op"} {
        bench::row $unit $::view startup $corner [format %.2f [expr {1e6*$last}]] us \
            "VDD 0 -> full in 10 us (the reference starts itself), then VREF, VIN in 10 us (t = 0 at the start): VOUT within 0.1 % FS of [format %.4f $vf] V ($what) after this$how"
    } else {
        bench::row $unit $::view startup $corner [format %.2f [expr {1e6*$last}]] us \
            "VDD, IBIAS 0 -> full in 10 us, then VREF, VIN in 10 us (t = 0 at the start): VOUT within 0.1 % FS of [format %.4f $vf] V after this"
    }
    if {$probe ne "" && [dict exists $r iop]} {
        set io [dict get $r iop]; set last 0.0
        foreach a $t b [dict get $w i($probe)] { if {abs($b-$io) > 0.01*abs($io)} { set last $a } }
        bench::row $unit $::view startup_ibias $corner [format %.2f [expr {1e6*$last}]] us \
            "the reference's IOUT into the adder's IBIAS within 1 % of its operating point ([format %.1f [expr {1e9*abs($io)}]] nA) after this, t = 0 at the start of the 10 us VDD ramp"
    }
    return $tvout
}
# supply: the output at three input points with VDD at 3.0, 3.3, 3.6 V (tt, 27 C)
proc supply_sensitivity {} {
    set body ".control
op
let v = v(vout)
echo \"v \$&v\" >> results.txt
alter VDD dc = 3.0
op
let v = v(vout)
echo \"v30 \$&v\" >> results.txt
alter VDD dc = 3.6
op
let v = v(vout)
echo \"v36 \$&v\" >> results.txt
.endc"
    set worst 0.0; set det ""
    foreach {a b} {0.3 0.3 0.75 0.75 3.0 3.0 3.0 0.3} {
        set r [bench::run $::blk supply_${a}_$b [deck tt $body vin1 $a vin2 $b]]
        set d [expr {100.0*max(abs([dict get $r v30]-[dict get $r v]), abs([dict get $r v36]-[dict get $r v]))/$::fs}]
        if {$d > $worst} { set worst $d }
        append det "($a,$b) [format %.4f $d]; "
    }
    bench::row $::blk schematic supply_sensitivity tt [format %.4f $worst] "%FS" "largest change of VOUT for VDD 3.0/3.6 V against 3.3 V: $det"
}

