# Locked corners

namespace eval corners {}

# Read the [[corner]] tables of a limits file: name -> {process vdd temp}.
proc corners::read {path} {
    if {![file readable $path]} {
        error "corners: cannot read $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set found [dict create]
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[?([^\]]*)\]\]?$} $text -> table]} {
            corners::close_table $path found $current
            set current [expr {$table eq "corner" ? [dict create line $number] : {}}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "corners: $path:$number: cannot read '$text'"
        }
        dict set current $key [string trim $value]
    }
    corners::close_table $path found $current
    if {![dict size $found]} {
        error "corners: $path has no \[\[corner\]\]"
    }
    return $found
}

# Check one finished [[corner]] table and add it.
proc corners::close_table {path foundName table} {
    upvar 1 $foundName found
    if {$table eq ""} {
        return
    }
    set where "$path:[dict get $table line]"
    foreach key {name process vdd temp} {
        if {![dict exists $table $key]} {
            error "corners: $where: corner has no $key"
        }
    }
    foreach key {name process} {
        if {![regexp {^"([A-Za-z0-9_]+)"$} [dict get $table $key] -> value]} {
            error "corners: $where: $key is not a plain string: [dict get $table $key]"
        }
        set $key $value
    }
    foreach key {vdd temp} {
        set value [dict get $table $key]
        if {![string is double -strict $value]} {
            error "corners: $where: $key is not a number: $value"
        }
        set $key [expr {double($value)}]
    }
    if {$process ni {tt ss ff sf fs}} {
        error "corners: $where: unknown process $process"
    }
    if {[dict exists $found $name]} {
        error "corners: $where: corner $name given twice"
    }
    dict set found $name [list $process $vdd $temp]
}
