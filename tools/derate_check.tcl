#!/usr/bin/env tclsh
# Recorded cross-corner ratios against the bench

source [file join [file dirname [file normalize [info script]]] simulation.tcl]
foreach file {config cell cross corners} {
    source [file join $simulation::root char $file.tcl]
}

namespace eval derate_check {}

# Compare the recorded ratios of a cell with the bench's figures, given as
# corner -> skew -> figure. Every ss corner of the lock must be recorded, and
# each record must be its figure rounded up to the next hundredth. Returns
# the lines to print and the verdict.
proc derate_check::compare {cell corners measured} {
    set recorded [cross_derate::ratios $cell]
    set slow [lsort [lmap corner [dict keys $corners] {
        expr {[lindex [dict get $corners $corner] 0] eq "ss" ? $corner : [continue]}
    }]]
    if {[lsort [dict keys $recorded]] ne $slow} {
        error "[dict get $cell name] records cross_ratio at [join [lsort [dict keys $recorded]] {, }], expected [join $slow {, }]"
    }
    set lines {}
    set agreed 1
    foreach corner $slow {
        foreach skew $cross_derate::skews {
            if {![dict exists $measured $corner $skew]} {
                error "no bench figure for $skew at $corner"
            }
            set figure [dict get $measured $corner $skew]
            set expected [cross_derate::round_up $figure]
            set given [dict get $recorded $corner $skew]
            set ok [expr {$given eq $expected}]
            lappend lines [format "derate_check: %s %s at %s: bench %.4f, recorded %s, expected %s%s" \
                               [dict get $cell name] $skew $corner $figure $given $expected [expr {$ok ? "" : " MISMATCH"}]]
            set agreed [expr {$agreed && $ok}]
        }
        lappend lines [format "derate_check: %s late derate at %s: %.2f" [dict get $cell name] $corner [cross_derate::derate $cell $corner]]
    }
    return [list $lines $agreed]
}

proc derate_check::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: derate_check.tcl CELL VALUES_CSV FS_ROW SF_ROW"
        return [simulation::broken derate_check "[llength $arguments] arguments, expected 4"]
    }
    lassign $arguments name values fs_row sf_row
    if {[catch {
        set cell [cell_logic::load $simulation::root $name]
        set corners [corners::read [file join $simulation::root signoff marrow.limits.toml]]
        set measured {}
        foreach corner [dict keys $corners] {
            if {[lindex [dict get $corners $corner] 0] ne "ss"} {
                continue
            }
            foreach skew {fs sf} row [list $fs_row $sf_row] {
                dict set measured $corner $skew [simulation::read_value $values $row $corner ""]
            }
        }
        lassign [compare $cell $corners $measured] lines agreed
    } message]} {
        return [simulation::broken derate_check $message]
    }
    puts [join $lines \n]
    return [simulation::verdict derate_check $agreed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [derate_check::main $argv]
}
