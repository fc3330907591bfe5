# Figures from ngspice output

namespace eval results {}

# Read "name = value" lines into a dict, failing on any error or failed measure.
proc results::parse {text} {
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {error|failed|abort|too small|singular|cannot|not found} $line]
            && ![regexp -nocase {^\s*warning:} $line]} {
            error "ngspice line $number: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![results::is_number $value]} {
                error "ngspice line $number: $name is not a number: $value"
            }
            if {[dict exists $values $name]} {
                error "ngspice line $number: $name printed twice"
            }
            dict set values $name $value
        }
    }
    return $values
}

# Values of every piece of a cell at a corner, from each piece's output, as
# {piece text ...}. A name printed by two pieces fails.
proc results::merge {outputs} {
    set values [dict create]
    set from [dict create]
    foreach {piece text} $outputs {
        if {[catch {results::parse $text} found]} {
            error "piece $piece: $found"
        }
        dict for {name value} $found {
            if {[dict exists $values $name]} {
                error "$name printed by pieces [dict get $from $name] and $piece"
            }
            dict set values $name $value
            dict set from $name $piece
        }
    }
    return $values
}

# Check the log of a piece of a given number of runs, and give the CPU time
# that /usr/bin/time printed at its end, in s.
proc results::piece_cpu {text runs} {
    results::parse $text
    set count [llength [regexp -all -inline {char_done r[0-9]+} $text]]
    if {$count != $runs} {
        error "ngspice finished $count of $runs runs"
    }
    if {![regexp -line {^char_cpu ([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)$} $text -> user system]} {
        error "no CPU time in the log"
    }
    return [expr {$user + $system}]
}

# A finite decimal number, as ngspice prints one; nan and inf are not.
proc results::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc results::get {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    return [dict get $values $name]
}

# Input vector after an edge run's edge.
proc results::after_edge {cell run} {
    set vector [results::ordered $cell [dict get $run vector]]
    set pin [dict get $run pin]
    dict set vector $pin [expr {1 - [dict get $vector $pin]}]
    return $vector
}

# Check that an edge run's output started and ended at its rails.
proc results::settled {cell values id run vdd} {
    set output [dict get $run output]
    set before [cell_logic::value $cell $output [dict get $run vector]]
    set after [cell_logic::value $cell $output [results::after_edge $cell $run]]
    foreach {name level when} [list ${id}_o0 $before "at the edge" ${id}_o1 $after "at the window's end"] {
        set volts [results::get $values $name]
        set distance [expr {abs($volts - $level * $vdd)}]
        if {$distance > $char::settled * $vdd} {
            error "$id: $output is at [format %.4g $volts] V $when, [format %.4g $distance] V from its rail ([results::describe $run])"
        }
    }
}

proc results::describe {run} {
    set text "[dict get $run kind]"
    foreach key {pin edge slew load} {
        if {[dict exists $run $key]} {
            append text " $key [dict get $run $key]"
        }
    }
    append text " from [dict get $run vector]"
    return $text
}

# Reduce the figures of every run to the Liberty figures of the cell.
# Times in ns, capacitance in pF, energy in pJ, leakage in nW, levels in V.
proc results::reduce {cell corner runs values} {
    lassign $corner corner_name process vdd temp
    set figures [dict create corner $corner_name vdd $vdd temp $temp]
    set output [lindex [dict get $cell outputs] 0]
    set out [deck::node $output]

    # leakage and levels
    set leakage [dict create]
    foreach run $runs {
        set id [dict get $run id]
        if {[dict get $run kind] ne "leak"} {
            continue
        }
        set vector [results::ordered $cell [dict get $run vector]]
        set supplies [expr {-$vdd * ([results::get $values ${id}_vvpwr] + [results::get $values ${id}_vvpb])}]
        set all $supplies
        foreach {pin level} $vector {
            set all [expr {$all - $level * $vdd * [results::get $values ${id}_in_[deck::node $pin]]}]
        }
        dict set leakage $vector [list [expr {$supplies * 1e9}] [expr {$all * 1e9}]]
        set level [results::get $values ${id}_out_$out]
        dict lappend figures levels_[cell_logic::value $cell $output $vector] $level
        if {[dict get $cell pass_node] ne ""} {
            dict lappend figures pass_[cell_logic::value $cell $output $vector] [results::get $values ${id}_pass]
        }
    }
    dict set figures leakage $leakage

    foreach run $runs {
        set id [dict get $run id]
        set kind [dict get $run kind]
        if {$kind eq "leak"} {
            continue
        }
        results::settled $cell $values $id $run $vdd
        set pin [dict get $run pin]
        set edge [dict get $run edge]
        set end_vector [results::after_edge $cell $run]
        set window [expr {([plan::window [dict get $run slew] [dict get $run load_index]] - $char::edge_at) * 1e-9}]
        switch -- $kind {
            cap {
                set farads [expr {abs([results::get $values ${id}_qin]) / $vdd}]
                results::keep_most figures [list cap $pin $edge] [expr {$farads * 1e12}]
            }
            energy {
                set joules [results::energy $values $id $vdd $leakage $end_vector $window]
                results::keep_most figures [list pin_energy $pin $edge [dict get $run slew_index]] [expr {$joules * 1e12}]
            }
            search {
                set measured [expr {[results::get $values ${id}_pt] * 1e9}]
                switch -- [dict get $run step] {
                    fit0 {
                        # The search adds capacitance and cannot make the edge faster.
                        set first [lindex [char::pin_slews $cell $pin] 0]
                        if {$measured > $first} {
                            error "$id: $char::driver alone gives $pin a [format %.4g $measured] ns $edge, above its first index of $first ns ([results::describe $run])"
                        }
                    }
                    secant {
                        set target [dict get $run slew]
                        if {abs($measured - $target) > $char::search_tolerance * $target} {
                            error "$id: $pin $edge reaches [format %.4g $measured] ns, not [format %.4g $target] ns, behind $char::driver ([results::describe $run])"
                        }
                        set variable [deck::search_variable $run]
                        dict set figures net $pin [dict get $run state] $edge [dict get $run slew_index] [expr {[results::get $values $variable] * 1e12}]
                    }
                }
            }
            timing {
                set key [list $pin [dict get $run out_edge] [dict get $run slew_index] [dict get $run load_index]]
                results::keep_most figures [list delay {*}$key] [expr {[results::get $values ${id}_d] * 1e9}]
                results::keep_most figures [list transition {*}$key] [expr {[results::get $values ${id}_s] * 1e9}]
                set joules [results::energy $values $id $vdd $leakage $end_vector $window]
                if {[dict get $run out_edge] eq "rise"} {
                    set joules [expr {$joules - [dict get $run load] * 1e-12 * $vdd * $vdd}]
                }
                results::keep_most figures [list energy {*}$key] [expr {$joules * 1e12}]
                if {[dict get $run drive $pin] eq "buffer"} {
                    set own [expr {[results::get $values ${id}_pt] * 1e9}]
                    set index [dict get $run slew]
                    if {abs($own - $index) > $char::search_tolerance * $index} {
                        error "$id: $pin's own $edge takes [format %.4g $own] ns in the arc, not its index of $index ns ([results::describe $run])"
                    }
                }
                dict set figures sense $pin [cell_logic::sense [cell_logic::side_states $cell $pin $output]]
            }
        }
    }
    return $figures
}

# A vector in the order of the cell's inputs.
proc results::ordered {cell vector} {
    set found {}
    foreach pin [dict get $cell inputs] {
        if {![dict exists $vector $pin]} {
            error "vector $vector has no $pin"
        }
        dict set found $pin [dict get $vector $pin]
    }
    return $found
}

# Supply energy of an edge run less the leakage of its end state, J.
proc results::energy {values id vdd leakage vector window} {
    set drawn [expr {-$vdd * ([results::get $values ${id}_qp] + [results::get $values ${id}_qb])}]
    set standing [expr {[lindex [dict get $leakage $vector] 0] * 1e-9}]
    return [expr {$drawn - $standing * $window}]
}

# Keep the greatest value under a key: the slowest side state, the largest capacitance.
proc results::keep_most {figuresName key value} {
    upvar 1 $figuresName figures
    if {![dict exists $figures {*}$key] || $value > [dict get $figures {*}$key]} {
        dict set figures {*}$key $value
    }
}
