#!/usr/bin/env tclsh
# Cross-corner arcs against the locked ss corner

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach file {config cell} {
    source [file join $root char $file.tcl]
}
source [file join $root tools simulation.tcl]
source [file join $root benches arcs.tcl]
source [file join $root benches cross procs.tcl]

set name [simulation::bench_start cross {CORNER PROCESS VDD TEMP DIR HEADER NETLIST}]

# Deck of every case at one set of models.
proc deck_text {title header} {
    global cell twin cases netlist vdd
    return [cross::deck $title $cell $twin $cases $header $netlist $char::driver $vdd $char::options [simulation::max_step]]
}

if {[catch {
    set cell [cell_logic::load $root $name]
    set twin [dict get $cell paired]
    set cases [arcs::cases $cell $cross::loads]
    puts stderr "cross: $name beside $twin at $corner, [llength $cases] cases a deck, 3 decks side by side"

    # the locked corner with sign-off's own header, and each skew with its
    # model files in place of the locked ones, side by side
    set decks [dict create locked.sp [deck_text "$name and $twin at $corner, written by benches/cross/run.tcl" $header]]
    set header_text [char::read_text $header]
    foreach skew $cross::skews {
        set path [file join $dir header_$skew.spice]
        set channel [open $path w]
        puts -nonewline $channel [cross::skew_header $header_text $process $skew]
        close $channel
        dict set decks $skew.sp [deck_text "$name and $twin at $skew, $temp C, written by benches/cross/run.tcl" $path]
    }
    set outputs [simulation::ngspice_all $dir $decks]
    set locked [arcs::delays [dict get $outputs locked.sp] $cell $cases $vdd $char::settled]
    dict for {stem output} $outputs {
        dict for {load time} [arcs::settle_times $output $cases] {
            puts stderr "cross: [file rootname $stem] settles [format %.2f $time] ns after its edge at [arcs::load_label $load], window [format %.2f [arcs::window $load]] ns"
        }
    }

    set twin_ratios {}
    foreach skew $cross::skews {
        set skewed [arcs::delays [dict get $outputs $skew.sp] $cell $cases $vdd $char::settled]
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
