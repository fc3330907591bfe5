#!/usr/bin/env tclsh
# Row-cell stages of the block's timing report against the Liberty tables

source [file join [file dirname [file normalize [info script]]] simulation.tcl]
source [file join $simulation::root char config.tcl]
source [file join $simulation::root char liberty.tcl]

namespace eval stage {
    # OpenSTA interpolates the same table, so only the report's rounding separates the two
    variable tolerance 0.001
    variable cell_pattern ma_*
    # print every stage as it is compared
    variable verbose 1
}

# Read the paths of an OpenSTA report_checks with input pins, slews and loads.
# Returns corner -> list of stages {instance cell input slew output edge load delay},
# one for every row cell that a path at the corner passes through.
proc stage::read_report {text} {
    variable cell_pattern
    set paths [dict create]
    set corner ""
    set pending {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^Corner: (\S+)$} [string trim $line] -> name]} {
            if {$pending ne ""} {
                error "line $number: input [lindex $pending 0]/[lindex $pending 2] with no output pin below it"
            }
            set corner $name
            if {![dict exists $paths $corner]} {
                dict set paths $corner {}
            }
            set pending {}
            continue
        }
        if {![regexp {^\s*(.*?)\s+([v^])\s+(\S+)/(\S+)\s+\((\S+)\)$} $line -> numbers edge instance pin cell]} {
            continue
        }
        if {$pending ne "" && [lindex $pending 0] ne $instance} {
            error "line $number: input [lindex $pending 0]/[lindex $pending 2] with no output pin below it"
        }
        if {![string match $cell_pattern $cell]} {
            continue
        }
        if {$corner eq ""} {
            error "line $number: a stage before any Corner line"
        }
        set values [regexp -all -inline {\S+} $numbers]
        foreach value $values {
            if {![simulation::is_number $value]} {
                error "line $number: '$value' is not a number"
            }
        }

        # an input pin has slew, delay and time; an output pin has the load first
        switch [llength $values] {
            3 {
                if {$pending ne ""} {
                    error "line $number: input [lindex $pending 0]/[lindex $pending 2] with no output pin below it"
                }
                set pending [list $instance $cell $pin [lindex $values 0]]
            }
            4 {
                if {$pending eq "" || [lindex $pending 0] ne $instance} {
                    error "line $number: output $instance/$pin with no input pin of $instance above it"
                }
                lassign $values load slew delay
                dict lappend paths $corner [list {*}$pending $pin $edge $load $delay]
                set pending {}
            }
            default {
                error "line $number: [llength $values] numbers on the line of $instance/$pin, expected 3 or 4"
            }
        }
    }
    if {$pending ne ""} {
        error "input [lindex $pending 0]/[lindex $pending 2] with no output pin below it"
    }
    return $paths
}

# The one delay table of an arc, named by the output edge (^ rise, v fall).
proc stage::table {library cell input output edge} {
    set group [liberty::read_cell $library $cell]
    set kind [expr {$edge eq "^" ? "cell_rise" : "cell_fall"}]
    set found {}
    foreach pin [liberty::groups $group pin $output] {
        foreach timing [liberty::groups $pin timing] {
            if {[liberty::attribute $timing related_pin] eq $input} {
                lappend found {*}[liberty::groups $timing $kind]
            }
        }
    }
    if {[llength $found] != 1} {
        error "$library: $cell has [llength $found] $kind tables from $input to $output, expected one"
    }
    return [lindex $found 0]
}

# Where a point lies past a table's indices, as words for the log.
proc stage::outside {table slew load} {
    set notes {}
    foreach number {1 2} value [list $slew $load] name {slew load} {
        set index [liberty::index $table $number]
        if {$value < [lindex $index 0]} {
            lappend notes "$name below the index"
        } elseif {$value > [lindex $index end]} {
            lappend notes "$name above the index"
        }
    }
    return [join $notes ", "]
}

proc stage::agree {report table tolerance} {
    return [expr {abs($report - $table) <= $tolerance}]
}

# Compare every stage at every locked corner; corners -> library path.
proc stage::compare {paths libraries} {
    variable tolerance
    variable verbose
    set agreed 1
    dict for {corner library} $libraries {
        if {![dict exists $paths $corner] || ![llength [dict get $paths $corner]]} {
            error "the report has no row-cell stage at corner $corner"
        }
        foreach stage [dict get $paths $corner] {
            lassign $stage instance cell input slew output edge load delay
            set group [table $library $cell $input $output $edge]
            set table [liberty::lookup $group $slew $load 1]
            set note [outside $group $slew $load]
            if {$verbose} {
                puts [format "stage_check: %s %s %s to %s %s at %.1f ps and %.2f fF: report %.1f ps, table %.1f ps%s" \
                    $corner $instance $input $output $edge [expr {$slew * 1000}] [expr {$load * 1000}] \
                    [expr {$delay * 1000}] [expr {$table * 1000}] [expr {$note eq "" ? "" : " (extrapolated: $note)"}]]
            }
            if {![agree $delay $table $tolerance]} {
                set agreed 0
            }
        }
    }
    foreach corner [dict keys $paths] {
        if {![dict exists $libraries $corner]} {
            error "the report has a path at $corner, which is no locked corner"
        }
    }
    return $agreed
}

proc stage::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: stage_check.tcl TIMING_REPORT LIBERTY_FOLDER"
        return [simulation::broken stage_check "[llength $arguments] arguments, expected 2"]
    }
    lassign $arguments report folder
    if {[catch {
        set libraries [dict create]
        foreach corner [dict keys [corners::read [file join $simulation::root signoff marrow.limits.toml]]] {
            dict set libraries $corner [file join $folder marrow__$corner.lib]
        }
        puts "stage_check: row-cell stages of $report against $folder"
        set agreed [compare [read_report [char::read_text $report]] $libraries]
    } message]} {
        return [simulation::broken stage_check $message]
    }
    return [simulation::verdict stage_check $agreed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [stage::main $argv]
}
