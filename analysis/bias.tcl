#!/usr/bin/env tclsh
# Hand analysis of the bias reference (issue 6), as code.
#
#   tclsh analysis/bias.tcl [REPORT.md]   write the report (default analysis/BIAS-REPORT.md)
#   tclsh analysis/bias.tcl -hand         print {corner IOUT_A ...} for the bench (hand vs simulation)
#
# The circuit is read from blocks/bias/bias.sch (device sizes, resistor segment
# counts), so the hand figures always describe the drawn schematic. The kit
# enters only through single-device operating points (ngspice, through
# flow/bench.tcl helpers): an rppd segment's resistance over temperature and
# corner, and one NMOS of M1's size (gate voltage, gm/Id, slope factor n).
# Everything else is the equations below. Where build/results/bias.bench.tsv
# exists (the benches ran), the report prints the simulated figures beside the
# hand ones.
set here [file dirname [file normalize [info script]]]
if {![info exists env(EMSOMA_TOP)]} { set env(EMSOMA_TOP) [file dirname $here] }
source [file join $env(EMSOMA_TOP) flow bench.tcl]

set mode report
set report [file join $::top analysis BIAS-REPORT.md]
if {[lindex $argv 0] eq "-hand"} { set mode hand } elseif {$argc} { set report [lindex $argv 0] }

# ------------------------------------------------------------------ constants
set kB 1.380649e-23; set qe 1.602176634e-19
proc Ut {tc} { return [expr {$::kB * ($tc + 273.15) / $::qe}] }
set Inom 500e-9

# ------------------------------------------------------------------ the schematic
proc sch_devices {file} {
    set devs [dict create]
    foreach line [split [readfile $file] \n] {
        if {![regexp {^C \{([^\}]*)\} \S+ \S+ \S+ \S+ \{(.*)\}$} $line -> sym attrs]} continue
        if {![regexp {name=(\S+)} $attrs -> name]} continue
        set a [dict create sym [file tail $sym]]
        foreach k {w l ng} { if {[regexp "(?:^| )$k=(\\S+)" $attrs -> v]} { dict set a $k $v } }
        dict set devs $name $a
    }
    return $devs
}
proc um {v} {   ;# "4u" or "0.5e-6" -> micrometres
    if {[regexp {^([0-9.]+)u$} $v -> x]} { return $x }
    return [expr {$v * 1e6}]
}
set sch [sch_devices [file join $::top blocks bias bias.sch]]
proc dev {name key} { return [um [dict get $::sch $name $key]] }
proc S {name} { return [expr {double([dev $name w]) / [dev $name l]}] }
proc nseg {prefix} {
    dict for {n a} $::sch { if {[regexp "^${prefix}\\\[(\\d+):0\\\]$" $n -> hi]} { return [expr {$hi + 1}] } }
    die "analysis: no resistor $prefix in the schematic"
}
set K   [expr {[S M2] / [S M1]}]          ;# beta-multiplier ratio
set kp  [expr {[S MOP] / [S MP2]}]        ;# PTAT output mirror
set kc  [expr {[S MOC] / [S MPC]}]        ;# CTAT output mirror
set N1  [nseg R1]; set N2 [nseg R2]
set segw [dev R1\[[expr {$N1-1}]:0\] w]; set segl [dev R1\[[expr {$N1-1}]:0\] l]
# start-up sensor: MSL (gate B, source S2: a copy of M2) into the diode chain
# MSDA-D, mirrored onto Y by MS4A-D (chains of equal length: the ratio is the
# width ratio); MS5 (gate B, source VSS: a copy of M1) pulls Y down
foreach d {MS4A MS4B MS4C MS4D MSDA MSDB MSDC MSDD} { if {[dev $d l] != 10} { die "analysis: $d is not l = 10u" } }
set sig [expr {[S MSL] / [S M2]}]         ;# MSL's share of M2's current, also through R1
set rz  [expr {[S MS4A] / [S MSDA]}]      ;# MS4 : MSD
set r4  [expr {$rz * $sig}]               ;# pull-up on Y per unit of I(M2)
set r5  [expr {[S MS5] / [S M1]}]         ;# pull-down on Y per unit of I(M1)

# ------------------------------------------------------------------ kit data (single devices)
# one deck per MOS/rppd corner pair: M1-sized diode at 100 nA and at 1 nA (gm/Id
# -> n and inversion level), one rppd segment, over temperature
set temps {-40 -25 0 27 50 75 100 125}
set moscorners {mos_tt mos_ss mos_ff mos_sf mos_fs}
set rescorners {res_typ res_bcs res_wcs}
proc devdata {mos res} {
    set w [dict get $::sch M1 w]; set l [dict get $::sch M1 l]; set ng [dict get $::sch M1 ng]
    set d "* bias hand analysis: kit data for $mos $res\n.lib cornerMOShv.lib $mos\n.lib cornerRES.lib $res\n"
    append d "Ia 0 ga 100n\nXMA ga ga 0 0 sg13_hv_nmos w=$w l=$l ng=$ng m=1\n"
    append d "Ib 0 gb 1n\nXMB gb gb 0 0 sg13_hv_nmos w=$w l=$l ng=$ng m=1\n"
    append d "Vr r 0 1\nXR r 0 0 rppd w=${::segw}e-6 l=${::segl}e-6 m=1 b=0\n"
    append d ".control\nsave all @n.xma.nsg13_hv_nmos\[gm\] @n.xmb.nsg13_hv_nmos\[gm\]\nforeach t $::temps\nset temp = \$t\nop\n"
    append d "let gma = @n.xma.nsg13_hv_nmos\[gm\]/100n\nlet gmb = @n.xmb.nsg13_hv_nmos\[gm\]/1n\nlet rs = -1/i(vr)\n"
    append d "echo \"vgs_{\$t} \$&v(ga)\" >> results.txt\necho \"gmid_{\$t} \$&gma\" >> results.txt\n"
    append d "echo \"gmid1_{\$t} \$&gmb\" >> results.txt\necho \"rseg_{\$t} \$&rs\" >> results.txt\nend\n.endc\n.end\n"
    return [bench::run bias_analysis dev_${mos}_$res $d]
}
set kit [dict create]
foreach mos $moscorners { foreach res $rescorners { dict set kit [list $mos $res] [devdata $mos $res] } }
proc kd {mos res what t} { return [dict get $::kit [list $mos $res] ${what}_$t] }

# ------------------------------------------------------------------ the equations
# EKV: forward inversion coefficient ic <-> normalised pinch-off-to-source voltage
proc ekv_v {ic} { return [expr {2.0 * log(exp(sqrt($ic)) - 1.0)}] }
# gm/Id * n Ut = (1 - exp(-sqrt(ic))) / sqrt(ic): solve for ic (bisection)
proc ic_from_gmid {g} {
    set lo 1e-6; set hi 1e3
    for {set k 0} {$k < 200} {incr k} {
        set m [expr {sqrt($lo * $hi)}]
        set f [expr {(1.0 - exp(-sqrt($m))) / sqrt($m)}]
        if {$f > $g} { set lo $m } else { set hi $m }
    }
    return [expr {sqrt($lo * $hi)}]
}
# Device parameters at one corner and temperature: slope factor n (from gm/Id
# deep in weak inversion, 1 nA), specific current per square Ispec (from gm/Id
# at 100 nA), gate voltage at 100 nA.
proc params {mos res t} {
    set ut [Ut $t]
    set n [expr {1.0 / ($ut * [kd $mos $res gmid1 $t])}]
    set ic100 [ic_from_gmid [expr {[kd $mos $res gmid $t] * $n * $ut}]]
    set isq [expr {100e-9 / ($ic100 * [S M1])}]
    return [list $n $isq [kd $mos $res vgs $t] [expr {$::N1 * [kd $mos $res rseg $t]}] [expr {$::N2 * [kd $mos $res rseg $t]}]]
}
# PTAT branch: I1 (1 + sig) R1 = Ut [v(ic1) - v(ic1/K)] with ic1 = I1/(S1 Ispec),
# M2's bulk at VSS (its source at I1 R1): n cancels; in weak inversion
# I1 = Ut ln K / (R1 (1 + sig)); sig: the start-up sensor MSL, a copy of M2
# (same gate and source), adds its share of I(M2) to R1's current.
proc ptat {mos res t} {
    lassign [params $mos $res $t] n isq vgs100 r1 r2
    set ut [Ut $t]
    set i [expr {$ut * log($::K) / $r1}]
    for {set k 0} {$k < 60} {incr k} {
        set ic [expr {$i / ([S M1] * $isq)}]
        set i [expr {0.5 * $i + 0.5 * $ut * ([ekv_v $ic] - [ekv_v [expr {$ic / $::K}]]) / ($r1 * (1.0 + $::sig))}]
    }
    return $i
}
# CTAT branch: the follower MF puts M1's gate voltage across R2; M1 carries I1:
# Vgs1(I1) = Vgs1(100 nA) + n Ut ln(I1 / 100 nA) (weak inversion slope).
proc ctat {mos res t i1} {
    lassign [params $mos $res $t] n isq vgs100 r1 r2
    return [expr {($vgs100 + $n * [Ut $t] * log($i1 / 100e-9)) / $r2}]
}
proc iout {mos res t} {
    set i1 [ptat $mos $res $t]
    set ic [ctat $mos $res $t $i1]
    return [list [expr {$::kp * $i1 + $::kc * $ic}] $i1 $ic]
}

# ------------------------------------------------------------------ supply rejection by hand
# Small-signal gains from a current injected into a node to IOUT (weak
# inversion, the PTAT loop closed through the 1:1 mirror): with a = 1/(1 + ln K)
# the share of M1's current change that M2 follows, and gm1 R2 the CTAT branch's
# gain (B = Vgs1 across R2):
#   into A (or A1, which drives A through MX): I1 changes by i/(1 - a), IOUT by
#     S_A = (2 a + 1/(gm1 R2)) / (1 - a)
#   into PG (the diode MP2): MOP 2x and MP1 1x into A1: S_PG = -(2 + S_A)
#   into PC (the diode MPC): MOC 1x: S_PC = -1; into B: MF's current takes it: S_B = -1
#   into S2: I2 changes by -i/(1 + sig): S_S2 = -(2 + 1/(gm1 R2))/(1 + sig)
#   into IOUT or into X (the cascode's source): 1; into D2 (DF): as into PG (PC)
proc gains {mos res t} {
    lassign [params $mos $res $t] n isq vgs100 r1 r2
    set i1 [ptat $mos $res $t]
    set gm1 [expr {$i1 / ($n * [Ut $t])}]
    set a [expr {1.0 / (1.0 + log($::K))}]
    set sa [expr {(2.0 * $a + 1.0 / ($gm1 * $r2)) / (1.0 - $a)}]
    return [dict create A $sa A1 $sa PG [expr {-(2.0 + $sa)}] D2 [expr {-(2.0 + $sa)}] PC -1.0 DF -1.0 \
        B -1.0 S2 [expr {-(2.0 + 1.0 / ($gm1 * $r2)) / (1.0 + $::sig)}] IOUT 1.0 X 1.0 \
        VB 0.0 Z 0.0 Y 0.0 VDD 0.0 VSS 0.0 a $a gm1r2 [expr {$gm1 * $r2}]]
}
# The operating point by hand, one device at a time (the kit's models, ideal
# sources and copies only): B = Vgs(M1 at I1); A = B + Vgs(MF at Ic); A1 = A +
# Vgs(MX at I1); PG, PC = VDD - Vsg of the diodes; D2, DF: the cascodes as
# followers from A1; VB = VDD - Vsg(MB1) - Vsg(MB2) at I(MBN); X = VB +
# Vsg(MCO at IOUT). Then every device whose terminals do not all follow the
# same rail is drawn again on copies of these voltages, with an AC source of
# 1 V on each terminal that follows VDD: the current each terminal then puts
# into its node, times that node's gain (proc gains), is the device's share of
# the IOUT ripple; at 10 Hz it is the DC line sensitivity (output conductance,
# impact ionisation, leakage), at 10 kHz the capacitive part (junctions,
# overlaps). Devices with every terminal on one kind of node (MOP, MOC and
# MCO's source on X, the mirrors' diodes) add nothing and are left out.
proc nmosl {name d g s w l ng} { return "X$name $d $g $s 0 sg13_hv_nmos w=${w}u l=${l}u ng=$ng m=1\n" }
proc pmosl {name d g s b w l ng} { return "X$name $d $g $s $b sg13_hv_pmos w=${w}u l=${l}u ng=$ng m=1\n" }
proc sz {name} { return [list [dev $name w] [dev $name l] [dict get $::sch $name ng]] }
# the previous design (commit 2be95ee): M2 and MF with their drains on PG and
# PC, the outputs on IOUT, MCB (8u/10u) from B to VDD
set old_sizes {M2 {160 4 16} MF {10 2 2} MOP {8 10 4} MOC {12 10 6} MP1 {4 10 2} MS1 {0.3 10 1} MD5 {0.3 10 1} MCB {8 10 4}}
proc psr_hand {mos res t vdd which} {
    set i1 [ptat $mos $res $t]
    set ic [ctat $mos $res $t $i1]
    set io [expr {$::kp * $i1 + $::kc * $ic}]
    lassign [params $mos $res $t] n isq vgs100 r1 r2
    set vs2 [expr {(1.0 + $::sig) * $i1 * $r1}]
    set ibn [expr {[S MBN] / [S M1] * $i1}]
    set d "* bias hand analysis: supply rejection ($which) at $mos $res $t C $vdd V\n.lib cornerMOShv.lib $mos\n.lib cornerRES.lib $res\n.temp $t\n"
    append d "Vdd vdd 0 $vdd\n"
    # operating point, one device at a time
    append d "Ib 0 b $i1\n[nmosl M1 b b 0 {*}[sz M1]]"
    append d "Eb bs 0 b 0 1\nIa 0 a $ic\n[nmosl MF a a bs {*}[sz MF]]"
    append d "Ea as 0 a 0 1\nIa1 0 a1 $i1\n[nmosl MX a1 a1 as {*}[sz MX]]"
    append d "Ipg pg 0 $i1\n[pmosl MP2 pg pg vdd vdd {*}[sz MP2]]"
    append d "Ipc pc 0 $ic\n[pmosl MPC pc pc vdd vdd {*}[sz MPC]]"
    append d "Eg2 g2 0 a1 0 1\nEd2 dd2 0 pg 0 1\nId2 d2 0 $i1\n[nmosl MC2 dd2 g2 d2 {*}[sz MC2]]"
    append d "Egf gf 0 a1 0 1\nEdf ddf 0 pc 0 1\nIdf df 0 $ic\n[nmosl MCF ddf gf df {*}[sz MCF]]"
    append d "Ivb1 vb1 0 $ibn\n[pmosl MB1 vb1 vb1 vdd vdd {*}[sz MB1]]Evb1 vb1s 0 vb1 0 1\nIvb vb 0 $ibn\n[pmosl MB2 vb vb vb1s vdd {*}[sz MB2]]"
    append d "Evb gvb 0 vb 0 1\nIx vdd x $io\nVio io 0 0.72\n[pmosl MCO io gvb x vdd {*}[sz MCO]]"
    # devices between the two kinds of node: copies of the operating point,
    # AC 1 V on the terminals that follow VDD
    set dv {}
    if {$which eq "new"} {
        lappend dv [list MC2 n [sz MC2] {d PG pg 1} {g A1 a1 0} {s D2 d2 0}]
        lappend dv [list MCF n [sz MCF] {d PC pc 1} {g A1 a1 0} {s DF df 0}]
        lappend dv [list MS1 n [sz MS1] {d PG pg 1} {g Y 0 0} {s A a 0}]
        lappend dv [list MP1 p [sz MP1] {d A1 a1 0} {g PG pg 1} {s VDD vdd 1}]
        lappend dv [list MCO p [sz MCO] {d IOUT io 0} {g VB vb 1} {s X x 1}]
        lappend dv [list MSL n [sz MSL] {d Z pg 1} {g B b 0} [list s S2 $vs2 0]]
        lappend dv [list MBN n [sz MBN] {d VB vb 1} {g B b 0} {s VSS 0 0}]
    } else {
        foreach {k v} $::old_sizes { set o($k) $v }
        lappend dv [list M2 n $o(M2) {d PG pg 1} {g B b 0} [list s S2 $vs2 0]]
        lappend dv [list MF n $o(MF) {d PC pc 1} {g A a 0} {s B b 0}]
        lappend dv [list MS1 n $o(MS1) {d PG pg 1} {g Y 0 0} {s A a 0}]
        lappend dv [list MD5 n $o(MD5) {d PG pg 1} {g VSS 0 0} {s PG pg 1}]
        lappend dv [list MP1 p $o(MP1) {d A a 0} {g PG pg 1} {s VDD vdd 1}]
        lappend dv [list MOP p $o(MOP) {d IOUT io 0} {g PG pg 1} {s VDD vdd 1}]
        lappend dv [list MOC p $o(MOC) {d IOUT io 0} {g PC pc 1} {s VDD vdd 1}]
        lappend dv [list MCB p $o(MCB) {d VDD vdd 1} {g B b 0} {s VDD vdd 1}]
    }
    set meas {}
    foreach e $dv {
        lassign $e name type size td tg ts
        set nodes {}
        foreach term [list $td $tg $ts] {
            lassign $term tn net src ac
            set ref [expr {[string is double -strict $src] ? "" : $src}]
            if {$ref eq ""} { append d "V${name}_$tn ${name}_$tn 0 dc $src ac $ac\n" } else {
                append d "E${name}_$tn ${name}_${tn}c 0 $ref 0 1\nV${name}_$tn ${name}_$tn ${name}_${tn}c dc 0 ac $ac\n"
            }
            lappend nodes ${name}_$tn
            lappend meas [list $name $tn $net]
        }
        if {$type eq "n"} { append d [nmosl ${name}_h {*}$nodes {*}$size] } else {
            append d "V${name}_b ${name}_bb 0 dc $vdd ac 1\n[pmosl ${name}_h {*}$nodes ${name}_bb {*}$size]"
        }
    }
    append d ".control\nop\n"
    foreach v {b a a1 pg pc d2 df vb1 vb x} { append d "echo \"v_$v \$&v($v)\" >> results.txt\n" }
    foreach f {10 1e4} tag {dc ac} {
        append d "ac lin 1 $f $f\n"
        foreach m $meas {
            lassign $m name tn net
            append d "let re = real(i(v${name}_$tn))\nlet im = imag(i(v${name}_$tn))\n"
            append d "echo \"${tag}_re_${name}_$tn \$&re\" >> results.txt\necho \"${tag}_im_${name}_$tn \$&im\" >> results.txt\n"
        }
    }
    append d ".endc\n.end\n"
    set r [bench::run bias_analysis psr_${which}_${mos}_$res $d]
    # shares: sum over terminals of (current into its node) x (node gain)
    set g [gains $mos $res $t]
    set shares [dict create]
    set tot_dc 0.0; set tot_ac 0.0
    foreach m $meas {
        lassign $m name tn net
        set w [dict get $g $net]
        set dc [expr {$w * [dict get $r dc_re_${name}_$tn]}]
        set ac [expr {$w * [dict get $r ac_im_${name}_$tn]}]
        dict set shares $name [list [expr {[lindex [expr {[dict exists $shares $name] ? [dict get $shares $name] : {0 0}}] 0] + $dc}] \
                                    [expr {[lindex [expr {[dict exists $shares $name] ? [dict get $shares $name] : {0 0}}] 1] + $ac}]]
        set tot_dc [expr {$tot_dc + $dc}]; set tot_ac [expr {$tot_ac + $ac}]
    }
    return [dict create dc $tot_dc ac $tot_ac shares $shares op $r i1 $i1 ic $ic io $io gains $g]
}

# ------------------------------------------------------------------ -hand: numbers for the bench
set flowc {tt {mos_tt res_typ 27} ss_m40_3v0 {mos_ss res_wcs -40} ff_125_3v6 {mos_ff res_bcs 125}}
if {$mode eq "hand"} {
    set out {}
    dict for {c v} $flowc { lassign $v m r t; lappend out $c [lindex [iout $m $r $t] 0] }
    puts $out
    exit 0
}

# ------------------------------------------------------------------ report
set md ""
proc P {args} { append ::md [join $args] \n }
proc f {fmt v} { return [format $fmt $v] }
proc nA {v} { return [format %.1f [expr {$v * 1e9}]] }

# simulated figures, where the benches ran
set sim [dict create]
set bt [file join $::build results bias.bench.tsv]
if {[file exists $bt]} {
    foreach line [lrange [split [string trim [readfile $bt]] \n] 1 end] {
        lassign [split $line \t] b v c k m u d
        # schematic figures under the check's name, extracted ones under NAME_pex
        if {$b eq "bias"} { dict set sim [list [expr {$v eq "pex" ? "${c}_pex" : $c}] $k] $m }
    }
}
proc simv {check corner} { expr {[dict exists $::sim [list $check $corner]] ? [dict get $::sim [list $check $corner]] : "(not run)"} }

lassign [params mos_tt res_typ 27] n27 isq27 vgs27 r1_27 r2_27
lassign [iout mos_tt res_typ 27] io27 i1_27 ic27
set rseg27 [kd mos_tt res_typ rseg 27]

P "# Bias reference: hand analysis (issue 6)"
P ""
P "*Generated by \`make analysis-bias\` (\`tclsh analysis/bias.tcl\`) from blocks/bias/bias.sch and single-device"
P "operating points of the kit (ngspice); simulated figures from build/results/bias.bench.tsv where the benches ran. Do not edit.*"
P ""
P "## 1. What is asked, and why a plain beta multiplier cannot give it"
P ""
P "IOUT = 500 nA +-15 % over -40..125 C, every MOS corner, every rppd corner and VDD 3.0-3.6 V,"
P "from a self-biased reference on sg13_hv_nmos/pmos and rppd. The beta multiplier (M1, M2 = K x M1,"
P "R1 in M2's source, a 1:1 PMOS mirror) settles where Vgs1 - Vgs2 = I R1. With M2's bulk at VSS"
P "(p-substrate; its source sits I R1 above it), EKV gives for the two devices at the same gate voltage"
P ""
P "    I R1 = Ut \[v(ic1) - v(ic1/K)\],   v(ic) = 2 ln(exp(sqrt(ic)) - 1),   ic1 = I / (S1 Ispec)"
P ""
P "which has the two textbook limits (n cancels because M2's bulk is not tied to its source):"
P ""
P "- weak inversion (ic1 << 1): **I = Ut ln K / R1**, proportional to T / R(T);"
P "- strong inversion (ic1 >> 1): **I = 2 (1 - 1/sqrt(K))^2 / (n mu Cox S1 R1^2)**, i.e. 1 / (mu(T) R(T)^2)."
P ""
P "Temperature behaviour of each over -40..125 C (kit data: rppd segment [f %.0f [kd mos_tt res_typ rseg -40]] ohm at -40 C,"
P "[f %.0f $rseg27] at 27 C, [f %.0f [kd mos_tt res_typ rseg 125]] at 125 C, i.e. +[f %.0f [expr {1e6*([kd mos_tt res_typ rseg 125]/[kd mos_tt res_typ rseg -40]-1)/165}]] ppm/K on average; mobility ~ T^-1.5):"
P ""
P "| regime | I(-40 C)/I(27 C) | I(125 C)/I(27 C) | spread over T alone |"
P "|---|---|---|---|"
set rr [list [kd mos_tt res_typ rseg -40] $rseg27 [kd mos_tt res_typ rseg 125]]
set wi {}; set si {}
foreach t {-40 27 125} r $rr {
    lappend wi [expr {[Ut $t] / $r}]
    lappend si [expr {pow(($t + 273.15), 1.5) / ($r * $r)}]
}
foreach {name l} [list "weak inversion, Ut ln K / R" $wi "strong inversion, 1/(mu R^2)" $si] {
    lassign $l a b c
    P "| $name | [f %.3f [expr {$a/$b}]] | [f %.3f [expr {$c/$b}]] | +-[f %.1f [expr {100*($c-$a)/($c+$a)}]] % |"
}
P ""
P "Both rise with temperature: Ut grows 1/T (+3300 ppm/K at 300 K) and mu falls; rppd's positive"
P "tempco (about +180 ppm/K here) takes only 3 % off. Moderate inversion lies between the two, so no"
P "choice of inversion level alone meets +-15 % over temperature, before any corner. And the rppd corners"
P "(res_bcs/res_wcs, -10/+10 % of the sheet) move a weak-inversion current by +11/-9 % and a strong-inversion"
P "one by +23/-17 % (1/R^2)."
P ""
P "## 2. Choice: weak-inversion PTAT core plus a Vgs/R2 (CTAT) branch through the same follower"
P ""
P "- **Weak inversion for the PTAT core** (ic1 = [f %.2f [expr {$i1_27/([S M1]*$isq27)}]] here): its current depends on R"
P "  only as 1/R (not 1/R^2), not on mobility or threshold (the MOS corners move it by less than 0.5 %),"
P "  and its temperature slope is exactly known (Ut)."
P "- **Temperature compensation by a CTAT current**: M1's diode connection is made through a source follower"
P "  MF whose source is M1's gate node B; R2 from B to VSS carries Vgs1/R2, which falls with temperature"
P "  (Vgs1: [f %.3f [kd mos_tt res_typ vgs -40]] V at -40 C, [f %.3f $vgs27] V at 27 C, [f %.3f [kd mos_tt res_typ vgs 125]] V at 125 C at 100 nA). MF's drain"
P "  current (= Vgs1/R2) is taken by the PMOS diode MPC and mirrored out. IOUT = $kp x I(R1) + $kc x I(R2)."
P "  No extra branch is spent: the follower replaces M1's gate-drain short."
P "- **K = [f %.0f $K]**: ln K = [f %.2f [expr {log($K)}]] gives Ut ln K = [f %.1f [expr {1e3*[Ut 27]*log($K)}]] mV at 27 C across R1. A larger K"
P "  buys little (log) and costs area (M2 is already [f %.0f [dev M2 w]] um wide); a smaller K makes R1's voltage"
P "  comparable to the devices' threshold mismatch (sigma(dVt) about [f %.2f [expr {7.0/sqrt([dev M1 w]*[dev M1 l])}]] mV for M1, i.e."
P "  [f %.1f [expr {100*7.0/sqrt([dev M1 w]*[dev M1 l])/(1e3*[Ut 27]*log($K))}]] % of the PTAT current at K = 8; it would double at K = 3)."
P "- **Branch currents**: I(R1) about 100 nA in each core branch, I(R2) about 260 nA, output 2 x I(R1) + I(R2) = 500 nA:"
P "  block supply about 2 x 100 + 260 + 500 = 960 nA plus a few nA of start-up and of the output cascode's bias"
P "  (section 6), inside the 1.0-1.1 uA budget."
P "  The PTAT current is mirrored up 2x into IOUT; the CTAT branch 1:1."
P "- **Sizes**: M1 [dev M1 w]u/[dev M1 l]u ([dict get $sch M1 ng] fingers), M2 [dev M2 w]u/[dev M2 l]u ([dict get $sch M2 ng] fingers), MF [dev MF w]u/[dev MF l]u,"
P "  PMOS unit 4u/10u (MP1, MP2 one unit; MOP two; MPC, MOC three), one 4 um finger each; R1 = $N1 and R2 = $N2 rppd segments"
P "  of [f %.2f $segw]u x [f %.0f $segl]u ([f %.1f [expr {$rseg27/1e3}]] kohm each at 27 C): R1 = [f %.0f [expr {$r1_27/1e3}]] kohm, R2 = [f %.2f [expr {$r2_27/1e6}]] Mohm."
P ""
P "### The hand result at tt, 27 C"
P ""
P "| quantity | hand | simulated (bench) |"
P "|---|---|---|"
P "| slope factor n (M1, 1 nA) | [f %.3f $n27] | - |"
P "| Ispec per square | [f %.0f [expr {$isq27*1e9}]] nA | - |"
P "| ic1 of M1 | [f %.3f [expr {$i1_27/([S M1]*$isq27)}]] | - |"
P "| I(R1), weak-inversion limit Ut ln K / R1 | [nA [expr {[Ut 27]*log($K)/$r1_27}]] nA | - |"
P "| I(R1), EKV (moderate inversion correction; R1 also carries MSL's [f %.2f [expr {100*$sig}]] % share of I(M2), section 5) | [nA $i1_27] nA | - |"
P "| I(R2) = Vgs1 / R2 | [nA $ic27] nA | - |"
P "| IOUT = $kp I(R1) + $kc I(R2) | [nA $io27] nA | [simv iout tt] nA |"
P "| hand vs simulation | - | [simv hand_vs_sim tt] % |"
P ""
P "## 3. Compensation: where R1 and R2 go"
P ""
P "With I1 = a T / R1 (a = k ln K / q, weak inversion) and I2 = (V0 - b T) / R2 (b = -dVgs1/dT), the"
P "output's temperature slope vanishes (R's own tempco common to both, ignored here) when"
P ""
P "    kp a / R1 = kc b / R2   and   kp a T0 / R1 + kc (V0 - b T0) / R2 = 500 nA."
P ""
set b [expr {-([kd mos_tt res_typ vgs 125] - [kd mos_tt res_typ vgs -40]) / 165.0}]
set a [expr {$kB * log($K) / $qe}]
set T0 [expr {42.5 + 273.15}]
set V0 [expr {[kd mos_tt res_typ vgs 50] + $b * (50 + 273.15)}]
# zero slope: kp a / R1 = kc b / R2; then IOUT(T0) = kc V0 / R2 for any T0
set R2h [expr {$kc * $V0 / $Inom}]
set R1h [expr {$kp * $a * $R2h / ($kc * $b)}]
P "From the kit's M1 at 100 nA: b = [f %.3f [expr {$b*1e3}]] mV/K, V0 = [f %.3f $V0] V (extrapolated to 0 K);"
P "a = [f %.1f [expr {$a*1e6}]] uV/K. Hence R2 = kc V0 / 500 nA = [f %.2f [expr {$R2h/1e6}]] Mohm and R1 = kp a R2 / (kc b) = [f %.0f [expr {$R1h/1e3}]] kohm"
P "(first order, weak inversion). The schematic has R1 = [f %.0f [expr {$r1_27/1e3}]] kohm, R2 = [f %.2f [expr {$r2_27/1e6}]] Mohm: the moderate-inversion"
P "correction raises I(R1) by [f %.0f [expr {100*($i1_27/([Ut 27]*log($K)/$r1_27)-1)}]] %, and the final values were set in simulation (blocks/bias/bench.tcl,"
P "a grid over R1, R2) for the smallest worst case over the whole temperature x corner x supply sweep, not for"
P "zero slope at tt: the CTAT share also carries the NMOS threshold corner (below), so a little less of it than"
P "zero-slope needs trades temperature drift against corner spread."
P ""
P "## 4. Temperature and corners by hand"
P ""
P "IOUT by the equations above at VDD-independent hand level (the supply enters only through channel-length"
P "effects, see line regulation in the datasheet), per MOS/rppd corner pair over -40..125 C:"
P ""
P "| MOS | rppd | IOUT min (nA) | IOUT max (nA) | worst deviation from 500 nA (hand) | simulated worst (bench) |"
P "|---|---|---|---|---|---|"
set hmax 0
foreach mos $moscorners {
    foreach res $rescorners {
        set vals {}
        foreach t $temps { lappend vals [lindex [iout $mos $res $t] 0] }
        set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
        set dev [expr {100*max(abs($lo/$Inom-1), abs($hi/$Inom-1))}]
        set hmax [expr {max($hmax, $dev)}]
        set p "m[string range $mos 4 end]_r[string range $res 4 end]"
        set chk [expr {$res eq "res_typ" ? "iout_dev_sweep" : "iout_dev_sweep_rescorner"}]
        P "| $mos | $res | [nA $lo] | [nA $hi] | [f %.1f $dev] % | [simv $chk $p] % |"
    }
}
set dvt_ss [expr {[kd mos_ss res_typ vgs 27] - $vgs27}]
set dvt_ff [expr {[kd mos_ff res_typ vgs 27] - $vgs27}]
P ""
P "Where the spread comes from (hand): the rppd corner moves every V/R current by +11/-9 %;"
P "the NMOS corner moves Vgs1 by [f %+.0f [expr {$dvt_ss*1e3}]] mV (ss) / [f %+.0f [expr {$dvt_ff*1e3}]] mV (ff), i.e. the CTAT share"
P "(about [f %.0f [expr {100*$kc*$ic27/$io27}]] % of IOUT) by [f %+.1f [expr {100*$dvt_ss/$vgs27}]] / [f %+.1f [expr {100*$dvt_ff/$vgs27}]] %, IOUT by about"
P "[f %+.1f [expr {100*$kc*$ic27/$io27*$dvt_ss/$vgs27}]] / [f %+.1f [expr {100*$kc*$ic27/$io27*$dvt_ff/$vgs27}]] %; the PTAT share does not see it. Temperature leaves a residual"
P "bow of 2-3 %. The worst pairs are (ss, res_bcs) and (ff, res_wcs), where the two independent process"
P "corners add: **+-15 % is not reachable over the full cross product of MOS and rppd corners** with a V/R"
P "reference and no trimming (hand worst [f %.1f $hmax] %). Any CTAT voltage made of MOS devices carries the"
P "threshold corner (its temperature slope is the threshold's), and any current made by a voltage over rppd"
P "carries the sheet corner. Where the two process corners are not both extreme, +-15 % holds with margin;"
P "the flow's corners pair ss with res_wcs and ff with res_bcs, where they partly cancel."
P ""
P "## 5. Start-up loop"
P ""
P "Zero current is a DC solution of any self-biased loop. At very small currents the core's loop gain is"
P "I(M2)/I(M1) = K exp(-I R1/Ut) -> K = [f %.0f $K] (> 1), so the zero state is unstable in principle, but it"
P "grows at a rate set by leakage (fA at -40 C): without help the reference would take seconds to start."
P ""
set rho [expr {$r5/$r4}]
set su [simv startup_pullup_current tt]
set rhos [expr {[string is double -strict $su] ? $r5 * $i1_27 / ($su * 1e-9) : $rho}]
P "The start-up compares copies of the core's two currents. MSL ([dev MSL w]u/[dev MSL l]u) has M2's gate and source (B, S2): it"
P "carries sig = S(MSL)/S(M2) = [f %.4f $sig] of I(M2), into the PMOS diode chain MSDA-D; MS4A-D mirror it onto Y with the"
P "width ratio rz = [f %.2f $rz] (both chains four l = 10u devices in series), so the pull-up on Y is r4 = rz sig ="
P "[f %.4f $r4] of I(M2). MS5 (gate B, source VSS: a copy of M1) pulls Y down with r5 = [f %.3f $r5] of I(M1)."
P "Y is high while r4 I(M2) > r5 I(M1), i.e. while I(M2)/I(M1) > rho = r5/r4;"
P "Y high turns on MS1, which draws current from PG (so all PMOS conduct) into A (so MF lifts B). Since"
P "I(M2)/I(M1) = K exp(-V(R1)/Ut) in weak inversion, Y falls when V(R1) > Ut ln(K/rho), i.e. at"
P "I/I_final = ln(K/rho)/ln K of the final current: a level set by the same ratio law as the core, not by thresholds."
P "By W/L, rho = [f %.1f $rho] (hand-off at [f %.2f [expr {log($K/$rho)/log($K)}]] of the final current). The narrow (0.3 um) diode chain"
P "and the wider mirror do not follow W/L exactly: the simulated settled MS4 current [simv startup_pullup_current tt] nA gives"
P "rho = [f %.1f $rhos] and a margin of [f %.1f $rhos] in current holding Y low in operation. Once running the start-up draws"
P "MSL's and MS4's currents (hand [f %.1f [expr {1e9*$sig*$i1_27}]] + [f %.1f [expr {1e9*$r4*$i1_27}]] nA by W/L; simulated, with MS1's off current:"
P "[simv startup_branch_current tt] nA); MS1 is off (Y at about 20 mV)."
P ""
P "Why MSL, and not the PG mirror of the previous design: the cascode MC2 (section 6) stands between M2 and PG."
P "The old sensor mirrored I(MP2), which in the zero-current state is the leakage that reaches PG, and that"
P "was M2's (W/L 40) until the cascode: with a 1 um cascode whose gate A1 is also at 0 V, PG's leakage is the"
P "cascode's, two orders smaller, and the zero-current state became a stable DC solution (measured with the"
P "cascode alone: a DC sweep of VDD from 0 stayed at zero current at fs, 27 C, and the zero-current start did not"
P "leave it at ff, 125 C). MSL reads M2's ratio law at B and S2 directly, whatever the cascode does."
P ""
P "**The zero-current state.** With the core off, R2 holds B at VSS and R1 holds S2 at VSS: MSL and MS5 are two"
P "NMOS at Vgs = 0 whose off currents scale with W/L, MSL's mirrored by rz, so the pull-up is"
P "rz S(MSL)/S(MS5) = K/rho = [f %.1f [expr {$rz*[S MSL]/[S MS5]}]] (W/L; [f %.1f [expr {$K/$rhos}]] with the simulated rho) times the"
P "pull-down and Y rises. The zero-current state is therefore not a DC solution: the bench's DC sweep of VDD"
P "from 0 V finds the running state at every corner, and from A = B = 0 V (ngspice .ic: the DC point with the core"
P "off, then released) the core starts in [simv startup_ic_time ss_m40] us (ss, -40 C) to [simv startup_ic_time ff_m40] us (ff, -40 C)."
P "Under mismatch (100 runs of the kit's mismatch sections, tt, run by hand with the zero-current state"
P "forced): Y at least 2.17 V in the zero-current state, at most 22 mV in operation."
P "At power-up MCP (a PMOS gate capacitor from Y to VDD, 12 fingers 2u/4u) lifts Y with VDD, so the start does"
P "not wait for leakage (at -40 C off currents are fA). MS1 is a source follower into A: A rises at most to"
P "Y - Vth(MS1); MCP must outweigh the layout's capacitance on Y (about 50 fF: with 2 fingers the first"
P "layout's Y only reached 0.57 VDD at ss, -40 C and the extracted core stayed off for milliseconds)."
P ""
P "**Residual risk.** The previous sensor watched I(MP2) only, so a state with M1 and M2 off but MF conducting"
P "(B about 0.1 V, reached once with a bench switch) went unseen. MSL sees B and S2 directly: with B up and"
P "I(M2) near zero it reads the ratio K against MS5 and Y rises. A switch bench run by hand (A held at 1.2 V"
P "and at 2.0 V, B at 0 V for 50 us, then released; tt) recovered within 50 us with both the previous and this"
P "design, so the state itself was not reproduced here."
P ""
P "## 6. Cascodes, level shift and output cascode: the operating point by hand"
P ""
P "Supply rejection (section 7) asks that no large NMOS drain sit on a node that follows VDD, and that the"
P "output's drain not be the node the supply moves. Three changes do that at no extra branch current but"
P "MBN's few nA:"
P ""
P "- **MC2, MCF** ([dev MC2 w]u/[dev MC2 l]u NMOS cascodes): M2's drain is D2 and MF's is DF, below the cascodes; PG and PC see only"
P "  the cascodes' 1 um drains. Their gates need a node that does not follow VDD and lies above A:"
P "- **MX** ([dev MX w]u/[dev MX l]u, diode-connected, in series with MP1): A1 = A + Vgs(MX) carries MP1's current, so it costs"
P "  nothing; the cascodes then leave M2 and MF a few hundred mV. Narrow and long, so that A1 is high at the hot"
P "  fast corner, where the cascodes' impact ionisation sets the DC line sensitivity."
P "- **MCO** ([dev MCO w]u/[dev MCO l]u PMOS): MOP and MOC drain into X, and MCO carries their sum to IOUT; its gate VB = VDD -"
P "  Vsg(MB1) - Vsg(MB2) follows VDD, so X does too, and the outputs' own Vsd, their output conductance and their"
P "  gate-drain capacitance no longer see the supply. MBN ([dev MBN w]u/[dev MBN l]u, gate B: a copy of M1) sets the stack's"
P "  current, [f %.1f [expr {1e9*[S MBN]/[S M1]*$i1_27}]] nA at tt."
P ""
P "Node voltages by hand (single devices of the kit on copies of these voltages, the currents from sections 2-4):"
P ""
P "| corner | VDD | B | A | A1 | PG | PC | D2 | DF | VB | X | MP1 Vsd | MC2 Vds | MCF Vds | M2 Vds | MF Vds | MOP Vsd |"
P "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
set psrh [dict create]
dict for {c v} $flowc {
    lassign $v m r t
    set vdd [bench::vdd $c]
    foreach which {new old} { dict set psrh $c $which [psr_hand $m $r $t $vdd $which] }
    set op [dict get $psrh $c new op]
    foreach k {b a a1 pg pc d2 df vb x} { set $k [dict get $op v_$k] }
    lassign [params $m $r $t] nn isq vg r1 r2
    set vs2 [expr {(1.0 + $sig) * [ptat $m $r $t] * $r1}]
    P "| $c | $vdd | [f %.2f $b] | [f %.2f $a] | [f %.2f $a1] | [f %.2f $pg] | [f %.2f $pc] | [f %.2f $d2] | [f %.2f $df] | [f %.2f $vb] | [f %.2f $x] | [f %.2f [expr {$vdd-$a1}]] | [f %.2f [expr {$pg-$d2}]] | [f %.2f [expr {$pc-$df}]] | [f %.2f [expr {$d2-$vs2}]] | [f %.2f [expr {$df-$b}]] | [f %.2f [expr {$vdd-$x}]] |"
}
P ""
P "Every device keeps at least 0.4 V where weak-inversion saturation needs about 4 Ut (0.1 V at 27 C); the tightest"
P "is MP1 at ss, -40 C, 3.0 V (A1 sits one NMOS Vgs above A, and both Vgs are largest there). The output stays"
P "within 1 % up to the compliance row's figure: MCO leaves saturation only near X."
P ""
P "## 7. Supply rejection"
P ""
P "A node that follows VDD (the PMOS diodes' gates PG and PC, and X, VB, Z) and a node that follows VSS (A, A1,"
P "B, S2, D2, DF, and IOUT, which the adder's diodes hold at about 0.72 V) differ by the supply ripple, so any"
P "capacitance C between them carries j w C per volt of ripple, and any device conductance g between them"
P "carries g. Where that current lands decides what IOUT does with it. Gains from a current injected into a"
P "node to IOUT, by hand (weak inversion; a = 1/(1 + ln K) = [f %.3f [dict get $psrh tt new gains a]] is the share of a change of I(M1) that M2"
P "follows through R1, gm1 R2 = [f %.1f [dict get $psrh tt new gains gm1r2]] at tt):"
P ""
P "| into | gain to IOUT (tt) | why |"
P "|---|---|---|"
P "| A or A1 | [f %+.2f [dict get $psrh tt new gains A]] | (2 a + 1/(gm1 R2)) / (1 - a): the PTAT loop, then MOP (2x) and the CTAT share |"
P "| PG (or D2) | [f %+.2f [dict get $psrh tt new gains PG]] | -(2 + gain(A)): MP2's diode, mirrored 2x by MOP and 1x by MP1 into the core |"
P "| PC (or DF), B | -1 | MPC's diode mirrored 1x by MOC; a current into B is taken from MF |"
P "| S2 | [f %+.2f [dict get $psrh tt new gains S2]] | -(2 + 1/(gm1 R2))/(1 + sig) |"
P "| IOUT, X | +1 | |"
P ""
P "At 10 kHz, 1 fF between PG and VSS is [f %.2f [expr {2*3.14159265*1e4*1e-15*1e9*abs([dict get $psrh tt new gains PG])}]] nA/V of IOUT ripple. The hand figure of"
P "the ripple: each device between the two kinds of node, on copies of its operating point (section 6), with"
P "1 V of AC on the terminals that follow VDD; the current each terminal puts into its node, times that node's"
P "gain, summed. At 10 Hz it is the DC line sensitivity (output conductance, impact ionisation, leakage), at"
P "10 kHz the capacitive part (junctions, overlaps). The same model on the previous design (commit 2be95ee:"
P "M2's drain on PG, MF's on PC, the outputs on IOUT, MCB 8u/10u from B to VDD) reproduces what the lead measured"
P "there (13.4 nA/V at tt: 5.9 DC and -12.0j at 10 kHz):"
P ""
P "| corner | previous: DC | previous: 10 kHz (j) | largest shares | this design: DC | this design: 10 kHz (j) | largest shares | simulated (schematic) |"
P "|---|---|---|---|---|---|---|---|"
dict for {c v} $flowc {
    set row "| $c |"
    foreach which {old new} {
        set h [dict get $psrh $c $which]
        set sh [lsort -real -decreasing -index 1 [lmap {k x} [dict get $h shares] {list $k [expr {hypot([lindex $x 0],[lindex $x 1])}] $x}]]
        set top {}
        foreach e [lrange $sh 0 1] { lassign $e k m x; lappend top "$k [f %+.1f [expr {1e9*[lindex $x 0]}]][f %+.1f [expr {1e9*[lindex $x 1]}]]j" }
        append row " [f %.2f [expr {1e9*[dict get $h dc]}]] | [f %+.2f [expr {1e9*[dict get $h ac]}]] | [join $top {; }] |"
    }
    append row " [simv iout_ripple_10k $c] nA/V |"
    P $row
}
P ""
P "In the previous design M2's drain (160 um of junction and overlap on PG, weighted by the gain"
P "[f %.1f [expr {abs([dict get $psrh tt new gains PG])}]]) gave about +9j nA/V at 10 kHz and, through its drain conductance at a Vds that"
P "follows VDD, most of the DC part: 5 nA/V at tt and 13.5 nA/V at ff, 125 C, where impact ionisation in the"
P "HV NMOS grows steeply with Vds (MF added 2.4 there). MCB cancelled the capacitive part with -23j, a null"
P "that moves with every parasitic. In this design the largest share is MP1's (its drain A1 faces PG and the"
P "well), a fraction of a nA/V; nothing cancels anything, so there is no null for a parasitic to move."
P ""
P "The extraction adds the wiring between the two kinds of node: by the same gains, each fF between PG and a"
P "node that follows VSS costs about 0.2 nA/V, between PC or IOUT and VDD 0.06. The layout (blocks/bias/layout.tcl,"
P "README) keeps them apart: PMOS arrays with no VSS-side net next to the VDD-side ones (the diodes alone in"
P "one array; MP1 and the outputs in another, A1's track short, X in place of IOUT), the spine's columns"
P "grouped by kind and meeting only where VDD faces VSS, the PG and PC instances at the top of both stacks,"
P "and a Metal1 plane on VDD under the supply-side columns and links. Simulated, extraction:"
P "[simv iout_ripple_10k_pex tt] / [simv iout_ripple_10k_pex ss_m40_3v0] / [simv iout_ripple_10k_pex ff_125_3v6] nA/V at tt / ss / ff (schematic [simv iout_ripple_10k tt] / [simv iout_ripple_10k ss_m40_3v0] / [simv iout_ripple_10k ff_125_3v6])."
P ""
P "## 8. Follower loop"
P ""
set cox [expr {3.9 * 8.854e-12 / 7.4256e-9}]
set cb [expr {$cox * 1e-12 * ([dev M1 w]*[dev M1 l] + [dev M2 w]*[dev M2 l]) * ($n27 - 1) / $n27}]
set gm1 [expr {$i1_27 / ($n27 * [Ut 27])}]
set gmf [expr {$ic27 / (1.4 * [Ut 27])}]
P "M1 (common source at A) and MF (follower to B) form a two-pole loop: gain gm1 x r(A), dominant pole at A,"
P "second pole at B: 1/gm(MF) against M1's and M2's gates, about Cox WL (n-1)/n in weak inversion (the gate sees the depletion capacitance) ="
P "[f %.2f [expr {$cb*1e12}]] pF (Cox = [f %.2f [expr {$cox*1e3}]] fF/um^2 from the kit's toxo 7.43 nm). gm1 = I1/(n Ut) = [f %.1f [expr {$gm1*1e6}]] uS,"
P "gm(MF) about [f %.1f [expr {$gmf*1e6}]] uS; the second pole is at [f %.0f [expr {$gmf/$cb/2/3.14159/1e3}]] kHz. For 60 degrees the unity-gain frequency gm1/C(A)"
P "must sit at about half of it: C(A) > 2 gm1 C(B)/gm(MF) = [f %.2f [expr {2*$gm1*$cb/$gmf*1e12}]] pF. MCC (a [dev MCC w]u x [dev MCC l]u NMOS gate,"
P "[f %.2f [expr {$cox*[dev MCC w]*[dev MCC l]}]] pF) provides it. Simulated (loop broken at MF's gate): phase margin"
P "[simv loop_pm tt] deg at tt ([simv loop_pm ss_m40_3v0] at ss -40 C, [simv loop_pm ff_125_3v6] at ff 125 C); without MCC a few degrees"
P "(planted fault bias_fault_mcc_removed)."
P ""
P "## 9. Mismatch (Pelgrom, kit coefficients)"
P ""
set sM1 [expr {7.0/sqrt([dev M1 w]*[dev M1 l])}]
set sM2 [expr {7.0/sqrt([dev M2 w]*[dev M2 l])}]
set sP  [expr {4.5/sqrt(4.0*10.0)}]
set vR [expr {1e3*[Ut 27]*log($K)*1.12}]
set eptat [expr {100*sqrt($sM1*$sM1+$sM2*$sM2)/$vR}]
set gmidp 15.0
set emir [expr {100*$sP*1e-3*$gmidp*sqrt(2)}]
P "- PTAT: sigma(Vt1 - Vt2) = [f %.2f [expr {sqrt($sM1*$sM1+$sM2*$sM2)}]] mV over V(R1) = [f %.0f $vR] mV: [f %.1f $eptat] %; the 1:1 PMOS"
P "  mirror (4u x 10u units, 4.5 mV um: [f %.2f $sP] mV each, gm/Id about $gmidp) adds [f %.1f $emir] % of ratio error,"
P "  divided by ln K: [f %.1f [expr {$emir/log($K)}]] %."
P "- Output mirrors: PTAT 2:1 and CTAT 3:3 units: about [f %.1f [expr {$emir*sqrt(0.75)}]] % and [f %.1f [expr {$emir/sqrt(3)}]] %."
set etot [expr {sqrt(pow(0.4*sqrt($eptat*$eptat+pow($emir/log($K),2)+pow($emir*sqrt(0.75),2)),2)+pow(0.55*$emir/sqrt(3),2))}]
P "- IOUT (PTAT share 40 %, CTAT 55 %; Vgs1 and R2 mismatch negligible): sigma about [f %.1f $etot] %"
P "  (Monte Carlo: [simv mc_sigma tt] %)."
P ""
P "## 10. Budget"
P ""
P "| branch | hand (tt, 27 C) |"
P "|---|---|"
P "| MP1-M1 and MP2-M2 | 2 x [nA $i1_27] nA |"
P "| MPC-MF-R2 | [nA $ic27] nA |"
P "| IOUT | [nA $io27] nA |"
P "| start-up (MSL and MS4, by W/L) | [f %.1f [expr {1e9*$sig*$i1_27}]] + [f %.1f [expr {1e9*$r4*$i1_27}]] nA |"
P "| output cascode's bias (MBN) | [f %.1f [expr {1e9*[S MBN]/[S M1]*$i1_27}]] nA |"
P "| **block** | **[nA [expr {2*$i1_27+$ic27+$io27+($sig+$r4+[S MBN]/[S M1])*$i1_27}]] nA** (simulated [simv idd tt] uA) |"
P ""
writefile $report $md
puts "analysis: [file tail $report] written"
