#!/usr/bin/env tclsh
# Datasheet output levels against operating points of our own

source [file join [file dirname [file normalize [info script]]] simulation.tcl]
source [file join $simulation::root char cell.tcl]

namespace eval swing {
    variable tolerance 0.005
    variable columns {low high swing pass}
    variable supplies {VGND 0 VNB 0 VPB vpwr VPWR vpwr}
}

# Load a cell by name from cells/, or from a path to a description folder
# or its cell.tcl. The folder must be CELLS/NAME, because cell_logic::load
# takes the folder above CELLS and the name, and checks the name.
proc swing::describe {argument} {
    variable supplies
    if {[string first / $argument] < 0} {
        set cell [cell_logic::load $simulation::root $argument]
    } else {
        set folder [file normalize $argument]
        if {[file tail $folder] eq "cell.tcl"} {
            set folder [file dirname $folder]
        }
        if {[file tail [file dirname $folder]] ne "cells"} {
            error "$argument is no cells/NAME folder or cells/NAME/cell.tcl"
        }
        set cell [cell_logic::load [file dirname [file dirname $folder]] [file tail $folder]]
    }
    set name [dict get $cell name]

    # check what the deck and the table need
    if {[llength [dict get $cell outputs]] != 1} {
        error "$name has outputs [list [dict get $cell outputs]], expected one"
    }
    if {[dict get $cell pass_node] eq ""} {
        error "$name names no pass_node"
    }
    foreach key {clocks three_state} {
        if {[llength [dict get $cell $key]]} {
            error "$name has $key [dict get $cell $key], and its levels are not operating points"
        }
    }
    foreach port [dict get $cell ports] {
        if {$port ni [dict get $cell inputs] && $port ni [dict get $cell outputs] && ![dict exists $supplies $port]} {
            error "$name: port $port is neither an input, an output nor a supply"
        }
    }
    foreach pin [concat [dict get $cell inputs] [dict get $cell outputs]] {
        if {$pin ni [dict get $cell ports]} {
            error "$name: $pin is not among its ports"
        }
    }

    # evaluate the function once here, so a bad one stops before ngspice
    set values [lsort -unique [lmap entry [vectors $cell] {lindex $entry 1}]]
    if {$values ne {0 1}} {
        error "$name: [output $cell] is $values for every input vector"
    }
    return $cell
}

proc swing::output {cell} {
    return [lindex [dict get $cell outputs] 0]
}

# List every input vector, first input most significant, with its output value.
proc swing::vectors {cell} {
    set output [output $cell]
    set found {}
    foreach vector [cell_logic::vectors [dict get $cell inputs]] {
        lappend found [list $vector [cell_logic::value $cell $output $vector]]
    }
    return $found
}

# name a corner as the datasheet does (ss -40 C 1.60 V)
proc swing::title {process vdd temp} {
    return [format "%s %.0f C %.2f V" $process $temp $vdd]
}

# build the table header as char/datasheet.tcl writes it
proc swing::header {cell} {
    set output [output $cell]
    return "| corner | $output low (V) | $output high (V) | swing (V) | [dict get $cell pass_node] high (V) |"
}

proc swing::labels {cell} {
    set output [output $cell]
    return [list low "$output low" high "$output high" swing swing pass "[dict get $cell pass_node] high"]
}

# pick the slow corners, which the datasheet lists
proc swing::slow_corners {} {
    set found {}
    dict for {name corner} [corners::read [file join $simulation::root signoff marrow.limits.toml]] {
        if {[lindex $corner 0] eq "ss"} {
            dict set found $name $corner
        }
    }
    if {![dict size $found]} {
        error "no ss corner in signoff/marrow.limits.toml"
    }
    return $found
}

# Read the "Output levels" table of a cell's datasheet for the given corners
# (name -> title). Each row gives {low high swing pass} in V.
proc swing::read_table {path cell titles} {
    variable columns
    set header [header $cell]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # check the title names the cell
    set found_titles [lsearch -all -inline -regexp $lines {^#\s}]
    if {[llength $found_titles] != 1} {
        error "$path: [llength $found_titles] titles, expected one"
    }
    set described [string trim [string range [lindex $found_titles 0] 1 end]]
    if {$described ne [dict get $cell name]} {
        error "$path is the datasheet of $described, not [dict get $cell name]"
    }

    # find the section and its header
    set starts [lsearch -all -exact $lines "## Output levels"]
    if {[llength $starts] != 1} {
        error "$path: [llength $starts] sections \"## Output levels\", expected one"
    }
    set index [lindex $starts 0]
    incr index
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    set found_header [regsub -all {\s+} [string trim [lindex $lines $index]] " "]
    if {$found_header ne $header} {
        error "$path: Output levels table header is '$found_header', expected '$header'"
    }
    incr index
    if {![regexp {^\|(\s*:?-+:?\s*\|){5}$} [string trim [lindex $lines $index]]]} {
        error "$path: Output levels table has no rule under its header"
    }
    incr index

    # read rows up to the first line outside the table
    set names {}
    dict for {name title} $titles {
        dict set names $title $name
    }
    set table {}
    for {} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {[string index $line 0] ne "|"} {
            break
        }
        set cells [lmap entry [lrange [split $line |] 1 end-1] {string trim $entry}]
        if {[string index $line end] ne "|" || [llength $cells] != 5} {
            error "$path: cannot read row '$line'"
        }
        set title [lindex $cells 0]
        if {![dict exists $names $title]} {
            error "$path: unknown corner row '$title'"
        }
        set name [dict get $names $title]
        if {[dict exists $table $name]} {
            error "$path: row '$title' appears twice"
        }
        foreach column $columns text [lrange $cells 1 end] {
            if {![simulation::is_number $text]} {
                error "$path: row '$title': $column is '$text', not a number"
            }
        }
        dict set table $name [lmap text [lrange $cells 1 end] {expr {double($text)}}]
    }
    dict for {name title} $titles {
        if {![dict exists $table $name]} {
            error "$path: no row '$title' in Output levels"
        }
    }
    return $table
}

# Write the DC deck with one instance of the cell for every input vector,
# its inputs on ideal rails and its output on node x0, x1 and so on.
proc swing::deck {cell netlist process vdd temp} {
    variable supplies
    set name [dict get $cell name]
    set output [output $cell]
    set pass [string tolower [dict get $cell pass_node]]
    set lines [list "* $name output and pass node levels, every input vector"]
    lappend lines {*}[simulation::models $process]
    lappend lines ".temp $temp" $netlist "vdd vpwr 0 $vdd"

    # connect one instance a vector, ports in the netlist's order
    set rails [list 0 vpwr]
    set probes {}
    set names {}
    set index 0
    foreach entry [vectors $cell] {
        set connections $supplies
        dict for {pin level} [lindex $entry 0] {
            dict set connections $pin [lindex $rails $level]
        }
        dict set connections $output x$index
        lappend lines [simulation::instance xvector$index $name $netlist $connections]
        lappend probes "let x_$index = v(x$index)" "let n_$index = v(xvector$index.$pass)"
        lappend names x_$index n_$index
        incr index
    }

    lappend lines ".control" "op" {*}$probes "print [join $names]" ".endc" ".end"
    return [join $lines \n]\n
}

# Reduce ngspice's output to the highest output low, lowest output high,
# their swing and the lowest pass node high: {low high swing pass}
proc swing::levels {cell output} {
    set vectors [vectors $cell]
    set names {}
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        lappend names x_$index n_$index
    }
    set figures [simulation::figures $output $names]

    # sort each level by the function's value
    set lows {}
    set highs {}
    set passes {}
    set index 0
    foreach entry $vectors {
        if {[lindex $entry 1]} {
            lappend highs [dict get $figures x_$index]
            lappend passes [dict get $figures n_$index]
        } else {
            lappend lows [dict get $figures x_$index]
        }
        incr index
    }
    set low [tcl::mathfunc::max {*}$lows]
    set high [tcl::mathfunc::min {*}$highs]
    return [list $low $high [expr {$high - $low}] [tcl::mathfunc::min {*}$passes]]
}

# pass when a datasheet level and ours agree within the tolerance
proc swing::agree {sheet second tolerance} {
    return [expr {abs($sheet - $second) <= $tolerance}]
}

proc swing::main {arguments} {
    variable tolerance
    variable columns
    if {[llength $arguments] != 3} {
        puts stderr "usage: swing_check.tcl CELL EXTRACTED_NETLIST DATASHEET"
        puts stderr "CELL is a name under cells/, or a cells/NAME folder or its cell.tcl"
        return [simulation::broken swing_check "[llength $arguments] arguments, expected 3"]
    }
    lassign $arguments argument netlist_path datasheet

    if {[catch {
        set cell [describe $argument]
        set name [dict get $cell name]
        set labels [labels $cell]
        set corners [slow_corners]
        set titles [dict map {corner values} $corners {title {*}$values}]
        set netlist [simulation::subcircuit $netlist_path $name]
        set table [read_table $datasheet $cell $titles]
        puts "swing_check: Output levels of $datasheet at [join [dict keys $corners] {, }], [llength [vectors $cell]] input vectors of $name"

        # simulate every slow corner
        set second {}
        dict for {corner values} $corners {
            lassign $values process vdd temp
            set folder [file join $simulation::root build swing_check $name $corner]
            puts "swing_check: ngspice on [file join $folder levels.sp]"
            dict set second $corner [levels $cell [simulation::ngspice $folder levels.sp [deck $cell $netlist $process $vdd $temp]]]
        }
    } message]} {
        return [simulation::broken swing_check $message]
    }

    # compare every column at every corner
    set agreed 1
    dict for {corner values} $corners {
        foreach column $columns sheet [dict get $table $corner] ours [dict get $second $corner] {
            puts [format "swing_check: %s at %s: datasheet %.4f V, second simulation %.4f V, difference %+.1f mV (limit %.0f mV)" \
                [dict get $labels $column] $corner $sheet $ours [expr {($sheet - $ours) * 1000}] [expr {$tolerance * 1000}]]
            if {![agree $sheet $ours $tolerance]} {
                set agreed 0
            }
        }
    }
    return [simulation::verdict swing_check $agreed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [swing::main $argv]
}
