#!/usr/bin/env tclsh
# Edge delay check test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases edge]
set tool [file join $root tools edge_check.tcl]
source $tool
source [file join $root tests harness.tcl]

proc waves {name} {
    return [edge::read_waves [slurp [file join $::cases $name]]]
}

# agreement at 2 % of 113.8 ps, bench above and below
returns "2.27 ps above agrees" {edge::agree 116.07 113.80} 1
returns "2.29 ps above disagrees" {edge::agree 116.09 113.80} 0
returns "2.27 ps below agrees" {edge::agree 111.53 113.80} 1
returns "2.29 ps below disagrees" {edge::agree 111.51 113.80} 0

# agreement at the 2 ps floor, bench above and below
returns "1.99 ps above a short delay agrees" {edge::agree 51.99 50.0} 1
returns "2.01 ps above a short delay disagrees" {edge::agree 52.01 50.0} 0
returns "1.99 ps below a short delay agrees" {edge::agree 48.01 50.0} 1
returns "2.01 ps below a short delay disagrees" {edge::agree 47.99 50.0} 0
returns "rise read as fall disagrees" {edge::agree 229.7 113.8} 0
returns "fall read as rise disagrees" {edge::agree 113.8 229.7} 0

# crossings between samples
returns "rise between samples" {edge::crossing {0 1 2} {0 1 2} 0.5 rise} 0.5
returns "rise on a sample" {edge::crossing {0 1 2} {0 0.9 1.8} 0.9 rise} 1.0
returns "fall after a rise" {edge::crossing {0 1 2 3} {0 1.8 1.8 0} 0.9 fall} 2.5
raises "no fall fails" {edge::crossing {0 1 2} {0 1 2} 0.5 fall} "no fall through 0.5 V"

# wrdata tables
returns "delays read from a table" {lmap delay [edge::delays [waves waves_good.txt] 1.8] {format %.3f $delay}} {300.000 200.000}
raises "output that never rises fails" {edge::delays [waves waves_no_rise.txt] 1.8} "no rise through 0.9 V"
raises "missing header fails" {waves waves_header.txt} "*unexpected header*"
raises "short line fails" {waves waves_garbled.txt} "*line 5: cannot read*"
raises "value not a number fails" {waves waves_nan.txt} "*line 6: nan is not a number"
raises "time running backwards fails" {waves waves_backwards.txt} "*line 6: time runs backwards"
raises "empty table fails" {waves waves_empty.txt} "*0 samples"

# ngspice output
returns "clean run passes" {simulation::check_output [slurp [file join $cases ngspice_good.txt]]} ""
raises "error line fails" {simulation::check_output [slurp [file join $cases ngspice_error.txt]]} "ngspice: Error on line 31*"
raises "aborted transient fails" {simulation::check_output [slurp [file join $cases ngspice_aborted.txt]]} "ngspice: doAnalyses: TRAN:  Timestep too small*"

# sign-off values
set values [file join $cases values_near.csv]
returns "node rise read" {simulation::read_value $values restore_mux2_node_rise tt_025C_1v80 ps} 115.5
raises "missing node fall fails" {simulation::read_value [file join $cases values_no_fall.csv] restore_mux2_node_fall tt_025C_1v80 ps} "*no restore_mux2_node_fall at tt_025C_1v80"
returns "X falls on the node's rise in one stage" {dict get [edge::rows one] fall} restore_mux2_node_rise
returns "X rises on the node's rise in two stages" {dict get [edge::rows two] rise} restore_mux2_node_rise
raises "unknown stage fails" {edge::rows three} "no output stage 'three'"
raises "garbled value fails" {simulation::read_value [file join $cases values_garbled.csv] restore_mux2_node_rise tt_025C_1v80 ps} "*not a number: 11x.749"
raises "row twice fails" {simulation::read_value [file join $cases values_twice.csv] restore_mux2_node_rise tt_025C_1v80 ps} "*appears twice"
raises "delay in ns fails" {simulation::read_value [file join $cases values_unit.csv] restore_mux2_node_rise tt_025C_1v80 ps} "*in 'ns', expected 'ps'"

# netlists: the cell's own beside the kit cells' fixtures, in one folder
set extracted [file join $root build test_edge_check netlists]
file delete -force $extracted
file mkdir $extracted
foreach path [concat [glob [file join $cases netlists *.spice]] [glob [file join $root tests fixtures netlists *.spice]]] {
    file copy $path $extracted
}
set netlists [edge::netlists $extracted]
returns "three netlists read" {dict keys $netlists} {ma_spl_mux2_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1}
raises "missing netlist fails" {edge::netlists [file join $cases no_such]} "no extracted netlist*ma_spl_mux2_1.spice*"
set deck [edge::deck $netlists tt 1.8 25.0 waves.txt]
returns "stimulus as in the bench" {
    lmap line [split $deck \n] {expr {[regexp {^(x|c|vramp)} $line] ? $line : [continue]}}
} [list "vramp ramp 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)" \
        "xnand high ramp 0 0 vpwr vpwr a1 sky130_fd_sc_hd__nand2_1" \
        "xbuf low 0 0 vpwr vpwr a0 sky130_fd_sc_hd__buf_1" \
        "xdut a0 a1 high 0 0 vpwr vpwr x ma_spl_mux2_1" \
        "cload x 0 5f"]
dict set netlists sky130_fd_sc_hd__buf_1 ".subckt sky130_fd_sc_hd__buf_1 A VGND VPB VPWR X\n.ends"
raises "holder with other ports fails" {edge::deck $netlists tt 1.8 25.0 waves.txt} "sky130_fd_sc_hd__buf_1 has ports A VGND VPB VPWR X*"

# the whole check, with ngspice
lassign [run $tool $extracted $values tt_025C_1v80] code output
report "bench 1.7 ps above on the rise and 3.7 ps below on the fall passes" \
    [expr {$code == 0 && [string match "*rise*bench 115.50 ps*second simulation*difference +1.*limit 2.2*fall*bench 226.00 ps*difference -3.*limit 4.5*pass" $output]}] "exit $code: $output"
lassign [run $tool $extracted [file join $cases values_swapped.csv] tt_025C_1v80] code output
report "rise and fall swapped fails" [expr {$code == 1 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool [file join $cases no_such] $values tt_025C_1v80] code output
report "missing netlists fail" [expr {$code == 2 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool $extracted [file join $cases no_such.csv] tt_025C_1v80] code output
report "missing values file fails" [expr {$code == 2 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool $extracted $values nokit_corner] code output
report "unknown corner fails" [expr {$code == 2 && [string match "*unknown corner nokit_corner*" $output]}] "exit $code: $output"

finish
