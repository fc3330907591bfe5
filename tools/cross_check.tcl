#!/usr/bin/env tclsh
# Cross-corner ratio of one arc against a simulation of our own

source [file join [file dirname [file normalize [info script]]] simulation.tcl]

namespace eval cross_check {
    variable share 0.01
    variable driver sky130_fd_sc_hd__buf_1
    variable gate_slew 0.15
    variable driver_slew 0.05
    variable step 5p
    variable edge_at 2.0
    variable stop 9.0
}

# Load a cell description without the characteriser's namespaces.
proc cross_check::describe {name} {
    foreach file {config cell} {
        uplevel #0 [list source [file join $simulation::root char $file.tcl]]
    }
    return [cell_logic::load $simulation::root $name]
}

# Deck of one cell at one process with one input edging: diffusion inputs
# through buf_1, gate inputs from an ideal ramp, the others held. The side
# state must give every other input.
proc cross_check::deck {cell netlists process vdd temp pin edge side load} {
    variable driver
    variable gate_slew
    variable driver_slew
    variable step
    variable edge_at
    variable stop
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    if {$pin ni $inputs} {
        error "$pin is no input of $name"
    }
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set others [lsort [lsearch -all -inline -not -exact $inputs $pin]]
    if {[catch {lsort [dict keys $side]} given] || $given ne $others} {
        error "side state '$side' must give exactly [join $others {, }]"
    }
    set diffusion [dict get $cell diffusion]
    set lines [list "* $name $pin $edge at $process, $temp C, second simulation"]
    lappend lines {*}[simulation::models $process]
    lappend lines ".temp $temp" ".param vdd=$vdd"
    lappend lines {*}[dict values $netlists]
    lappend lines "vpwr vpwr 0 {vdd}" "vhigh high 0 {vdd}" "vlow low 0 0"
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set slew [expr {$pin in $diffusion ? $driver_slew : $gate_slew}]
    set ramp [expr {$slew / 0.6}]
    lappend lines [format "vedge edge 0 pwl(0 %s %gn %s %gn %s)" \
                       [expr {$before ? "{vdd}" : 0}] $edge_at [expr {$before ? "{vdd}" : 0}] \
                       [expr {$edge_at + $ramp}] [expr {$before ? 0 : "{vdd}"}]]
    set connections {VGND 0 VNB 0 VPB vpwr VPWR vpwr}
    foreach input $inputs {
        set node [string tolower $input]
        set source [expr {$input eq $pin ? "edge" : ([dict get $side $input] ? "high" : "low")}]
        if {$input in $diffusion} {
            lappend lines [simulation::instance xdrive_$node $driver [dict get $netlists $driver] \
                               [list A $source VGND 0 VNB 0 VPB vpwr VPWR vpwr X $node]]
        } else {
            lappend lines "r$node $source $node 1m"
        }
        lappend connections $input $node
    }
    set output [lindex [dict get $cell outputs] 0]
    lappend connections $output out
    lappend lines [simulation::instance xcell $name [dict get $netlists $name] $connections]
    lappend lines "cload out 0 ${load}f"
    set half [expr {$vdd / 2.0}]
    lappend lines ".control" "tran 1p ${stop}n 0 $step"
    lappend lines "meas tran start when v([string tolower $pin])=$half td=[expr {$edge_at - 0.1}]n"
    lappend lines "meas tran finish when v(out)=$half td=[expr {$edge_at - 0.1}]n"
    lappend lines "let delay = finish - start" "print delay" ".endc" ".end"
    return [join $lines \n]\n
}

# The bench's ratio must lie within a share of ours.
proc cross_check::agree {bench second} {
    variable share
    if {$second <= 0} {
        error "second simulation ratio $second is not positive"
    }
    return [expr {abs($bench - $second) <= $share * $second}]
}

proc cross_check::main {arguments} {
    variable driver
    if {[llength $arguments] != 10} {
        puts stderr "usage: cross_check.tcl CELL EXTRACTED_FOLDER VALUES_CSV ROW CORNER SKEW PIN EDGE SIDE_STATE LOAD_FF"
        return [simulation::broken cross_check "[llength $arguments] arguments, expected 10"]
    }
    lassign $arguments name extracted values row corner skew pin edge side load
    if {[catch {
        set cell [describe $name]
        lassign [simulation::corner $corner] process vdd temp
        if {$skew ni {fs sf}} {
            error "unknown skew $skew"
        }
        set netlists {}
        foreach subcircuit [list $name $driver] {
            dict set netlists $subcircuit [simulation::subcircuit [file join $extracted $subcircuit.spice] $subcircuit]
        }
        set bench [simulation::read_value $values $row $corner ""]
        set delays {}
        foreach models [list $process $skew] {
            set folder [file join $simulation::root build cross_check $corner]
            puts "cross_check: ngspice on $name $pin $edge at $models, [format %.0f $temp] C"
            set output [simulation::ngspice $folder $models.sp [deck $cell $netlists $models $vdd $temp $pin $edge $side $load]]
            set delay [dict get [simulation::figures $output delay] delay]
            if {$delay <= 0} {
                error "delay at $models is $delay s"
            }
            lappend delays $delay
        }
        set second [expr {[lindex $delays 1] / [lindex $delays 0]}]
        set agreed [agree $bench $second]
    } message]} {
        return [simulation::broken cross_check $message]
    }
    puts [format "cross_check: %s %s %s (%s) at %s against %s: bench %.4f (%s), second simulation %.4f (%.1f / %.1f ps), limit %.1f %%" \
              $name $pin $edge $side $skew $corner $bench $row $second [expr {[lindex $delays 1] * 1e12}] \
              [expr {[lindex $delays 0] * 1e12}] [expr {100 * $cross_check::share}]]
    return [simulation::verdict cross_check $agreed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cross_check::main $argv]
}
