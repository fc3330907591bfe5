#!/usr/bin/env tclsh
# Datasheet output levels against operating points of our own

source [file join [file dirname [file normalize [info script]]] simulation.tcl]

namespace eval swing {
    variable tolerance 0.005
    variable cell ma_spl_mux2_1
    variable header "| corner | X low (V) | X high (V) | swing (V) | N high (V) |"
    variable columns {low high swing pass}
    variable labels {low "X low" high "X high" swing swing pass "N high"}
}

# list every input vector as {A0 A1 S} with its value of X = S ? A1 : A0
proc swing::vectors {} {
    set found {}
    foreach a0 {0 1} {
        foreach a1 {0 1} {
            foreach s {0 1} {
                lappend found [list [list $a0 $a1 $s] [expr {$s ? $a1 : $a0}]]
            }
        }
    }
    return $found
}

# name a corner as the datasheet does (ss -40 C 1.60 V)
proc swing::title {process vdd temp} {
    return [format "%s %.0f C %.2f V" $process $temp $vdd]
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

# Read the "Output levels" table of a datasheet for the given corners
# (name -> title). Each row gives {low high swing pass} in V.
proc swing::read_table {path titles} {
    variable header
    variable columns
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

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
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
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
# its inputs on ideal rails and its X on node x0 to x7.
proc swing::deck {netlist process vdd temp} {
    variable cell
    set lines [list "* $cell output and pass node levels, every input vector"]
    lappend lines {*}[simulation::models $process]
    lappend lines ".temp $temp" $netlist "vdd vpwr 0 $vdd"
    set names {}
    set index 0
    foreach entry [vectors] {
        lassign [lindex $entry 0] a0 a1 s
        set rails [list 0 vpwr]
        set connections [list A0 [lindex $rails $a0] A1 [lindex $rails $a1] S [lindex $rails $s] \
            VGND 0 VNB 0 VPB vpwr VPWR vpwr X x$index]
        lappend lines [simulation::instance xvector$index $cell $netlist $connections]
        lappend names x_$index n_$index
        incr index
    }
    lappend lines ".control" "op"
    for {set index 0} {$index < 8} {incr index} {
        lappend lines "let x_$index = v(x$index)" "let n_$index = v(xvector$index.n)"
    }
    lappend lines "print [join $names]" ".endc" ".end"
    return [join $lines \n]\n
}

# Reduce ngspice's output to the highest X low, lowest X high, their
# swing and the lowest N high: {low high swing pass}
proc swing::levels {output} {
    set names {}
    for {set index 0} {$index < 8} {incr index} {
        lappend names x_$index n_$index
    }
    set figures [simulation::figures $output $names]
    set lows {}
    set highs {}
    set passes {}
    set index 0
    foreach entry [vectors] {
        set value [lindex $entry 1]
        if {$value} {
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
    variable cell
    variable columns
    variable labels
    if {[llength $arguments] != 2} {
        puts stderr "usage: swing_check.tcl EXTRACTED_NETLIST DATASHEET"
        return [simulation::broken swing_check "[llength $arguments] arguments, expected 2"]
    }
    lassign $arguments netlist_path datasheet

    if {[catch {
        set corners [slow_corners]
        set titles [dict map {name corner} $corners {title {*}$corner}]
        set netlist [simulation::subcircuit $netlist_path $cell]
        set table [read_table $datasheet $titles]
        puts "swing_check: Output levels of $datasheet at [join [dict keys $corners] {, }]"

        # simulate every slow corner
        set second {}
        dict for {name corner} $corners {
            lassign $corner process vdd temp
            set folder [file join $simulation::root build swing_check $name]
            puts "swing_check: ngspice on [file join $folder levels.sp]"
            dict set second $name [levels [simulation::ngspice $folder levels.sp [deck $netlist $process $vdd $temp]]]
        }
    } message]} {
        return [simulation::broken swing_check $message]
    }

    set agreed 1
    dict for {name corner} $corners {
        foreach column $columns sheet [dict get $table $name] ours [dict get $second $name] {
            puts [format "swing_check: %s at %s: datasheet %.4f V, second simulation %.4f V, difference %+.1f mV (limit %.0f mV)" \
                [dict get $labels $column] $name $sheet $ours [expr {($sheet - $ours) * 1000}] [expr {$tolerance * 1000}]]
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
