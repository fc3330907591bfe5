#!/usr/bin/env tclsh
# Bench figures at a 1 ps step against the 5 ps sign-off run
#
#   tclsh tools/step_check.tcl VALUES_CSV BENCH...
#
# For each bench, the row figure nearest its limit in the sign-off run's
# values is found, the bench is run again at that corner (and sample) with
# a maximum step of 1 ps, and every row figure of the bench there must move
# by no more than its distance to its limit.

source [file join [file dirname [file normalize [info script]]] simulation.tcl]

namespace eval step {
    variable config signoff/marrow.toml
    variable fine 1p
}

# Rows of a sign-off configuration as name -> {figure F max M min M samples N}.
# Only the keys that the comparison needs are read.
proc step::rows {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set rows {}
    set row {}
    set inside 0
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lappend lines {[[end]]}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[\[?([a-z]+)\]\]?$} $line -> table]} {
            if {$inside} {
                if {![dict exists $row name] || ![dict exists $row figure]} {
                    error "$path: a spec row lacks its name or figure"
                }
                dict set rows [dict get $row name] [dict remove $row name]
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        switch -- $key {
            name - figure {
                if {![regexp {^"([^"]+)"$} $value -> text]} {
                    error "$path: $key is not a string: $value"
                }
                dict set row $key $text
            }
            max - min - samples {
                if {![simulation::is_number $value]} {
                    error "$path: $key is not a number: $value"
                }
                dict set row $key $value
            }
        }
    }
    return $rows
}

# Values of a sign-off run as a list of {row where value}.
proc step::values {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value
        if {![simulation::is_number $value]} {
            error "$path: $row at $where is not a number: $value"
        }
        lappend found [list $row $where $value]
    }
    return $found
}

# Signed distance of a value to a row's limit, positive while the row holds.
proc step::distance {row value} {
    if {[dict exists $row max]} {
        return [expr {[dict get $row max] - $value}]
    }
    if {[dict exists $row min]} {
        return [expr {$value - [dict get $row min]}]
    }
    error "row has no limit"
}

# Rows of a bench, and the point {row where value} nearest its limit as a
# share of the limit; the first one wins a tie.
proc step::nearest {rows values bench} {
    set best {}
    set best_share 0.0
    foreach entry $values {
        lassign $entry name where value
        if {![dict exists $rows $name]} {
            continue
        }
        set row [dict get $rows $name]
        if {[lindex [split [dict get $row figure] .] 0] ne $bench} {
            continue
        }
        set limit [expr {[dict exists $row max] ? [dict get $row max] : [dict get $row min]}]
        set share [expr {abs(double([step::distance $row $value])) / max(abs(double($limit)), 1e-30)}]
        if {$best eq "" || $share < $best_share} {
            set best $entry
            set best_share $share
        }
    }
    if {$best eq ""} {
        error "no value of bench $bench in the sign-off run"
    }
    return $best
}

# Corner and sample of a values.csv place: "ss_n40C_1v60 sample 27".
proc step::place {where} {
    if {[regexp {^(\S+) sample ([0-9]+)$} $where -> corner sample]} {
        return [list $corner $sample]
    }
    if {[regexp {^\S+$} $where]} {
        return [list $where ""]
    }
    error "cannot compare at '$where'"
}

# Every row figure of the bench at the place in both runs, as
# {row coarse fine move distance} with the verdict of each.
proc step::compare {rows coarse fine bench where} {
    set found {}
    foreach entry $coarse {
        lassign $entry name place value
        if {$place ne $where || ![dict exists $rows $name]} {
            continue
        }
        if {[lindex [split [dict get [dict get $rows $name] figure] .] 0] ne $bench} {
            continue
        }
        set matches [lsearch -all -inline -index 0 [lsearch -all -inline -index 1 $fine $where] $name]
        if {[llength $matches] != 1} {
            error "the 1 ps run gave [llength $matches] values of $name at $where"
        }
        set other [lindex $matches 0 2]
        set distance [step::distance [dict get $rows $name] $value]
        set move [expr {abs($other - $value)}]
        lappend found [list $name $value $other $move $distance [expr {$move <= abs($distance)}]]
    }
    if {![llength $found]} {
        error "no row of bench $bench at $where"
    }
    return $found
}

proc step::main {arguments} {
    variable config
    variable fine
    if {[llength $arguments] < 2} {
        puts stderr "usage: step_check.tcl VALUES_CSV BENCH..."
        return 2
    }
    set benches [lassign $arguments values_path]
    set agreed 1
    if {[catch {
        set rows [step::rows $config]
        set coarse [step::values $values_path]
        foreach bench $benches {
            lassign [step::nearest $rows $coarse $bench] name where value
            lassign [step::place $where] corner sample
            puts "step_check: $bench nearest its limit: $name at $where, [format %.6g $value]"
            set out [file normalize [file join build step_check $bench]]
            set command [list signoff sim $config $bench --corner $corner --at max_step=$fine --out $out]
            if {$sample ne ""} {
                lappend command --samples $sample
            }
            catch {exec {*}$command 2>@1} log
            set fine_values [step::values [file join $out spec values.csv]]
            # sign-off names the 1 ps runs by their parameter as well
            set fine_values [lmap entry $fine_values {
                lset entry 1 [regsub { max_step=\S+} [lindex $entry 1] {}]
            }]
            foreach result [step::compare $rows $coarse $fine_values $bench $where] {
                lassign $result row at_coarse at_fine move distance ok
                puts [format "step_check: %-34s %s  5 ps %-10.6g 1 ps %-10.6g moves %-9.3g limit distance %-9.3g %s" \
                          $row $where $at_coarse $at_fine $move $distance [expr {$ok ? "ok" : "MOVES PAST"}]]
                if {!$ok} {
                    set agreed 0
                }
            }
        }
    } message]} {
        return [simulation::broken step_check $message]
    }
    return [simulation::verdict step_check $agreed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [step::main $argv]
}
