#!/usr/bin/env tclsh
# Sizing sweep test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
source [file join $root sizing table.tcl]
source [file join $root tests harness.tcl]

# points files
returns "points read" {dict keys [sweep::read_points [file join $cases good.points]]} {p1 p2}
returns "point values read" {sweep::read_points [file join $cases good.points]} {p1 {one {pass_w 0.5 pass_nf 1}} p2 {two {}}}
raises "unknown stage fails" {sweep::read_points [file join $cases bad_stage.points]} "*stage 'three'*"
raises "garbled value fails" {sweep::read_points [file join $cases garbled.points]} "*cannot read 'pass_w=half'"
raises "label twice fails" {sweep::read_points [file join $cases twice.points]} "*label p1 appears twice"
raises "empty file fails" {sweep::read_points [file join $cases empty.points]} "*holds no point"
raises "line without a stage fails" {sweep::read_points [file join $cases no_stage.points]} "*needs a label and a stage"
raises "missing file fails" {sweep::read_points [file join $cases absent.points]} "*no such file*"

# netlists of each topology
returns "drawn fingers become devices" {
    regexp -all -line {^XMpass1_[0-9] N S A1B } [sizing::netlist ma_spl_mux2_1 one {pass_w 1.0 pass_nf 2}]
} 2
returns "one finger keeps its name" {
    regexp -all -line {^XMpass1 N S A1B .* w=0.5 l=0.15$} [sizing::netlist ma_spl_mux2_1 one {pass_w 0.5 pass_nf 1}]
} 1
returns "one-stage restore pMOS is gated by X" {
    regexp -line {^XMrestore N X VPWR VPB \S+ .* l=0.5$} [sizing::netlist ma_spl_maj3_1 one {}]
} 1
returns "two-stage restore pMOS is gated by NB" {
    regexp -line {^XMrestore N NB VPWR VPB } [sizing::netlist ma_spl_mux2_1 two {}]
} 1
returns "wiring is scaled" {
    regexp -line {^CwN N VGND 1.521f$} [sizing::netlist ma_spl_mux2_1 one {}]
} 1
raises "unknown parameter fails" {sizing::netlist ma_spl_mux2_1 one {trip_nw 2.0}} "*has no parameter trip_nw"
raises "unknown cell fails" {sizing::netlist ma_spl_xor2_1 one {}} "*no one-stage topology for ma_spl_xor2_1"
returns "two-stage xor3 passes C where B is high under A" {
    regexp -line {^XMpass_b11_0 N1 B C VNB } [sizing::netlist ma_spl_xor3_1 two {}]
} 1
returns "one-stage xor3 swaps the leaves" {
    regexp -line {^XMpass_b11_0 N1 B CB VNB } [sizing::netlist ma_spl_xor3_1 one {}]
} 1
raises "zero fingers fail" {sizing::netlist ma_spl_mux2_1 one {pass_nf 0}} "*Mpass0 has 0 fingers"
raises "short channel fails" {sizing::netlist ma_spl_mux2_1 one {restore_l 0.14}} "*Mrestore has w 0.42 and l 0.14"

# site estimates, against the drawn two-stage cells
returns "drawn mux2 is 14 sites" {sizing::sites ma_spl_mux2_1 two {}} 14
returns "maj3 before the sweep is 26 sites" {sizing::sites ma_spl_maj3_1 two {}} 26
returns "maj3 at point u11 is 25 sites" {sizing::sites ma_spl_maj3_1 two {trip_nw 2.0 trip_pl 0.2}} 25
# The xor3 estimate leaves out the met1 tracks over its strip and the pin grid,
# so the drawn cell at point w1 takes 29 sites (doc/sizing.rst).
returns "xor3 at point w1 is estimated at 25 sites" {sizing::sites ma_spl_xor3_1 two {cinv_pw 0.84 a_w 1.0 a_nf 2}} 25
returns "a wide finger is drawn along the strip" {
    expr {[sizing::sites ma_spl_mux2_1 one {pass_w 1.0 pass_nf 1}] > [sizing::sites ma_spl_mux2_1 one {pass_w 0.5 pass_nf 1}]}
} 1
raises "a 0.55 um lvt finger fails" {sizing::sites ma_spl_mux2_1 one {pass_w 1.1 pass_nf 2}} "*at most 0.5 um, not 0.55*"

# bounds and the worst value in both orders
returns "max just past fails" {sweep::holds max 811 811.01} 0
returns "max at the bound holds" {sweep::holds max 811 811} 1
returns "min just past fails" {sweep::holds min 0.2 0.199} 0
returns "min at the bound holds" {sweep::holds min 0.2 0.2} 1
returns "worst of a max row, rising order" {sweep::worst max {1 3}} 3
returns "worst of a max row, falling order" {sweep::worst max {3 1}} 3
returns "worst of a min row, rising order" {sweep::worst min {1 3}} 1
returns "worst of a min row, falling order" {sweep::worst min {3 1}} 1
raises "no value fails" {sweep::worst max {}} "*no value to judge"

# grouping of corners, supplies and the two sets of seeds
returns "sample 30 is set A" {sweep::group "ss_n40C_1v60 sample 30"} "ss_n40C_1v60 set A"
returns "sample 31 is set B" {sweep::group "ss_n40C_1v60 sample 31"} "ss_n40C_1v60 set B"
returns "supply joins its corner" {sweep::group "tt_025C_1v80 vdd=1.95"} tt_025C_1v80
raises "sample 61 fails" {sweep::group "ss_n40C_1v60 sample 61"} "*sample 61 is in no set"
raises "garbled where fails" {sweep::group "ss n40 at 1v6"} "*cannot read where*"

# values.csv and row lines
set values [sweep::read_values [file join $cases values.csv]]
returns "values read" {llength $values} 6
raises "garbled value in values.csv fails" {sweep::read_values [file join $cases values_garbled.csv]} "*not a number: 47x.8"
raises "values.csv without its header fails" {sweep::read_values [file join $cases values_header.csv]} "*values header"
returns "row line read" {
    sweep::read_limits "row restore_mux2_node_rise, met on the schematic: 477.811 ps (at most 811) at ss_n40C_1v60"
} {restore_mux2_node_rise {max 811}}
returns "row line without a unit read" {
    sweep::read_limits "row restore_mux2_margin, missed on the schematic: 0.19 (at least 0.2) at ss_n40C_1v60"
} {restore_mux2_margin {min 0.2}}
raises "row line without its bound fails" {sweep::read_limits "row restore_mux2_node_rise, met on the schematic: 477.8 ps at ss_n40C_1v60"} \
    "*cannot read 'row restore_mux2_node_rise, met*"

set unmeasured [sweep::read_limits [slurp [file join $cases limits_unmeasured.txt]]]
returns "row not measured read" {dict get $unmeasured cross_mux2_fs} {unmeasured {}}
returns "row not measured is a miss" {lindex [sweep::table [list {} $unmeasured]] 0} {cross_mux2_fs all nan {} unmeasured {} 0}

# the table keeps each set of seeds and the worst supply
set limits {restore_mux2_node_rise {max 811} restore_mux2_node_rise_mismatch {max 811} restore_mux2_margin {min 0.2}}
set table [sweep::table [list $values $limits]]
returns "set A fails just past its bound" {
    lsearch -inline -index 1 [lsearch -all -inline -index 0 $table restore_mux2_node_rise_mismatch] "ss_n40C_1v60 set A"
} {restore_mux2_node_rise_mismatch {ss_n40C_1v60 set A} 811.01 ps max 811 0}
returns "set B holds" {
    lsearch -inline -index 1 [lsearch -all -inline -index 0 $table restore_mux2_node_rise_mismatch] "ss_n40C_1v60 set B"
} {restore_mux2_node_rise_mismatch {ss_n40C_1v60 set B} 594.2 ps max 811 1}
returns "margin takes the worst supply" {lsearch -inline -index 0 $table restore_mux2_margin} \
    {restore_mux2_margin ss_n40C_1v60 0.19 V min 0.2 0}

# the recorded tables against their generator
foreach {cell short} {ma_spl_mux2_1 mux2 ma_spl_maj3_1 maj3 ma_spl_xor3_1 xor3} {
    set points [lsort [glob [file join $root sizing points ${short}_*.points]]]
    set table [table::write $cell [file join $root sizing results $short.csv] $points]
    returns "doc/sizing/$short.rst is the generator's" {expr {$table eq [slurp [file join $root doc sizing $short.rst]]}} 1
}
returns "every recorded point has a points line" {
    llength [dict keys [table::read_results [file join $root sizing results mux2.csv]]]
} [llength [dict keys [dict merge {*}[lmap path [glob [file join $root sizing points mux2_*.points]] {sweep::read_points $path}]]]]
raises "garbled result line fails" {table::read_results [file join $cases results_garbled.csv]} "*cannot read 'm1,one,x1*"
raises "result without its title fails" {table::read_results [file join $cases values.csv]} "*is no sweep result"

finish
