# Cross-corner bench procedures

namespace eval cross {
    # Loads in pF: the first, middle and last of the table index
    variable loads {0.0005 0.006 0.05}
    # Edges of every switching pin, ns, and the end of the window
    variable rise_at 0.5
    variable fall_at 5.5
    variable stop 10.5
    variable max_step 0.02
    # Model files of the kit's combined set that carry the process
    variable sections {
        {continuous/parameters_fet_%s.spice}
        {corners/%s.spice}
        {corners/%s/specialized_cells.spice}
    }
    variable skews {fs sf}
}

# Header with the skew's model files in place of the locked process's. Each of
# the three process files must appear exactly once, so a header that carries
# no process section stops the bench rather than running the locked models.
proc cross::skew_header {text process skew} {
    variable sections
    if {$process ne "ss"} {
        error "cross: the bench runs at the ss corners only, not at $process"
    }
    if {$skew ni {fs sf}} {
        error "cross: unknown skew $skew"
    }
    foreach section $sections {
        set from [format $section $process]
        set to [format $section $skew]
        set count [regsub -all -- "/[string map {. \\.} $from]\\M" $text "/$to" text]
        if {$count != 1} {
            error "cross: the header names $from $count times, expected once"
        }
    }
    return $text
}

# Label of a load, in fF.
proc cross::load_label {load} {
    set femto [expr {round($load * 1e4) / 10.0}]
    if {$femto == round($femto)} {
        return [format %df [expr {round($femto)}]]
    }
    return [string map {. p} [format %gf $femto]]
}

# Every case: each input pin at each side state that makes the output
# follow it, at each load. A case gives both edges of its pin.
proc cross::cases {cell loads} {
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
        error "cross: [dict get $cell name] has no arc"
    }
    return $cases
}

# Output edge that follows an input edge.
proc cross::out_edge {sense edge} {
    if {$sense eq "positive"} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Instance lines of one cell in one case, with its drivers. Diffusion pins of
# the cell under test are driven through buf_1, switching or static, as the
# characteriser drives them; the twin sees the same drivers.
proc cross::instance {prefix cell name text case driver driver_text diffusion} {
    set lines {}
    set connections {VGND 0 VNB 0 VPB vpwr VPWR vpwr}
    foreach pin [dict get $cell inputs] {
        set node ${prefix}_[string tolower $pin]
        if {$pin eq [dict get $case pin]} {
            set source [expr {$pin in $diffusion ? "drive" : "gate"}]
        } else {
            set source [expr {[dict get [dict get $case side] $pin] ? "high" : "low"}]
        }
        if {$pin in $diffusion} {
            lappend lines [simulation::instance x${node}_buf $driver $driver_text \
                               [list A $source VGND 0 VNB 0 VPB vpwr VPWR vpwr X $node]]
        } else {
            lappend lines "r${node} $source $node 1m"
        }
        lappend connections $pin $node
    }
    set output [lindex [dict get $cell outputs] 0]
    set out ${prefix}_[string tolower $output]
    lappend connections $output $out
    lappend lines [simulation::instance x$prefix $name $text $connections]
    lappend lines "c$prefix $out 0 [format %gp [dict get $case load]]"
    return $lines
}

# Measure lines of one cell in one case: both delays and the settled levels.
proc cross::measures {prefix cell case vdd} {
    variable rise_at
    variable fall_at
    variable stop
    set half [expr {$vdd / 2.0}]
    set pin ${prefix}_[string tolower [dict get $case pin]]
    set out ${prefix}_[string tolower [lindex [dict get $cell outputs] 0]]
    set lines {}
    foreach edge {rise fall} at [list $rise_at $fall_at] end [list [expr {$fall_at - 0.1}] [expr {$stop - 0.1}]] {
        set from [format %gn [expr {$at - 0.1}]]
        set to [cross::out_edge [dict get $case sense] $edge]
        lappend lines "meas tran ${prefix}_$edge trig v($pin) val=$half td=$from $edge=1 targ v($out) val=$half td=$from $to=1"
        lappend lines "meas tran ${prefix}_${edge}_end find v($out) at=[format %gn $end]"
    }
    return $lines
}

# Deck of every case for the cell and its twin. The header is the file of
# model lines to include.
proc cross::deck {title cell twin cases header netlist driver vdd temp options} {
    variable rise_at
    variable fall_at
    variable stop
    variable max_step
    set name [dict get $cell name]
    set texts [dict create]
    foreach subcircuit [list $name $twin $driver] {
        dict set texts $subcircuit [simulation::subcircuit $netlist $subcircuit]
    }
    set diffusion [dict get $cell diffusion]

    set lines [list "* $title" ".include $header" ".temp $temp" ".param vdd=$vdd" ".include $netlist"]
    lappend lines "vvpwr vpwr 0 {vdd}" "vhigh high 0 {vdd}" "vlow low 0 0"
    foreach {source slew} [list gate 0.15 drive $char::driver_slew] {
        set ramp [expr {$slew / ($char::slew_upper - $char::slew_lower)}]
        lappend lines [format "v%s %s 0 pwl(0 0 %gn 0 %gn {vdd} %gn {vdd} %gn 0)" $source $source \
                           $rise_at [expr {$rise_at + $ramp}] $fall_at [expr {$fall_at + $ramp}]]
    }
    set index 0
    set controls {}
    foreach case $cases {
        foreach prefix [list o$index t$index] subcircuit [list $name $twin] {
            lappend lines {*}[cross::instance $prefix $cell $subcircuit [dict get $texts $subcircuit] $case \
                                  $driver [dict get $texts $driver] $diffusion]
            lappend controls {*}[cross::measures $prefix $cell $case $vdd]
        }
        incr index
    }
    lappend lines ".option $options" ".control" "tran 1p [format %gn $stop] 0 [format %gn $max_step]"
    lappend lines {*}$controls ".endc" ".end"
    return [join $lines \n]\n
}

# Delays of every case from ngspice's output, in s, as {own|twin} -> label
# -> edge. An output that has not settled to its rail stops the bench.
proc cross::delays {text cell cases vdd share} {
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
                    error "cross: $who [dict get $case label] $edge delay is $delay"
                }
                set high [expr {[cross::out_edge [dict get $case sense] $edge] eq "rise"}]
                set level [dict get $figures ${prefix}_${edge}_end]
                if {abs($level - $high * $vdd) > $share * $vdd} {
                    error "cross: $who [dict get $case label] $edge ends at $level V"
                }
                dict set found $who [dict get $case label] $edge $delay
            }
        }
    }
    return $found
}

# Ratio of every arc at the skew to the same arc at the locked corner, as
# label_edge -> ratio. Both sides must hold exactly the same arcs.
proc cross::ratios {locked skew} {
    if {[lsort [dict keys $locked]] ne [lsort [dict keys $skew]]} {
        error "cross: the two runs hold different cases"
    }
    set found {}
    foreach label [dict keys $locked] {
        foreach edge {rise fall} {
            foreach side {locked skew} {
                set value [dict get [set $side] $label $edge]
                if {![simulation::is_number $value] || $value <= 0} {
                    error "cross: $label $edge at the $side corner is $value"
                }
            }
            dict set found ${label}_$edge [expr {[dict get $skew $label $edge] / [dict get $locked $label $edge]}]
        }
    }
    return $found
}

# Largest ratio and its arc; the first arc wins a tie.
proc cross::worst {ratios} {
    if {![dict size $ratios]} {
        error "cross: no ratio to take the largest of"
    }
    set worst_arc ""
    set worst 0.0
    dict for {arc ratio} $ratios {
        if {$worst_arc eq "" || $ratio > $worst} {
            set worst_arc $arc
            set worst $ratio
        }
    }
    return [list $worst_arc $worst]
}

# Slowest arc at each side, and the skew's slowest over the locked one.
proc cross::slowest_ratio {locked skew} {
    set slowest {}
    foreach side {locked skew} {
        set top 0.0
        dict for {label edges} [set $side] {
            dict for {edge value} $edges {
                set top [expr {max($top, $value)}]
            }
        }
        if {$top <= 0} {
            error "cross: no delay at the $side corner"
        }
        lappend slowest $top
    }
    return [expr {[lindex $slowest 1] / [lindex $slowest 0]}]
}
