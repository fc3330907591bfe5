# Pair bench procedures

namespace eval pair {
    # Loads in pF, and the full swing of the ramp into each pin's buf_1, ns
    variable loads {0.005 0.02}
    variable ramp 0.05
}

# Side state as a name part, A0 high and A1 low giving a0h_a1l.
proc pair::side_tag {side} {
    set parts {}
    foreach {pin level} $side {
        lappend parts [string tolower $pin][expr {$level ? "h" : "l"}]
    }
    return [join $parts _]
}

# Name of the slowest arc's figures at a load (fF), keeping the 5 fF names
# of the first decks.
proc pair::worst_name {kind load} {
    set part [expr {$load == 5 ? "" : "_${load}f"}]
    switch -- $kind {
        own { return own_worst${part}_ps }
        kit { return kit_worst${part}_ps }
        ratio { return worst_ratio$part }
    }
    error "pair: unknown kind $kind"
}

# Figures of every arc and the slowest arc at each load, as an ordered list
# of name and value. An arc is named by its pin, its output edge, its side
# state and its load, and its delays are in s.
proc pair::figures {cases delays} {
    set figures {}
    set slowest {}
    foreach case $cases {
        set load [expr {round([dict get $case load] * 1000)}]
        foreach edge {rise fall} {
            set out [arcs::out_edge [dict get $case sense] $edge]
            set arc [string tolower [dict get $case pin]]_${out}_[pair::side_tag [dict get $case side]]_${load}f
            set own [dict get $delays own [dict get $case label] $edge]
            set kit [dict get $delays twin [dict get $case label] $edge]
            lappend figures own_$arc $own kit_$arc $kit ${arc}_ratio [expr {$own / $kit}]
            foreach kind {own kit} value [list $own $kit] {
                if {![dict exists $slowest $load $kind] || $value > [dict get $slowest $load $kind]} {
                    dict set slowest $load $kind $value
                }
            }
        }
    }
    if {![dict size $slowest]} {
        error "pair: no arc"
    }
    dict for {load worst} $slowest {
        set own [expr {[dict get $worst own] * 1e12}]
        set kit [expr {[dict get $worst kit] * 1e12}]
        lappend figures [pair::worst_name own $load] $own [pair::worst_name kit $load] $kit \
            [pair::worst_name ratio $load] [expr {$own / $kit}]
    }
    return $figures
}
