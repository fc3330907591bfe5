#!/usr/bin/env tclsh
# Arcs behind buf_1 against the Liberty tables

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach file {config cell plan liberty} {
    source [file join $root char $file.tcl]
}
source [file join $root tools simulation.tcl]
source [file join $root benches arcs.tcl]
source [file join $root benches diffusion procs.tcl]

# Points: a grid point, and the point halfway to the next one on both axes.
set grid_slew_index 2
set grid_load_index 2
set edge_start 0.2
set fit_window 4.5
set tolerance_share 0.05
set tolerance_ps 2.0

set name [simulation::bench_start diffusion {CORNER VDD DIR HEADER NETLIST}]
set cell [cell_logic::load $root $name]
set output [lindex [dict get $cell outputs] 0]
set library [liberty::read_cell [file join $root lib marrow__$corner.lib] $name]

proc node {pin} {
    return [string tolower $pin]
}

proc ramp {slew} {
    return [expr {$slew / ($char::slew_upper - $char::slew_lower)}]
}

proc middle {values index} {
    return [expr {([lindex $values $index] + [lindex $values [expr {$index + 1}]]) / 2.0}]
}

# Points by name: {diffusion slew, gate slew, load}, ns and pF.
set diffusion_index [char::pin_slews $cell [lindex [dict get $cell diffusion] 0]]
set points [dict create \
    grid [list [lindex $diffusion_index $grid_slew_index] [lindex $char::slews $grid_slew_index] [lindex $char::loads $grid_load_index]] \
    between [list [middle $diffusion_index $grid_slew_index] [middle $char::slews $grid_slew_index] [middle $char::loads $grid_load_index]]]

# PWL vector of an edge at edge_start over a ramp, ns, between two levels.
proc pwl {ramp before after} {
    global vdd edge_start
    set from [format %g [expr {$before * $vdd}]]
    set to [format %g [expr {$after * $vdd}]]
    return [format {[ 0 %s %gn %s %gn %s ]} $from $edge_start $from [expr {$edge_start + $ramp}] $to]
}

# Fixture of a run as {element parameter value}: every input at its vector
# with the switching pin edging, each diffusion pin's net capacitance and
# the load (pF). A run sets all of them, so nothing carries over.
proc settings {vector pin capacitance slew load} {
    set found {}
    foreach {input level} $vector {
        set n [node $input]
        set after [expr {$input eq $pin ? 1 - $level : $level}]
        if {$input in [dict get $::cell diffusion]} {
            lappend found [list v${n}_src pwl [pwl [ramp $char::driver_slew] $level $after]]
            lappend found [list c${n}_net capacitance [expr {$input eq $pin ? $capacitance : 0}]]
        } else {
            lappend found [list v$n pwl [pwl [expr {$input eq $pin ? [ramp $slew] : 0.01}] $level $after]]
        }
    }
    lappend found [list cload capacitance [format %ge-12 $load]]
    return $found
}

# Window of a run, ns: the edge, the switching pin's ramp and buf_1's own
# edge, then the time the load needs to settle.
proc stop_time {slew load} {
    global edge_start
    return [expr {$edge_start + [ramp $slew] + [ramp $char::driver_slew] + [arcs::window $load]}]
}

# Control lines of one transient: its fixture, the run, its measures and
# the lines that keep what later runs need.
proc run_lines {fixture stop measures {keep {}}} {
    set lines {}
    foreach setting $fixture {
        lassign $setting element parameter value
        lappend lines "alter @$element\[$parameter\] = $value"
    }
    lappend lines [format "tran 1p %gn 0 %s" [expr {$stop + 0.01}] [simulation::max_step]]
    foreach measure $measures {
        lappend lines "meas tran $measure"
    }
    lappend lines {*}$keep "destroy all"
    return $lines
}

# Transition measure of a pin's edge, 20 to 80 %.
proc transition {name pin edge} {
    global vdd
    set low [expr {$char::slew_lower * $vdd}]
    set high [expr {$char::slew_upper * $vdd}]
    if {$edge eq "rise"} {
        return "$name trig v($pin) val=$low rise=1 targ v($pin) val=$high rise=1"
    }
    return "$name trig v($pin) val=$high fall=1 targ v($pin) val=$low fall=1"
}

# Deck of the whole bench: the net capacitance of each target found by two
# secant steps from 0 and 100 fF, then every timing case with the
# capacitance found. Target k prints its last transition as s<k> and its
# capacitance as n<k>, and timing case i its delay as c<i> and its settled
# output as e<i>.
proc deck_text {targets cases} {
    global cell header netlist vdd edge_start output fit_window
    set lines [list "* diffusion arcs of [dict get $cell name], written by benches/diffusion/run.tcl" \
                   ".include $header" ".include $netlist" ".param vdd=$vdd"]
    lappend lines "vvpwr vpwr 0 {vdd}" "vvgnd vgnd 0 0" "vdrive drive_pwr 0 {vdd}"
    foreach pin [dict get $cell inputs] {
        set n [node $pin]
        if {$pin in [dict get $cell diffusion]} {
            lappend lines "v${n}_src ${n}_src 0 pwl(0 0 1n 0)"
            lappend lines "x${n}_drive ${n}_src 0 0 drive_pwr drive_pwr $n sky130_fd_sc_hd__buf_1"
            lappend lines "c${n}_net $n 0 0"
        } else {
            lappend lines "v${n} $n 0 pwl(0 0 1n 0)"
        }
    }
    set connections [lmap port [dict get $cell ports] {
        expr {$port in {VPWR VPB} ? "vpwr" : $port in {VGND VNB} ? "vgnd" : [node $port]}
    }]
    lappend lines "xdut $connections [dict get $cell name]" "cload [node $output] 0 1f"
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16" ".control"

    # net capacitance searches
    set big 100e-15
    set k 0
    foreach target $targets {
        lassign $target pin edge vector slew load
        set n [node $pin]
        set goal [format %ge-9 $slew]
        foreach step {0 1 2 3} {
            # 100 fF behind buf_1 edges in up to about 4 ns at ss
            set stop [expr {$step == 1 ? $edge_start + [ramp $char::driver_slew] + $fit_window : [stop_time $slew $load]}]
            if {$step < 2} {
                set cap [expr {$step ? $big : 0.0}]
                lappend lines "set c${k}_$step = $cap"
            } else {
                set cap "\$c${k}_$step"
                set before [expr {$step - 1}]
                set first [expr {$step - 2}]
                lappend lines "let next = \$c${k}_$before + ($goal - \$t${k}_$before) * (\$c${k}_$before - \$c${k}_$first) / (\$t${k}_$before - \$t${k}_$first)"
                lappend lines "if next < 0" "let next = 0" "end" "set c${k}_$step = \"\$&next\""
            }
            set name [expr {$step == 3 ? "s$k" : "f${k}_$step"}]
            set keep [expr {$step < 3 ? [list "set t${k}_$step = \"\$&$name\""] : {}}]
            lappend lines {*}[run_lines [settings $vector $pin $cap $slew $load] $stop [list [transition $name $n $edge]] $keep]
        }
        lappend lines "echo n$k = \$c${k}_3"
        incr k
    }

    # timing cases
    set half [expr {$vdd / 2.0}]
    set index 0
    foreach case $cases {
        set pin [node [dict get $case pin]]
        set stop [stop_time [dict get $case slew] [dict get $case load]]
        set measures [list "c$index trig v($pin) val=$half td=${edge_start}n [dict get $case edge]=1 targ v([node $output]) val=$half td=${edge_start}n [dict get $case out_edge]=1" \
                          "e$index find v([node $output]) at=[format %gn $stop]"]
        set cap ""
        if {[dict get $case target] ne ""} {
            set cap "\$c[dict get $case target]_3"
        }
        lappend lines {*}[run_lines [settings [dict get $case vector] [dict get $case pin] $cap [dict get $case slew] [dict get $case load]] $stop $measures]
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# every arc, side state and edge at both points, behind buf_1, each
# switching diffusion pin with a net capacitance searched in its own arc
set cases {}
set targets {}
foreach pin [dict get $cell inputs] {
    foreach state [cell_logic::side_states $cell $pin $output] {
        lassign $state side sense
        foreach edge {rise fall} {
            foreach point [dict keys $points] {
                lassign [dict get $points $point] diffusion_slew gate_slew load
                set diffusion [expr {$pin in [dict get $cell diffusion]}]
                set slew [expr {$diffusion ? $diffusion_slew : $gate_slew}]
                set out_edge [expr {$sense eq "positive" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
                set vector [concat $side [list $pin [expr {$edge eq "rise" ? 0 : 1}]]]
                set target ""
                if {$diffusion} {
                    set target [llength $targets]
                    lappend targets [list $pin $edge $vector $slew $load]
                }
                lappend cases [dict create pin $pin edge $edge out_edge $out_edge point $point slew $slew \
                                   load $load vector $vector target $target \
                                   after [cell_logic::value $cell $output [dict set vector $pin [expr {$edge eq "rise"}]]]]
            }
        }
    }
}

# one ngspice process for the searches and the timing cases
if {[catch {
    set text [simulation::ngspice $dir diffusion.sp [deck_text $targets $cases]]
    set found [measures $text diffusion.log]
} message]} {
    puts stderr "diffusion: $message"
    exit 1
}
set k 0
foreach target $targets {
    lassign $target pin edge vector slew load
    foreach key [list s$k n$k] {
        if {![dict exists $found $key]} {
            puts stderr "diffusion: no $key for the $pin $edge search from $vector at $slew ns"
            exit 1
        }
    }
    set t [dict get $found s$k]
    if {abs($t * 1e9 - $slew) > $char::search_tolerance * $slew} {
        puts stderr "diffusion: $pin $edge from $vector reaches [format %.4g [expr {$t * 1e9}]] ns, not $slew ns"
        exit 1
    }
    incr k
}
set measured {}
for {set index 0} {$index < [llength $cases]} {incr index} {
    foreach key [list c$index e$index] {
        if {![dict exists $found $key]} {
            puts stderr "diffusion: no measure $key for timing case $index"
            exit 1
        }
    }
    lappend measured [list [dict get $found c$index] [dict get $found e$index]]
}

# slowest side state of each arc, against the table
set slowest {}
foreach case $cases result $measured {
    lassign $result delay end
    if {abs($end - [dict get $case after] * $vdd) > $char::settled * $vdd} {
        puts stderr "diffusion: [dict get $case pin] [dict get $case edge] at [dict get $case point]: $output ends at $end V"
        exit 1
    }
    set key [list [dict get $case pin] [dict get $case out_edge] [dict get $case point]]
    if {![dict exists $slowest $key] || $delay > [lindex [dict get $slowest $key] 0]} {
        dict set slowest $key [list $delay [dict get $case slew] [dict get $case load]]
    }
}
set worst 0.0
foreach key [dict keys $slowest] {
    lassign $key pin out_edge point
    lassign [dict get $slowest $key] delay slew load
    set table {}
    foreach timing [liberty::groups [lindex [liberty::groups $library pin $output] 0] timing] {
        if {[liberty::attribute $timing related_pin] eq $pin} {
            set table [lindex [liberty::groups $timing cell_$out_edge] 0]
        }
    }
    if {$table eq ""} {
        puts stderr "diffusion: no cell_$out_edge table from $pin"
        exit 1
    }
    set listed [expr {[liberty::lookup $table $slew $load] * 1000}]
    set simulated [expr {$delay * 1e12}]
    set miss [miss $listed $simulated $tolerance_share $tolerance_ps]
    set label [string tolower ${pin}_${out_edge}_$point]
    puts "${label}_ps = [format %.4g $simulated]"
    puts "${label}_table_ps = [format %.4g $listed]"
    puts "${label}_miss = [format %.4g $miss]"
    set worst [expr {max($worst, $miss)}]
}
puts "worst_miss = [format %.4g $worst]"
