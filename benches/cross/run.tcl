#!/usr/bin/env tclsh
# Cross-corner arcs against the locked ss corner

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach file {config cell} {
    source [file join $root char $file.tcl]
}
source [file join $root tools simulation.tcl]
source [file join $root benches cross procs.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: run.tcl CELL (run by signoff with SIGNOFF_* set)"
    exit 2
}
set name [lindex $argv 0]
foreach key {CORNER PROCESS VDD TEMP DIR HEADER NETLIST} {
    if {![info exists env(SIGNOFF_$key)]} {
        puts stderr "cross: SIGNOFF_$key is not set"
        exit 2
    }
    set [string tolower $key] $env(SIGNOFF_$key)
}

# Run one deck in the bench's folder and return its delays.
proc run_deck {stem title header} {
    global cell twin cases netlist vdd temp dir
    puts stderr "cross: $stem"
    set text [cross::deck $title $cell $twin $cases $header $netlist $char::driver $vdd $temp $char::options]
    set output [simulation::ngspice $dir $stem.sp $text]
    return [cross::delays $output $cell $cases $vdd $char::settled]
}

if {[catch {
    set cell [cell_logic::load $root $name]
    set twin [dict get $cell paired]
    set cases [cross::cases $cell $cross::loads]
    puts stderr "cross: $name beside $twin at $corner, [llength $cases] cases a deck, 3 decks"

    # locked corner, with signoff's own header
    set locked [run_deck locked "$name and $twin at $corner, written by benches/cross/run.tcl" $header]

    # each skew, with its model files in place of the locked ones
    set header_text [char::read_text $header]
    set twin_ratios {}
    foreach skew $cross::skews {
        set path [file join $dir header_$skew.spice]
        set channel [open $path w]
        puts -nonewline $channel [cross::skew_header $header_text $process $skew]
        close $channel
        set skewed [run_deck $skew "$name and $twin at $skew, $temp C, written by benches/cross/run.tcl" $path]

        set own [cross::ratios [dict get $locked own] [dict get $skewed own]]
        set kit [cross::ratios [dict get $locked twin] [dict get $skewed twin]]
        dict for {arc ratio} $own {
            puts "${skew}_${arc}_ratio = [format %.4f $ratio]"
        }
        lassign [cross::worst $own] arc worst
        lassign [cross::worst $kit] kit_arc kit_worst
        set kit_slowest [cross::slowest_ratio [dict get $locked twin] [dict get $skewed twin]]
        puts "${skew}_worst_ratio = [format %.4f $worst]"
        puts "${skew}_twin_worst_ratio = [format %.4f $kit_worst]"
        puts "${skew}_twin_slowest_ratio = [format %.4f $kit_slowest]"
        puts stderr "cross: $skew largest ratio [format %.4f $worst] on $arc; $twin [format %.4f $kit_worst] on $kit_arc, slowest arc [format %.4f $kit_slowest]"
        lappend twin_ratios $kit_slowest
    }

    # A twin that is not faster at either skew means the skew decks ran the
    # locked models; its rows fail on this figure.
    puts "twin_slowest_ratio = [format %.4f [tcl::mathfunc::max {*}$twin_ratios]]"
} message]} {
    puts stderr "cross: [regsub {^cross: } $message {}]"
    exit 1
}
