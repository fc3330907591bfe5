#!/usr/bin/env tclsh
# Step comparison test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases step]
source [file join $root tools step_check.tcl]
source [file join $root tests harness.tcl]

set rows [step::rows [file join $cases rows.toml]]
set values [step::values [file join $cases values.csv]]

# rows and values
returns "spec rows only" {lsort [dict keys $rows]} {edge_fall edge_rise level_margin}
returns "limit read" {dict get $rows edge_rise max} 981
returns "lower limit read" {dict get $rows level_margin min} 0.2
raises "row without its figure fails" {step::rows [file join $cases no_figure.toml]} "*lacks its name or figure"
raises "missing configuration fails" {step::rows [file join $cases absent.toml]} "cannot read*"
returns "values read" {llength $values} 6
raises "garbled value fails" {step::values [file join $cases garbled.csv]} "*not a number: 3x0"
raises "foreign header fails" {step::values [file join $cases header.csv]} "*unexpected header*"
raises "missing values fail" {step::values [file join $cases absent.csv]} "cannot read*"
raises "row without a limit fails" {step::distance [dict get [step::rows [file join $cases no_limit.toml]] edge_rise] 1} "row has no limit"

# distance and the nearest point
returns "distance under a maximum" {step::distance [dict get $rows edge_rise] 960} 21
returns "distance past a maximum is negative" {step::distance [dict get $rows edge_rise] 986} -5
returns "distance over a minimum" {expr {abs([step::distance [dict get $rows level_margin] 0.25] - 0.05) < 1e-12}} 1
returns "nearest is the sample" {lrange [step::nearest $rows $values edge] 0 1} {edge_rise {ss_n40C_1v60 sample 3}}
returns "nearest in the other order" {lrange [step::nearest $rows [lreverse $values] edge] 0 1} {edge_rise {ss_n40C_1v60 sample 3}}
returns "a point past its limit by less is nearer" {
    lrange [step::nearest $rows [lappend values {edge_fall ss_100C_1v60 902}] edge] 0 1
} {edge_fall ss_100C_1v60}
raises "bench without values fails" {step::nearest $rows $values cross} "no value of bench cross*"
returns "sample place" {step::place "ss_n40C_1v60 sample 27"} {ss_n40C_1v60 27}
returns "corner place" {step::place ss_n40C_1v60} {ss_n40C_1v60 {}}
raises "swept place fails" {step::place "tt_025C_1v80 vdd=1.6"} "cannot compare at*"

# comparison with the 1 ps run
set coarse {{edge_rise ss_n40C_1v60 960} {edge_fall ss_n40C_1v60 850}}
proc fine {rise fall} {
    return [list [list edge_rise ss_n40C_1v60 $rise] [list edge_fall ss_n40C_1v60 $fall]]
}
returns "moves inside the distance" {lmap result [step::compare $rows $coarse [fine 980.9 851] edge ss_n40C_1v60] {lindex $result end}} {1 1}
returns "a move just past the distance fails" {lmap result [step::compare $rows $coarse [fine 981.1 851] edge ss_n40C_1v60] {lindex $result end}} {0 1}
returns "a move down just past the distance fails" {lmap result [step::compare $rows $coarse [fine 938.9 851] edge ss_n40C_1v60] {lindex $result end}} {0 1}
returns "move of a row past its limit" {lindex [step::compare $rows {{edge_rise ss_n40C_1v60 986}} {{edge_rise ss_n40C_1v60 983}} edge ss_n40C_1v60] 0} \
    {edge_rise 986 983 3 -5 1}
raises "a value missing at 1 ps fails" {step::compare $rows $coarse [lrange [fine 960 850] 0 0] edge ss_n40C_1v60} "*gave 0 values of edge_fall*"
raises "no row at the place fails" {step::compare $rows $coarse [fine 960 850] edge tt_025C_1v80} "no row of bench edge at tt_025C_1v80"
returns "too few arguments fail" {step::main {}} 2

finish
