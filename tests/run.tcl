#!/usr/bin/env tclsh
# Unit test runner

set root [file dirname [file dirname [file normalize [info script]]]]
set tests [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {[llength $tests] == 0} {
    puts "unit: no tests found"
    exit 1
}

set failed {}
foreach test $tests {
    set name [file rootname [file tail $test]]
    puts "unit: $name"
    if {[catch {exec tclsh $test >@ stdout 2>@ stderr} message]} {
        puts "unit: $name FAILED"
        lappend failed $name
    }
}

# report
puts "unit: [expr {[llength $tests] - [llength $failed]}] of [llength $tests] passed"
if {[llength $failed]} {
    puts "unit: failed: [join $failed {, }]"
    exit 1
}
