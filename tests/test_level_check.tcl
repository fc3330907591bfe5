#!/usr/bin/env tclsh
# Low level check test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases level]
set tool [file join $root tools level_check.tcl]
source $tool
source [file join $root tests harness.tcl]

# agreement at the 15 mV limit, bench above and below
returns "14.9 mV above agrees" {level::agree 0.1020 0.0871 0.015} 1
returns "15.1 mV above disagrees" {level::agree 0.1022 0.0871 0.015} 0
returns "14.9 mV below agrees" {level::agree 0.0722 0.0871 0.015} 1
returns "15.1 mV below disagrees" {level::agree 0.0720 0.0871 0.015} 0
returns "doubled low level disagrees" {level::agree 0.1742 0.0871 0.015} 0

# ngspice output
returns "low_v read" {simulation::figures [slurp [file join $cases ngspice_good.txt]] low_v} {low_v 0.08712308}
raises "error line fails" {simulation::figures [slurp [file join $cases ngspice_error.txt]] low_v} "ngspice: Error: unknown subckt*"
raises "error within a line fails" {simulation::figures [slurp [file join $cases ngspice_inline_error.txt]] low_v} "ngspice:*Error: no such vector*"
raises "aborted operating point fails" {simulation::figures [slurp [file join $cases ngspice_aborted.txt]] low_v} "ngspice: op simulation(s) aborted"
raises "missing value fails" {simulation::figures [slurp [file join $cases ngspice_missing.txt]] low_v} "ngspice printed no low_v"
raises "value not a number fails" {simulation::figures [slurp [file join $cases ngspice_nan.txt]] low_v} "ngspice: low_v is nan"
raises "value printed twice fails" {simulation::figures [slurp [file join $cases ngspice_twice.txt]] low_v} "*low_v twice"

# sign-off values
set where "tt_025C_1v80 vdd=1.8"
returns "bench low level is share times trip point" {
    lmap value [level::bench_low [file join $cases values_near.csv] $where] {format %.6f $value}
} {0.092098 0.135150 0.681447}
raises "missing trip row fails" {level::bench_low [file join $cases values_no_trip.csv] $where} "*no restore_mux2_trip at tt_025C_1v80 vdd=1.8"
raises "missing corner fails" {level::bench_low [file join $cases values_near.csv] "ss_100C_1v60 vdd=1.6"} "*no restore_mux2_low at*"
raises "garbled value fails" {level::bench_low [file join $cases values_garbled.csv] $where} "*not a number: 0.12x85"
raises "nan value fails" {level::bench_low [file join $cases values_nan.csv] $where} "*not a number: nan"
raises "row twice fails" {level::bench_low [file join $cases values_twice.csv] $where} "*appears twice"
raises "share with a unit fails" {level::bench_low [file join $cases values_unit.csv] $where} "*in '%', expected ''"
raises "other header fails" {level::bench_low [file join $cases values_header.csv] $where} "*unexpected header*"
raises "short line fails" {level::bench_low [file join $cases values_short.csv] $where} "*cannot read line*"
raises "missing file fails" {level::bench_low [file join $cases no_such.csv] $where} "*no_such.csv*"

# devices taken from the CDL by connection
proc summary {devices} {
    return [lmap device $devices {expr {$device eq {} ? [continue] : [dict with device {list $name $drain $gate $source $body $w $l $nf}]}}]
}
returns "two-stage pass and restore devices found" {summary [level::devices [file join $cases two_stage.cdl]]} \
    {{XMpass1 N S A1 VNB 1.0 0.15 2.0} {XMrestore N NB VPWR VPB 0.42 0.5 1.0}}
returns "one-stage pass, restore and leaf devices found" {summary [level::devices [file join $cases one_stage.cdl]]} \
    {{XMpass1 N S A1B VNB 0.5 0.15 1.0} {XMrestore N X VPWR VPB 0.42 0.5 1.0} {XMl1n A1B A1 VGND VNB 0.42 0.15 1.0}}
raises "one-stage cell without its leaf pull-down fails" {level::devices [file join $cases one_stage_no_leaf.cdl]} \
    "0 nfets between A1B and VGND with gate A1, expected one"
returns "source first and continuation read" {summary [level::devices [file join $cases continued.cdl]]} \
    {{XMpass1 A1 S N VNB 1.0 0.15 2.0} {XMrestore VPWR NB N VPB 0.42 0.5 1.0}}
raises "two restore pfets fail" {level::devices [file join $cases two_restore.cdl]} "2 pfets between N and VPWR, expected one"
raises "pass nfet on another gate fails" {level::devices [file join $cases wrong_gate.cdl]} "0 nfets between A1 and N with gate S, expected one"
raises "missing length fails" {level::devices [file join $cases no_length.cdl]} "*XMrestore has no L"
raises "missing netlist fails" {level::devices [file join $cases no_such.cdl]} "cannot read*"

# deck lines of the lone devices
lassign [level::devices [file join $cases two_stage.cdl]] pass restore
returns "pass nfet gate high, source on the driver" {simulation::transistor_line $pass {gate vpwr body 0 A1 a1 N n}} \
    "xXMpass1 n vpwr a1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 m=1"
returns "restore pfet gate low" {simulation::transistor_line $restore {gate 0 body vpwr VPWR vpwr N n}} \
    "xXMrestore n 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=1"
raises "unmapped net fails" {simulation::transistor_line $pass {gate vpwr body 0 N n}} "XMpass1: no node for its source A1"

# driver subcircuit
set driver [simulation::subcircuit [file join $cases cells.spice] lone_nand]
returns "ports on a continuation line read" {simulation::ports $driver} {A B VGND VNB VPB VPWR Y}
returns "instance connects ports by name" {
    simulation::instance xdriver lone_nand $driver {Y a1 A vpwr B vpwr VGND 0 VNB 0 VPB vpwr VPWR vpwr}
} "xdriver vpwr vpwr 0 0 vpwr vpwr a1 lone_nand"
raises "missing port fails" {simulation::instance xdriver lone_nand $driver {A vpwr B vpwr VGND 0 VPB vpwr VPWR vpwr Y a1}} "lone_nand has ports*"
raises "missing subcircuit fails" {simulation::subcircuit [file join $cases cells.spice] nokit_nand} "*has no subcircuit nokit_nand"
raises "open subcircuit fails" {simulation::subcircuit [file join $cases cells.spice] open_cell} "*open_cell has no .ends"

# the whole check, with ngspice
set cdl [file join $cases two_stage.cdl]
lassign [run $tool $cdl [file join $cases values_near.csv] tt_025C_1v80] code output
report "bench 5 mV above the second simulation passes" \
    [expr {$code == 0 && [string match "*bench 0.0921 V*second simulation 0.0871 V*difference +5.0 mV (limit 15 mV)*pass" $output]}] "exit $code: $output"
lassign [run $tool $cdl [file join $cases values_doubled.csv] tt_025C_1v80] code output
report "doubled low share fails" [expr {$code == 1 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool $cdl [file join $cases no_such.csv] tt_025C_1v80] code output
report "missing values file fails" [expr {$code == 2 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool [file join $cases no_such.cdl] [file join $cases values_near.csv] tt_025C_1v80] code output
report "missing netlist fails" [expr {$code == 2 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool $cdl [file join $cases values_near.csv] nokit_corner] code output
report "unknown corner fails" [expr {$code == 2 && [string match "*unknown corner nokit_corner*" $output]}] "exit $code: $output"
lassign [run $tool $cdl [file join $cases values_near.csv]] code output
report "missing argument fails" [expr {$code == 2}] "exit $code: $output"

finish
