#!/usr/bin/env tclsh
# Output level check test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases swing]
set tool [file join $root tools swing_check.tcl]
source $tool
source [file join $root tests harness.tcl]

proc levels {name} {
    return [lmap level [swing::levels [slurp [file join $::cases $name]]] {format %.4f $level}]
}

# agreement at the 5 mV limit, datasheet above and below
returns "4.9 mV above agrees" {swing::agree 1.6049 1.6 0.005} 1
returns "5.1 mV above disagrees" {swing::agree 1.6051 1.6 0.005} 0
returns "4.9 mV below agrees" {swing::agree 1.5951 1.6 0.005} 1
returns "5.1 mV below disagrees" {swing::agree 1.5949 1.6 0.005} 0
returns "halved swing disagrees" {swing::agree 0.8 1.6 0.005} 0

# input vectors and corners
returns "X is A1 when S is high and A0 when S is low" {lmap entry [swing::vectors] {lindex $entry 1}} {0 0 0 1 1 0 1 1}
returns "cold corner titled as in the datasheet" {swing::title ss 1.6 -40.0} "ss -40 C 1.60 V"
returns "hot corner titled as in the datasheet" {swing::title ss 1.6 100.0} "ss 100 C 1.60 V"
returns "slow corners from the limits file" {dict keys [swing::slow_corners]} {ss_100C_1v60 ss_n40C_1v60}

# ngspice output
returns "levels read" {levels ngspice_good.txt} {0.0000 1.6000 1.6000 1.6000}
returns "highest low and lowest highs kept" {levels ngspice_weak.txt} {0.0104 1.6000 1.5896 1.2010}
returns "X low where the function is high shows as the lowest high" {levels ngspice_stuck.txt} {0.0000 0.0031 0.0031 0.8200}
raises "error line fails" {levels ngspice_error.txt} "ngspice:*Error: no such vector xvector7.n"
raises "missing value fails" {levels ngspice_missing.txt} "ngspice printed no n_7"
raises "value not a number fails" {levels ngspice_nan.txt} "ngspice: x_4 is nan"

# datasheet tables
set titles {ss_100C_1v60 {ss 100 C 1.60 V} ss_n40C_1v60 {ss -40 C 1.60 V}}
proc table {name} {
    return [swing::read_table [file join $::cases $name] $::titles]
}
returns "table read" {table sheet_near.md} {ss_100C_1v60 {0.002 1.598 1.596 1.596} ss_n40C_1v60 {0.0 1.604 1.604 1.604}}
raises "missing table fails" {table sheet_no_table.md} "*0 sections \"## Output levels\", expected one"
raises "missing corner row fails" {table sheet_no_row.md} "*no row 'ss -40 C 1.60 V' in Output levels"
raises "garbled cell fails" {table sheet_garbled.md} "*row 'ss -40 C 1.60 V': high is '1.6OOO', not a number"
raises "empty cell fails" {table sheet_empty_cell.md} "*row 'ss -40 C 1.60 V': high is '', not a number"
raises "unknown row fails" {table sheet_extra_row.md} "*unknown corner row 'nokit 25 C 1.80 V'"
raises "typical row fails" {table sheet_typical_row.md} "*unknown corner row 'tt 25 C 1.80 V'"
raises "row twice fails" {table sheet_twice.md} "*row 'ss 100 C 1.60 V' appears twice"
raises "short row fails" {table sheet_short_row.md} "*cannot read row*"
raises "columns in another order fail" {table sheet_header.md} "*table header is*"
raises "missing rule fails" {table sheet_no_rule.md} "*no rule under its header"
raises "missing datasheet fails" {table no_such.md} "*no_such.md*"

# the whole check, with ngspice
set netlist [file join $cases ma_spl_mux2_1.spice]
lassign [run $tool $netlist [file join $cases sheet_near.md]] code output
report "datasheet within 4 mV either side passes" \
    [expr {$code == 0 && [string match "*X low at ss_100C_1v60: datasheet 0.0020 V, second simulation 0.0000 V, difference +2.0 mV (limit 5 mV)*N high at ss_n40C_1v60: datasheet 1.6040 V*difference +4.0 mV*pass" $output]}] "exit $code: $output"
lassign [run $tool $netlist [file join $cases sheet_swapped.md]] code output
report "low and high swapped fails" [expr {$code == 1 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool $netlist [file join $cases no_such.md]] code output
report "missing datasheet fails" [expr {$code == 2 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool [file join $cases no_such.spice] [file join $cases sheet_near.md]] code output
report "missing netlist fails" [expr {$code == 2 && [string match *FAIL* $output]}] "exit $code: $output"

finish
