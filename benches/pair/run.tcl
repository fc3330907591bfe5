#!/usr/bin/env tclsh
# Every arc of a cell beside its kit twin, every pin behind buf_1

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach file {config cell} {
    source [file join $root char $file.tcl]
}
source [file join $root tools simulation.tcl]
source [file join $root benches arcs.tcl]
source [file join $root benches pair procs.tcl]

set name [simulation::bench_start pair {CORNER VDD DIR HEADER NETLIST}]

if {[catch {
    set cell [cell_logic::load $root $name]
    set twin [dict get $cell paired]
    set cases [arcs::cases $cell $pair::loads]
    puts stderr "pair: $name beside $twin at $corner, [llength $cases] cases"

    # one deck, every pin of both cells behind its own buf_1
    set inputs [dict get $cell inputs]
    set ramps [dict create {*}[concat {*}[lmap pin $inputs {list $pin $pair::ramp}]]]
    set text [arcs::deck "$name beside $twin at $corner, written by benches/pair/run.tcl" $cell $twin $cases \
                  $header $netlist $char::driver $vdd noinit $inputs $ramps [simulation::max_step]]
    set output [simulation::ngspice $dir pair.sp $text]
    dict for {load time} [arcs::settle_times $output $cases] {
        puts stderr "pair: settles [format %.2f $time] ns after its edge at [arcs::load_label $load], window [format %.2f [arcs::window $load]] ns"
    }

    foreach {figure value} [pair::figures $cases [arcs::delays $output $cell $cases $vdd $char::settled]] {
        puts "$figure = [format %.6g $value]"
    }
} message]} {
    puts stderr "pair: [regsub {^pair: } $message {}]"
    exit 1
}
