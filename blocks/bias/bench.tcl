# Benches of the bias reference (issue 6), on the xschem netlist (view
# schematic) and, for the schematic-level planted faults of
# tests/cases/schfaults_bias.tcl, on the faulty netlists (rows: block = fault id).
#
#   temperature : IOUT at -40..125 C, VDD 3.0/3.3/3.6 V, every MOS corner x every
#                 rppd corner (15 pairs, corner names m<mos>_r<res>): worst
#                 deviation from 500 nA per pair (iout_dev_sweep), and IOUT,
#                 supply current, start-up branch current at the five flow corners
#   line        : IOUT over VDD 3.0..3.6 V (line_reg, %/V); AC from VDD to IOUT
#                 (psrr_dc at 10 Hz, psrr_100k at 100 kHz, dB re 100 %/V)
#   ripple      : IOUT's ripple at 10 kHz per volt of VDD ripple into the
#                 adder's own IBIAS termination (iout_ripple_10k, nA/V): the
#                 figure the top's supply rejection budgets (spec.yaml)
#   compliance  : IOUT into a swept voltage: highest V(IOUT) still within 1 % of
#                 IOUT at 0.7 V (compliance_vmax)
#   start-up    : VDD from 0 in 1 us (fast) and in 1 ms (slow), slow (ss, res_wcs,
#                 3.0 V) and fast (ff, res_bcs, 3.6 V) corners at -40 and 125 C,
#                 and tt 27 C: time after the ramp until IOUT stays within 1 % of
#                 its operating-point value (startup_time); the same from the
#                 zero-current state (core held off at its B node by a bench
#                 switch, released: startup_ic_time); DC sweep of VDD from 0
#                 (dc_sweep_iout_min over 3.0..3.6 V: no zero-current branch)
#   loop        : phase margin of the M1-MF follower loop (loop_pm)
#   Monte Carlo : kit mismatch sections, fixed seeds: mc_mean, mc_sigma
#   hand        : hand analysis (analysis/bias.tcl) against simulation (hand_vs_sim)
# The load of IOUT is what the adder puts there: a diode-connected sg13_hv_nmos
# 10u/4u to VSS. EMSOMA_SHORT=1 runs the short form (fewer temperatures and
# Monte Carlo runs; every check and corner is still written).
source [file join $env(EMSOMA_TOP) flow bench.tcl]

set short [expr {[info exists env(EMSOMA_SHORT)] && $env(EMSOMA_SHORT) ni {"" 0}}]
set blk   bias
set data  [file join $::build benches bias data]
file delete -force $data
file mkdir $data
set inom 500e-9

# ---------------------------------------------------------------- netlists
# netlist the schematic afresh (bench::netlist reuses an existing netlist)
xschem_netlist [file join $::top blocks bias bias.sch]
set goodnet [bench::netlist schematic bias]

# Schematic-level faults: each 'edit' script runs in a safe interpreter on $net.
proc schfaults {file} {
    set i [interp create -safe]
    $i eval {set ::faults {}; proc schfault {id spec} { dict set ::faults $id $spec }}
    $i invokehidden source $file
    set f [$i eval {set ::faults}]
    interp delete $i
    return $f
}
proc fault_netlist {id edit} {
    set i [interp create -safe]
    $i eval [list set net [readfile $::goodnet]]
    if {[catch {$i eval $edit} err]} { die "bench bias: fault $id: $err" }
    set text [$i eval {set net}]
    interp delete $i
    set f [file join $::build benches bias faults $id.spice]
    writefile $f "* $id: the good netlist with a planted fault (tests/cases/schfaults_bias.tcl)\n$text"
    return $f
}

# ---------------------------------------------------------------- deck parts
proc libs {mos res temp} {
    return ".lib cornerMOShv.lib $mos\n.lib cornerRES.lib $res\n.temp $temp\n"
}
# the block with the adder-like load on IOUT; VDD source given by the caller
proc dut {net vddline {load diode}} {
    set d ".include $net\n$vddline\nXDUT vdd 0 iout bias\n"
    if {$load eq "diode"} {
        append d "Vm iout ld 0\nXL ld ld 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1\n"
    } else {
        append d "Vm iout 0 dc 0.7\n"
    }
    return $d
}
# start-up branch current: the sensor MSL (through its diode chain MSDA..D),
# the mirror chain MS4A..D and the injector MS1
set isu_save "save all @n.xdut.xms4d.nsg13_hv_pmos\[ids\] @n.xdut.xmsdd.nsg13_hv_pmos\[ids\] @n.xdut.xms1.nsg13_hv_nmos\[ids\]"
set isu_expr "abs(@n.xdut.xms4d.nsg13_hv_pmos\[ids\]) + abs(@n.xdut.xmsdd.nsg13_hv_pmos\[ids\]) + abs(@n.xdut.xms1.nsg13_hv_nmos\[ids\])"
set isu4_expr "abs(@n.xdut.xms4d.nsg13_hv_pmos\[ids\])"

set moscorners {mos_tt mos_ss mos_ff mos_sf mos_fs}
set rescorners {res_typ res_bcs res_wcs}
proc pairname {mos res} { return "m[string range $mos 4 end]_r[string range $res 4 end]" }
set tstep [expr {$short ? 15 : 5}]
set vdds {3.0 3.3 3.6}

# ---------------------------------------------------------------- temperature
# IOUT(T, VDD) at one MOS/rppd pair (DC sweep of temperature per supply);
# returns dict {vdd temp} -> IOUT
proc tsweep_deck {unit net mos res} {
    global tstep vdds
    set d "* bias $unit: IOUT over temperature and supply, $mos $res\n[libs $mos $res 27][dut $net {Vdd vdd 0 3.3}]"
    append d ".control\nforeach v $vdds\nalter vdd dc = \$v\ndc temp -40 125 $tstep\nlet io = i(vm)\n"
    append d "wrdata [file join $::data tsw_${unit}_[pairname $mos $res]_{\$v}.txt] io\nend\necho \"done 1\" > results.txt\n.endc\n.end\n"
    return $d
}
proc tsweep_read {unit mos res} {
    global vdds
    set out [dict create]
    foreach v $vdds {
        foreach {t i} [wave [file join $::data tsw_${unit}_[pairname $mos $res]_$v.txt]] {
            dict set out [list $v [expr {round($t)}]] $i
        }
    }
    return $out
}

# ---------------------------------------------------------------- flow corners
# IOUT, supply current, start-up branch current, line regulation, PSRR
proc corner_op {unit net corner} {
    global isu_save isu_expr isu4_expr
    set c [dict get $bench::corners $corner]
    set v [dict get $c vdd]
    set d "* bias $unit: operating point, line, PSRR at $corner\n"
    append d [libs [dict get $c mos] [dict get $c res] [dict get $c temp]]
    append d [dut $net "Vdd vdd 0 dc $v ac 1"]
    # the start-up branch current is read from device internals by name: on
    # the schematic only (the extraction renames the devices)
    if {$::view eq "schematic"} {
        append d ".control\n$isu_save\nop\nlet isu = $isu_expr\nlet isu4 = $isu4_expr\nlet idd = -i(vdd)\n"
        append d "echo \"iout \$&i(vm)\" > results.txt\necho \"idd \$&idd\" >> results.txt\necho \"isu \$&isu\" >> results.txt\necho \"isu4 \$&isu4\" >> results.txt\n"
    } else {
        append d ".control\nop\nlet idd = -i(vdd)\n"
        append d "echo \"iout \$&i(vm)\" > results.txt\necho \"idd \$&idd\" >> results.txt\n"
    }
    append d "dc vdd 2.95 3.65 0.01\nlet io = i(vm)\nmeas dc i30 find io at=3.0\nmeas dc i33 find io at=3.3\nmeas dc i36 find io at=3.6\n"
    append d "echo \"i30 \$&i30\" >> results.txt\necho \"i33 \$&i33\" >> results.txt\necho \"i36 \$&i36\" >> results.txt\n"
    append d "wrdata [file join $::data line_${unit}_$corner.txt] io\n"
    append d "ac dec 10 1 1e7\nlet ia = abs(i(vm))\nmeas ac a10 find ia at=10\nmeas ac a100k find ia at=1e5\n"
    append d "echo \"a10 \$&a10\" >> results.txt\necho \"a100k \$&a100k\" >> results.txt\n"
    append d "wrdata [file join $::data psrr_${unit}_$corner.txt] ia\n.endc\n.end\n"
    return [bench::run bias ${unit}_op_$corner $d]
}

# IOUT into a swept output voltage (the load's diode replaced by a source)
proc compliance {unit net corner} {
    set c [dict get $bench::corners $corner]
    set v [dict get $c vdd]
    set d "* bias $unit: output compliance at $corner\n"
    append d [libs [dict get $c mos] [dict get $c res] [dict get $c temp]]
    append d [dut $net "Vdd vdd 0 $v" source]
    append d ".control\ndc vm 0 $v 0.005\nlet io = i(vm)\nwrdata [file join $::data compliance_${unit}_$corner.txt] io\n"
    append d "meas dc i07 find io at=0.7\necho \"i07 \$&i07\" > results.txt\n.endc\n.end\n"
    set r [bench::run bias ${unit}_comp_$corner $d]
    set i07 [dict get $r i07]
    # highest V(IOUT), going up from 0.7 V, with IOUT still within 1 % of IOUT(0.7 V)
    set vmax 0.7
    foreach {vv ii} [wave [file join $::data compliance_${unit}_$corner.txt]] {
        if {$vv < 0.7} continue
        if {abs($ii / $i07 - 1.0) > 0.01} break
        set vmax $vv
    }
    return [list $i07 $vmax]
}

# IOUT's ripple at 10 kHz into the adder's own IBIAS termination: ten nbs
# self-cascoded diodes and the gates of its two nbs mirrors (XNR, XNV, whose
# drains sit on PMOS diodes that follow VDD: here on VDD), as in
# blocks/adder/adder.sch; nbs from its schematic (blocks/adder/nbs.sch)
set nbsnet [dict get [xschem_netlist [file join $::top blocks adder nbs.sch]] sim]
proc ripple10k {unit net corner} {
    set c [dict get $bench::corners $corner]
    set d "* bias $unit: IOUT ripple at 10 kHz into the adder's IBIAS termination at $corner\n"
    append d [libs [dict get $c mos] [dict get $c res] [dict get $c temp]]
    append d ".include $net\n.include $::nbsnet\nVdd vdd 0 dc [dict get $c vdd] ac 1\nXDUT vdd 0 iout bias\nVm iout ib 0\n"
    for {set k 0} {$k < 10} {incr k} { append d "XIB$k ib ib 0 nbs\n" }
    append d "XNR vdd ib 0 nbs\nXNV vdd ib 0 nbs\n"
    append d ".control\nop\necho \"vib \$&v(ib)\" > results.txt\nac lin 1 1e4 1e4\nlet r = mag(i(vm))\nlet re = real(i(vm))\nlet im = imag(i(vm))\n"
    append d "echo \"r \$&r\" >> results.txt\necho \"re \$&re\" >> results.txt\necho \"im \$&im\" >> results.txt\n.endc\n.end\n"
    return [bench::run bias ${unit}_rip_$corner $d]
}

# wrdata file -> flat list {x y x y ...} (first vector)
proc wave {file} {
    set out {}
    foreach line [split [readfile $file] \n] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} { lappend out [lindex $line 0] [lindex $line 1] }
    }
    return $out
}

# ---------------------------------------------------------------- start-up
# cases: name {mos res temp vdd}
set sucases {
    ss_m40 {mos_ss res_wcs -40 3.0}
    ss_125 {mos_ss res_wcs 125 3.0}
    ff_m40 {mos_ff res_bcs -40 3.6}
    ff_125 {mos_ff res_bcs 125 3.6}
    tt_27  {mos_tt res_typ 27  3.3}
}
set ramps {fast 1e-6 slow 1e-3}
set settle_window 300e-6

# time after t0 until IOUT stays within 1 % of target (window end if never)
proc settle {file t0 tend target} {
    set last $t0
    foreach {t i} [wave $file] {
        if {abs($i - $target) > 0.01 * abs($target)} { set last $t }
    }
    if {$last >= $tend * 0.999} { return [expr {$tend - $t0}] }
    return [expr {max(0.0, $last - $t0)}]
}

# supply ramp from 0: the deck (the settle time is read from its waveform)
proc startup_deck {unit net case ramp} {
    global sucases ramps settle_window
    lassign [dict get $sucases $case] mos res temp v
    set tr [dict get $ramps $ramp]
    set tend [expr {$tr + $settle_window}]
    # print step (ngspice also caps its time step at it): 0.5 us gives the same
    # settling time as 0.05 us within 0.6 us (ff, -40 C, fast edge, extracted:
    # 51.2 vs 51.8 us) at a seventh of the CPU time
    set step [expr {$ramp eq "fast" ? 0.5e-6 : 1e-6}]
    set f [file join $::data startup_${unit}_${case}_$ramp.txt]
    set d "* bias $unit: start-up, VDD 0 -> $v V in $tr s, $mos $res $temp C\n[libs $mos $res $temp]"
    append d [dut $net "Vdd vdd 0 pwl(0 0 $tr $v)"]
    append d ".option method=gear\n.control\ntran $step $tend\nlet io = i(vm)\nwrdata $f io v(vdd)\n"
    append d "echo \"done 1\" > results.txt\n.endc\n.end\n"
    return [list $d $f $tr $tend]
}

# zero-current state: ngspice holds the core's nodes A and B at 0 V for the
# operating point (.ic without uic: every other node, the start-up's Y
# included, takes its DC value with the core off) and releases them at t = 0
proc startup_ic_deck {unit net case} {
    global sucases settle_window
    lassign [dict get $sucases $case] mos res temp v
    set tend $settle_window
    set f [file join $::data startupic_${unit}_$case.txt]
    set d "* bias $unit: start from the zero-current state, $mos $res $temp C $v V\n[libs $mos $res $temp]"
    append d [dut $net "Vdd vdd 0 $v"]
    append d ".ic v(xdut.a)=0 v(xdut.b)=0\n"
    append d ".option method=gear\n.control\ntran 0.5u $tend\nlet io = i(vm)\nwrdata $f io v(xdut.y)\n"
    append d "meas tran i0 find io at=0\nmeas tran y0 find v(xdut.y) at=0\n"
    append d "echo \"i0 \$&i0\" > results.txt\necho \"y0 \$&y0\" >> results.txt\n.endc\n.end\n"
    return [list $d $f 0 $tend]
}

# DC sweep of VDD from 0 (no transient): the lowest IOUT over 3.0..3.6 V
proc dcsweep {unit net corner} {
    set c [dict get $bench::corners $corner]
    set f [file join $::data dcsweep_${unit}_$corner.txt]
    set d "* bias $unit: DC sweep of VDD from 0 at $corner\n"
    append d [libs [dict get $c mos] [dict get $c res] [dict get $c temp]]
    append d [dut $net "Vdd vdd 0 0"]
    append d ".control\ndc vdd 0 3.6 0.01\nlet io = i(vm)\nwrdata $f io\necho \"done 1\" > results.txt\n.endc\n.end\n"
    bench::run bias ${unit}_dc_$corner $d
    set min 1.0
    foreach {vv ii} [wave $f] { if {$vv >= 2.999 && $ii < $min} { set min $ii } }
    return $min
}

# ---------------------------------------------------------------- follower loop
# Loop gain of the M1-MF loop, broken at MF's gate (bench copy of the netlist:
# 1 GH from A to the gate keeps the DC path, 1 kF injects the AC test signal):
# T = -v(A)/v(gate); phase margin = 180 + phase(T) at |T| = 1
proc loopgain {unit net corner} {
    set c [dict get $bench::corners $corner]
    set text [readfile $net]
    if {![regsub -line {^(XMF \S+ )A } $text {\1AG } text]} { die "bench bias: no MF gate on A in $net" }
    regsub {(\n\.ends)} $text "\nLbrk A AG 1e9\nCinj AG lgsrc 1e3\nVlg lgsrc 0 dc 0 ac 1\\1" text
    set ln [file join $::build benches bias nets ${unit}_loop.spice]
    writefile $ln $text
    set d "* bias $unit: follower loop gain at $corner\n[libs [dict get $c mos] [dict get $c res] [dict get $c temp]]"
    append d [dut $ln "Vdd vdd 0 [dict get $c vdd]"]
    append d ".control\nac dec 50 10 1e9\nlet tl = -v(xdut.a)/v(xdut.ag)\nlet mag = db(tl)\nlet ph = 180/pi*cph(tl)\n"
    append d "meas ac fu when mag=0 fall=1\nmeas ac phu find ph when mag=0 fall=1\nmeas ac g0 find mag at=10\n"
    append d "echo \"fu \$&fu\" > results.txt\necho \"phu \$&phu\" >> results.txt\necho \"g0 \$&g0\" >> results.txt\n.endc\n.end\n"
    set r [bench::run bias ${unit}_loop_$corner $d]
    # cph is continuous from 10 Hz: a loop whose phase rises (the planted fault
    # without MCC reads +215 deg at unity gain) needs it wrapped to -180..180
    # before the margin is read (+215 is -145: 35 deg of margin, not 395)
    set ph [dict get $r phu]
    set ph [expr {$ph - 360.0 * round($ph / 360.0)}]
    return [list [expr {180.0 + $ph}] [dict get $r fu] [dict get $r g0]]
}
proc run_loop {unit net} {
    foreach corner {tt ss_m40_3v0 ff_125_3v6} {
        lassign [loopgain $unit $net $corner] pm fu g0
        bench::row $unit $::view loop_pm $corner [format %.2f $pm] deg \
            "unity gain [format %.0f [expr {$fu/1e3}]] kHz, DC loop gain [format %.1f $g0] dB"
    }
}

# ---------------------------------------------------------------- Monte Carlo
proc montecarlo {unit net n} {
    set d "* bias $unit: Monte Carlo (kit mismatch), tt 27 C 3.3 V, $n runs\n"
    append d ".lib cornerMOShv.lib mos_tt_mismatch\n.lib cornerRES.lib res_typ_mismatch\n.temp 27\n"
    append d [dut $net "Vdd vdd 0 3.3"]
    append d ".control\nlet n = 0\nlet runs = $n\nlet vals = vector(runs)\n"
    set mf [file join $::data mc_$unit.txt]
    file delete -force $mf
    append d "while n < runs\nlet seed = n + 1\nsetseed \$&seed\nmc_source\nop\nlet vals\[n\] = i(vm)\necho \"\$&seed \$&i(vm)\" >> $mf\nlet n = n + 1\nend\n"
    append d "let mean = mean(vals)\nlet sig = sqrt(mean((vals - mean)^2))\n"
    append d "echo \"mean \$&mean\" > results.txt\necho \"sigma \$&sig\" >> results.txt\n"
    append d ".endc\n.end\n"
    return [bench::run bias ${unit}_mc $d]
}

# a figure this bench already wrote (in the view being measured)
proc rowval {block check corner} {
    foreach r $bench::rows {
        if {[lindex $r 0] eq $block && [lindex $r 1] eq $::view && [lindex $r 2] eq $check && [lindex $r 3] eq $corner} { return [lindex $r 4] }
    }
    die "bench bias: no $check at $corner yet"
}

# ================================================================ good cell
# start-up target: the operating point of the same netlist at the case's
# corner, temperature and supply (a circuit stuck at zero current still has its
# right operating point: the transient never reaches it)
proc su_op_deck {unit net case} {
    global sucases
    lassign [dict get $sucases $case] mos res temp v
    set d "* bias $unit: operating point at start-up case $case\n[libs $mos $res $temp]"
    append d [dut $net "Vdd vdd 0 $v"]
    append d ".control\nop\necho \"iout \$&i(vm)\" > results.txt\n.endc\n.end\n"
    return $d
}
proc run_startup {unit net {cases {}} {ramplist {}} {ic 1}} {
    global sucases ramps
    if {![llength $cases]} { set cases [dict keys $sucases] }
    if {![llength $ramplist]} { set ramplist [dict keys $ramps] }
    # every transient of this unit at once (they are independent)
    set decks [dict create]; set post [dict create]
    foreach case $cases {
        dict set decks ${unit}_op_su_$case [su_op_deck $unit $net $case]
        foreach ramp $ramplist {
            lassign [startup_deck $unit $net $case $ramp] d f t0 tend
            dict set decks ${unit}_su_${case}_$ramp $d
            dict set post ${unit}_su_${case}_$ramp [list startup_time ${case}_$ramp $case $f $t0 $tend]
        }
        if {!$ic} continue
        lassign [startup_ic_deck $unit $net $case] d f t0 tend
        dict set decks ${unit}_ic_$case $d
        dict set post ${unit}_ic_$case [list startup_ic_time $case $case $f $t0 $tend]
    }
    set res [bench::run_many bias $decks]
    dict for {name p} $post {
        lassign $p check corner case f t0 tend
        set target [dict get $res ${unit}_op_su_$case iout]
        set ts [settle $f $t0 $tend $target]
        if {$check eq "startup_time"} {
            bench::row $unit $::view startup_time $corner [format %.3f [expr {$ts*1e6}]] us \
                "to 1 % of [format %.1f [expr {$target*1e9}]] nA after the ramp"
        } else {
            set r [dict get $res $name]
            bench::row $unit $::view startup_ic_time $corner [format %.3f [expr {$ts*1e6}]] us \
                "from A = B = 0 V (IOUT [format %.3g [dict get $r i0]] A, Y [format %.2f [dict get $r y0]] V at t=0) to 1 % of [format %.1f [expr {$target*1e9}]] nA"
        }
    }
}

# every figure of a view (schematic: the xschem netlist; pex: Magic's extraction
# of the layout, also of the layout's planted faults); the loop-gain bench edits
# device lines by name and runs on the schematic only
proc measure {unit net} {
    global moscorners rescorners inom tstep vdds data short fc sweep
    set fc {tt ss_m40_3v0 ff_125_3v6 sf_27_3v3 fs_27_3v3}
    # a planted layout fault needs only what it must fail: the operating
    # point at the flow corners and the start-up
    set full [expr {$unit eq "bias"}]
    set expect {}
    if {!$full} { set expect [lindex [dict get [readfile [file join $::build units $unit unit.tcl]] expect] 0] }

    # temperature x corners x supply
    # (a fault keeps the good cell's sweep of this view: its start-up targets)
    if {$full} { set sweep [dict create] }
    # MOS x rppd corner pairs; the extracted view's short (CI) form takes the
    # three pairs that bound the spread (typical, and the two worst of the
    # schematic: ss with res_bcs, ff with res_wcs)
    set pairs {}
    foreach mos $moscorners { foreach res $rescorners { lappend pairs [list $mos $res] } }
    if {$::view eq "pex" && $short} { set pairs {{mos_tt res_typ} {mos_ss res_bcs} {mos_ff res_wcs}} }
    if {!$full} { set pairs {} }
    set decks [dict create]
    foreach pr $pairs { lassign $pr mos res; dict set decks ${unit}_t_[pairname $mos $res] [tsweep_deck $unit $net $mos $res] }
    if {[dict size $decks]} { bench::run_many bias $decks }
    foreach pr $pairs {
        lassign $pr mos res
        set r [tsweep_read $unit $mos $res]
        dict set sweep [list $mos $res] $r
        set p [pairname $mos $res]
        set vals [dict values $r]
        set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
        set dev [expr {100.0 * max(abs($lo / $inom - 1), abs($hi / $inom - 1))}]
        set chk [expr {$res eq "res_typ" ? "iout_dev_sweep" : "iout_dev_sweep_rescorner"}]
        bench::row $unit $::view $chk $p [format %.3f $dev] % \
            "min [format %.1f [expr {$lo*1e9}]] nA max [format %.1f [expr {$hi*1e9}]] nA over -40..125 C (step $tstep), 3.0-3.6 V"
        bench::row $unit $::view iout_min_sweep $p [format %.2f [expr {$lo*1e9}]] nA
        bench::row $unit $::view iout_max_sweep $p [format %.2f [expr {$hi*1e9}]] nA
        # data for the datasheet: T  I(3.0) I(3.3) I(3.6)
        set txt "# T_C iout_3v0_nA iout_3v3_nA iout_3v6_nA ($mos $res)\n"
        foreach t [lsort -integer -unique [lmap k [dict keys $r] {lindex $k 1}]] {
            append txt $t
            foreach v $vdds { append txt " [format %.3f [expr {[dict get $r [list $v $t]]*1e9}]]" }
            append txt \n
        }
        if {$::view eq "schematic"} { writefile [file join $data tsweep_$p.txt] $txt }
    }

    # flow corners: operating point, line, PSRR, compliance, DC sweep
    foreach corner $fc {
        set r [corner_op $unit $net $corner]
        set io [dict get $r iout]
        bench::row $unit $::view iout $corner [format %.3f [expr {$io*1e9}]] nA
        bench::row $unit $::view idd $corner [format %.4f [expr {[dict get $r idd]*1e6}]] uA "whole block incl. IOUT"
        if {[dict exists $r isu]} {
            bench::row $unit $::view startup_branch_current $corner [format %.4f [expr {[dict get $r isu]*1e9}]] nA "MSL (MSDA-D), MS4A-D and MS1, settled"
            bench::row $unit $::view startup_pullup_current $corner [format %.4f [expr {[dict get $r isu4]*1e9}]] nA "MS4A-D alone (the pull-up on Y)"
        }
        if {[dict get $r i33] > 0.0} {
            set lr [expr {100.0 * ([dict get $r i36] - [dict get $r i30]) / [dict get $r i33] / 0.6}]
            bench::row $unit $::view line_reg $corner [format %.4f $lr] %/V "IOUT 3.0 -> 3.6 V"
        }
        foreach {k key} {psrr_dc a10 psrr_100k a100k} {
            # a circuit left at zero current (a start-up fault's operating
            # point) has no ripple to measure: no row (missing fails the good cell)
            if {$io <= 0.0 || [dict get $r $key] <= 0.0} continue
            set psrr [expr {-20.0 * log10([dict get $r $key] * 1.0 / $io)}]
            bench::row $unit $::view $k $corner [format %.2f $psrr] dB "re 100 %/V"
        }
        if {!$full} continue
        lassign [compliance $unit $net $corner] i07 vmax
        bench::row $unit $::view compliance_vmax $corner [format %.3f $vmax] V "IOUT within 1 % of IOUT(0.7 V) = [format %.1f [expr {$i07*1e9}]] nA"
        set dmin [dcsweep $unit $net $corner]
        bench::row $unit $::view dc_sweep_iout_min $corner [format %.3f [expr {$dmin*1e9}]] nA "DC sweep of VDD from 0; lowest IOUT over 3.0-3.6 V"
    }

    if {$full} {
        foreach corner {tt ss_m40_3v0 ff_125_3v6} {
            set r [ripple10k $unit $net $corner]
            bench::row $unit $::view iout_ripple_10k $corner [format %.3f [expr {[dict get $r r]*1e9}]] nA/V \
                "[format %.2f [expr {[dict get $r re]*1e9}]][format %+.2f [expr {[dict get $r im]*1e9}]]j nA/V, IBIAS at [format %.3f [dict get $r vib]] V"
        }
    }
    if {$::view eq "schematic"} { run_loop $unit $net }

    if {$full} {
        run_startup $unit $net
    } elseif {$expect ne "iout"} {
        # a start-up fault must fail somewhere: the cold slow corner and tt on
        # the fast edge (short form), every case (full form)
        if {$short} { run_startup $unit $net {ss_m40 tt_27} fast 0 } else { run_startup $unit $net }
    }
    if {!$full} return

    # Monte Carlo
    # short form: 100 runs on the schematic, 40 on the extraction (each run
    # re-reads the netlist: 6 s of CPU per run there); sigma 1.0 % vs a 3 % limit
    set nmc [expr {$short ? ($::view eq "pex" ? 40 : 100) : 1000}]
    set r [montecarlo $unit $net $nmc]
    bench::row $unit $::view mc_mean tt [format %.3f [expr {[dict get $r mean]*1e9}]] nA "$nmc runs"
    bench::row $unit $::view mc_sigma tt [format %.4f [expr {100.0*[dict get $r sigma]/[dict get $r mean]}]] % "$nmc runs, sigma/mean"

    # hand analysis against simulation (flow corners the analysis computes)
    set hand [exec tclsh [file join $::top analysis bias.tcl] -hand]
    foreach corner {tt ss_m40_3v0 ff_125_3v6} {
        set sim [rowval $unit iout $corner]
        set h [expr {[dict get $hand $corner] * 1e9}]
        bench::row $unit $::view hand_vs_sim $corner [format %.3f [expr {100.0 * ($sim / $h - 1)}]] % \
            "hand [format %.1f $h] nA, simulated [format %.1f $sim] nA"
    }


}
set fc {tt ss_m40_3v0 ff_125_3v6 sf_27_3v3 fs_27_3v3}
set ::view schematic
measure bias $goodnet
set ::view pex
set data [file join $::build benches bias data_pex]
file delete -force $data; file mkdir $data
foreach u [bench::units_for bias {iout startup_time startup_ic_time iout_dev_sweep}] {
    measure $u [bench::netlist pex $u]
}
set ::view schematic
set data [file join $::build benches bias data]

# ================================================================ schematic faults
dict for {id spec} [schfaults [file join $::top tests cases schfaults_bias.tcl]] {
    if {[dict get $spec cell] ne "bias"} continue
    set net [fault_netlist $id [dict get $spec edit]]
    switch [dict get $spec expect] {
        iout {
            foreach corner $fc {
                set r [corner_op $id $net $corner]
                bench::row $id schematic iout $corner [format %.3f [expr {[dict get $r iout]*1e9}]] nA "planted fault"
            }
        }
        startup_time {
            # short form: the cold slow corner and tt on the fast edge (each
            # fault must fail somewhere)
            if {$short} { run_startup $id $net {ss_m40 tt_27} fast 0 } else { run_startup $id $net }
        }
        loop_pm { run_loop $id $net }
        iout_ripple_10k {
            foreach corner {tt ss_m40_3v0 ff_125_3v6} {
                set r [ripple10k $id $net $corner]
                bench::row $id schematic iout_ripple_10k $corner [format %.3f [expr {[dict get $r r]*1e9}]] nA/V "planted fault"
            }
        }
        default { die "bench bias: fault $id expects [dict get $spec expect], which this bench does not measure" }
    }
}

bench::write [lindex $argv 0]
