#!/usr/bin/env tclsh
# Liberty comparison test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lib_compare]
source [file join $root tools lib_compare.tcl]
source [file join $root tests harness.tcl]

set folder [file join [pwd] build test_lib_compare]
file delete -force $folder
file mkdir $folder
set base [slurp [file join $cases base.lib]]
set nominal {@RISE00@ 0.05 @RISE11@ 1.0 @POWER00@ 1e-06}

# Write a variant of the base file and give its path.
proc variant {name changes} {
    global folder base nominal
    set path [file join $folder $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [dict merge $nominal $changes] $base]
    close $channel
    return $path
}

# Exit code of a comparison of the base values with a variant.
proc verdict {name changes {cell tc_buf_1}} {
    set first [variant base {}]
    set second [variant $name $changes]
    return [compare::main [list $first $second $cell]]
}

# agreement at each limit
returns "equal files agree" {verdict equal {}} 0
returns "0.49 ps off a 50 ps delay agrees" {verdict small_inside {@RISE00@ 0.05049}} 0
returns "0.51 ps off a 50 ps delay fails" {verdict small_outside {@RISE00@ 0.05051}} 1
returns "0.51 ps early on a 50 ps delay fails" {verdict small_early {@RISE00@ 0.04949}} 1
returns "0.49 % off a 1 ns delay agrees" {verdict large_inside {@RISE11@ 1.0049}} 0
returns "0.51 % off a 1 ns delay fails" {verdict large_outside {@RISE11@ 1.0051}} 1
returns "0.009 fJ off an energy agrees" {verdict energy_inside {@POWER00@ 1.0e-05}} 0
returns "0.011 fJ off an energy fails" {verdict energy_outside {@POWER00@ 1.2e-05}} 1
returns "a time floor does not reach a capacitance" \
    {expr {[compare::miss /cell(x)/pin(A)/capacitance 0.002 0.00201001] > 1}} 1

# the largest miss first, in either order
set first [compare::flatten [liberty::read_cell [variant base {}] tc_buf_1]]
foreach {title changes} {
    "larger miss in the first point" {@RISE00@ 0.0503 @RISE11@ 1.002}
    "larger miss in the second point" {@RISE00@ 0.0502 @RISE11@ 1.003}
} {
    set second [compare::flatten [liberty::read_cell [variant order $changes] tc_buf_1]]
    set rows [compare::cells $first $second]
    set expected [expr {[string match "*first*" $title] ? "/values\[0,0\]" : "/values\[1,1\]"}]
    set path [lindex $rows 0 0]
    report "$title leads" [expr {[string first cell_rise $path] > 0
                                 && [string range $path end-[expr {[string length $expected] - 1}] end] eq $expected}] [lindex $rows 0]
}

# inputs that cannot be compared
set channel [open [file join $folder other_function.lib] w]
puts -nonewline $channel [string map [concat $nominal {{function : "A"} {function : "!A"}}] $base]
close $channel
raises "a differing function fails" {
    compare::cells $first [compare::flatten [liberty::read_cell [file join $folder other_function.lib] tc_buf_1]]
} "*function differs*"
set channel [open [file join $folder no_power.lib] w]
puts -nonewline $channel [regsub {internal_power \(\) \{.*?\n            \}\n} [string map $nominal $base] ""]
close $channel
raises "a table in one file only fails" {
    compare::cells $first [compare::flatten [liberty::read_cell [file join $folder no_power.lib] tc_buf_1]]
} "*internal_power*only in the first file"
raises "a garbled point fails" {compare::cells $first [compare::flatten [liberty::read_cell [variant garbled {@RISE11@ x1}] tc_buf_1]]} "*not a number*"
returns "a point that is not a number fails" {verdict semicolon {@POWER00@ "1e-06;"}} 2
returns "a garbled file fails" {verdict garbled_file {{area : 3.75;} {area : 3.75}}} 2
returns "a missing cell fails" {verdict equal {} tc_inv_1} 2
returns "a missing file fails" {compare::main [list [file join $folder absent.lib] [variant base {}] tc_buf_1]} 2

finish
