#!/usr/bin/env tclsh
# Liberty files against each other, point by point

source [file join [file dirname [file normalize [info script]]] simulation.tcl]
foreach file {config liberty} {
    source [file join $simulation::root char $file.tcl]
}

namespace eval compare {
    # Agreement: within this share of the first file's value, or within the
    # floor of its kind: 0.5 ps on times in ns, and 0.01 fJ on energies in pJ.
    # The energy floor is a tenth of the charge tolerance (chgtol 1e-16 C)
    # times VDD, below which ngspice does not resolve an energy.
    variable share 0.005
    variable floors {time 0.0005 energy 0.00001}
    variable times {cell_rise cell_fall rise_transition fall_transition}
    variable energies {rise_power fall_power}
}

# Name of a group among its siblings: its type, arguments and the attributes
# that tell anonymous groups apart.
proc compare::label {group} {
    set text [lindex $group 0]
    if {[llength [lindex $group 1]]} {
        append text "([join [lindex $group 1] ,])"
    }
    foreach key {related_pin when timing_type} {
        set value [liberty::attribute $group $key -]
        if {$value ne "-"} {
            append text "\[$key=$value\]"
        }
    }
    return $text
}

# Every attribute and table point of a group, as path -> value. A table's
# points are numbered row and column.
proc compare::flatten {group {prefix ""}} {
    set path $prefix/[compare::label $group]
    set found [dict create]
    foreach {key value} [lindex $group 2] {
        if {$key eq "values"} {
            set row 0
            foreach line [liberty::values $group] {
                set column 0
                foreach number $line {
                    compare::put found $path/values\[$row,$column\] $number
                    incr column
                }
                incr row
            }
        } else {
            compare::put found $path/$key $value
        }
    }
    foreach child [lindex $group 3] {
        dict for {key value} [compare::flatten $child $path] {
            compare::put found $key $value
        }
    }
    return $found
}

proc compare::put {dictName key value} {
    upvar 1 $dictName found
    if {[dict exists $found $key]} {
        error "compare: $key appears twice"
    }
    dict set found $key $value
}

# Kind of a path: time for the delay and transition tables, energy for the
# power tables, else other.
proc compare::kind {path} {
    variable times
    variable energies
    foreach kind {time energy} names [list $times $energies] {
        foreach name $names {
            if {[string match "*/$name*/values*" $path]} {
                return $kind
            }
        }
    }
    return other
}

# Distance of a second value from the first, in units of its tolerance.
proc compare::miss {path first second} {
    variable share
    variable floors
    if {![string is double -strict $first] || ![string is double -strict $second]} {
        error "compare: $path is not a number in both files ($first, $second)"
    }
    set allowed [expr {$share * abs($first)}]
    set kind [compare::kind $path]
    if {[dict exists $floors $kind]} {
        set allowed [expr {max($allowed, [dict get $floors $kind])}]
    }
    set difference [expr {abs($second - $first)}]
    if {$allowed == 0.0} {
        return [expr {$difference == 0.0 ? 0.0 : Inf}]
    }
    return [expr {$difference / $allowed}]
}

# Compare two flattened cells; return {path first second miss} of every
# numeric point, largest miss first. Any other difference fails.
proc compare::cells {first second} {
    set rows {}
    foreach path [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        if {![dict exists $first $path]} {
            error "compare: $path is only in the second file"
        }
        if {![dict exists $second $path]} {
            error "compare: $path is only in the first file"
        }
        set one [dict get $first $path]
        set two [dict get $second $path]
        if {[string is double -strict $one] || [string is double -strict $two]} {
            lappend rows [list $path $one $two [compare::miss $path $one $two]]
        } elseif {$one ne $two} {
            error "compare: $path differs: '$one' and '$two'"
        }
    }
    return [lsort -real -decreasing -index 3 $rows]
}

proc compare::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: lib_compare.tcl FIRST.lib SECOND.lib CELL..."
        return 2
    }
    set cells [lassign $arguments first_path second_path]
    if {[catch {
        set all {}
        foreach cell $cells {
            set rows [compare::cells [compare::flatten [liberty::read_cell $first_path $cell]] \
                          [compare::flatten [liberty::read_cell $second_path $cell]]]
            puts "lib_compare: $cell, [llength $rows] points"
            foreach row [lrange $rows 0 2] {
                lassign $row path one two miss
                puts [format "lib_compare:   %s: %s and %s, miss %.3f" $path $one $two $miss]
            }
            lappend all {*}$rows
        }
    } message]} {
        return [simulation::broken lib_compare $message]
    }
    set over 0
    foreach row $all {
        if {[lindex $row 3] > 1.0} {
            incr over
        }
    }
    puts "lib_compare: [llength $all] points, $over outside 0.5 % or the floor of their kind"
    return [simulation::verdict lib_compare [expr {$over == 0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [compare::main $argv]
}
