# Cross-corner bench procedures

namespace eval cross {
    # Loads in pF: the first, middle and last of the table index
    variable loads {0.0005 0.006 0.05}
    # Transition of an ideal ramp on a gate pin, ns (20 to 80 %)
    variable gate_slew 0.15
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

# Deck of every case for the cell and its twin. Diffusion pins of the cell
# are driven through buf_1, as the characteriser drives them, and gate pins
# from an ideal ramp; the twin sees the same drivers.
proc cross::deck {title cell twin cases header netlist driver vdd options max_step} {
    variable gate_slew
    set ramps {}
    foreach pin [dict get $cell inputs] {
        set slew [expr {$pin in [dict get $cell diffusion] ? $char::driver_slew : $gate_slew}]
        dict set ramps $pin [expr {$slew / ($char::slew_upper - $char::slew_lower)}]
    }
    return [arcs::deck $title $cell $twin $cases $header $netlist $driver $vdd $options \
                [dict get $cell diffusion] $ramps $max_step]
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
