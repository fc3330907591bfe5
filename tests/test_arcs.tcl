#!/usr/bin/env tclsh
# Arcs deck, pair figures and decks side by side

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases arcs]
foreach file {config cell} {
    source [file join $root char $file.tcl]
}
source [file join $root tools simulation.tcl]
source [file join $root benches arcs.tcl]
source [file join $root benches pair procs.tcl]
source [file join $root tests harness.tcl]

set folder [file join [pwd] build test_arcs]
file delete -force $folder
file mkdir $folder

# windows over the loads
set arcs::windows {0.001 1.0 0.01 2.0 0.1 5.0}
returns "window at a load of the list" {arcs::window 0.01} 2.0
returns "window between two loads" {arcs::window 0.055} 3.5
returns "window below the first load" {arcs::window 0.0001} 1.0
returns "window past the last load" {arcs::window 1.0} 5.0

# source vectors
returns "held high" {arcs::pwl 1.6 1} {[ 0 1.6 0.1n 1.6 ]}
returns "held low" {arcs::pwl 1.6 0} {[ 0 0 0.1n 0 ]}
returns "rising edge" {arcs::pwl 1.6 0 rise 0.05} {[ 0 0 0.1n 0 0.15n 1.6 ]}
returns "falling edge" {arcs::pwl 1.6 0 fall 0.25} {[ 0 1.6 0.1n 1.6 0.35n 0 ]}

# deck of a cell with one buffered pin beside its twin
set cell [cell_logic::load [file join $root tests cases cross] tc_and_1]
set loads {0.005 0.02}
set all [arcs::cases $cell $loads]
set deck [arcs::deck "tc_and_1 test" $cell tc_and_twin $all header.spice [file join $cases cells.spice] tc_buf_1 1.6 noinit \
              {B} {A 0.25 B 0.05} 5p]
set lines [split $deck \n]
returns "title line first" {lindex $lines 0} "* tc_and_1 test"
returns "one transient a case and edge" {llength [lsearch -all $lines "tran *"]} [expr {2 * [llength $all]}]
returns "every transient steps at most 5 ps" {llength [lsearch -all -regexp $lines {^tran 1p \S+ 0 5p$}]} [expr {2 * [llength $all]}]
returns "no reset" {lsearch -all $lines reset} {}
returns "every input set before every transient" {llength [lsearch -all $lines "alter @v*_in\\\[pwl\\\] = *"]} [expr {4 * [llength $all]}]
returns "both loads set before every transient" {llength [lsearch -all $lines "alter @c\[ot\]\\\[capacitance\\\] = *"]} [expr {4 * [llength $all]}]
returns "vectors dropped after every transient" {llength [lsearch -all $lines "destroy all"]} [expr {2 * [llength $all]}]
returns "buffered pin through its own buf_1 for each cell" {llength [lsearch -all -regexp $lines {^x[ot]_b_buf b_in }]} 2
returns "gate pin through a resistor for each cell" {llength [lsearch -all -regexp $lines {^r[ot]_a a_in [ot]_a 1m$}]} 2
returns "twin connected by port name" {lsearch -inline -regexp $lines {^xt }} "xt vpwr vpwr 0 0 t_a t_b t_x tc_and_twin"
returns "first case rises on A with B high" {lrange $lines [lsearch $lines "alter @va_in*"] [expr {[lsearch $lines "alter @va_in*"] + 1}]} \
    [list "alter @va_in\[pwl\] = \[ 0 0 0.1n 0 0.35n 1.6 \]" "alter @vb_in\[pwl\] = \[ 0 1.6 0.1n 1.6 \]"]
returns "window of the first case" {lindex [lsearch -inline $lines "tran *"] 2} [format %gn [expr {0.1 + 0.25 + [arcs::window 0.005] + 0.01}]]
returns "settled level of a falling output" {regexp {meas tran o0_fall_settle when v\(o_x\)=0.08 cross=LAST} $deck} 1
raises "missing twin fails" {arcs::deck t $cell tc_none $all h.spice [file join $cases cells.spice] tc_buf_1 1.6 noinit {} {A 0.25 B 0.25} 5p} \
    "*has no subcircuit tc_none"

# settling times by load, latest in both orders
set two [list [dict create pin A side {B 1} sense positive load 0.005 label a_b_1_5f]]
proc settle_text {first second} {
    set text ""
    foreach prefix {o0 t0} times [list $first $second] {
        foreach edge {rise fall} time $times {
            append text "${prefix}_${edge}_settle = $time\n"
        }
    }
    return $text
}
returns "latest settling, own last" {arcs::settle_times [settle_text {1.1e-9 1.2e-9} {1.0e-9 1.3e-9}] $two} {0.005 1.2}
returns "latest settling, own first" {arcs::settle_times [settle_text {1.3e-9 1.2e-9} {1.0e-9 1.1e-9}] $two} {0.005 1.2}
raises "missing settling time fails" {arcs::settle_times "o0_rise_settle = 1e-9\n" $two} "ngspice printed no *"

# pair figures
set one [arcs::cases $cell {0.005 0.02}]
set delays {}
foreach case $one own {{1e-10 2e-10} {3e-10 4e-10} {1e-10 5e-10} {2e-10 2e-10}} twin {{2e-10 2e-10} {2e-10 2e-10} {4e-10 2e-10} {2e-10 2e-10}} {
    foreach edge {rise fall} value $own kit $twin {
        dict set delays own [dict get $case label] $edge $value
        dict set delays twin [dict get $case label] $edge $kit
    }
}
set figures [pair::figures $one $delays]
returns "arc named by pin, output edge, side state and load" {dict get $figures own_a_rise_bh_5f} 1e-10
returns "arc ratio" {dict get $figures a_fall_bh_5f_ratio} 1.0
returns "slowest own arc at 5 fF, from the second pin" {expr {abs([dict get $figures own_worst_ps] - 500.0) < 1e-9}} 1
returns "slowest kit arc at 5 fF" {dict get $figures kit_worst_ps} 400.0
returns "ratio of the slowest arcs" {expr {abs([dict get $figures worst_ratio] - 1.25) < 1e-12}} 1
returns "slowest own arc at 20 fF, first case" {dict get $figures own_worst_20f_ps} 400.0
returns "20 fF ratio" {dict get $figures worst_ratio_20f} 2.0
returns "unknown worst kind fails" {catch {pair::worst_name total 5}} 1
raises "no case fails" {pair::figures {} {}} "pair: no arc"

# maximum step from sign-off
unset -nocomplain env(SIGNOFF_MAX_STEP)
returns "5 ps when sign-off sets none" {simulation::max_step} 5p
set env(SIGNOFF_MAX_STEP) 1p
returns "1 ps for the comparison" {simulation::max_step} 1p
set env(SIGNOFF_MAX_STEP) 5.1p
raises "just past 5 ps fails" {simulation::max_step} "*at most 5p*"
set env(SIGNOFF_MAX_STEP) 0p
raises "0 ps fails" {simulation::max_step} "*above 0*"
set env(SIGNOFF_MAX_STEP) 1e-12
raises "a step without its ps fails" {simulation::max_step} "*in ps*"
unset env(SIGNOFF_MAX_STEP)

# decks side by side
unset -nocomplain env(SPICE_USERINIT_DIR)
set good [slurp [file join $cases rc_good.sp]]
set bad [slurp [file join $cases rc_error.sp]]
set outputs [simulation::ngspice_all [file join $folder two] [dict create one.sp $good two.sp $good]]
returns "both decks give their output" {lmap name {one.sp two.sp} {regexp {delay\s+=\s+6\.9} [dict get $outputs $name]}} {1 1}
returns "both logs kept" {lmap name {one two} {file exists [file join $folder two $name.log]}} {1 1}
returns "each run has one thread" {regexp {set num_threads=1} [slurp [file join $folder two .spiceinit]]} 1
raises "a failing deck fails" {simulation::ngspice_all [file join $folder mixed] [dict create good.sp $good bad.sp $bad]} "ngspice*"
returns "the other deck still finished" {regexp {delay\s+=} [slurp [file join $folder mixed good.log]]} 1
raises "no deck fails" {simulation::ngspice_all [file join $folder none] {}} "no deck to run"
set path $env(PATH)
set env(PATH) /nonexistent
array unset ::auto_execs
raises "missing ngspice fails" {simulation::ngspice_all [file join $folder lost] [dict create one.sp $good]} "ngspice is not on the PATH"
set env(PATH) $path
array unset ::auto_execs

finish
