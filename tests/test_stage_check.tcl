#!/usr/bin/env tclsh
# Block stage check test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases stage]
set tool [file join $root tools stage_check.tcl]
source $tool
source [file join $root tests harness.tcl]
set stage::verbose 0

set report [slurp [file join $cases report.rpt]]
set libraries [dict create]
foreach corner {tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60} {
    dict set libraries $corner [file join $cases marrow__$corner.lib]
}

# replace one line of the good report
proc edited {number text} {
    set lines [split $::report \n]
    return [join [lreplace $lines [expr {$number - 1}] [expr {$number - 1}] $text] \n]
}

proc check {text} {
    return [stage::compare [stage::read_report $text] $::libraries]
}

# the report as the flow wrote it
returns "every corner read" {dict keys [stage::read_report $report]} {tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60}
returns "three stages at each corner" {lmap {corner stages} [stage::read_report $report] {llength $stages}} {3 3 3}
returns "stage read with its slew and load" {lindex [dict get [stage::read_report $report] tt_025C_1v80] 2} \
    {select_7 ma_spl_mux2_1 S 0.33692 X v 0.00307 0.35549}
returns "the flow's report agrees" {check $report} 1

# agreement at the 1 ps limit, report above and below
returns "0.99 ps above agrees" {stage::agree 0.35649 0.3555 0.001} 1
returns "1.01 ps above disagrees" {stage::agree 0.35651 0.3555 0.001} 0
returns "0.99 ps below agrees" {stage::agree 0.35451 0.3555 0.001} 1
returns "1.01 ps below disagrees" {stage::agree 0.35449 0.3555 0.001} 0

# the same limits through a whole report (line 77 is S to X falling at tt)
set table [liberty::lookup [stage::table [dict get $libraries tt_025C_1v80] ma_spl_mux2_1 S X v] 0.3369 0.00307 1]
proc at_s {offset} {
    return [edited 77 [format "   0.00307    0.03576 %10.5f    1.17964 v select_7/X (ma_spl_mux2_1)" [expr {$::table + $offset}]]]
}
returns "S stage 0.9 ps slow agrees" {check [at_s 0.0009]} 1
returns "S stage 1.1 ps slow disagrees" {check [at_s 0.0011]} 0
returns "S stage 1.1 ps fast disagrees" {check [at_s -0.0011]} 0
returns "S stage at twice its delay disagrees" {check [at_s $table]} 0
returns "rise read as fall disagrees" \
    {check [edited 77 "   0.00307    0.03576    0.35549    1.17964 ^ select_7/X (ma_spl_mux2_1)"]} 0

# extrapolation past the index, as OpenSTA does it
set group [stage::table [dict get $libraries tt_025C_1v80] ma_spl_mux2_1 A0 X v]
set slews [liberty::index $group 1]
set loads [liberty::index $group 2]
set values [liberty::values $group]
returns "index point read exactly" {format %.6f [liberty::lookup $group 0.06 [lindex $loads 1] 1]} [format %.6f [lindex $values 0 1]]
set below [expr {[lindex $values 0 1] - 0.5 * ([lindex $values 1 1] - [lindex $values 0 1])}]
returns "half a step below the first slew" {format %.6f [liberty::lookup $group 0.03 [lindex $loads 1] 1]} [format %.6f $below]
set above [expr {[lindex $values 4 4] + ([lindex $values 4 4] - [lindex $values 4 3])}]
set past [expr {2 * [lindex $loads 4] - [lindex $loads 3]}]
returns "a step past the last load" {format %.6f [liberty::lookup $group 1.5 $past 1]} [format %.6f $above]
returns "slew below noted" {stage::outside $group 0.0538 0.003} "slew below the index"
returns "load above noted" {stage::outside $group 0.3 0.06} "load above the index"
returns "inside notes nothing" {stage::outside $group 0.3 0.003} ""
raises "one-point index fails" {liberty::bracket {0.06} 0.1 1} "*cannot be interpolated"
raises "point past the index fails without extrapolation" {liberty::lookup $group 0.03 [lindex $loads 1]} "*outside the index*"

# broken reports and libraries
raises "missing corner fails" {check [string range $report 0 [string first "Corner: ss_n40C_1v60" $report]-1]} \
    "*no row-cell stage at corner ss_n40C_1v60"
raises "unknown corner fails" {check [string map {"Corner: ss_100C_1v60" "Corner: nokit_025C_1v80"} $report]} \
    "*no row-cell stage at corner ss_100C_1v60"
raises "extra corner fails" {check "$report\nCorner: nokit_025C_1v80\n[edited 17 [lindex [split $report \n] 16]]"} \
    "*path at nokit_025C_1v80, which is no locked corner"
raises "garbled number fails" \
    {check [edited 77 "   0.00307    0.03576    0.3S549    1.17964 v select_7/X (ma_spl_mux2_1)"]} \
    "line 77: '0.3S549' is not a number"
raises "output with no input above fails" {check [edited 76 ""]} "*output select_7/X with no input pin of select_7 above it"
raises "a dropped column fails" \
    {check [edited 77 "   0.00307    0.35549    1.17964 v select_7/X (ma_spl_mux2_1)"]} \
    "line 77: input select_7/S with no output pin below it"
raises "input with no output below fails" {check [edited 77 ""]} "line 78: input select_7/S with no output pin below it"
raises "input as the last line fails" {stage::read_report "Corner: tt_025C_1v80\n[lindex [split $report \n] 75]"} \
    "input select_7/S with no output pin below it"
raises "five numbers fail" \
    {check [edited 77 "   0.00307    0.03576    0.35549    1.17964  1.0 v select_7/X (ma_spl_mux2_1)"]} \
    "line 77: 5 numbers on the line of select_7/X, expected 3 or 4"
raises "stage before any corner fails" {stage::read_report [lindex [split $report \n] 15]\n[lindex [split $report \n] 16]} \
    "line 1: a stage before any Corner line"
raises "empty report fails" {check ""} "*no row-cell stage at corner tt_025C_1v80"
raises "arc given twice fails" {stage::table [file join $cases two_tables.lib] ma_spl_mux2_1 S X v} \
    "*has 2 cell_fall tables from S to X, expected one"
raises "arc with no table fails" {stage::table [dict get $libraries tt_025C_1v80] ma_spl_mux2_1 X S v} \
    "*has 0 cell_fall tables from X to S, expected one"
raises "unknown cell fails" {stage::table [dict get $libraries tt_025C_1v80] nokit_inv_1 A Y v} "*has no cell nokit_inv_1"
returns "missing report fails" {stage::main [list [file join $cases no_such.rpt] $cases]} 2
returns "missing Liberty fails" {stage::main [list [file join $cases report.rpt] [file join $cases no_such]]} 2
returns "committed cases pass through main" {stage::main [list [file join $cases report.rpt] $cases]} 0

finish
