# Helpers for ngspice benches (sourced by blocks/*/bench.tcl, plain tclsh).
# A bench builds decks from text, runs ngspice in batch, and reads back the
# numbers the deck's .control wrote with   echo "name $&vector" >> results.txt
source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::top   $::env(EMSOMA_TOP)
set ::build [file join $::top build]

namespace eval bench {
    variable rows {}
    # Corners: MOS and rppd process library sections, temperature (C), supply (V).
    variable corners [dict create \
        tt          {mos mos_tt res res_typ temp 27  vdd 3.3} \
        ss_m40_3v0  {mos mos_ss res res_wcs temp -40 vdd 3.0} \
        ff_125_3v6  {mos mos_ff res res_bcs temp 125 vdd 3.6} \
        sf_27_3v3   {mos mos_sf res res_typ temp 27  vdd 3.3} \
        fs_27_3v3   {mos mos_fs res res_typ temp 27  vdd 3.3}]
}

# Netlist of a unit in a view: schematic (xschem, simulation form) or pex (Magic).
# A unit is a good cell (unit = cell) or a planted fault of one (its pex view is
# the faulty layout's extraction; its schematic view is the good schematic).
proc bench::netlist {view unit} {
    set cell [bench::cell_of $unit]
    switch $view {
        schematic { set f [file join $::build xschem $cell $cell.spice]
                    set sch [glob -nocomplain $::top/blocks/*/$cell.sch]
                    if {![file exists $f] && [llength $sch]} { xschem_netlist [lindex $sch 0] }
                    # a generator test cell without a schematic: its reference netlist
                    if {![llength $sch]} { set f [bench::cdl_to_sim $cell] } }
        pex       { set f [file join $::build units $unit pex $cell.spice] }
        default   { die "bench: unknown view $view" }
    }
    if {![file exists $f]} { die "bench: no $view netlist of $unit ($f)" }
    return $f
}

# Simulation form of a cell's reference netlist (element lines -> kit subcircuit
# calls): M/R lines become X calls of sg13_hv_nmos/pmos and rppd.
proc bench::cdl_to_sim {cell} {
    set cdl [file join $::build units $cell layout $cell.cdl]
    if {![file exists $cdl]} { die "bench: no reference netlist $cdl" }
    set out "* simulation form of $cdl\n"
    foreach line [split [readfile $cdl] \n] {
        if {[regexp -nocase {^\s*([MR])(\S*)\s+(.*)$} $line -> k name rest]} {
            set line "X$k$name [string tolower $rest]"
        }
        append out $line \n
    }
    set f [file join $::build units $cell layout $cell.sim.spice]
    writefile $f $out
    return $f
}

proc bench::cell_of {unit} {
    set f [file join $::build units $unit unit.tcl]
    if {![file exists $f]} { return $unit }
    return [dict get [readfile $f] cell]
}

# The units a bench runs on for a good cell: the cell itself, then every planted
# fault of that cell whose expected check is one of 'checks' (bench figures).
proc bench::units_for {cell checks} {
    set out [list $cell]
    foreach f [lsort [glob -nocomplain [file join $::build units * unit.tcl]]] {
        set u [readfile $f]
        if {[dict get $u kind] eq "fault" && [dict get $u cell] eq $cell
            && [lindex [dict get $u expect] 0] in $checks} {
            lappend out [dict get $u id]
        }
    }
    return $out
}

# The .lib lines and .temp of a corner.
proc bench::corner_lines {corner} {
    variable corners
    set c [dict get $corners $corner]
    return ".lib cornerMOShv.lib [dict get $c mos]\n.lib cornerRES.lib [dict get $c res]\n.temp [dict get $c temp]\n"
}
proc bench::vdd {corner} { variable corners; return [dict get $corners $corner vdd] }

# Each ngspice run records its CPU seconds (user+system) in cpu.txt beside its
# deck, where /usr/bin/time exists: `make timing` adds them up per block (where
# the time of the short CI form goes; nothing passes or fails on it).
proc bench::timer {} {
    if {[file executable /usr/bin/time]} { return [list /usr/bin/time -f %U+%S -o cpu.txt] }
    return {}
}

# Monte Carlo warm start: a deck of its own solves the nominal operating
# point and writes it as .nodeset lines (bench::mc_warm in its .control, into
# its folder's nodeset.inc); the Monte Carlo decks include that file
# (bench::mc_include FILE in their netlist), so each run's operating point
# starts from the nominal one. It must exist when the deck is first read:
# mc_source re-reads the stored deck, not the files it includes (measured: a
# nodeset written inside the Monte Carlo deck itself changed nothing).
# Adder, schematic, tt, 12 runs: 119.5 s -> 56.3 s CPU, figures equal to 5 digits.
# On an extraction it costs time instead (blocks/adder/bench_procs.tcl montecarlo).
proc bench::mc_include {file} { return ".include $file" }
proc bench::mc_warm {} {
    return "op\nwrnodev nodeset.inc\nshell sed -i s/^.ic/.nodeset/ nodeset.inc\necho \"done 1\" >> results.txt\n"
}
# The kit's .spiceinit in a deck folder, with ngspice's OpenMP device
# evaluation on one thread: by default (num_threads 2) the second thread
# mostly spins. Measured on adder_top (quiet machine, same deck, identical
# output files): a schematic DC sweep 5.4 -> 3.3 s CPU (wall 3.1 -> 3.3 s), an
# extraction operating point 6.6 -> 4.3 s CPU (wall 3.9 -> 4.3 s); with
# several ngspice at once on few cores the spinning thread only takes CPU
# from the others.
proc bench::spiceinit {dir} {
    file copy -force [file join [kitdir] libs.tech ngspice .spiceinit] $dir/.spiceinit
    set h [open $dir/.spiceinit a]
    puts $h "\n* emsoma (flow/bench.tcl): one thread per ngspice\nset num_threads=1"
    close $h
}
proc bench::deckdir {dir deck} {
    file delete -force $dir
    file mkdir $dir
    bench::spiceinit $dir
    writefile $dir/nodeset.inc "* operating point of the nominal circuit (bench::mc_warm)\n"
    writefile $dir/deck.spice $deck
}

# Run one deck in build/benches/BLOCK/NAME/; return dict of the numbers it echoed.
proc bench::run {block name deck} {
    set dir [file join $::build benches $block $name]
    bench::deckdir $dir $deck
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}[bench::timer] ngspice -b deck.spice >& ngspice.log} err]
    cd $here
    if {![file exists $dir/results.txt]} {
        set tail [lrange [split [readfile $dir/ngspice.log] \n] end-20 end]
        die "bench $block/$name: ngspice wrote no results ($dir/ngspice.log):\n[join $tail \n]"
    }
    set out [dict create]
    foreach line [split [readfile $dir/results.txt] \n] {
        if {[llength $line] == 2} { dict set out [lindex $line 0] [lindex $line 1] }
    }
    return $out
}

# Run several decks at once (at most EMSOMA_JOBS ngspice processes), each in
# build/benches/BLOCK/NAME/; returns a dict NAME -> numbers it echoed.
proc bench::run_many {block decks} {
    set dirs {}
    dict for {name deck} $decks {
        set dir [file join $::build benches $block $name]
        bench::deckdir $dir $deck
        lappend dirs $dir
    }
    writefile [file join $::build benches $block _batch.txt] "[join $dirs \n]\n"
    catch {exec xargs -P $::ncpu -I@ sh -c "cd \"@\" && exec [bench::timer] ngspice -b deck.spice > ngspice.log 2>&1" \
               < [file join $::build benches $block _batch.txt]}
    set out [dict create]
    foreach dir $dirs name [dict keys $decks] {
        if {![file exists $dir/results.txt]} {
            set tail [lrange [split [readfile $dir/ngspice.log] \n] end-20 end]
            die "bench $block/$name: ngspice wrote no results ($dir/ngspice.log):\n[join $tail \n]"
        }
        set r [dict create]
        foreach line [split [readfile $dir/results.txt] \n] {
            if {[llength $line] == 2} { dict set r [lindex $line 0] [lindex $line 1] }
        }
        dict set out $name $r
    }
    return $out
}

proc bench::row {block view check corner value unit {detail -}} {
    variable rows
    if {![string is double -strict $value]} { die "bench: $block $check $corner: '$value' is not a number" }
    lappend rows [list $block $view $check $corner $value $unit $detail]
}

proc bench::write {file} {
    variable rows
    set out "block\tview\tcheck\tcorner\tmeasured\tunit\tdetail\n"
    foreach r $rows { append out [join $r \t] \n }
    writefile $file $out
    puts "bench: [llength $rows] figure(s) -> $file"
}
