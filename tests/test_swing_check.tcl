#!/usr/bin/env tclsh
# Output level check test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases swing]
set tool [file join $root tools swing_check.tcl]
source $tool
source [file join $root tests harness.tcl]

set mux [swing::describe ma_spl_mux2_1]
set maj3 [swing::describe [file join $cases cells ma_spl_maj3_1]]

proc levels {cell name} {
    return [lmap level [swing::levels $cell [slurp [file join $::cases $name]]] {format %.4f $level}]
}

# describe the maj3 cell from a description of a case folder
proc case {folder} {
    return [swing::describe [file join $::cases $folder cells ma_spl_maj3_1]]
}

# agreement at the 5 mV limit, datasheet above and below
returns "4.9 mV above agrees" {swing::agree 1.6049 1.6 0.005} 1
returns "5.1 mV above disagrees" {swing::agree 1.6051 1.6 0.005} 0
returns "4.9 mV below agrees" {swing::agree 1.5951 1.6 0.005} 1
returns "5.1 mV below disagrees" {swing::agree 1.5949 1.6 0.005} 0
returns "halved swing disagrees" {swing::agree 0.8 1.6 0.005} 0

# input vectors and corners
returns "X is A1 when S is high and A0 when S is low" {lmap entry [swing::vectors $mux] {lindex $entry 1}} {0 0 0 1 1 0 1 1}
returns "maj3 vectors count up with A most significant" {lmap entry [swing::vectors $maj3] {join [dict values [lindex $entry 0]] ""}} {000 001 010 011 100 101 110 111}
returns "X is the majority of A, B and C" {lmap entry [swing::vectors $maj3] {lindex $entry 1}} {0 0 0 1 0 1 1 1}
returns "maj3 header as the datasheet writes it" {swing::header $maj3} "| corner | X low (V) | X high (V) | swing (V) | N high (V) |"
returns "cold corner titled as in the datasheet" {swing::title ss 1.6 -40.0} "ss -40 C 1.60 V"
returns "hot corner titled as in the datasheet" {swing::title ss 1.6 100.0} "ss 100 C 1.60 V"
returns "slow corners from the limits file" {dict keys [swing::slow_corners]} {ss_100C_1v60 ss_n40C_1v60}

# cell descriptions
raises "path outside a cells folder fails" {swing::describe $cases} "*is no cells/NAME folder*"
returns "description read from its cell.tcl" {dict get [swing::describe [file join $cases cells ma_spl_maj3_1 cell.tcl]] name} ma_spl_maj3_1
raises "unknown cell fails" {swing::describe nokit_inv_1} "cell: no description */cells/nokit_inv_1/cell.tcl"
raises "description without a function fails" {case no_function} "cell: * does not set function"
raises "function with an unknown operator fails" {case unknown_operator} "cell: function of X has an unknown operator: MAJ(A, B, C)"
raises "function with an open bracket fails" {case open_bracket} "*unbalanced open paren*"
raises "constant function fails" {case constant} "ma_spl_maj3_1: X is 1 for every input vector"
raises "description without a pass node fails" {case no_pass_node} "ma_spl_maj3_1 names no pass_node"
raises "garbled description fails" {case garbled} "*missing close-brace*"

# ngspice output
returns "levels read" {levels $mux ngspice_good.txt} {0.0000 1.6000 1.6000 1.6000}
returns "highest low and lowest highs kept" {levels $mux ngspice_weak.txt} {0.0104 1.6000 1.5896 1.2010}
returns "X low where the function is high shows as the lowest high" {levels $mux ngspice_stuck.txt} {0.0000 0.0031 0.0031 0.8200}
raises "error line fails" {levels $mux ngspice_error.txt} "ngspice:*Error: no such vector xvector7.n"
raises "missing value fails" {levels $mux ngspice_missing.txt} "ngspice printed no n_7"
raises "value not a number fails" {levels $mux ngspice_nan.txt} "ngspice: x_4 is nan"
returns "maj3 lows and highs split by the majority" {levels $maj3 ngspice_maj3.txt} {0.0110 1.5800 1.5690 1.5400}

# maj3 deck, ports in the netlist's order
set stub ".subckt ma_spl_maj3_1 X VPWR VPB VNB VGND C B A\n.ends"
set deck [split [swing::deck $maj3 $stub ss 1.6 100.0] \n]
returns "deck titled with the cell" {lindex $deck 0} "* ma_spl_maj3_1 output and pass node levels, every input vector"
returns "one instance a vector" {llength [lsearch -all -glob $deck "xvector*"]} 8
returns "A low, B and C high in the netlist's order" {lsearch -inline -glob $deck "xvector3 *"} "xvector3 x3 vpwr vpwr 0 0 vpwr vpwr 0 ma_spl_maj3_1"
returns "pass node probed inside the instance" {lsearch -inline -glob $deck "let n_3 *"} "let n_3 = v(xvector3.n)"
raises "netlist with other ports fails" {swing::deck $maj3 ".subckt ma_spl_maj3_1 A B VGND VNB VPB VPWR X\n.ends" ss 1.6 100.0} "ma_spl_maj3_1 has ports *, expected *"

# datasheet tables
set titles {ss_100C_1v60 {ss 100 C 1.60 V} ss_n40C_1v60 {ss -40 C 1.60 V}}
proc table {name {cell ""}} {
    if {$cell eq ""} {
        set cell $::mux
    }
    return [swing::read_table [file join $::cases $name] $cell $::titles]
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
raises "datasheet of another cell fails" {table sheet_near.md $maj3} "*sheet_near.md is the datasheet of ma_spl_mux2_1, not ma_spl_maj3_1"

# the whole check, with ngspice
set netlist [file join $cases ma_spl_mux2_1.spice]
lassign [run $tool ma_spl_mux2_1 $netlist [file join $cases sheet_near.md]] code output
report "datasheet within 4 mV either side passes" \
    [expr {$code == 0 && [string match "*X low at ss_100C_1v60: datasheet 0.0020 V, second simulation 0.0000 V, difference +2.0 mV (limit 5 mV)*N high at ss_n40C_1v60: datasheet 1.6040 V*difference +4.0 mV*pass" $output]}] "exit $code: $output"
lassign [run $tool ma_spl_mux2_1 $netlist [file join $cases sheet_swapped.md]] code output
report "low and high swapped fails" [expr {$code == 1 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool ma_spl_mux2_1 $netlist [file join $cases no_such.md]] code output
report "missing datasheet fails" [expr {$code == 2 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool ma_spl_mux2_1 [file join $cases no_such.spice] [file join $cases sheet_near.md]] code output
report "missing netlist fails" [expr {$code == 2 && [string match *FAIL* $output]}] "exit $code: $output"

# the command line with a missing or bad cell
proc broken {title pattern args} {
    lassign [run $::tool {*}$args] code output
    report $title [expr {$code == 2 && [string match $pattern $output]}] "exit $code: $output"
}
set sheet [file join $cases sheet_near.md]
broken "call without the cell fails" "*usage: swing_check.tcl CELL EXTRACTED_NETLIST DATASHEET*expected 3*FAIL*" $netlist $sheet
broken "unknown cell fails" "*no description*nokit_inv_1*FAIL*" nokit_inv_1 $netlist $sheet
broken "description without a function fails" "*does not set function*FAIL*" [file join $cases no_function cells ma_spl_maj3_1] $netlist $sheet
broken "unreadable function fails" "*unknown operator*FAIL*" [file join $cases unknown_operator cells ma_spl_maj3_1] $netlist $sheet
broken "maj3 against the mux netlist fails" "*has no subcircuit ma_spl_maj3_1*FAIL*" [file join $cases cells ma_spl_maj3_1] $netlist $sheet

finish
