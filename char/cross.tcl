# Cross-corner ratios and late derates of a cell

namespace eval cross_derate {
    variable skews {fs sf}
}

# A plain decimal number; Tcl's own test takes nan and inf as well.
proc cross_derate::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# Ratios of a cell as corner -> skew -> ratio, checked. A cell with none
# gives an empty dict.
proc cross_derate::ratios {cell} {
    variable skews
    set ratios [dict get $cell cross_ratio]
    if {[catch {dict size $ratios}]} {
        error "cross: cross_ratio of [dict get $cell name] is no dict: $ratios"
    }
    dict for {corner values} $ratios {
        if {[catch {dict size $values}] || [lsort [dict keys $values]] ne [lsort $skews]} {
            error "cross: cross_ratio of [dict get $cell name] at $corner must give [join $skews { and }]: $values"
        }
        dict for {skew ratio} $values {
            if {![cross_derate::is_number $ratio] || $ratio <= 0} {
                error "cross: cross_ratio of [dict get $cell name] at $corner $skew is not a positive number: $ratio"
            }
        }
    }
    return $ratios
}

# Late derate at a corner: the largest ratio, and never below 1. A corner
# with no ratios gives an empty string.
proc cross_derate::derate {cell corner} {
    set ratios [cross_derate::ratios $cell]
    if {![dict exists $ratios $corner]} {
        return ""
    }
    return [expr {max(1.0, [tcl::mathfunc::max {*}[dict values [dict get $ratios $corner]]])}]
}

# Ratio as it is recorded: rounded up to the next hundredth.
proc cross_derate::round_up {ratio} {
    if {![cross_derate::is_number $ratio] || $ratio <= 0} {
        error "cross: ratio is not a positive number: $ratio"
    }
    return [format %.2f [expr {ceil($ratio * 100.0 - 1e-9) / 100.0}]]
}

# Liberty comment of a cell at a corner, or an empty list where it has none.
proc cross_derate::comment {cell corner temp} {
    set ratios [cross_derate::ratios $cell]
    if {![dict exists $ratios $corner]} {
        return {}
    }
    set values [dict get $ratios $corner]
    set derate [cross_derate::derate $cell $corner]
    set text "        /* Cross corners (benches/cross): an arc of this cell takes up to [dict get $values fs] times its delay\n"
    append text "           in this file at fs, [format %.0f $temp] C, and up to [dict get $values sf] times at sf, [format %.0f $temp] C."
    if {$derate > 1.0} {
        append text "\n           Apply a late derate of [format %.2f $derate] to this cell when timing at this corner. */"
    } else {
        append text " No derate is needed. */"
    }
    return [list $text]
}
