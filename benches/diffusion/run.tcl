#!/usr/bin/env tclsh
# Arcs behind buf_1 against the Liberty tables

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach file {config cell plan liberty spiceinit} {
    source [file join $root char $file.tcl]
}
source [file join $root benches diffusion procs.tcl]

# Points: a grid point, and the point halfway to the next one on both axes.
set grid_slew_index 2
set grid_load_index 2
set edge_start 0.2
set settle 4.0
set tolerance_share 0.05
set tolerance_ps 2.0

if {[llength $argv] != 1} {
    puts stderr "usage: run.tcl CELL (run by signoff with SIGNOFF_* set)"
    exit 2
}
set name [lindex $argv 0]
foreach key {CORNER VDD DIR HEADER NETLIST} {
    if {![info exists env(SIGNOFF_$key)]} {
        puts stderr "diffusion: SIGNOFF_$key is not set"
        exit 2
    }
    set [string tolower $key] $env(SIGNOFF_$key)
}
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

# Deck with every input: buf_1 and a net capacitance on diffusion pins, an ideal ramp on the others.
proc deck_text {cases} {
    global cell header netlist vdd edge_start settle output
    set lines [list "* diffusion arcs of [dict get $cell name]" ".include $header" ".include $netlist" ".param vdd=$vdd"]
    lappend lines "vvpwr vpwr 0 {vdd}" "vvgnd vgnd 0 0" "vdrive drive_pwr 0 {vdd}"
    set ports {}
    foreach pin [dict get $cell inputs] {
        set n [node $pin]
        lappend lines ".param ${n}_a=0 ${n}_b=0 ${n}_r=0.01n ${n}_c=0"
        if {$pin in [dict get $cell diffusion]} {
            lappend lines "v${n}_src ${n}_src 0 pwl(0 {vdd*${n}_a} ${edge_start}n {vdd*${n}_a} [expr {$edge_start + [ramp $char::driver_slew]}]n {vdd*${n}_b})"
            lappend lines "x${n}_drive ${n}_src 0 0 drive_pwr drive_pwr $n sky130_fd_sc_hd__buf_1"
            lappend lines "c${n}_net $n 0 {${n}_c}"
        } else {
            lappend lines "v${n} $n 0 pwl(0 {vdd*${n}_a} ${edge_start}n {vdd*${n}_a} {${edge_start}n+${n}_r} {vdd*${n}_b})"
        }
    }
    set connections [lmap port [dict get $cell ports] {
        expr {$port in {VPWR VPB} ? "vpwr" : $port in {VGND VNB} ? "vgnd" : [node $port]}
    }]
    lappend lines ".param load=1f" "xdut $connections [dict get $cell name]" "cload [node $output] 0 {load}"
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16" ".control"
    set index 0
    foreach case $cases {
        foreach {key value} [dict get $case settings] {
            lappend lines "alterparam $key=$value"
        }
        set stop [expr {$edge_start + [ramp [dict get $case slew]] + $char::driver_slew + $settle}]
        lappend lines "reset" "tran 1p ${stop}n 0 0.02n"
        set low [expr {$char::slew_lower * $vdd}]
        set high [expr {$char::slew_upper * $vdd}]
        set half [expr {$vdd / 2.0}]
        set pin [node [dict get $case pin]]
        set edge [dict get $case edge]
        if {[dict get $case kind] eq "search"} {
            if {$edge eq "rise"} {
                lappend lines "meas tran c${index} trig v($pin) val=$low rise=1 targ v($pin) val=$high rise=1"
            } else {
                lappend lines "meas tran c${index} trig v($pin) val=$high fall=1 targ v($pin) val=$low fall=1"
            }
        } else {
            lappend lines "meas tran c${index} trig v($pin) val=$half td=${edge_start}n $edge=1 targ v([node $output]) val=$half td=${edge_start}n [dict get $case out_edge]=1"
            lappend lines "meas tran e${index} find v([node $output]) at=[expr {$stop - 0.05}]n"
        }
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Run cases in one ngspice process; returns each case's measure, and each end level.
proc simulate {cases stem} {
    global dir
    set path [file join $dir $stem.sp]
    set channel [open $path w]
    puts -nonewline $channel [deck_text $cases]
    close $channel
    # Run in the bench's folder, where ngspice writes its model check file,
    # with one thread.
    spiceinit::write $dir
    spiceinit::check $dir
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file tail $path] 2>@1} text]
    cd $here
    set log [open [file join $dir $stem.log] w]
    puts -nonewline $log $text
    close $log
    if {$status} {
        error "ngspice failed on $stem.sp"
    }
    set found [measures $text $stem.log]
    set results {}
    for {set index 0} {$index < [llength $cases]} {incr index} {
        if {![dict exists $found c$index]} {
            error "$stem.log: no measure for case $index"
        }
        set end [expr {[dict exists $found e$index] ? [dict get $found e$index] : ""}]
        lappend results [list [dict get $found c$index] $end]
    }
    return $results
}

# Settings of a case: every input at its vector, the switching pin edging.
proc settings {vector pin capacitance slew} {
    set found {}
    foreach {input level} $vector {
        set n [node $input]
        set after [expr {$input eq $pin ? 1 - $level : $level}]
        lappend found ${n}_a $level ${n}_b $after
        if {$input in [dict get $::cell diffusion]} {
            lappend found ${n}_c [expr {$input eq $pin ? $capacitance : 0}]
        } elseif {$input eq $pin} {
            lappend found ${n}_r [format %.6gn [ramp $slew]]
        }
    }
    return $found
}

# net capacitance of each diffusion pin, edge and point, with the pin off the
# pass node as the characteriser searches it: two secant steps from 0 and 100 fF
set targets {}
foreach pin [dict get $cell diffusion] {
    set side [cell_logic::search_state $cell $pin $output]
    foreach edge {rise fall} {
        set vector [concat $side [list $pin [expr {$edge eq "rise" ? 0 : 1}]]]
        foreach point [dict keys $points] {
            lappend targets [list $pin $edge $point $vector [lindex [dict get $points $point] 0]]
        }
    }
}
proc search_cases {targets caps} {
    set cases {}
    foreach target $targets {
        lassign $target pin edge point vector slew
        lappend cases [dict create kind search pin $pin edge $edge slew $slew settings [settings $vector $pin [dict get $caps $target] $slew]]
    }
    return $cases
}

set history {}
foreach start {0.0 100e-15} stem {search0 search1} {
    set caps {}
    foreach target $targets {
        dict set caps $target $start
    }
    foreach target $targets result [simulate [search_cases $targets $caps] $stem] {
        dict lappend history $target [list $start [lindex $result 0]]
    }
}
foreach stem {search2 search3} {
    set caps {}
    foreach target $targets {
        set slew [lindex $target 4]
        lassign [lindex [dict get $history $target] end-1] c1 t1
        lassign [lindex [dict get $history $target] end] c2 t2
        dict set caps $target [expr {max(0.0, $c2 + ($slew * 1e-9 - $t2) * ($c2 - $c1) / ($t2 - $t1))}]
    }
    foreach target $targets result [simulate [search_cases $targets $caps] $stem] {
        dict lappend history $target [list [dict get $caps $target] [lindex $result 0]]
    }
}
foreach target $targets {
    lassign $target pin edge point vector slew
    lassign [lindex [dict get $history $target] end] c t
    if {abs($t * 1e9 - $slew) > $char::search_tolerance * $slew} {
        puts stderr "diffusion: $pin $edge reaches [format %.4g [expr {$t * 1e9}]] ns, not $slew ns"
        exit 1
    }
    dict set found_caps $pin $edge $point $c
}

# every arc, side state and edge at both points, behind buf_1
set cases {}
foreach pin [dict get $cell inputs] {
    foreach state [cell_logic::side_states $cell $pin $output] {
        lassign $state side sense
        foreach edge {rise fall} {
            foreach point [dict keys $points] {
                lassign [dict get $points $point] diffusion_slew gate_slew load
                set diffusion [expr {$pin in [dict get $cell diffusion]}]
                set slew [expr {$diffusion ? $diffusion_slew : $gate_slew}]
                set cap [expr {$diffusion ? [dict get $found_caps $pin $edge $point] : 0}]
                set out_edge [expr {$sense eq "positive" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
                set vector [concat $side [list $pin [expr {$edge eq "rise" ? 0 : 1}]]]
                set list [settings $vector $pin $cap $slew]
                lappend list load ${load}p
                lappend cases [dict create kind timing pin $pin edge $edge out_edge $out_edge point $point slew $slew \
                                   load $load settings $list after [cell_logic::value $cell $output [dict set vector $pin [expr {$edge eq "rise"}]]]]
            }
        }
    }
}
set measured [simulate $cases timing]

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
