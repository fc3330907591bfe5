# Arcs of a cell beside its kit twin, one short transient an edge

namespace eval arcs {
    # Input edge, ns after the start of each transient
    variable edge_at 0.1
    # Window after the edge by load, pF and ns: 1.5 times the latest that
    # any output of the three cells came within 5 % of its rail in the pair
    # and cross benches (1.13, 1.32 and 2.81 ns)
    variable windows {0.0005 1.7 0.006 2.0 0.05 4.2}
}

# Label of a load, in fF.
proc arcs::load_label {load} {
    set femto [expr {round($load * 1e4) / 10.0}]
    if {$femto == round($femto)} {
        return [format %df [expr {round($femto)}]]
    }
    return [string map {. p} [format %gf $femto]]
}

# Every case: each input pin at each side state that makes the output
# follow it, at each load (pF). A case gives both edges of its pin.
proc arcs::cases {cell loads} {
    set output [lindex [dict get $cell outputs] 0]
    set cases {}
    foreach pin [dict get $cell inputs] {
        foreach state [cell_logic::side_states $cell $pin $output] {
            lassign $state side sense
            set levels [lmap {name level} $side {string cat [string tolower $name] _ $level}]
            foreach load $loads {
                set label [join [list [string tolower $pin] {*}$levels [load_label $load]] _]
                lappend cases [dict create pin $pin side $side sense $sense load $load label $label]
            }
        }
    }
    if {![llength $cases]} {
        error "[dict get $cell name] has no arc"
    }
    return $cases
}

# Output edge that follows an input edge.
proc arcs::out_edge {sense edge} {
    if {$sense eq "positive"} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Time after the edge that a load needs to settle, ns, interpolated over
# the loads of windows and held past its ends.
proc arcs::window {load} {
    variable windows
    set loads [dict keys $windows]
    set times [dict values $windows]
    if {$load <= [lindex $loads 0]} {
        return [lindex $times 0]
    }
    for {set index 1} {$index < [llength $loads]} {incr index} {
        set upper [lindex $loads $index]
        if {$load <= $upper} {
            set lower [lindex $loads $index-1]
            set share [expr {($load - $lower) / ($upper - $lower)}]
            set from [lindex $times $index-1]
            return [expr {$from + $share * ([lindex $times $index] - $from)}]
        }
    }
    return [lindex $times end]
}

# PWL vector of a source that holds a level, or edges at edge_at over a ramp (ns).
proc arcs::pwl {vdd level {edge ""} {ramp 0}} {
    variable edge_at
    if {$edge eq ""} {
        set volts [format %g [expr {$level * $vdd}]]
        return "\[ 0 $volts [format %gn $edge_at] $volts \]"
    }
    set before [expr {$edge eq "rise" ? 0 : $vdd}]
    set after [expr {$edge eq "rise" ? $vdd : 0}]
    return [format {[ 0 %g %gn %g %gn %g ]} $before $edge_at $before [expr {$edge_at + $ramp}] $after]
}

# Deck of every case, the cell as o and its twin as t, each input from one
# source: through its own buf_1 on a pin of buffered, else straight through a
# 1 mOhm resistor. ramps gives the full swing of each pin's source, ns.
# Each case and input edge is a transient of its own from its operating
# point, with the sources and loads set by alter.
proc arcs::deck {title cell twin cases header netlist driver vdd options buffered ramps max_step} {
    variable edge_at
    set name [dict get $cell name]
    set texts [dict create]
    foreach subcircuit [list $name $twin $driver] {
        dict set texts $subcircuit [simulation::subcircuit $netlist $subcircuit]
    }
    set output [lindex [dict get $cell outputs] 0]
    set out [string tolower $output]

    # fixture: one source a pin, buf_1 or a resistor for each cell
    set lines [list "* $title" ".include $header" ".param vdd=$vdd" ".include $netlist"]
    lappend lines "vvpwr vpwr 0 {vdd}"
    foreach pin [dict get $cell inputs] {
        set node [string tolower $pin]
        lappend lines "v${node}_in ${node}_in 0 pwl(0 0 1n 0)"
    }
    foreach prefix {o t} subcircuit [list $name $twin] {
        set connections [list VGND 0 VNB 0 VPB vpwr VPWR vpwr $output ${prefix}_$out]
        foreach pin [dict get $cell inputs] {
            set node [string tolower $pin]
            if {$pin in $buffered} {
                lappend lines [simulation::instance x${prefix}_${node}_buf $driver [dict get $texts $driver] \
                                   [list A ${node}_in VGND 0 VNB 0 VPB vpwr VPWR vpwr X ${prefix}_$node]]
            } else {
                lappend lines "r${prefix}_$node ${node}_in ${prefix}_$node 1m"
            }
            lappend connections $pin ${prefix}_$node
        }
        lappend lines [simulation::instance x$prefix $subcircuit [dict get $texts $subcircuit] $connections]
        lappend lines "c$prefix ${prefix}_$out 0 1f"
    }
    lappend lines ".option $options" ".control"

    # one transient a case and edge
    set half [expr {$vdd / 2.0}]
    set index 0
    foreach case $cases {
        set pin [dict get $case pin]
        set ramp [dict get $ramps $pin]
        set stop [expr {$edge_at + $ramp + [arcs::window [dict get $case load]]}]
        foreach edge {rise fall} {
            foreach input [dict get $cell inputs] {
                if {$input eq $pin} {
                    set vector [arcs::pwl $vdd 0 $edge $ramp]
                } else {
                    set vector [arcs::pwl $vdd [dict get $case side $input]]
                }
                lappend lines "alter @v[string tolower $input]_in\[pwl\] = $vector"
            }
            foreach prefix {o t} {
                lappend lines "alter @c$prefix\[capacitance\] = [format %gp [dict get $case load]]"
            }
            lappend lines [format "tran 1p %gn 0 %s" [expr {$stop + 0.01}] $max_step]
            set to [arcs::out_edge [dict get $case sense] $edge]
            set level [expr {($to eq "rise" ? 1 - $char::settled : $char::settled) * $vdd}]
            foreach prefix {o t} {
                set name ${prefix}${index}_$edge
                lappend lines "meas tran $name trig v(${prefix}_[string tolower $pin]) val=$half $edge=1 targ v(${prefix}_$out) val=$half $to=1"
                lappend lines "meas tran ${name}_end find v(${prefix}_$out) at=[format %gn $stop]"
                lappend lines "meas tran ${name}_settle when v(${prefix}_$out)=[format %g $level] cross=LAST"
            }
            lappend lines "destroy all"
        }
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Delays of every case from ngspice's output, in s, as {own|twin} -> label
# -> edge. An output that has not settled to its rail stops the bench.
proc arcs::delays {text cell cases vdd share} {
    set names {}
    for {set index 0} {$index < [llength $cases]} {incr index} {
        foreach prefix [list o$index t$index] {
            foreach edge {rise fall} {
                lappend names ${prefix}_$edge ${prefix}_${edge}_end
            }
        }
    }
    set figures [simulation::figures $text $names]
    set found {}
    set index -1
    foreach case $cases {
        incr index
        foreach prefix [list o$index t$index] who {own twin} {
            foreach edge {rise fall} {
                set delay [dict get $figures ${prefix}_$edge]
                if {$delay <= 0} {
                    error "$who [dict get $case label] $edge delay is $delay"
                }
                set high [expr {[arcs::out_edge [dict get $case sense] $edge] eq "rise"}]
                set level [dict get $figures ${prefix}_${edge}_end]
                if {abs($level - $high * $vdd) > $share * $vdd} {
                    error "$who [dict get $case label] $edge ends at $level V"
                }
                dict set found $who [dict get $case label] $edge $delay
            }
        }
    }
    return $found
}

# Latest time after its edge at which an output came within the settled
# share of its rail, ns, for each load of the cases.
proc arcs::settle_times {text cases} {
    variable edge_at
    set names {}
    for {set index 0} {$index < [llength $cases]} {incr index} {
        foreach prefix [list o$index t$index] {
            foreach edge {rise fall} {
                lappend names ${prefix}_${edge}_settle
            }
        }
    }
    set figures [simulation::figures $text $names]
    set found {}
    set index 0
    foreach case $cases {
        set load [dict get $case load]
        foreach prefix [list o$index t$index] {
            foreach edge {rise fall} {
                set time [expr {[dict get $figures ${prefix}_${edge}_settle] * 1e9 - $edge_at}]
                if {![dict exists $found $load] || $time > [dict get $found $load]} {
                    dict set found $load $time
                }
            }
        }
        incr index
    }
    return $found
}
