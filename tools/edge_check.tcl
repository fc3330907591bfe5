#!/usr/bin/env tclsh
# Restore bench delays against a transient of our own

source [file join [file dirname [file normalize [info script]]] simulation.tcl]
source [file join $simulation::root char cell.tcl]

namespace eval edge {
    variable share 0.02
    variable floor 2.0
    variable cell ma_spl_mux2_1
    variable driver sky130_fd_sc_hd__nand2_1
    variable holder sky130_fd_sc_hd__buf_1
    variable step 2p
}

# read the subcircuits of the cell, the driver and the holder
proc edge::netlists {folder} {
    variable cell
    variable driver
    variable holder
    set found {}
    foreach name [list $cell $driver $holder] {
        set path [file join $folder $name.spice]
        if {![file readable $path]} {
            error "no extracted netlist $path; make build/extracted/$name.spice writes it"
        }
        dict set found $name [simulation::subcircuit $path $name]
    }
    return $found
}

# Write the transient deck of the restore_mux2_edge stimulus, with nand2_1
# driving A1 from the ramp, buf_1 holding A0 low, S high and 5 fF on X.
proc edge::deck {netlists process vdd temp data} {
    variable cell
    variable driver
    variable holder
    variable step
    set lines [list "* $cell A1 to X behind $driver, A0 held low by $holder"]
    lappend lines {*}[simulation::models $process]
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    lappend lines {*}[dict values $netlists]
    lappend lines "vdd vpwr 0 {vdd}" "vhigh high 0 {vdd}" "vlow low 0 0"
    lappend lines "vramp ramp 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)"
    lappend lines [simulation::instance xnand $driver [dict get $netlists $driver] {A high B ramp VGND 0 VNB 0 VPB vpwr VPWR vpwr Y a1}]
    lappend lines [simulation::instance xbuf $holder [dict get $netlists $holder] {A low VGND 0 VNB 0 VPB vpwr VPWR vpwr X a0}]
    lappend lines [simulation::instance xdut $cell [dict get $netlists $cell] {A0 a0 A1 a1 S high VGND 0 VNB 0 VPB vpwr VPWR vpwr X x}]
    lappend lines "cload x 0 5f"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "tran 1p 12n 0 $step" "wrdata $data v(a1) v(x)" ".endc" ".end"
    return [join $lines \n]\n
}

# Read wrdata's table of time, v(a1) and v(x). Every line must hold three
# numbers and time must not run backwards.
proc edge::read_waves {text} {
    set lines [split [string trim $text] \n]
    if {![regexp {^\s*time\s+v\(a1\)\s+v\(x\)\s*$} [lindex $lines 0]]} {
        error "wave data: unexpected header '[lindex $lines 0]'"
    }
    set lines [lrange $lines 1 end]
    if {[llength $lines] < 2} {
        error "wave data: [llength $lines] samples"
    }
    set times {}
    set inputs {}
    set outputs {}
    set number 1
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "wave data: line $number: cannot read '$line'"
        }
        foreach field $fields {
            if {![simulation::is_number $field]} {
                error "wave data: line $number: $field is not a number"
            }
        }
        lassign $fields time input output
        if {[llength $times] && $time < [lindex $times end]} {
            error "wave data: line $number: time runs backwards"
        }
        lappend times [expr {double($time)}]
        lappend inputs [expr {double($input)}]
        lappend outputs [expr {double($output)}]
    }
    return [list $times $inputs $outputs]
}

# find the first time a wave crosses a level in one direction, between samples
proc edge::crossing {times values level direction} {
    set previous_time ""
    set previous ""
    foreach time $times value $values {
        if {$previous ne ""} {
            if {$direction eq "rise"} {
                set crossed [expr {$previous < $level && $value >= $level}]
            } else {
                set crossed [expr {$previous > $level && $value <= $level}]
            }
            if {$crossed} {
                return [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            }
        }
        set previous_time $time
        set previous $value
    }
    error "no $direction through [format %g $level] V"
}

# measure the A1 to X delays at half the supply in ps, rise then fall
proc edge::delays {waves vdd} {
    lassign $waves times inputs outputs
    set level [expr {$vdd / 2.0}]
    set found {}
    foreach direction {rise fall} {
        set start [crossing $times $inputs $level $direction]
        set end [crossing $times $outputs $level $direction]
        lappend found [expr {($end - $start) * 1e12}]
    }
    return $found
}

# allow a share of the second simulation or a floor, whichever is larger
proc edge::limit {second} {
    variable share
    variable floor
    return [expr {max($share * $second, $floor)}]
}

proc edge::agree {bench second} {
    return [expr {abs($bench - $second) <= [limit $second]}]
}

# the restore row of each X edge: X follows the pass node in a two-stage cell
# and its complement in a one-stage cell
proc edge::rows {stage} {
    switch -- $stage {
        two {return {rise restore_mux2_node_rise fall restore_mux2_node_fall}}
        one {return {rise restore_mux2_node_fall fall restore_mux2_node_rise}}
    }
    error "no output stage '$stage'"
}

proc edge::main {arguments} {
    variable cell
    if {[llength $arguments] != 3} {
        puts stderr "usage: edge_check.tcl EXTRACTED_FOLDER VALUES_CSV CORNER"
        return [simulation::broken edge_check "[llength $arguments] arguments, expected 3"]
    }
    lassign $arguments extracted values corner

    if {[catch {
        lassign [simulation::corner $corner] process vdd temp
        set netlists [netlists $extracted]
        set rows [rows [dict get [cell_logic::load $simulation::root $cell] stage]]
        set bench {}
        foreach direction {rise fall} {
            lappend bench [simulation::read_value $values [dict get $rows $direction] $corner ps]
        }

        # simulate, after removing the waves of an earlier run
        set folder [file join $simulation::root build edge_check]
        set data [file join $folder waves.txt]
        file delete $data
        puts "edge_check: ngspice on [file join $folder edge.sp] at $corner"
        simulation::ngspice $folder edge.sp [deck $netlists $process $vdd $temp waves.txt]
        if {![file readable $data]} {
            error "ngspice wrote no $data"
        }
        set channel [open $data]
        set waves [read_waves [read $channel]]
        close $channel
        set second [delays $waves $vdd]
    } message]} {
        return [simulation::broken edge_check $message]
    }

    set agreed 1
    foreach direction {rise fall} bench_delay $bench second_delay $second {
        puts [format "edge_check: %s A1 to X %s at %s: bench %.2f ps (%s), second simulation %.2f ps, difference %+.2f ps (limit %.2f ps)" \
            $cell $direction $corner $bench_delay [dict get $rows $direction] $second_delay [expr {$bench_delay - $second_delay}] [limit $second_delay]]
        if {![agree $bench_delay $second_delay]} {
            set agreed 0
        }
    }
    return [simulation::verdict edge_check $agreed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [edge::main $argv]
}
