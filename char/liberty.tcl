# Liberty fragments, libraries and a small reader

namespace eval liberty {
    variable site_width 0.46
    variable row_height 2.72
}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::row {values} {
    return "\"[join [lmap value $values {liberty::number $value}] {, }]\""
}

# Lines of a two-dimensional table.
proc liberty::table {kind template slews loads values indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind (\"$template\") \{"]
    lappend lines "$pad    index_1([liberty::row $slews]);"
    if {[llength $loads]} {
        lappend lines "$pad    index_2([liberty::row $loads]);"
        set rows [lmap row $values {liberty::row $row}]
        lappend lines "$pad    values([join $rows ", \\\n$pad        "]);"
    } else {
        lappend lines "$pad    values([liberty::row $values]);"
    }
    lappend lines "$pad\}"
    return $lines
}

# Grid of figures under a key: rows by slew index, columns by load index.
proc liberty::grid {figures kind pin edge} {
    set rows {}
    for {set i 0} {$i < [llength $char::slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $char::loads]} {incr j} {
            if {![dict exists $figures $kind $pin $edge $i $j]} {
                error "liberty: no $kind of $pin $edge at slew $i load $j"
            }
            lappend row [dict get $figures $kind $pin $edge $i $j]
        }
        lappend rows $row
    }
    return $rows
}

# Liberty when-text of a vector.
proc liberty::when {vector} {
    set terms {}
    foreach {pin level} $vector {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc liberty::area {cell} {
    return [expr {[dict get $cell sites] * $liberty::site_width * $liberty::row_height}]
}

# The cell group of one cell at one corner.
proc liberty::fragment {cell figures} {
    set name [dict get $cell name]
    set output [lindex [dict get $cell outputs] 0]
    set lines [list "    cell (\"$name\") \{"]
    lappend lines "        area : [liberty::number [liberty::area $cell]];"
    lappend lines "        cell_footprint : \"[regsub {_[0-9]+$} $name {}]\";"

    # leakage
    set total 0.0
    set leakage [dict get $figures leakage]
    foreach {vector watts} $leakage {
        set total [expr {$total + [lindex $watts 1]}]
    }
    lappend lines "        cell_leakage_power : [liberty::number [expr {$total / [dict size $leakage]}]];"
    foreach {vector watts} $leakage {
        lappend lines "        leakage_power () \{" "            value : [liberty::number [lindex $watts 1]];" \
            "            when : \"[liberty::when $vector]\";" "        \}"
    }

    # rails
    foreach {pin type voltage bias} {VGND primary_ground VGND VNB VNB pwell VNB {} VPB nwell VPB {} VPWR primary_power VPWR VPB} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$voltage\";"
        if {$bias ne ""} {
            lappend lines "            related_bias_pin : \"$bias\";"
        } else {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "        \}"
    }

    # inputs
    foreach pin [dict get $cell inputs] {
        lappend lines "        pin (\"$pin\") \{"
        if {$pin in [dict get $cell diffusion]} {
            lappend lines "            /* Diffusion input: its arcs are characterised with $char::driver driving the pin.\n               index_1 is the pin's own 20 to 80 % transition in the arc, set by a net capacitance added at\n               the pin in the arc's side state and edge, and delays start at the pin's 50 % point. Rise and\n               fall capacitance are those of the selected state. */"
        }
        set rise [dict get $figures cap $pin rise]
        set fall [dict get $figures cap $pin fall]
        lappend lines "            direction : \"input\";"
        lappend lines "            capacitance : [liberty::number [expr {max($rise, $fall)}]];"
        lappend lines "            rise_capacitance : [liberty::number $rise];"
        lappend lines "            fall_capacitance : [liberty::number $fall];"
        lappend lines "            max_transition : [liberty::number $char::max_transition];"
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        if {[dict exists $figures pin_energy $pin]} {
            lappend lines "            internal_power () \{"
            foreach edge {rise fall} {
                set values [lmap i [plan::indices $char::slews] {dict get $figures pin_energy $pin $edge $i}]
                lappend lines {*}[liberty::table ${edge}_power power_inputs_5 $char::slews {} $values 16]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # output
    lappend lines "        pin (\"$output\") \{"
    lappend lines "            direction : \"output\";"
    lappend lines "            function : \"[cell_logic::liberty_function $cell $output]\";"
    lappend lines "            max_capacitance : [liberty::number $char::max_capacitance];"
    lappend lines "            max_transition : [liberty::number $char::max_transition];"
    lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    foreach pin [dict get $cell inputs] {
        set slews [char::pin_slews $cell $pin]
        lappend lines "            internal_power () \{" "                related_pin : \"$pin\";"
        foreach edge {rise fall} {
            lappend lines {*}[liberty::table ${edge}_power power_outputs_5_5 $slews $char::loads [liberty::grid $figures energy $pin $edge] 16]
        }
        lappend lines "            \}"
    }
    set held [lmap pin [dict get $cell inputs] {expr {$pin in [dict get $cell diffusion] ? $pin : [continue]}}]
    foreach pin [dict get $cell inputs] {
        set slews [char::pin_slews $cell $pin]
        lappend lines "            timing () \{"
        set others [lsearch -all -inline -not -exact $held $pin]
        if {[llength $others]} {
            lappend lines "                /* [join $others { and }] held through $char::driver; the slowest side state is kept. */"
        }
        lappend lines "                related_pin : \"$pin\";"
        lappend lines "                timing_sense : \"[dict get $figures sense $pin]\";"
        lappend lines "                timing_type : \"combinational\";"
        foreach {kind table} {delay cell_rise transition rise_transition delay cell_fall transition fall_transition} {
            set edge [expr {[string match *rise* $table] ? "rise" : "fall"}]
            lappend lines {*}[liberty::table $table del_5_5 $slews $char::loads [liberty::grid $figures $kind $pin $edge] 16]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}" "    \}"
    return [join $lines \n]\n
}

# Library header of a corner.
proc liberty::header {corner_name vdd temp} {
    set library marrow__$corner_name
    set slews [liberty::row [plan::indices $char::slews]]
    set loads [liberty::row [plan::indices $char::loads]]
    set lines [list "library (\"$library\") \{"]
    lappend lines {*}[lmap line {
        "technology (\"cmos\");"
        "delay_model : \"table_lookup\";"
        "time_unit : \"1ns\";"
        "voltage_unit : \"1V\";"
        "current_unit : \"1mA\";"
        "leakage_power_unit : \"1nW\";"
        "pulling_resistance_unit : \"1kohm\";"
        "capacitive_load_unit (1, \"pf\");"
    } {string cat "    " $line}]
    lappend lines "    nom_process : 1;" "    nom_voltage : [liberty::number $vdd];" "    nom_temperature : [liberty::number $temp];"
    lappend lines "    default_operating_conditions : \"$corner_name\";"
    lappend lines "    operating_conditions (\"$corner_name\") \{" "        process : 1;" \
        "        voltage : [liberty::number $vdd];" "        temperature : [liberty::number $temp];" "    \}"
    foreach {name value} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        lappend lines "    voltage_map (\"$name\", [liberty::number $value]);"
    }
    set middle [expr {100 * $char::delay_threshold}]
    set lower [expr {100 * $char::slew_lower}]
    set upper [expr {100 * $char::slew_upper}]
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : [liberty::number $middle];"
        lappend lines "    output_threshold_pct_$edge : [liberty::number $middle];"
        lappend lines "    slew_lower_threshold_pct_$edge : [liberty::number $lower];"
        lappend lines "    slew_upper_threshold_pct_$edge : [liberty::number $upper];"
    }
    lappend lines "    slew_derate_from_library : 1;"
    lappend lines "    default_max_transition : [liberty::number $char::max_transition];"
    lappend lines "    default_input_pin_cap : 0;" "    default_output_pin_cap : 0;" "    default_inout_pin_cap : 0;"
    lappend lines "    default_leakage_power_density : 0;" "    default_cell_leakage_power : 0;" "    default_fanout_load : 1;"
    lappend lines "    lu_table_template (\"del_5_5\") \{" "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" "        index_1($slews);" "        index_2($loads);" "    \}"
    lappend lines "    power_lut_template (\"power_outputs_5_5\") \{" "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" "        index_1($slews);" "        index_2($loads);" "    \}"
    lappend lines "    power_lut_template (\"power_inputs_5\") \{" "        variable_1 : \"input_transition_time\";" \
        "        index_1($slews);" "    \}"
    return [join $lines \n]\n
}

# Parse Liberty text into a group: {type args attributes groups}, where
# attributes is a list of name and value pairs in file order.
proc liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*']+|[(){}:;,]|\S} $text]
    foreach token $tokens {
        if {[string length $token] == 1 && ![regexp {[A-Za-z0-9_.+\-!&|^*'(){}:;,]} $token]} {
            error "liberty: stray character '$token'"
        }
    }
    set position 0
    set top [liberty::parse_body $tokens position]
    if {$position != [llength $tokens] || [llength [lindex $top 1]] != 1 || [llength [lindex $top 0]]} {
        error "liberty: text is not one group"
    }
    return [lindex $top 1 0]
}

proc liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Statements up to a closing brace or the end: {attributes groups}.
proc liberty::parse_body {tokens positionName} {
    upvar 1 $positionName position
    set attributes {}
    set groups {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [liberty::unquote [lindex $tokens [expr {$position + 2}]]]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "liberty: no ';' after $name"
            }
            lappend attributes $name $value
            incr position 4
        } elseif {$next eq "("} {
            incr position 2
            set arguments {}
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "liberty: unclosed ( after $name"
                }
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend arguments [liberty::unquote $token]
                }
                incr position
            }
            incr position
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                lassign [liberty::parse_body $tokens position] inner_attributes inner_groups
                if {[lindex $tokens $position] ne "\}"} {
                    error "liberty: unclosed group $name"
                }
                incr position
                lappend groups [list $name $arguments $inner_attributes $inner_groups]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                lappend attributes $name $arguments
            }
        } else {
            error "liberty: cannot read '$name $next'"
        }
    }
    return [list $attributes $groups]
}

# Subgroups of a type, optionally with given first argument.
proc liberty::groups {group type {argument *}} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type && [string match $argument [lindex $child 1 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::attribute {group name {default ""}} {
    foreach {key value} [lindex $group 2] {
        if {$key eq $name} {
            return $value
        }
    }
    if {$default ne ""} {
        return $default
    }
    error "liberty: [lindex $group 0] [lindex $group 1] has no $name"
}

# Values of a table group as a list of rows of numbers.
proc liberty::values {table} {
    set rows {}
    foreach row [liberty::attribute $table values] {
        lappend rows [split [string map {" " ""} $row] ,]
    }
    return $rows
}

proc liberty::index {table number} {
    return [split [string map {" " ""} [lindex [liberty::attribute $table index_$number] 0]] ,]
}

# The cell group of a cell in a library file, cut out before parsing.
proc liberty::read_cell {path name} {
    set text [char::read_text $path]
    set start [string first "cell (\"$name\")" $text]
    if {$start < 0} {
        error "liberty: $path has no cell $name"
    }
    set depth 0
    set length [string length $text]
    for {set at [string first "\{" $text $start]} {$at < $length} {incr at} {
        switch -- [string index $text $at] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [liberty::parse [string range $text $start $at]]
                }
            }
        }
    }
    error "liberty: cell $name in $path is not closed"
}

# Bilinear value of a two-dimensional table at a point inside its indices, or
# past them with extrapolate set, as OpenSTA extrapolates.
proc liberty::lookup {table slew load {extrapolate 0}} {
    set slews [liberty::index $table 1]
    set loads [liberty::index $table 2]
    set values [liberty::values $table]
    lassign [liberty::bracket $slews $slew $extrapolate] i fraction_i
    lassign [liberty::bracket $loads $load $extrapolate] j fraction_j
    set low [expr {[lindex $values $i $j] + $fraction_j * ([lindex $values $i [expr {$j + 1}]] - [lindex $values $i $j])}]
    set high [expr {[lindex $values [expr {$i + 1}] $j] + $fraction_j * ([lindex $values [expr {$i + 1}] [expr {$j + 1}]] - [lindex $values [expr {$i + 1}] $j])}]
    return [expr {$low + $fraction_i * ($high - $low)}]
}

# Lower index and share of the step to the next one that hold a value. Past
# either end the end step is taken and the share runs below 0 or above 1,
# which only extrapolate allows.
proc liberty::bracket {index value {extrapolate 0}} {
    set last [expr {[llength $index] - 2}]
    if {$last < 0} {
        error "liberty: an index of [llength $index] values cannot be interpolated"
    }
    if {!$extrapolate && ($value < [lindex $index 0] || $value > [lindex $index end])} {
        error "liberty: $value lies outside the index [join $index {, }]"
    }
    for {set at 0} {$at < $last && $value > [lindex $index [expr {$at + 1}]]} {incr at} {}
    set low [lindex $index $at]
    set high [lindex $index [expr {$at + 1}]]
    return [list $at [expr {($value - $low) / ($high - $low)}]]
}
