#!/usr/bin/env tclsh
# Hand analysis of the adder (issue 4), in code. Run by 'make analysis'.
#
# Device parameters come from ngspice operating points of the kit's
# sg13_hv_nmos / sg13_hv_pmos (and the isolbox well model), never from textbook
# constants; the formulas are the thesis' (eqs. 46-64, 98-101) and Pelgrom's
# area law. Writes:
#   build/analysis/adder_hand.txt      every number, with its derivation
#   build/results/analysis.tsv         the key figures as result rows (the
#                                      adder bench compares them with simulation)
#   analysis/REPORT.md                 the short report (committed)
# Small decks run through flow/bench.tcl (bench::run) in build/benches/analysis/.
set here [file dirname [file normalize [info script]]]
set ::env(EMSOMA_TOP) [file dirname $here]
source [file join $::env(EMSOMA_TOP) flow bench.tcl]
set blk analysis

# ---------------------------------------------------------------------------------
# 0. Requirements (the brief) and the design choices this analysis makes
set req [dict create vdd_min 3.0 vdd_max 3.6 vin_min 0.3 vin_max 3.0 itot_max 4e-6 \
             nl_max 0.1 ve_max 5e-3 mirror_sigma 0.5 bw_min 50e3 area_max 0.04]
set I      200e-9     ;# converter bias I (2I = 400 nA from the top, 2I sunk at VG)
set vref   0.75       ;# V, the VREF pin (section 4: headroom)
set xmax   0.72       ;# largest |i|/I at the largest input (margin for IBIAS -15 %, rppd -10 %)
set kk     0.375      ;# output scale k = R0/Rin (section 4: output range)
set cl     0.5e-12    ;# output load of the datasheet
# rppd unit segment (the kit symbol's value formula: heads 70e-6/w, 260 ohm/sq on w + 6 nm)
set segw 0.5e-6; set segl 100e-6
set rseg [expr {70e-6/$segw + 260.0*$segl/($segw + 6e-9)}]
# kit mismatch (sg13g2_moshv_mismatch.lib): sigma(dVt) = A/sqrt(W L), sigma(dbeta/beta) = B/sqrt(W L)
set avt_n 7e-3; set ab_n 0.005; set avt_p 4.5e-3; set ab_p 0.004   ;# V um, 1 um

set out ""
proc say {args} { append ::out [join $args] \n }
proc fmt {v {d 4}} { return [format %.${d}g $v] }
set rows {}
proc row {check value unit detail} { lappend ::rows [list adder schematic $check tt $value $unit $detail] }

# netlist of the schematic (the cells the analysis sizes)
set net [dict get [xschem_netlist [file join $::top blocks adder adder.sch]] sim]
set nettext [readfile $net]
proc subckt_text {name} {
    if {![regexp -nocase "(\\.subckt $name .*?\\.ends)" $::nettext -> t]} { die "analysis: no subckt $name" }
    return $t
}
set cells ""
foreach c {ncv nbu nbs pbu pmirror nmirror vi_converter} { append cells [subckt_text $c] \n }

proc libs {corner} {
    set mos [dict get $bench::corners $corner mos]
    set dio [dict get {mos_tt dio_tt mos_ss dio_ss mos_ff dio_ff mos_sf dio_tt mos_fs dio_tt} $mos]
    return "[bench::corner_lines $corner].lib cornerDIO.lib $dio\n.option rshunt=1e12\n"
}

# ---------------------------------------------------------------------------------
# 1. One V/I converter alone (ideal 2I source and sink, outputs held at 2.4 V):
#    node voltages and, by finite differences of a stack biased at those
#    voltages, gm, gmb and gds of M1, M4, M5, M8 (each a five-segment ncv stack).
proc conv_op {corner iso ii {upper ""}} {
    set vi [subckt_text vi_converter]
    if {!$iso} {
        set vi [regsub -all -line {^(XM\d \S+ \S+ \S+) \S+ ncv$} $vi {\1 VSS ncv}]
        set vi [regsub -all -line {^XDW\d .*$} $vi {*}]
    }
    if {$upper ne ""} {
        # upper devices M1-M4 replaced by the stack 'upper' (compensation by ratio)
        set vi [regsub -all -line {^(XM[1-4] .*) ncv$} $vi "\\1 $upper"]
    }
    set vdd [bench::vdd $corner]
    set d "* converter alone
[libs $corner]$::cells
[string map {vi_converter vic} $vi]
VDD VDD 0 $vdd
VREF VREF 0 $::vref
VO VO 0 [expr {$vdd - 0.9}]
VO1 VO O1 0
VO4 VO O4 0
IT VDD X [expr {2*$::I}]
IS VG 0 [expr {2*$::I}]
IIN 0 VG $ii
XC 0 X VG VREF O1 O4 vic
.nodeset v(x)=[expr {$::vref+1.6}] v(vg)=$::vref v(xc.a)=[expr {$::vref+0.8}] v(xc.b)=[expr {$::vref+0.8}]
.control
op
"
    foreach n {x vg xc.a xc.b o1 o4} { append d "let t = v($n)\necho \"$n \$&t\" >> results.txt\n" }
    append d "let t = i(vo1)\necho \"i1 \$&t\" >> results.txt\nlet t = i(vo4)\necho \"i4 \$&t\" >> results.txt\n.endc\n.end\n"
    return [bench::run analysis conv_${corner}_${iso}_[expr {int($ii*1e9)}]$upper $d]
}
# small-signal parameters of one ncv stack at (vd, vs, vb) carrying id: finite differences
proc stack_ss {corner name sub vd vs vb id {soft 0}} {
    set pins {D G S B}
    set vdd [bench::vdd $corner]
    set d "* stack $name
[libs $corner]$::cells
VD D 0 $vd
VG G 0 0.8
VS S 0 $vs
VB B 0 $vb
X1 [join $pins] $sub
.control
set wr_singlescale
dc VG 0.0 3.6 0.002
let id = -i(vd)
wrdata gsweep.txt id
echo \"ok 1\" >> results.txt
.endc
.end
"
    bench::run analysis ss_$name $d
    set xs {}; set ys {}
    foreach l [split [string trim [readfile [file join $::build benches analysis ss_$name gsweep.txt]]] \n] {
        lassign $l x y; lappend xs $x; lappend ys [expr {abs($y)}]
    }
    # gate voltage at id (monotonic for NMOS as written; PMOS decks pass mirrored voltages)
    set vg ""
    for {set j 1} {$j < [llength $xs]} {incr j} {
        set y0 [lindex $ys [expr {$j-1}]]; set y1 [lindex $ys $j]
        if {($y0-$id)*($y1-$id) <= 0 && $y0 != $y1} {
            set vg [expr {[lindex $xs [expr {$j-1}]] + ($id-$y0)/($y1-$y0)*([lindex $xs $j]-[lindex $xs [expr {$j-1}]])}]
            break
        }
    }
    if {$vg eq ""} { if {$soft} { return "" }; die "analysis: stack $name never carries [fmt $id] A" }
    set h 1e-3
    set d "* stack $name small signal
[libs $corner]$::cells
VD D 0 $vd
VG G 0 $vg
VS S 0 $vs
VB B 0 $vb
X1 [join $pins] $sub
.control
op
let i0 = -i(vd)
echo \"i0 \$&i0\" >> results.txt
alter VG dc = [expr {$vg+$h}]
op
let t = -i(vd)
echo \"ig \$&t\" >> results.txt
alter VG dc = $vg
alter VB dc = [expr {$vb+$h}]
op
let t = -i(vd)
echo \"ib \$&t\" >> results.txt
alter VB dc = $vb
alter VD dc = [expr {$vd+$h}]
op
let t = -i(vd)
echo \"idd \$&t\" >> results.txt
.endc
.end
"
    set r [bench::run analysis ssd_$name $d]
    set i0 [dict get $r i0]
    set gm  [expr {abs(([dict get $r ig]-$i0)/$h)}]
    set gmb [expr {abs(([dict get $r ib]-$i0)/$h)}]
    set gds [expr {abs(([dict get $r idd]-$i0)/$h)}]
    return [dict create vg $vg id [expr {abs($i0)}] gm $gm gmb $gmb gds $gds gmid [expr {$gm/abs($i0)}] eta [expr {$gmb/$gm}]]
}

say "# Adder hand analysis (generated by analysis/adder_hand.tcl)"
say ""
say "Bias: I = [fmt [expr {$I*1e9}]] nA per converter half (2I = [fmt [expr {2*$I*1e9}]] nA), VREF = $vref V."

# --- 1a: the brief's note: a 10u/4u device at 250 nA
set d "* 10u/4u at 250 nA
[libs tt]
ID 0 G 250n
VS S 0 0
XM G G S S sg13_hv_nmos w=10u l=4u ng=1 m=1
.control
op
let gm = @n.xm.nsg13_hv_nmos\[gm\]
let id = @n.xm.nsg13_hv_nmos\[ids\]
let gmb = @n.xm.nsg13_hv_nmos\[gmb\]
echo \"gm \$&gm\" >> results.txt
echo \"id \$&id\" >> results.txt
echo \"gmb \$&gmb\" >> results.txt
.endc
.end
"
set r [bench::run analysis n10u4u $d]
set gmid104 [expr {[dict get $r gm]/[dict get $r id]}]
set ut [expr {1.380649e-23*300.15/1.602176634e-19}]
set n104 [expr {1.0/($ut*$gmid104)}]
say ""
say "## 1. Virtual-ground error with the body effect (thesis eqs. 46-61)"
say ""
say "A 10u/4u sg13_hv_nmos at 250 nA (tt, 27 C): gm/Id = [fmt $gmid104 3] V^-1 (weak inversion: 1/(n Ut) with n = [fmt $n104 3])."

# --- 1b: converter op, isolated and not, at i = 0
set op_iso [conv_op tt 1 0]
set op_sub [conv_op tt 0 0]
set nodes {}
foreach {m d g s} {M1 o1 x xc.a M4 o4 x xc.b M5 xc.a xc.b vg M8 xc.b xc.a vref} {
    foreach {tag op} [list iso $op_iso sub $op_sub] {
        set v [dict merge $op [dict create vref $vref vss 0]]
        set vb [expr {$tag eq "iso" ? [dict get $v $s] : 0.0}]
        dict set nodes $m $tag [stack_ss tt ${m}_$tag ncv [dict get $v $d] [dict get $v $s] $vb $I]
    }
}
set p [dict get $nodes M5 sub]
say "The converter devices (ncv: seven 5u/10u in series, W/L 5u/70u) at I = [fmt [expr {$I*1e9}]] nA:"
say "gm/Id = [fmt [dict get $p gmid] 3] V^-1 (moderate inversion), chosen on purpose (section 3: mirror area and headroom)."
say ""
say "| device | Vsb (substrate) V | gm uS | gmb uS | eta | gds nS | gm/Id |"
say "|---|---|---|---|---|---|---|"
foreach m {M1 M4 M5 M8} s {xc.a xc.b vg vref} {
    set q [dict get $nodes $m sub]
    set vs [expr {$s eq "vref" ? $vref : [dict get $op_sub $s]}]
    say "| $m | [fmt $vs 3] | [fmt [expr {[dict get $q gm]*1e6}] 4] | [fmt [expr {[dict get $q gmb]*1e6}] 3] | [fmt [dict get $q eta] 3] | [fmt [expr {[dict get $q gds]*1e9}] 3] | [fmt [dict get $q gmid] 3] |"
}
# eq. 61 (i = half the input current: 2i = (Vin - VREF)/Rin)
proc ve_coef {nodes tag} {
    foreach m {M1 M4 M5 M8} { set gm($m) [dict get $nodes $m $tag gm]; set eta($m) [dict get $nodes $m $tag eta] }
    set den [expr {1 + $eta(M4) + $eta(M4)*$eta(M5) + $eta(M5)}]
    # eq. 61 counts i the other way round; here i flows into VG (VIN above VREF), hence the sign
    return [expr {-(1.0/$gm(M1) + 1.0/$gm(M4) - (1+$eta(M1))/$gm(M8) - (1+$eta(M4))/$gm(M5))/$den}]
}
set kve_sub [ve_coef $nodes sub]
# with isolated wells eta = 0 in the loop: eq. 61 reduces to eq. 48
foreach m {M1 M4 M5 M8} { dict set nodes $m isoz [dict merge [dict get $nodes $m iso] {eta 0.0}] }
set kve_iso [ve_coef $nodes isoz]


# input resistor from the input range: the largest excursion above VREF sets it
set dvpos [expr {[dict get $req vin_max] - $vref}]
set dvneg [expr {$vref - [dict get $req vin_min]}]
set rin_req [expr {$dvpos/(2*$xmax*$I)}]
set nrin [expr {int(ceil($rin_req/$rseg))}]
set rin [expr {$nrin*$rseg}]
set imax [expr {$dvpos/(2*$rin)}]
set imin [expr {-$dvneg/(2*$rin)}]
set ve_sub_hi [expr {$kve_sub*$imax}]
set ve_sub_lo [expr {$kve_sub*$imin}]
set ve_noiso_hand [expr {max(abs($ve_sub_hi), abs($ve_sub_lo))}]
set ve_iso_hand [expr {max(abs($kve_iso*$imax), abs($kve_iso*$imin))}]
# weak-inversion large-signal form with the substrate as bulk (all four loop devices alike):
# v_e = (1 - 1/n) Ut ln((1 + x)/(1 - x)), x = i/I: W/L cancels out of it
set x [expr {$imax/$I}]
set ve_wi [expr {(1 - 1.0/$n104)*$ut*log((1+$x)/(1-$x))}]
# the converter alone, large signal (operating points at the extreme inputs)
foreach tag {sub iso} iso {0 1} {
    set vhi [dict get [conv_op tt $iso [expr {2*$imax}]] vg]
    set vlo [dict get [conv_op tt $iso [expr {2*$imin}]] vg]
    set ve_op($tag) [list [expr {$vlo-$vref}] [expr {$vhi-$vref}]]
}
say ""
say "Eq. 61 with these parameters (substrate as bulk): v_e = [fmt [expr {$kve_sub/1e3}] 4] kohm x i,"
say "where 2i = (VIN - VREF)/Rin flows into VG (the thesis counts i the other way, hence its minus sign). With Rin = [fmt [expr {$rin/1e6}] 4] Mohm (section 4), i runs from [fmt [expr {$imin*1e9}] 4] to [fmt [expr {$imax*1e9}] 4] nA (|i|/I up to [fmt $x 3]):"
say "v_e = [fmt [expr {$ve_sub_lo*1e3}] 3] .. [fmt [expr {$ve_sub_hi*1e3}] 3] mV against the brief's 5 mV."
say "The converter alone at those inputs (operating points): v_e = [fmt [expr {[lindex $ve_op(sub) 0]*1e3}] 3] .. [fmt [expr {[lindex $ve_op(sub) 1]*1e3}] 3] mV."
say ""
say "Inversion level. In weak inversion gm = Id/(n Ut) does not depend on W/L, and with the substrate as bulk the"
say "loop gives v_e = (1 - 1/n) Ut ln((1+x)/(1-x)) = [fmt [expr {$ve_wi*1e3}] 3] mV at x = [fmt $x 3] (n = [fmt $n104 3]): the error is set by n alone,"
say "no W/L ratio can null it, and it bends (atanh) with the signal. The square-law eqs. 49-64 hold only in strong"
say "inversion; in moderate inversion gm grows with W/L more weakly than sqrt(W/L) (section 2 measures it)."
say "We run the loop devices at gm/Id = [fmt [dict get $nodes M5 sub gmid] 3] V^-1 on purpose: strong enough that the mirror pairs reach"
say "0.5 % at 1 sigma in 350 um^2 (section 3), weak enough that X = VREF + 2 Vgs leaves room for the top source at 3.0 V."
say "With each pair in its own isolated p-well tied to its source (eta = 0 in eq. 61, which becomes eq. 48), the hand"
say "error is below 1 uV (only gds separates the four gm); the converter alone gives"
say "[fmt [expr {[lindex $ve_op(iso) 0]*1e3}] 3] .. [fmt [expr {[lindex $ve_op(iso) 1]*1e3}] 3] mV."
row ve_noiso_hand [format %.4f [expr {$ve_noiso_hand*1e3}]] mV "eq. 61, substrate bulk, at i = [fmt [expr {$imax*1e9}] 4] nA"
row ve_iso_hand [format %.5f [expr {$ve_iso_hand*1e3}]] mV "eq. 48 (isolated wells)"
row ve_wi_hand [format %.4f [expr {$ve_wi*1e3}]] mV "weak-inversion form, n = [fmt $n104 3]"
row gmid_ncv [format %.3f [dict get $nodes M5 sub gmid]] 1/V "converter NMOS stack at I"
row gmid_10u4u [format %.3f $gmid104] 1/V "10u/4u at 250 nA"

# ---------------------------------------------------------------------------------
# 2. Compensation by device ratio (eqs. 62-64) against isolated p-wells
proc varstack {name w} {
    set t [subckt_text ncv]
    set t [string map [list "subckt ncv" "subckt $name" "w=5u" "w=${w}u"] $t]
    return $t
}
# upper device (M4 position: source at B, bulk VSS) with W scaled by r; lower (M5) fixed
proc ratio_at {corner} {
    set op [conv_op $corner 0 0]
    set v [dict merge $op [dict create vref $::vref]]
    set lo [stack_ss $corner M5_$corner ncv [dict get $v xc.a] [dict get $v vg] 0.0 $::I]
    set gmi [dict get $lo gm]
    set tab {}
    foreach r {0.1 0.15 0.2 0.3 0.5 0.7 1.0 1.5} {
        set w [format %.3f [expr {5.0*$r}]]
        set saved $::cells
        append ::cells [varstack nv$r $w] \n
        set up [stack_ss $corner M4_${corner}_$r nv$r [dict get $v o4] [dict get $v xc.b] 0.0 $::I 1]
        set ::cells $saved
        if {$up eq ""} continue
        # eq. 64: gm_s/gm_i = 1/(1 + eta_s)
        lappend tab [list $r [dict get $up gm] [dict get $up eta] [expr {[dict get $up gm]*(1+[dict get $up eta])/$gmi}] [dict get $up vg]]
    }
    # find r where gm_s (1 + eta_s) / gm_i = 1
    set rs ""
    for {set j 1} {$j < [llength $tab]} {incr j} {
        lassign [lindex $tab [expr {$j-1}]] r0 - - f0
        lassign [lindex $tab $j] r1 - - f1
        if {($f0-1)*($f1-1) <= 0} { set rs [expr {exp(log($r0) + (1-$f0)/($f1-$f0)*(log($r1)-log($r0)))}]; break }
    }
    return [list $rs $tab $gmi]
}
set comp {}
foreach c {tt ss_m40_3v0 ff_125_3v6} { dict set comp $c [ratio_at $c] }
lassign [dict get $comp tt] r_tt tab_tt gmi_tt
say ""
say "## 2. Compensation by device ratio (eqs. 62-64) or isolated wells"
say ""
say "Eq. 64 nulls v_e when gm_s/gm_i = 1/(1 + eta_s). Upper stack (M1-M4, source at B) with W = r x 5u, L = 70u, lower stacks"
say "(M5-M8) at 5u/70u, both at I, substrate bulk, tt:"
say ""
say "| r = (W/L)s/(W/L)i | gm_s uS | eta_s | gm_s (1+eta_s)/gm_i | Vg V |"
say "|---|---|---|---|---|"
foreach t $tab_tt { lassign $t r g e f vg; say "| $r | [fmt [expr {$g*1e6}] 4] | [fmt $e 3] | [fmt $f 4] | [fmt $vg 3] |" }
say ""
set rline ""
foreach c {tt ss_m40_3v0 ff_125_3v6} {
    set rc [lindex [dict get $comp $c] 0]
    append rline "$c: [expr {$rc eq "" ? "none in 0.1-1.5" : [fmt $rc 3]}]; "
}
say "Ratio that nulls v_e: $rline"
set rs_ss [lindex [dict get $comp ss_m40_3v0] 0]; set rs_ff [lindex [dict get $comp ff_125_3v6] 0]
if {$r_tt ne "" && $rs_ss ne "" && $rs_ff ne ""} {
    set rsens [expr {100.0*max(abs($rs_ss/$r_tt-1), abs($rs_ff/$r_tt-1))}]
    say "The null moves by up to [fmt $rsens 3] % of the ratio between the corners (temperature -40/125 C and process; the"
    say "supply enters only through gds, since Vsb is set by VREF and the gate-source voltages, not by VDD)."
    row comp_ratio_tt [format %.4f $r_tt] - "eq. 64 null, tt"
    row comp_ratio_spread [format %.2f $rsens] % "corner spread of the null"
} else { set rsens "" }
# the converter alone with the upper stacks at r_tt (substrate bulk): large-signal v_e and X
set saved $::cells
append ::cells [varstack nup [format %.3f [expr {5.0*$r_tt}]]] \n
foreach c {tt ss_m40_3v0 ff_125_3v6} {
    set veR($c) {}
    foreach ii [list [expr {2*$imin}] 0.0 [expr {2*$imax}]] {
        set o [conv_op $c 0 $ii nup]
        lappend veR($c) [expr {[dict get $o vg]-$vref}]
        set xR($c) [dict get $o x]
    }
}
set ::cells $saved
set xiso_ss [dict get [conv_op ss_m40_3v0 1 0] x]
say "With the upper stacks at r = [fmt $r_tt 3] (tt null) the converter alone gives v_e at i = [fmt [expr {$imin*1e9}] 3], 0, [fmt [expr {$imax*1e9}] 3] nA:"
foreach c {tt ss_m40_3v0 ff_125_3v6} {
    say "$c: [join [lmap v $veR($c) {fmt [expr {$v*1e3}] 3}] {, }] mV, X = [fmt $xR($c) 3] V"
}
say ""
say "So in this moderate inversion the ratio does null v_e over the whole range and all corners. What it cannot do is"
say "give the headroom back: with the substrate as bulk the upper devices sit at Vsb = 1.7 V, and X = VREF + Vgs8 + Vgs1"
say "reaches [fmt $xR(ss_m40_3v0) 3] V at ss, -40 C (VREF = $vref V), above the 3.0 V supply less the 0.3 V the cascoded top source needs."
say "VREF would have to drop by [fmt [expr {$xR(ss_m40_3v0) - 2.7}] 2] V, leaving the 2I sinks at VG no room. With isolated wells X = [fmt $xiso_ss 3] V there."
say "(In weak inversion the ratio would not help at all: W/L cancels out of the loop, see section 1.)"
row x_ratio_ss [format %.4f $xR(ss_m40_3v0)] V "X with ratio compensation, substrate bulk, ss -40 C"
row x_iso_ss [format %.4f $xiso_ss] V "X with isolated wells, ss -40 C"

# isolated wells: leakage and capacitance of one isolbox (16u x 60u) at 125 C and 27 C
set d "* isolbox
.lib cornerDIO.lib dio_tt
.temp 125
VW W 0 0.75
VN N 0 3.3 ac 1
XD W N 0 isolbox l=80u w=16u
.control
op
let iw = i(vw)
let in = -i(vn)
echo \"iw125 \$&iw\" >> results.txt
echo \"in125 \$&in\" >> results.txt
ac lin 1 10k 10k
let c = abs(imag(i(vw)))/(2*pi*10e3)
echo \"cw \$&c\" >> results.txt
.endc
.end
"
set r [bench::run analysis isolbox $d]
set iso_leak_w [expr {abs([dict get $r iw125])}]
set iso_leak_n [expr {abs([dict get $r in125])}]
set iso_c [dict get $r cw]
set well_area 1280.0  ;# um^2, 16u x 80u per pair (two ncv stacks of 7 segments)
set well_overhead 560.0 ;# um^2 per well: n-well ring and nBuLay enclosure around a 16u x 80u p-well, 2.5 um on a 224 um perimeter
say ""
say "Isolated p-wells (nBuLay under an n-well ring), one per pair: four per converter, eight in all. Each well (16u x 80u)"
say "costs about [fmt $well_overhead 3] um^2 of ring and enclosure ([fmt [expr {8*$well_overhead}] 3] um^2 in all), adds [fmt [expr {$iso_c*1e12}] 3] pF from the well"
say "to its isolation, and at 125 C leaks [fmt [expr {$iso_leak_w*1e12}] 3] pA well-to-isolation and [fmt [expr {$iso_leak_n*1e9}] 3] nA isolation-to-substrate."
say "So the isolation of the VG and VREF wells is tied to VREF (no supply capacitance on the virtual ground, no"
say "substrate leakage drawn from VG). That of the A and B wells is tied to the well itself (A, B): the well-to-isolation"
say "junction then carries no voltage, so the supply has no capacitance onto A and B (at VDD, the [fmt [expr {$iso_c*1e12}] 3] pF of each"
say "well brought 25 of the 33 mV/V of supply ripple at 10 kHz to VOUT, measured by giving each group of devices its own supply),"
say "and the isolation-to-substrate leakage flows out of A into O1 (M1's source) and out of B into O4 (M4's source): with"
say "I(M5) = I(M6) = I(M2) and I(M7) = I(M8) = I(M3), O1 = I - i/2 + leak_A and O4 = I + i/2 + leak_B, so it cancels in O4 - O1"
say "but for the difference of two equal wells' leakages at different voltages. Tied to X instead, the leakage of both wells"
say "leaves X and lands whole in O4 - O1 (about 20 mV of offset at 125 C, simulated)."
say ""
say "Choice: isolated wells. They null v_e at every corner, temperature and supply to the mismatch level, at any"
say "inversion level, and keep X [fmt [expr {$xR(ss_m40_3v0) - $xiso_ss}] 2] V lower than the compensated ratio, which is what lets the adder run"
say "from 3.0 V with VREF = $vref V. The price is [fmt [expr {8*$well_overhead}] 3] um^2 and each well's junction capacitance on its node."
row iso_leak_sub_125 [format %.4g [expr {$iso_leak_n*1e9}]] nA "isolbox 16u x 80u, 3.3 V, 125 C"
row iso_cap [format %.4g [expr {$iso_c*1e12}]] pF "isolbox 16u x 80u, well to isolation"

# ---------------------------------------------------------------------------------
# 3. Mirror sizing for mismatch (thesis eqs. 98-101, Pelgrom)
proc mkstack {name type w l n} {
    set s ".subckt $name D G S B\n"; set prev D
    for {set i 1} {$i <= $n} {incr i} {
        set nx [expr {$i == $n ? "S" : "n$i"}]
        append s "XM$i $prev G $nx B sg13_hv_${type}mos w=${w}u l=${l}u ng=1 m=1\n"
        set prev $nx
    }
    return "$s.ends\n"
}
# mirror: name type unit-W unit-L(segment) segments unit-current area-per-unit(um^2) units-in units-out role
set mirrors {
    M78  n 5   10 7 200e-9 350 1 1 "converter M8/M7 (gain)"
    M56  n 5   10 7 200e-9 350 1 1 "converter M5/M6 (cancels in the differential output)"
    XMP  p 10  10 2 400e-9 200 1 1 "PMOS mirror of sum(I+i) (gain)"
    XMD  p 10  10 2 400e-9 200 1 1 "PMOS mirror of sum(I-i) (gain)"
    XMN  n 1.5 10 5 80e-9   75 5 5 "NMOS mirror of sum(I-i) (gain)"
    TOP  p 2   10 2 50e-9   40 1 8 "GP -> 2I top source (offset)"
    PS   p 2   10 2 50e-9   40 1 4 "GP -> PS (offset)"
    SNK  n 2.5 10 5 50e-9  125 4 8 "GN -> 2I sink (offset)"
}
set sig {}; set sigu {}; set sigs {}; set mir_gmid {}
say ""
say "## 3. Mirror sizing for mismatch (eqs. 98-101, Pelgrom)"
say ""
say "Kit mismatch: NMOS A_VT = [fmt [expr {$avt_n*1e3}]] mV um, A_beta = [fmt [expr {$ab_n*100}]] % um; PMOS [fmt [expr {$avt_p*1e3}]] mV um, [fmt [expr {$ab_p*100}]] % um."
say "Eq. 100 with gm/Id in place of 2/(Vgs - Vt): sigma(dI/I) = sqrt((gm/Id A_VT)^2 + A_beta^2)/sqrt(W L) per device, and"
say "eq. 101 adds input and output: a 1:1 pair has sqrt(2) of that; an M:N unit ratio sqrt(1/M + 1/N) of the unit's."
say "WL for 0.5 % (1 sigma) of a 1:1 pair: 2 ((gm/Id A_VT)^2 + A_beta^2)/0.005^2."
say ""
say "| mirror | role | unit | gm/Id | m | unit WL um^2 | M:N | sigma % (ratio) | sigma % (slope) | WL for 0.5 % (1:1) um^2 |"
say "|---|---|---|---|---|---|---|---|---|---|"
foreach {nm t w l ns iu a mi mo role} $mirrors {
    set saved $::cells
    append ::cells [mkstack st_$nm $t $w $l $ns] \n
    if {$t eq "n"} {
        set q [stack_ss tt mir_$nm st_$nm 1.5 0.0 0.0 $iu]
        set q2 [stack_ss tt mir2_$nm st_$nm 1.5 0.0 0.0 [expr {1.2*$iu}]]
    } else {
        # PMOS: source at 3.3, drain at 2.3; the sweep runs the gate, |Id| is used
        set q [stack_ss tt mir_$nm st_$nm 2.3 3.3 3.3 $iu]
        set q2 [stack_ss tt mir2_$nm st_$nm 2.3 3.3 3.3 [expr {1.2*$iu}]]
    }
    set ::cells $saved
    set gmid [dict get $q gmid]
    dict set mir_gmid $nm $gmid
    # m = d ln gm / d ln Id: 1 in weak inversion, 1/2 in strong; a threshold error dVt moves the
    # current ratio by gm/Id dVt but the small-signal gain (gm_out/gm_in) by only m gm/Id dVt
    set mm [expr {log([dict get $q2 gm]/[dict get $q gm])/log(1.2)}]
    if {$t eq "n"} { set avt $avt_n; set ab $ab_n } else { set avt $avt_p; set ab $ab_p }
    set su [expr {100.0*sqrt(($gmid*$avt)**2 + $ab**2)/sqrt($a)}]
    set sr [expr {$su*sqrt(1.0/$mi + 1.0/$mo)}]
    set ss [expr {100.0*sqrt(($mm*$gmid*$avt)**2 + $ab**2)/sqrt($a)*sqrt(1.0/$mi + 1.0/$mo)}]
    dict set sigs $nm $ss
    set wlreq [expr {2*(($gmid*$avt)**2 + $ab**2)/0.005**2}]
    dict set sig $nm $sr
    dict set sigu $nm $su
    say "| $nm | $role | ${w}u/[expr {$l*$ns}]u | [fmt $gmid 3] | [fmt $mm 2] | $a | $mi:$mo | [fmt $sr 3] | [fmt $ss 3] | [fmt $wlreq 3] |"
    row mirror_sigma_hand_$nm [format %.4f $sr] % $role
}
# gain of one input: G = 1 + (e_p1 + e_p2 + e_n + e_78)/2 (the M5/M6 error cancels between I+i and I-i)
set sR [expr {sqrt((0.6*sqrt(10.0)/sqrt(50.0))**2/$nrin + (0.6*sqrt(10.0)/sqrt(50.0))**2/round($kk*$nrin))}]
set gsig [expr {sqrt(0.25*([dict get $sigs XMP]**2 + [dict get $sigs XMD]**2 + [dict get $sigs XMN]**2 + [dict get $sigs M78]**2) + $sR**2)}]
set gsig_ratio [expr {sqrt(0.25*([dict get $sig XMP]**2 + [dict get $sig XMD]**2 + [dict get $sig XMN]**2 + [dict get $sig M78]**2) + $sR**2)}]
# output offset: out = sum_k (T_k - S_k) + I (e78_1 + e78_2) + 2I (e_p1 - e_p2 - e_n) into R0
set nr0 [expr {int(round($kk*$nrin))}]
set r0 [expr {$nr0*$rseg}]
# bias currents (unit sigmas u of pbu, n of nbu): T_k = 8 pbu from the reference unit PR,
# S_k = 8 nbu from GN (4 nbu), fed by PS (4 pbu) from PR. PR's own error is common to T
# and S and cancels; PS and GN are common to both converters:
#   sum_k (T_k - S_k) = 2I (a1 + a2 - s1 - s2 - 2p + 2g),  a,s ~ u,n/sqrt(8), p,g ~ u,n/sqrt(4)
set su_p [expr {[dict get $sigu TOP]/100}]; set su_n [expr {[dict get $sigu SNK]/100}]
set s_ts [expr {2*$I*sqrt(2*$su_p**2/8 + 2*$su_n**2/8 + 4*$su_p**2/4 + 4*$su_n**2/4)}]
set soff_i [expr {sqrt($s_ts**2 + 2*($I*[dict get $sig M78]/100)**2 \
                        + (2*$I)**2*(([dict get $sig XMP]/100)**2 + ([dict get $sig XMD]/100)**2 + ([dict get $sig XMN]/100)**2))}]
set soff [expr {$soff_i*$r0}]
say ""
say "Gain of one input: G = 1 + (e_XMP + e_XMD + e_XMN + e_M78)/2 (the M5/M6 error cancels between the I+i and I-i outputs),"
say "plus the R0/Rin ratio ([fmt $sR 2] %, rppd 0.6 % for 1u x 10u scaled by area). Here e is the error of each mirror's"
say "small-signal gain (slope), not of its current ratio: a threshold mismatch dVt shifts the ratio by gm/Id dVt but the slope"
say "gm_out/gm_in by only m gm/Id dVt, m = d ln gm/d ln Id (from the operating points, table). sigma(G) = [fmt $gsig 3] % per input"
say "([fmt $gsig_ratio 3] % if the ratio errors were slope errors). The spec's mirror rows hold the current ratio itself, the harder figure."
say "Output offset: the bias currents are removed by mirrors, so their mismatch lands in R0: sum_k (T_k - S_k) + I (e78_1 + e78_2)"
say "+ 2I (e_XMP - e_XMD - e_XMN). The reference unit's own error is common to the tops and the sinks and cancels; PS and GN"
say "are common to both converters: sigma(sum (T - S)) = 2I sqrt(1.25 (u^2 + n^2)) = [fmt [expr {$s_ts*1e9}] 3] nA with the unit sigmas"
say "u = [fmt [expr {$su_p*100}] 3] % (pbu), n = [fmt [expr {$su_n*100}] 3] % (nbu); in all [fmt [expr {$soff_i*1e9}] 3] nA, times R0 = [fmt [expr {$soff*1e3}] 3] mV at the output. Every signal mirror"
say "is below 0.5 % at 1 sigma; the Monte Carlo bench checks both figures."
row gain_sigma_hand [format %.4f $gsig] % "per input, Pelgrom"
row offset_sigma_hand [format %.4f [expr {$soff*1e3}]] mV "Pelgrom, bias mirrors into R0"

# ---------------------------------------------------------------------------------
# 4. Budget: currents, resistors, output range, bandwidth, area
set branches [list \
    "XNR: PMOS reference (GP)" 50e-9 \
    "XNV: cascode bias (VCP)" 50e-9 \
    "XPS: copy of GP for the sinks (GN; 4 units, the GN pole at 10 kHz)" 200e-9 \
    "XT1, XT2: top sources 2I" [expr {4*$I}] \
    "converter outputs I-i and I+i (both converters)" [expr {4*$I}] \
    "XMP, XMD outputs: sum(I+i), sum(I-i)" [expr {4*$I}] ]
set itot 0.0
say ""
say "## 4. Budget"
say ""
say "| branch (from VDD) | nA |"
say "|---|---|"
foreach {b v} $branches { say "| $b | [fmt [expr {$v*1e9}] 4] |"; set itot [expr {$itot+$v}] }
say "| adder total (IBIAS, 500 nA into the pin, is the bias block's) | [fmt [expr {$itot*1e9}] 4] |"
say ""
say "The sinks (2I at each VG, 2I into the NMOS output mirror) return these currents to VSS; VREF sinks 4I + 2(i1 + i2)"
say "and the R0 current. With the bias block at 1.1 uA (its own budget) the total is [fmt [expr {($itot+1.1e-6)*1e6}] 3] uA against 4 uA."
say ""
say "XPS is four units (200 nA) for the supply rejection of the top: the sinks follow the tops through GP -> PS -> GN, and"
say "GN's pole (the GN diodes' gm over about 10 pF of sink gates) lags the sinks behind the tops, so a ripple in IBIAS (the"
say "reference's IOUT carries the supply's) leaves a T - S difference in each converter that R0 turns into output. With two"
say "units (100 nA, the pole near 50 kHz, 12 degrees at 10 kHz) VOUT moved by 1.95 mV per nA of IBIAS at 10 kHz; with four,"
say "1.26 mV/nA (schematic, tt; 2.5 uV/nA at DC either way)."
row idd_hand [format %.4f [expr {$itot*1e6}]] uA "sum of the branches"
say ""
say "Input resistor: Rin = (3.0 - VREF)/(2 x $xmax x I) = [fmt [expr {$rin_req/1e6}] 4] Mohm, rounded up to $nrin rppd segments of"
say "0.5u x 100u ([fmt [expr {$rseg/1e3}] 4] kohm each): Rin = [fmt [expr {$rin/1e6}] 4] Mohm; |i|/I = [fmt $x 3] at 3.0 V (0.86 at res_bcs; below 1 with IBIAS down 15 %)."
# output range: VOUT = VREF + k (VIN1 + VIN2 - 2 VREF)
set vomin [expr {$vref + $kk*(2*[dict get $req vin_min] - 2*$vref)}]
set vomax [expr {$vref + $kk*(2*[dict get $req vin_max] - 2*$vref)}]
set fs [expr {$vomax - $vomin}]
say "Transfer: V(VOUT) = V(VREF) + k (V(VIN1) + V(VIN2) - 2 V(VREF)), k = R0/Rin (R0 carries 2(i1 + i2): eq. 83 with the"
say "complementary outputs). The sum of two 0.3-3.0 V inputs spans 5.4 V; VOUT must stay between about 0.35 V (NMOS"
say "mirror) and VDD - 0.45 V (PMOS cascode) at 3.0 V, so k <= min((2.55 - VREF)/4.5, (VREF - 0.35)/0.9) = [fmt [expr {min((2.55-$vref)/4.5,($vref-0.35)/0.9)}] 3]."
say "k = $kk: R0 = $nr0 segments = [fmt [expr {$r0/1e6}] 4] Mohm; VOUT = [fmt $vomin 4] .. [fmt $vomax 4] V; full scale FS = [fmt $fs 4] V"
say "(both inputs 0.3 -> 3.0 V), one input alone FS/2. 10 bits: 0.1 % FS = [fmt [expr {$fs*1e3/1000}] 3] mV."
row rin_hand [format %.6g $rin] ohm "$nrin segments"
row r0_hand [format %.6g $r0] ohm "$nr0 segments"
row fs_hand [format %.4f $fs] V "output span, both inputs 0.3 -> 3.0 V"
# headroom at the slow cold corner: X = VREF + Vgs8 + Vgs4 with the largest current
set opss [conv_op ss_m40_3v0 1 [expr {2*$imax}]]
set xhead [expr {3.0 - [dict get $opss x]}]
say "Headroom, ss, -40 C, 3.0 V, largest input: X = [fmt [dict get $opss x] 3] V, B = [fmt [dict get $opss xc.b] 3] V: [fmt $xhead 3] V left for the cascoded top"
say "source (needs about 0.3 V), so VREF = $vref V leaves [fmt [expr {$xhead - 0.3}] 2] V of margin; VREF much above 0.85 V fails there."
row headroom_x_ss [format %.4f $xhead] V "3.0 V - X at ss -40 C, largest input"
# bandwidth: the two rppd lines (distributed RC, exact) and the load; the active poles are left out
set cseg [expr {90e-18*0.5*100 + 25e-18*2*100}]   ;# rppd model: 90 aF/um^2 area, 25 aF/um per edge
proc cx {re im} { return [list $re $im] }
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; return [list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}]] }
proc cdiv {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]; return [list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]] }
proc cabs {a} { lassign $a r i; return [expr {hypot($r,$i)}] }
proc csqrt {a} { lassign $a r i; set m [expr {hypot($r,$i)}]; return [list [expr {sqrt(($m+$r)/2)}] [expr {($i >= 0 ? 1 : -1)*sqrt(($m-$r)/2)}]] }
proc csinh {a} { lassign $a x y; return [list [expr {sinh($x)*cos($y)}] [expr {cosh($x)*sin($y)}]] }
proc ccosh {a} { lassign $a x y; return [list [expr {cosh($x)*cos($y)}] [expr {sinh($x)*sin($y)}]] }
# |H(f)|/H(0): input line y21 = theta/(R sinh theta); output: R0 line (far end at VREF) in parallel with C_L
proc hmag {f rin cin r0 c0 cl} {
    set w [expr {2*acos(-1)*$f}]
    set ti [csqrt [list 0.0 [expr {$w*$rin*$cin}]]]
    set y21 [cdiv $ti [csinh $ti]]                 ;# times 1/Rin
    set to [csqrt [list 0.0 [expr {$w*$r0*$c0}]]]
    # line input admittance with the far end grounded: theta coth(theta)/R0
    set yl [cdiv [cmul $to [ccosh $to]] [csinh $to]]
    set yt [list [lindex $yl 0] [expr {[lindex $yl 1] + $w*$r0*$cl}]]  ;# times 1/R0
    return [cabs [cdiv $y21 $yt]]
}
set cin [expr {$nrin*$cseg}]; set c0 [expr {$nr0*$cseg}]
set f 1e3
while {[hmag $f $rin $cin $r0 $c0 $cl] > 1/sqrt(2) && $f < 1e7} { set f [expr {$f*1.01}] }
set bw_rc $f
set f 1e3
while {[hmag $f $rin $cin $r0 $c0 0.0] > 1/sqrt(2) && $f < 1e7} { set f [expr {$f*1.01}] }
set bw_rc0 $f
say ""
say "Bandwidth: rppd carries [fmt [expr {$cseg*1e15}] 3] fF per segment (model: 90 aF/um^2, 25 aF/um edge), so Rin is an RC line of"
say "[fmt [expr {$cin*1e12}] 3] pF and R0 one of [fmt [expr {$c0*1e12}] 3] pF. Input line (short-circuit transfer theta/sinh theta) times the"
say "output line (theta coth theta) with C_L = [fmt [expr {$cl*1e12}] 2] pF: f(-3 dB) = [fmt [expr {$bw_rc/1e3}] 3] kHz ([fmt [expr {$bw_rc0/1e3}] 3] kHz unloaded)."
say "(An ac run of one segment gives 9.6 fF, so the capacitance is right.)"
row bw_rc_hand [format %.4g [expr {$bw_rc/1e3}]] kHz "rppd RC lines and C_L alone (converter left out)"

# --- the converter's cross-coupled loop in the bandwidth ----------------------------
# Small-signal node equations of one converter (vi_converter.sch: M1 O1-X-A, M2 X-X-C,
# M3 X-X-D, M4 O4-X-B, M5 A-B-VG, M6 C-B-VG, M7 D-A-VREF, M8 B-A-VREF; drain-gate-source,
# bulk = source but M2 in A's well and M3 in B's), 2I into X from the cascoded top
# (no conductance), the input line into VG, O1, O4 and VREF at ac ground. gm, gmb, gds
# from the stacks of section 1 at I (isolated: bulk at the source). Capacitances by hand:
# Cgs = 2/3 W L Cox per stack in saturation (Cox of the kit's model: a 10u x 10u NMOS in
# strong inversion), between gate and source (floating where the source is not ground);
# the isolated wells' junctions at their operating point (the kit's isolbox): A and B
# (isolation on the well) carry the isolation-to-substrate junction, VG the well-to-
# isolation junction of M5/M6's well (isolation at VREF, 0 V across it).
set opA [dict get $op_iso xc.a]; set opB [dict get $op_iso xc.b]; set opX [dict get $op_iso x]; set opG [dict get $op_iso vg]
set vgs5 [expr {[dict get $nodes M5 iso vg] - $opG}]
set d "* gate capacitance
[libs tt]$::cells
VG1 G1 0 3.3 ac 1
XM1 0 G1 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
VG3 G3 0 0 ac 1
VS3 S3 0 3.3
XM3 S3 G3 S3 S3 sg13_hv_pmos w=10u l=10u ng=1 m=1
VG2 G2 0 $vgs5 ac 1
VD2 D2 0 [expr {$opA - $opG}]
XS D2 G2 0 0 ncv
.control
ac lin 1 1k 1k
let c1 = imag(-i(vg1))/(2*pi*1e3)
let c2 = imag(-i(vg2))/(2*pi*1e3)
let c3 = imag(-i(vg3))/(2*pi*1e3)
echo \"cgg3 \$&c3\" >> results.txt
echo \"cgg1 \$&c1\" >> results.txt
echo \"cgg2 \$&c2\" >> results.txt
.endc
.end
"
set r [bench::run analysis gatecap $d]
set cox [expr {[dict get $r cgg1]/100e-12}]
set coxp [expr {[dict get $r cgg3]/100e-12}]
set cst [expr {2.0/3*5e-6*70e-6*$cox}]
set cgg_frac [expr {[dict get $r cgg2]/(5e-6*70e-6*$cox)}]
# the wells' junctions at the operating point, the schematic's well size
if {![regexp -line {^XDW1 \S+ \S+ \S+ isolbox l=(\S+) w=(\S+)} [subckt_text vi_converter] -> iso_l iso_w]} { die "analysis: no isolbox XDW1 in vi_converter" }
set vdd_tt [bench::vdd tt]
set d "* isolbox junctions at the operating point
.lib cornerDIO.lib dio_tt
.temp 27
VA A 0 $opA ac 1
XD1 A A 0 isolbox l=$iso_l w=$iso_w
VG G 0 $opG ac 1
VR R 0 $opG
XD2 G R 0 isolbox l=$iso_l w=$iso_w
VO O 0 $opA ac 1
VN N 0 $vdd_tt
XD3 O N 0 isolbox l=$iso_l w=$iso_w
.control
ac lin 1 10k 10k
let ca = imag(-i(va))/(2*pi*10e3)
let cg = imag(-i(vg))/(2*pi*10e3)
let co = imag(-i(vo))/(2*pi*10e3)
echo \"isosub \$&ca\" >> results.txt
echo \"wellg \$&cg\" >> results.txt
echo \"wellvdd \$&co\" >> results.txt
.endc
.end
"
set r [bench::run analysis isolbox_op $d]
set c_isosub [dict get $r isosub]; set c_wellg [dict get $r wellg]; set c_wellvdd [dict get $r wellvdd]

proc cadd {a b} { return [list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}]] }
proc csub {a b} { return [list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}]] }
# complex linear system Y v = J (Gaussian elimination, partial pivoting)
proc csolve {Y J} {
    set n [llength $J]
    for {set k 0} {$k < $n} {incr k} {
        set p $k; set best [cabs [lindex $Y $k $k]]
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            set a [cabs [lindex $Y $i $k]]; if {$a > $best} { set best $a; set p $i }
        }
        if {$p != $k} {
            set t [lindex $Y $k]; lset Y $k [lindex $Y $p]; lset Y $p $t
            set t [lindex $J $k]; lset J $k [lindex $J $p]; lset J $p $t
        }
        set piv [lindex $Y $k $k]
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            set m [cdiv [lindex $Y $i $k] $piv]
            for {set j $k} {$j < $n} {incr j} { lset Y $i $j [csub [lindex $Y $i $j] [cmul $m [lindex $Y $k $j]]] }
            lset J $i [csub [lindex $J $i] [cmul $m [lindex $J $k]]]
        }
    }
    set v [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        set s [lindex $J $i]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} { set s [csub $s [cmul [lindex $Y $i $j] [lindex $v $j]]] }
        lset v $i [cdiv $s [lindex $Y $i $i]]
    }
    return $v
}
# The converter's output current O4 - O1 for a current jin into VG, at angular
# frequency w; yg: admittance from VG to ground (the input line's far-end
# admittance). p: dict of gm/gmb/gds per device, caps. Returns {iout v(A..G)}.
set cv_nodes {A 0 B 1 C 2 D 3 X 4 G 5}
set cv_devs {M1 {O1 X A A} M2 {X X C A} M3 {X X D B} M4 {O4 X B B}
             M5 {A B G G} M6 {C B G G} M7 {D A 0 0} M8 {B A 0 0}}
proc conv_iout {w p yg jin} {
    set n 6
    set Y [lrepeat $n [lrepeat $n {0.0 0.0}]]
    set J [lrepeat $n {0.0 0.0}]
    proc ix {q} { return [expr {[dict exists $::cv_nodes $q] ? [dict get $::cv_nodes $q] : -1}] }
    proc addY {Yv i j re im} {
        upvar $Yv Y
        if {$i < 0 || $j < 0} return
        lset Y $i $j [cadd [lindex $Y $i $j] [list $re $im]]
    }
    dict for {m t} $::cv_devs {
        lassign $t d g s b
        set gm [dict get $p $m gm]; set gmb [dict get $p $m gmb]; set gds [dict get $p $m gds]
        set id [ix $d]; set ig [ix $g]; set is [ix $s]; set ib [ix $b]
        # current d -> s: gm (vg - vs) + gmb (vb - vs) + gds (vd - vs)
        foreach {row sg} [list $id 1.0 $is -1.0] {
            addY Y $row $ig [expr {$sg*$gm}] 0.0
            addY Y $row $is [expr {-$sg*($gm+$gmb+$gds)}] 0.0
            addY Y $row $ib [expr {$sg*$gmb}] 0.0
            addY Y $row $id [expr {$sg*$gds}] 0.0
        }
        # gate-source capacitance
        set c [dict get $p $m cgs]
        foreach {a b2 sg} [list $ig $ig 1 $is $is 1 $ig $is -1 $is $ig -1] { addY Y $a $b2 0.0 [expr {$sg*$w*$c}] }
    }
    # node capacitances to ground (junctions), the line's admittance at VG
    foreach q {A B C D X G} { addY Y [ix $q] [ix $q] 0.0 [expr {$w*[dict get $p c$q]}] }
    addY Y [ix G] [ix G] {*}$yg
    lset J [ix G] $jin
    set v [csolve $Y $J]
    # drain currents of M4 (into O4) and M1 (into O1), drains at ac ground
    set io {}
    foreach m {M4 M1} {
        lassign [dict get $::cv_devs $m] d g s b
        set vg [lindex $v [ix $g]]; set vs [lindex $v [ix $s]]
        set gm [dict get $p $m gm]; set gds [dict get $p $m gds]
        lappend io [csub [cmul [list $gm 0.0] [csub $vg $vs]] [cmul [list $gds 0.0] $vs]]
    }
    return [list {*}$io $v]
}
# parameters: gm, gmb, gds of the stacks at I (section 1, isolated); M2, M3, M6, M7 at
# the bias of M1, M4, M5, M8 (same current, same Vgs); M2 and M3 have their bulk on
# A and B (gmb of M1 at Vsb = 0)
set cvp [dict create]
foreach {m like} {M1 M1 M2 M1 M3 M4 M4 M4 M5 M5 M6 M5 M7 M8 M8 M8} {
    set q [dict get $nodes $like iso]
    dict set cvp $m gm [dict get $q gm]
    dict set cvp $m gds [dict get $q gds]
    dict set cvp $m gmb [expr {$m in {M2 M3} ? [dict get $q gmb] : 0.0}]
    dict set cvp $m cgs $cst
}
dict set cvp cA $c_isosub; dict set cvp cB $c_isosub
dict set cvp cC 0.0; dict set cvp cD 0.0; dict set cvp cX 0.0
dict set cvp cG $c_wellg
# the output mirrors' input nodes: every gate on IN (2/3 W L Cox, gate areas from the
# netlist) over the input's gm (gm/Id of section 3's units, times 2I = 400 nA: the sum of
# two converters' outputs at VIN = VREF)
proc gate_area_on {sub net} {
    set a 0.0
    foreach l [split [subckt_text $sub] \n] {
        if {[regexp {^X\S+ \S+ (\S+) \S+ \S+ sg13_hv_[np]mos w=(\S+) l=(\S+) ng=\S+ m=(\S+)} $l -> g w l m] && $g eq $net} {
            set a [expr {$a + [si $w]*[si $l]*$m}]
        }
    }
    return $a
}
proc si {v} { return [expr [string map {u *1e-6 n *1e-9} $v]] }
set area_p [gate_area_on pmirror IN]; set area_n [gate_area_on nmirror IN]
dict set cvp cP [expr {2.0/3*$area_p*$coxp}]; dict set cvp gP [expr {[dict get $mir_gmid XMP]*2*$I}]
dict set cvp cN [expr {2.0/3*$area_n*$cox}];  dict set cvp gN [expr {[dict get $mir_gmid XMN]*2*$I}]
# whole transfer at f: input line (y21 into VG, y22 loading VG) -> converter -> output line and C_L
proc hconv {f p rin cin r0 c0 cl} {
    set w [expr {2*acos(-1)*$f}]
    set ti [csqrt [list 0.0 [expr {$w*$rin*$cin}]]]
    set y21 [cdiv $ti [csinh $ti]]                         ;# times 1/Rin
    set y22 [cdiv [cmul $ti [ccosh $ti]] [csinh $ti]]      ;# times 1/Rin
    set yg [list [expr {[lindex $y22 0]/$rin}] [expr {[lindex $y22 1]/$rin}]]
    set jin [list [expr {[lindex $y21 0]/$rin}] [expr {[lindex $y21 1]/$rin}]]
    lassign [conv_iout $w $p $yg $jin] i4 i1
    # the output mirrors, one pole each at their input node: O4 -> XMP -> VOUT;
    # O1 -> XMD -> ND -> XMN -> VOUT (subtracted)
    set hp [cdiv {1.0 0.0} [list 1.0 [expr {$w*[dict get $p cP]/[dict get $p gP]}]]]
    set hn [cdiv {1.0 0.0} [list 1.0 [expr {$w*[dict get $p cN]/[dict get $p gN]}]]]
    set io [csub [cmul $hp $i4] [cmul [cmul $hp $hn] $i1]]
    set to [csqrt [list 0.0 [expr {$w*$r0*$c0}]]]
    set yl [cdiv [cmul $to [ccosh $to]] [csinh $to]]
    set yt [list [lindex $yl 0] [expr {[lindex $yl 1] + $w*$r0*$cl}]]
    # VOUT/VIN1 = iout R0/yt; divided by k = R0/Rin
    return [cdiv [list [expr {[lindex $io 0]*$rin}] [expr {[lindex $io 1]*$rin}]] $yt]
}
proc f3db {p rin cin r0 c0 cl} {
    set h0 [cabs [hconv 10.0 $p $rin $cin $r0 $c0 $cl]]
    set f 1e3
    while {[cabs [hconv $f $p $rin $cin $r0 $c0 $cl]]/$h0 > 1/sqrt(2) && $f < 1e7} { set f [expr {$f*1.005}] }
    return [list $f $h0]
}
lassign [f3db $cvp $rin $cin $r0 $c0 $cl] bw_cv h0cv
# the converter alone (ideal current into VG): its gain at DC and its peak
proc conv_t {w p} { lassign [conv_iout $w $p {0.0 0.0} {1.0 0.0}] i4 i1; return [cabs [csub $i4 $i1]] }
set t0 [conv_t [expr {2*acos(-1)*1.0}] $cvp]
set pk 0.0; set fpk 0.0
for {set f 1e3} {$f < 1e6} {set f [expr {$f*1.02}]} {
    set t [conv_t [expr {2*acos(-1)*$f}] $cvp]
    if {$t > $pk} { set pk $t; set fpk $f }
}
# which capacitances matter: each one left out in turn
set sens {}
foreach {what keys} {"the gate-source capacitances" cgs "the isolation-to-substrate junctions on A, B" {cA cB} "the well junction on VG" cG "the output mirrors' poles" {cP cN}} {
    set q $cvp
    foreach k $keys {
        if {$k eq "cgs"} { foreach m {M1 M2 M3 M4 M5 M6 M7 M8} { dict set q $m cgs 0.0 } } else { dict set q $k 0.0 }
    }
    lappend sens $what [lindex [f3db $q $rin $cin $r0 $c0 $cl] 0]
}
# the devices' Cgs one pair at a time
foreach {what ms} {"M1-M4 (gate X)" {M1 M2 M3 M4} "M5, M6 (gate B, source VG)" {M5 M6} "M7, M8 (gate A, source VREF)" {M7 M8}} {
    set q $cvp
    foreach m $ms { dict set q $m cgs 0.0 }
    lappend sens "Cgs of $what" [lindex [f3db $q $rin $cin $r0 $c0 $cl] 0]
}
# the hand's Cgs 20 % off either way (the 2/3 is a long-channel saturation figure)
set bw_cgs {}
foreach fac {0.8 1.2} {
    set q $cvp
    foreach m {M1 M2 M3 M4 M5 M6 M7 M8} { dict set q $m cgs [expr {$fac*$cst}] }
    lappend bw_cgs [lindex [f3db $q $rin $cin $r0 $c0 $cl] 0]
}
# the wells as first drawn (isolation of A and B at VDD): the well-to-isolation
# junction at VDD - V(A) on A and B instead of the isolation-to-substrate one
set q $cvp; dict set q cA $c_wellvdd; dict set q cB $c_wellvdd
set bw_cv_old [lindex [f3db $q $rin $cin $r0 $c0 $cl] 0]
say ""
say "The converter's loop. Node equations of one converter (nodes A, B, C, D, X, VG; M1 O1-X-A, M2 X-X-C, M3 X-X-D,"
say "M4 O4-X-B, M5 A-B-VG, M6 C-B-VG, M7 D-A-VREF, M8 B-A-VREF, bulk = source but M2 on A's well and M3 on B's; 2I into X"
say "from the cascoded top, O1, O4, VREF at ac ground), gm = [fmt [expr {[dict get $cvp M1 gm]*1e6}] 3] uS, gds (below 0.1 nS), gmb(M2, M3) = [fmt [expr {[dict get $cvp M2 gmb]*1e6}] 3] uS (section 1,"
say "stacks at I with the bulk at the source), solved as a complex linear system at each frequency. Capacitances by hand:"
say "Cox = [fmt [expr {$cox*1e3}] 3] fF/um^2 (the kit's 10u x 10u NMOS in strong inversion), so each 5u/70u stack has Cgs = 2/3 W L Cox ="
say "[fmt [expr {$cst*1e12}] 3] pF between its gate and source (the model's Cgg of a stack at I in place is [fmt $cgg_frac 2] W L Cox: the 2/3 holds);"
say "X carries four of them (M1-M4, to A, C, D, B), A two to VREF (M7, M8) and one to X, B two to VG (M5, M6) and one to X."
say "The wells (isolbox [string map {u {}} $iso_l] x [string map {u {}} $iso_w] um at the operating point): isolation to substrate [fmt [expr {$c_isosub*1e12}] 3] pF on A and on B (their"
say "isolation is the well itself), well to isolation [fmt [expr {$c_wellg*1e12}] 3] pF on VG (M5/M6's well, isolation at VREF, 0 V across it)."
say "The input line enters VG as y21 Vin - y22 v(VG) (theta/sinh theta, theta coth theta over Rin)."
say "The converter alone: O4 - O1 = [fmt $t0 4] x the current into VG at DC, peaking [fmt [expr {20*log10($pk/$t0)}] 2] dB at [fmt [expr {$fpk/1e3}] 3] kHz."
say "The output mirrors: [fmt [expr {$area_p*1e12}] 3] um^2 of PMOS gates on XMP's and XMD's inputs ([fmt [expr {[dict get $cvp cP]*1e12}] 3] pF, Cox [fmt [expr {$coxp*1e3}] 3] fF/um^2) on"
say "gm = [fmt [expr {[dict get $cvp gP]*1e6}] 3] uS: a pole at [fmt [expr {[dict get $cvp gP]/(2*acos(-1)*[dict get $cvp cP])/1e3}] 3] kHz; [fmt [expr {$area_n*1e12}] 3] um^2 of NMOS gates (cascodes and stacks) on XMN's input"
say "([fmt [expr {[dict get $cvp cN]*1e12}] 3] pF) on [fmt [expr {[dict get $cvp gN]*1e6}] 3] uS: [fmt [expr {[dict get $cvp gN]/(2*acos(-1)*[dict get $cvp cN])/1e3}] 3] kHz. O4 reaches VOUT through XMP, O1 through XMD and XMN."
say "With the RC lines and C_L: f(-3 dB) = [fmt [expr {$bw_cv/1e3}] 3] kHz (RC lines alone [fmt [expr {$bw_rc/1e3}] 3] kHz)."
say "Which capacitances matter (f(-3 dB) with each left out):"
foreach {what f} $sens { say "  $what: [fmt [expr {$f/1e3}] 3] kHz" }
say "The loop's capacitances set its peaking, which lifts the -3 dB point above the RC lines': the well junction on"
say "VG and Cgs of M7, M8 (on A) raise it, Cgs of M1-M4 (on X) lowers it, the isolation-to-substrate junctions on A and B"
say "hardly count. With every Cgs 20 % smaller or larger: [fmt [expr {[lindex $bw_cgs 0]/1e3}] 3] / [fmt [expr {[lindex $bw_cgs 1]/1e3}] 3] kHz."
say "With the A and B wells as first drawn (isolation at VDD: the well-to-isolation junction, [fmt [expr {$c_wellvdd*1e12}] 3] pF at"
say "[fmt [expr {$vdd_tt - $opA}] 2] V, on A and B instead) the same model gives [fmt [expr {$bw_cv_old/1e3}] 3] kHz."
say "The wells' gain over the first drawing comes from taking the well-to-isolation junction off A and B."
say "Left out: the diffusion junctions and the stacks' inner nodes (each stack is one device), the drain's share of"
say "the channel charge (a stack at I has C(drain, gate) about 1/3 of its Cgg in the model's charge partition, 0"
say "here), the body-to-channel capacitance of M2 and M3 (A and B to C and D), the sink and top sources' output"
say "capacitance, the mirrors' cascode nodes and the mirrors' output conductance."
row bw_hand [format %.4g [expr {$bw_cv/1e3}]] kHz "converter's loop (node equations) with the rppd RC lines and C_L"
row bw_hand_oldwells [format %.4g [expr {$bw_cv_old/1e3}]] kHz "the same with the A and B wells' isolation at VDD (as first drawn)"
# area
set gate_area [expr {16*350 + 18*(2.5*50 + 5*2) + 12*(1*20 + 2*2) + 19*(2*20 + 10) + 2*2*(10*20 + 40) + 2*(5*1.5*50 + 5*20*2) + 10}]
set dev_area [expr {1.3*$gate_area + 8*$well_overhead + 23*30.0}]
set res_body [expr {(2*$nrin + $nr0)*0.5*100.0}]
set res_area [expr {(2*$nrin + $nr0)*0.68*103.0}]
set area [expr {($dev_area + $res_area)*1.1}]
say ""
say "Area (estimate until the layout exists): gate area [fmt $gate_area 3] um^2, devices with diffusion, wells and n-wells"
say "[fmt $dev_area 3] um^2; rppd body [fmt $res_body 3] um^2, drawn at a 0.68 um pitch with heads [fmt $res_area 3] um^2; with 10 % routing"
say "[fmt [expr {$area/1e6}] 3] mm^2 against the brief's 0.04 mm^2. The resistors are [fmt [expr {100*$res_area*1.1/$area}] 2] % of it: at 260 ohm/sq and 200 nA the"
say "input span needs [fmt [expr {2*$rin/1e6}] 3] Mohm of input resistors; fewer ohms need more bias current (the 4 uA budget) or a"
say "higher-sheet resistor (rhigh, outside the brief's device set)."
row area_estimate [format %.5f [expr {$area/1e6}]] mm2 "devices [fmt $dev_area 3] + rppd [fmt $res_area 3] um^2, +10 %"

# ---------------------------------------------------------------------------------
file mkdir [file join $::build analysis]
writefile [file join $::build analysis adder_hand.txt] $out
set tsv "block\tview\tcheck\tcorner\tmeasured\tunit\tdetail\n"
foreach r $rows { append tsv [join $r \t] \n }
writefile [file join $::build results analysis.tsv] $tsv
puts "analysis: [llength $rows] figure(s) -> build/results/analysis.tsv, build/analysis/adder_hand.txt"
