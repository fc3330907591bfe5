#!/usr/bin/env tclsh
# Trip point against a lone inverter

source [file join [file dirname [file normalize [info script]]] simulation.tcl]

namespace eval trip {
    variable tolerance 0.01
}

# Find the restoring inverter of a cell in its CDL: the one pfet and the one
# nfet whose gate is the pass node and whose drain or source is its output.
proc trip::inverter_devices {path node output} {
    set found {pfet {} nfet {}}
    foreach device [simulation::transistors $path] {
        if {[dict get $device gate] ne [string toupper $node]} {
            continue
        }
        if {[string toupper $output] ni [list [dict get $device drain] [dict get $device source]]} {
            continue
        }
        dict lappend found [dict get $device kind] \
            [lmap key {name model w l nf m} {dict get $device $key}]
    }
    foreach kind {pfet nfet} {
        set count [llength [dict get $found $kind]]
        if {$count != 1} {
            error "$path: $count ${kind}s from $node to $output, expected one"
        }
    }
    return [list [lindex [dict get $found pfet] 0] [lindex [dict get $found nfet] 0]]
}

# write the DC deck of the lone inverter
proc trip::deck {devices process vdd temp} {
    lassign $devices pfet nfet
    set lines [list "* lone restoring inverter, DC transfer"]
    lappend lines {*}[simulation::models $process]
    lappend lines ".temp $temp"
    lappend lines "vdd vpwr 0 $vdd"
    lappend lines "vin in 0 0"
    foreach device [list $pfet $nfet] rail {vpwr 0} {
        lassign $device name model width length fingers multiplier
        lappend lines "x$name out in $rail $rail $model w=$width l=$length nf=$fingers m=$multiplier"
    }
    lappend lines ".dc vin 0 $vdd 1m"
    lappend lines ".meas dc trip_v find v(in) when v(out)=v(in)"
    lappend lines ".end"
    return [join $lines \n]\n
}

# read trip_v from ngspice's output; any error line or a failed measure stops
proc trip::parse_ngspice {output} {
    set value ""
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\b} $line] || [regexp -nocase {\merror:} $line]} {
            error "ngspice: $line"
        }
        if {[regexp {^\s*trip_v\s*=\s*(\S+)} $line -> text]} {
            if {$value ne ""} {
                error "ngspice printed trip_v twice"
            }
            if {![string is double -strict $text]} {
                error "ngspice: trip_v is $text"
            }
            set value [expr {double($text)}]
        }
    }
    if {$value eq ""} {
        error "ngspice printed no trip_v"
    }
    return $value
}

# read one voltage from sign-off's spec/values.csv
proc trip::read_value {path row where} {
    return [simulation::read_value $path $row $where V]
}

# pass when both trip points agree within the tolerance
proc trip::agree {bench lone tolerance} {
    return [expr {abs($bench - $lone) <= $tolerance}]
}

proc trip::main {arguments} {
    variable tolerance
    if {[llength $arguments] != 6} {
        puts stderr "usage: trip_check.tcl CDL NODE OUTPUT VALUES_CSV ROW CORNER"
        return 2
    }
    lassign $arguments cdl node output values row corner
    if {[catch {simulation::corner $corner} found]} {
        puts stderr "trip_check: $found"
        return 2
    }
    lassign $found process vdd temp

    if {[catch {
        set devices [inverter_devices $cdl $node $output]
        puts "trip_check: inverter [lindex $devices 0 0] and [lindex $devices 1 0] from $cdl"
        set bench [read_value $values $row "$corner vdd=[format %g $vdd]"]

        # simulate the lone inverter in a folder of its own
        set folder [file join build trip_check]
        puts "trip_check: ngspice on [file join $folder lone_inverter.sp] at $corner"
        set result [simulation::ngspice $folder lone_inverter.sp [deck $devices $process $vdd $temp]]
        set lone [parse_ngspice $result]
    } message]} {
        puts stderr "trip_check: error: $message"
        return 2
    }

    set difference [expr {($bench - $lone) * 1000}]
    puts [format "trip_check: %s at %s: bench %.4f V, lone inverter %.4f V, difference %+.1f mV (limit %.0f mV)" \
        $row $corner $bench $lone $difference [expr {$tolerance * 1000}]]
    if {![agree $bench $lone $tolerance]} {
        puts "trip_check: FAIL"
        return 1
    }
    puts "trip_check: pass"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [trip::main $argv]
}
