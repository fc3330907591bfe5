#!/usr/bin/env tclsh
# Cross-corner bench, derate and check test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cross]
source [file join $root tools cross_check.tcl]
source [file join $root tools derate_check.tcl]
source [file join $root benches arcs.tcl]
source [file join $root benches cross procs.tcl]
source [file join $root tests harness.tcl]

set header [slurp [file join $cases header_ss.spice]]
set and_cell [cell_logic::load $cases tc_and_1]
set inverter [cell_logic::load $cases tc_inverter_1]
set mux [cell_logic::load $root ma_spl_mux2_1]
set carry [cell_logic::load $root ma_spl_maj3_1]

proc cell_named {name ratios} {
    return [dict create name $name cross_ratio $ratios]
}

# header swap
returns "fs swaps the three process files" {
    regexp -all {_fs\.spice|corners/fs} [cross::skew_header $header ss fs]
} 3
returns "sf leaves no ss file" {regexp {_ss\.|corners/ss} [cross::skew_header $header ss sf]} 0
returns "other lines are kept" {lindex [split [cross::skew_header $header ss fs] \n] end-1} ".param vdd=1.6"
raises "header without the corner file fails" {cross::skew_header [slurp [file join $cases header_no_corner.spice]] ss fs} \
    "*corners/ss.spice 0 times*"
raises "header with a process file twice fails" {cross::skew_header [slurp [file join $cases header_twice.spice]] ss fs} \
    "*parameters_fet_ss.spice 2 times*"
raises "header of another process fails" {cross::skew_header [slurp [file join $cases header_tt.spice]] ss fs} \
    "*parameters_fet_ss.spice 0 times*"
raises "tt corner fails" {cross::skew_header $header tt fs} "*ss corners only*"
raises "unknown skew fails" {cross::skew_header $header ss xs} "*unknown skew xs"

# cases
returns "load labels" {lmap load $cross::loads {arcs::load_label $load}} {0p5f 6f 50f}
returns "mux cases, every side state at three loads" {llength [arcs::cases $mux $cross::loads]} 18
returns "carry cases" {llength [arcs::cases $carry $cross::loads]} 18
returns "carry C case label" {dict get [lindex [arcs::cases $carry {0.006}] 4] label} c_a_0_b_1_6f
returns "inverter is negative" {dict get [lindex [arcs::cases $inverter {0.006}] 0] sense} negative
returns "negative rise gives a falling output" {arcs::out_edge negative rise} fall
returns "positive fall gives a falling output" {arcs::out_edge positive fall} fall

# delays from ngspice output
set one [arcs::cases $inverter {0.006}]
proc delays {name} {
    return [arcs::delays [slurp [file join $::cases $name]] $::inverter $::one 1.6 0.05]
}
returns "own delays read" {dict get [delays ngspice_good.txt] own a_6f} {rise 1.2e-10 fall 1.5e-10}
returns "twin delays read" {dict get [delays ngspice_good.txt] twin a_6f fall} 1.1e-10
raises "unsettled output fails" {delays ngspice_unsettled.txt} "*own a_6f fall ends at 1.4 V"
raises "missing measure fails" {delays ngspice_missing.txt} "ngspice printed no t0_fall"
raises "failed measure fails" {delays ngspice_failed.txt} "ngspice: o0_rise is failed"
raises "negative delay fails" {delays ngspice_negative.txt} "*own a_6f fall delay is -1.5e-10"
raises "error line fails" {delays ngspice_error.txt} "ngspice: Error on line 12*"

# ratios, largest in both orders
set locked {a {rise 100.0 fall 200.0} b {rise 100.0 fall 100.0}}
set skewed {a {rise 120.0 fall 150.0} b {rise 110.0 fall 90.0}}
returns "ratios per arc" {cross::ratios $locked $skewed} {a_rise 1.2 a_fall 0.75 b_rise 1.1 b_fall 0.9}
returns "largest first" {cross::worst {a 1.2 b 1.1}} {a 1.2}
returns "largest last" {cross::worst {a 1.1 b 1.2}} {b 1.2}
returns "tie keeps the first" {cross::worst {a 1.2 b 1.2}} {a 1.2}
raises "no ratio fails" {cross::worst {}} "*no ratio*"
raises "different cases fail" {cross::ratios $locked {a {rise 1 fall 1}}} "*different cases*"
raises "zero delay fails" {cross::ratios $locked {a {rise 0 fall 1} b {rise 1 fall 1}}} "*a rise at the skew corner is 0"
raises "nan delay fails" {cross::ratios {a {rise nan fall 1}} {a {rise 1 fall 1}}} "*a rise at the locked corner is nan"
raises "garbled delay fails" {cross::ratios {a {rise x fall 1}} {a {rise 1 fall 1}}} "*a rise at the locked corner is x"
returns "slowest arc over slowest arc" {cross::slowest_ratio $locked $skewed} 0.75
returns "slowest arc, skew slower" {cross::slowest_ratio $skewed $locked} [expr {200.0 / 150.0}]

# recorded ratios and derates
returns "derate is the larger, fs" {cross_derate::derate [cell_named a {ss {fs 1.19 sf 0.94}}] ss} 1.19
returns "derate is the larger, sf" {cross_derate::derate [cell_named a {ss {fs 0.94 sf 1.19}}] ss} 1.19
returns "derate is never below 1" {cross_derate::derate [cell_named a {ss {fs 0.99 sf 0.85}}] ss} 1.0
returns "corner without ratios has no derate" {cross_derate::derate [cell_named a {ss {fs 1.1 sf 1.0}}] tt} ""
returns "cell without ratios has no derate" {cross_derate::derate [cell_named a {}] ss} ""
raises "missing skew fails" {cross_derate::ratios [cell_named a {ss {fs 1.1}}]} "*must give fs and sf*"
raises "garbled ratio fails" {cross_derate::ratios [cell_named a {ss {fs 1.1 sf x}}]} "*not a positive number: x"
raises "nan ratio fails" {cross_derate::ratios [cell_named a {ss {fs nan sf 1.0}}]} "*not a positive number: nan"
raises "odd list fails" {cross_derate::ratios [cell_named a {ss}]} "*no dict*"
returns "rounded up" {cross_derate::round_up 1.1863} 1.19
returns "a hundredth stays" {cross_derate::round_up 1.19} 1.19
returns "just past a hundredth rounds up" {cross_derate::round_up 1.1901} 1.20
raises "zero ratio fails" {cross_derate::round_up 0} "*not a positive number*"
returns "comment with a derate" {
    string match "*Apply a late derate of 1.19*" [lindex [cross_derate::comment $and_cell ss_n40C_1v60 -40] 0]
} 1
returns "comment without a derate" {
    string match "*0.99 times*No derate is needed*" [lindex [cross_derate::comment $and_cell ss_100C_1v60 100] 0]
} 1
returns "no comment at tt" {cross_derate::comment $and_cell tt_025C_1v80 25} {}

# recorded ratios against the bench
set corners {tt_025C_1v80 {tt 1.8 25} ss_100C_1v60 {ss 1.6 100} ss_n40C_1v60 {ss 1.6 -40}}
set measured {ss_100C_1v60 {fs 0.9855 sf 0.8486} ss_n40C_1v60 {fs 1.1863 sf 0.9354}}
returns "bench figures rounded up agree" {lindex [derate_check::compare $and_cell $corners $measured] 1} 1
returns "figure just past the record disagrees" {
    lindex [derate_check::compare $and_cell $corners [dict set measured ss_n40C_1v60 fs 1.1901]] 1
} 0
returns "figure a hundredth under the record disagrees" {
    lindex [derate_check::compare $and_cell $corners [dict set measured ss_n40C_1v60 sf 0.9299]] 1
} 0
raises "missing bench figure fails" {derate_check::compare $and_cell $corners {ss_100C_1v60 {fs 0.9855 sf 0.8486}}} \
    "no bench figure for fs at ss_n40C_1v60"
raises "record missing a corner fails" {
    derate_check::compare [dict set and_cell cross_ratio {ss_100C_1v60 {fs 0.99 sf 0.85}}] $corners $measured
} "*expected ss_100C_1v60, ss_n40C_1v60"
returns "too few arguments fail" {derate_check::main {ma_spl_mux2_1}} 2
returns "missing values file fails" {derate_check::main [list ma_spl_mux2_1 [file join $cases absent.csv] a b]} 2

# second simulation against the bench
returns "0.99 % above agrees" {cross_check::agree 1.0099 1.0} 1
returns "1.01 % above disagrees" {cross_check::agree 1.0101 1.0} 0
returns "0.99 % below agrees" {cross_check::agree 0.9901 1.0} 1
returns "1.01 % below disagrees" {cross_check::agree 0.9899 1.0} 0
returns "fall ratio read as rise disagrees" {cross_check::agree 0.80 1.19} 0
returns "inverted ratio disagrees" {cross_check::agree [expr {1 / 1.19}] 1.19} 0
raises "zero second ratio fails" {cross_check::agree 1.0 0} "*not positive"
raises "unknown pin fails" {cross_check::deck $mux {} fs 1.6 -40 B rise {A1 1 S 0} 6} "B is no input*"
raises "unknown edge fails" {cross_check::deck $mux {} fs 1.6 -40 A0 up {A1 1 S 0} 6} "edge must be*"
raises "side state missing a pin fails" {cross_check::deck $mux {} fs 1.6 -40 A0 rise {A1 1} 6} "*must give exactly A1, S"
raises "side state with the edging pin fails" {cross_check::deck $mux {} fs 1.6 -40 A0 rise {A0 0 A1 1 S 0} 6} "*must give exactly*"
returns "too few arguments fail" {cross_check::main {ma_spl_mux2_1}} 2

finish
