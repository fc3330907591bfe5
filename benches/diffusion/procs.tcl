# Measures and misses of the diffusion bench

# Measures c<N> and e<N> of an ngspice output, failing on any error line.
proc measures {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error|failed|abort|too small|singular} $line] && ![regexp -nocase {^\s*warning} $line]} {
            error "$name: [string trim $line]"
        }
        if {[regexp {^([cens])([0-9]+)\s+=\s+(\S+)} $line -> kind index value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$name: $kind$index is not a number: $value"
            }
            if {[dict exists $found $kind$index]} {
                error "$name: $kind$index printed twice"
            }
            dict set found $kind$index $value
        }
    }
    return $found
}

# Distance of a table value from ngspice's in units of the tolerance: a share of ngspice's value or a floor in ps.
proc miss {listed simulated share floor} {
    if {$simulated <= 0} {
        error "ngspice delay $simulated ps is not positive"
    }
    return [expr {abs($listed - $simulated) / max($share * $simulated, $floor)}]
}
