#!/usr/bin/env tclsh
# Restore bench low level against a lone pass device

source [file join [file dirname [file normalize [info script]]] simulation.tcl]

namespace eval level {
    variable tolerance 0.015
    variable driver sky130_fd_sc_hd__nand2_1
}

# Find the pass nfet to N with gate S, and the restore pfet from VPWR to N,
# in a cell's CDL. In a one-stage cell the pass nfet comes from A1B, which the
# leaf nfet from A1B to VGND holds low; in a two-stage cell it comes from A1.
proc level::devices {path} {
    set devices [simulation::transistors $path]
    set leaf {}
    if {![catch {simulation::transistor $devices nfet {A1B N} S} pass]} {
        set leaf [simulation::transistor $devices nfet {A1B VGND} A1]
    } else {
        set pass [simulation::transistor $devices nfet {A1 N} S]
    }
    set restore [simulation::transistor $devices pfet {VPWR N} {}]
    return [list $pass $restore $leaf]
}

# Write the DC deck: the pass nfet, gate high, against the restore pfet held
# fully on. Its source is held by nand2_1 with both inputs high, or in a
# one-stage cell by the leaf nfet with its gate high.
proc level::deck {devices driver_text process vdd temp} {
    variable driver
    lassign $devices pass restore leaf
    set lines [list "* pass node low level, restore pMOS fully on"]
    lappend lines {*}[simulation::models $process]
    lappend lines ".temp $temp"
    lappend lines "vdd vpwr 0 $vdd"
    if {$leaf eq {}} {
        lappend lines $driver_text
        lappend lines [simulation::instance xdriver $driver $driver_text {A vpwr B vpwr VGND 0 VNB 0 VPB vpwr VPWR vpwr Y a1}]
        lappend lines [simulation::transistor_line $pass {gate vpwr body 0 A1 a1 N n}]
    } else {
        lappend lines [simulation::transistor_line $leaf {gate vpwr body 0 A1B a1 VGND 0}]
        lappend lines [simulation::transistor_line $pass {gate vpwr body 0 A1B a1 N n}]
    }
    lappend lines [simulation::transistor_line $restore {gate 0 body vpwr VPWR vpwr N n}]
    lappend lines ".control" "op" "let low_v = v(n)" "print low_v" ".endc" ".end"
    return [join $lines \n]\n
}

# rebuild the bench's low level from its share of the trip point
proc level::bench_low {path where} {
    set share [simulation::read_value $path restore_mux2_low $where ""]
    set trip [simulation::read_value $path restore_mux2_trip $where V]
    return [list [expr {$share * $trip}] $share $trip]
}

# pass when both low levels agree within the tolerance
proc level::agree {bench second tolerance} {
    return [expr {abs($bench - $second) <= $tolerance}]
}

proc level::main {arguments} {
    variable tolerance
    variable driver
    if {[llength $arguments] != 3} {
        puts stderr "usage: level_check.tcl CDL VALUES_CSV CORNER"
        return [simulation::broken level_check "[llength $arguments] arguments, expected 3"]
    }
    lassign $arguments cdl values corner

    if {[catch {
        lassign [simulation::corner $corner] process vdd temp
        set where "$corner vdd=[format %g $vdd]"
        set devices [devices $cdl]
        puts "level_check: pass nfet [dict get [lindex $devices 0] name] and restore pfet [dict get [lindex $devices 1] name] from $cdl"
        lassign [bench_low $values $where] bench share trip
        set library [file join [simulation::kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        set driver_text [simulation::subcircuit $library $driver]

        # simulate the lone pass device and restore pfet
        set folder [file join $simulation::root build level_check]
        puts "level_check: ngspice on [file join $folder low_level.sp] at $where"
        set output [simulation::ngspice $folder low_level.sp [deck $devices $driver_text $process $vdd $temp]]
        set second [dict get [simulation::figures $output low_v] low_v]
    } message]} {
        return [simulation::broken level_check $message]
    }

    puts [format "level_check: low level of N at %s: bench %.4f V (restore_mux2_low %g x restore_mux2_trip %g V), second simulation %.4f V, difference %+.1f mV (limit %.0f mV)" \
        $where $bench $share $trip $second [expr {($bench - $second) * 1000}] [expr {$tolerance * 1000}]]
    return [simulation::verdict level_check [agree $bench $second $tolerance]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [level::main $argv]
}
