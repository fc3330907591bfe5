# Runs of one cell at one corner

namespace eval plan {}

# Ramp of an ideal edge, ns, from its 20 to 80 % transition.
proc plan::ramp {slew} {
    return [expr {$slew / ($char::slew_upper - $char::slew_lower)}]
}

# Window end of an edge run, ns.
proc plan::window {slew load_index} {
    return [expr {$char::edge_at + [plan::ramp $slew] + $char::driver_slew + [lindex $char::settle $load_index]}]
}

# Drive of every input: ideal, or buffer for diffusion pins in timing and search runs.
proc plan::drives {cell kind} {
    set found {}
    foreach pin [dict get $cell inputs] {
        set buffered [expr {$pin in [dict get $cell diffusion] && $kind in {timing search}}]
        dict set found $pin [expr {$buffered ? "buffer" : "ideal"}]
    }
    return $found
}

proc plan::other_edge {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Every run, in plan order: leakage, capacitance, pin energy, search,
# timing. Each run carries its id, which names its measures.
proc plan::runs {cell} {
    set runs {}
    set inputs [dict get $cell inputs]
    set output [lindex [dict get $cell outputs] 0]
    set first_load [lindex $char::loads 0]

    # leakage and levels, every vector
    foreach vector [cell_logic::vectors $inputs] {
        lappend runs [dict create kind leak vector $vector drive [plan::drives $cell leak]]
    }

    # capacitance, every state of the other inputs
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach side [cell_logic::vectors $others] {
            foreach edge {rise fall} {
                set vector [concat $side [list $pin [expr {$edge eq "rise" ? 0 : 1}]]]
                lappend runs [dict create kind cap pin $pin edge $edge vector $vector drive [plan::drives $cell cap] \
                                  slew $char::quick_slew load $first_load load_index 0 output $output]
            }
        }
    }

    # pin energy with the output quiet
    foreach pin $inputs {
        foreach side [cell_logic::quiet_states $cell $pin $output] {
            foreach edge {rise fall} {
                foreach slew $char::slews index [plan::indices $char::slews] {
                    set vector [concat $side [list $pin [expr {$edge eq "rise" ? 0 : 1}]]]
                    lappend runs [dict create kind energy pin $pin edge $edge vector $vector drive [plan::drives $cell energy] \
                                      slew $slew slew_index $index load $first_load load_index 0 output $output]
                }
            }
        }
    }

    # net capacitance of diffusion pins, in the side state and edge of each arc
    foreach pin [dict get $cell diffusion] {
        set slews [char::pin_slews $cell $pin]
        set state 0
        foreach side_state [cell_logic::side_states $cell $pin $output] {
            set side [lindex $side_state 0]
            foreach edge {rise fall} {
                set vector [concat $side [list $pin [expr {$edge eq "rise" ? 0 : 1}]]]
                set common [dict create kind search pin $pin state $state edge $edge vector $vector \
                                drive [plan::drives $cell search] load $first_load load_index 0 output $output]
                lappend runs [dict merge $common [dict create step fit0 cap 0 slew [lindex $slews 0]]]
                lappend runs [dict merge $common [dict create step fit1 cap $char::search_big slew [lindex $slews end]]]
                foreach step {chord bracket secant} {
                    foreach slew $slews index [plan::indices $slews] {
                        lappend runs [dict merge $common [dict create step $step slew $slew slew_index $index]]
                    }
                }
            }
            incr state
        }
    }

    # timing, every side state, every grid point
    foreach pin $inputs {
        set slews [char::pin_slews $cell $pin]
        set state 0
        foreach side_state [cell_logic::side_states $cell $pin $output] {
            lassign $side_state side sense
            foreach edge {rise fall} {
                set out_edge [expr {$sense eq "positive" ? $edge : [plan::other_edge $edge]}]
                set vector [concat $side [list $pin [expr {$edge eq "rise" ? 0 : 1}]]]
                foreach slew $slews i [plan::indices $slews] {
                    foreach load $char::loads j [plan::indices $char::loads] {
                        lappend runs [dict create kind timing pin $pin state $state edge $edge vector $vector \
                                          drive [plan::drives $cell timing] output $output out_edge $out_edge \
                                          slew $slew slew_index $i load $load load_index $j]
                    }
                }
            }
            incr state
        }
    }

    set numbered {}
    set index 0
    foreach run $runs {
        lappend numbered [dict replace $run id r$index]
        incr index
    }
    return $numbered
}

# Runs split into pieces that ngspice runs apart: the operating points, then
# for each input its capacitance runs (PIN_cap) and every other run of it
# (PIN). A net capacitance search stays with the timing runs that read it.
proc plan::pieces {cell runs} {
    set pieces [dict create leak {}]
    foreach pin [dict get $cell inputs] {
        dict set pieces ${pin}_cap {}
        dict set pieces $pin {}
    }
    foreach run $runs {
        switch -- [dict get $run kind] {
            leak { set name leak }
            cap { set name [dict get $run pin]_cap }
            default { set name [dict get $run pin] }
        }
        dict lappend pieces $name $run
    }
    return $pieces
}

# Pieces that measure the capacitance of the given pins again.
proc plan::capacitance_pieces {cell pins} {
    set names {}
    foreach pin $pins {
        if {$pin ni [dict get $cell inputs]} {
            error "plan: $pin is no input of [dict get $cell name]"
        }
        lappend names ${pin}_cap
    }
    return $names
}

proc plan::indices {values} {
    set found {}
    for {set index 0} {$index < [llength $values]} {incr index} {
        lappend found $index
    }
    return $found
}

# Transients among the runs (leakage runs are operating points).
proc plan::transients {runs} {
    set count 0
    foreach run $runs {
        if {[dict get $run kind] ne "leak"} {
            incr count
        }
    }
    return $count
}

# Budget class of a cell's transients: a cell with a clock is a flip-flop.
proc plan::class {cell} {
    return [expr {[llength [dict get $cell clocks]] ? "flipflop" : "combinational"}]
}

# Refuse a plan of more transients of either class than the library's
# budget. Counts is {combinational N flipflop M}.
proc plan::check_budget {counts} {
    foreach class [dict keys $char::budget] {
        if {![dict exists $counts $class] || ![string is integer -strict [dict get $counts $class]]} {
            error "plan: no count of $class transients"
        }
        set count [dict get $counts $class]
        set budget [dict get $char::budget $class]
        if {$count > $budget} {
            error "plan: $count $class transients are over the budget of $budget"
        }
    }
    foreach class [dict keys $counts] {
        if {![dict exists $char::budget $class]} {
            error "plan: no budget for $class transients"
        }
    }
}

# Time of a count of transients on one core at the budget's figure, s.
proc plan::budget_time {counts} {
    set seconds 0.0
    dict for {class count} $counts {
        set seconds [expr {$seconds + $count * [dict get $char::transient_time $class]}]
    }
    return $seconds
}
