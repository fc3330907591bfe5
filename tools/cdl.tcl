# CDL reading for the project tools

# Join continuation lines onto their statement and drop comments. Each
# statement keeps the number of the line where it starts.
proc read_statements {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set statements {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $text 1 end]"
            continue
        }
        lappend statements [list $number $text]
    }
    return $statements
}

# Split a statement on white space, keeping quoted and braced
# expressions whole.
proc split_fields {text} {
    set fields {}
    set field ""
    set quote ""
    set depth 0
    foreach char [split $text ""] {
        if {$quote ne ""} {
            if {$char eq $quote} {
                set quote ""
            }
        } elseif {$depth > 0} {
            if {$char eq "\{"} {
                incr depth
            } elseif {$char eq "\}"} {
                incr depth -1
            }
        } elseif {$char eq "'" || $char eq "\""} {
            set quote $char
        } elseif {$char eq "\{"} {
            incr depth
        } elseif {[string is space $char]} {
            if {$field ne ""} {
                lappend fields $field
                set field ""
            }
            continue
        }
        append field $char
    }
    if {$quote ne "" || $depth > 0} {
        error "unbalanced quote or brace"
    }
    if {$field ne ""} {
        lappend fields $field
    }
    return $fields
}

# Evaluate a parameter value to a number. With units, a plain number is
# in um and a suffix scales it. Without units, no suffix is accepted.
proc evaluate {text units} {
    set suffixes {f -9 p -6 n -3 u 0}
    set body $text
    if {[regexp {^'(.*)'$} $text -> inner] || [regexp {^"(.*)"$} $text -> inner] || [regexp {^\{(.*)\}$} $text -> inner]} {
        set body $inner
    }

    # rebuild as a Tcl expression of floating literals and operators
    set expression ""
    set rest [string trim $body]
    while {$rest ne ""} {
        if {[regexp {^(\d+\.?\d*|\.\d+)(?:[eE]([-+]?\d+))?([A-Za-z]*)(.*)$} $rest -> mantissa exponent suffix rest]} {
            if {$exponent eq ""} {
                set exponent 0
            }
            set suffix [string tolower $suffix]
            if {$suffix ne ""} {
                if {!$units || ![dict exists $suffixes $suffix]} {
                    error "cannot evaluate $text"
                }
                set exponent [expr {$exponent + [dict get $suffixes $suffix]}]
            }
            append expression " ${mantissa}e$exponent"
        } elseif {[regexp {^([-+*/()])(.*)$} $rest -> operator rest]} {
            append expression " $operator"
        } else {
            error "cannot evaluate $text"
        }
        set rest [string trimleft $rest]
    }
    if {$expression eq "" || [catch {expr $expression} value]} {
        error "cannot evaluate $text"
    }
    if {![string is double -strict $value] || !($value > -1e9 && $value < 1e9)} {
        error "cannot evaluate $text"
    }
    return $value
}
