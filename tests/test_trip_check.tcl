#!/usr/bin/env tclsh
# Trip point check test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trip]
set tool [file join $root tools trip_check.tcl]
source $tool
source [file join $root tests harness.tcl]

# agreement at the 10 mV limit, either side
returns "9.9 mV above agrees" {trip::agree 0.6913 0.6814 0.01} 1
returns "10.1 mV above disagrees" {trip::agree 0.6915 0.6814 0.01} 0
returns "10.1 mV below disagrees" {trip::agree 0.6713 0.6814 0.01} 0
returns "10.1 mV below, arguments swapped, disagrees" {trip::agree 0.6814 0.6713 0.01} 0

# ngspice output
returns "trip_v read" {trip::parse_ngspice [slurp [file join $cases ngspice_good.txt]]} 0.68145
raises "error line fails" {trip::parse_ngspice [slurp [file join $cases ngspice_error.txt]]} "ngspice: Error:*"
raises "failed measure fails" {trip::parse_ngspice [slurp [file join $cases ngspice_failed.txt]]} "*trip_v is failed*"
raises "missing measure fails" {trip::parse_ngspice [slurp [file join $cases ngspice_missing.txt]]} "*no trip_v*"
raises "measure printed twice fails" {trip::parse_ngspice [slurp [file join $cases ngspice_twice.txt]]} "*twice*"

# sign-off values
returns "value read" {trip::read_value [file join $cases values_near.csv] restore_mux2_trip "tt_025C_1v80 vdd=1.8"} 0.68645
raises "missing row fails" {trip::read_value [file join $cases values_near.csv] restore_mux2_trip "ss_100C_1v60 vdd=1.6"} "*no restore_mux2_trip at*"
raises "garbled value fails" {trip::read_value [file join $cases values_garbled.csv] restore_mux2_trip "tt_025C_1v80 vdd=1.8"} "*not a number*"
raises "other unit fails" {trip::read_value [file join $cases values_unit.csv] restore_mux2_trip "tt_025C_1v80 vdd=1.8"} "*expected 'V'"
raises "other header fails" {trip::read_value [file join $cases values_header.csv] restore_mux2_trip "tt_025C_1v80 vdd=1.8"} "*unexpected header*"
raises "row twice fails" {trip::read_value [file join $cases values_twice.csv] restore_mux2_trip "tt_025C_1v80 vdd=1.8"} "*twice*"
raises "short line fails" {trip::read_value [file join $cases values_short.csv] restore_mux2_trip "tt_025C_1v80 vdd=1.8"} "*cannot read line*"
raises "missing file fails" {trip::read_value [file join $cases no_such.csv] restore_mux2_trip "tt_025C_1v80 vdd=1.8"} "*no_such.csv*"

# inverter devices
returns "mux2 inverter found" {
    lmap device [trip::inverter_devices [file join $root cdl ma_spl_mux2_1.cdl] N NB] {lrange $device 0 3}
} {{XMip sky130_fd_pr__pfet_01v8 0.42 0.15} {XMin sky130_fd_pr__nfet_01v8_lvt 1.5 0.15}}
returns "continuation and suffixes read" {
    lmap device [trip::inverter_devices [file join $cases continued.cdl] N NB] {lrange $device 0 3}
} {{XMip sky130_fd_pr__pfet_01v8 0.42 0.15} {XMin sky130_fd_pr__nfet_01v8_lvt 1.5 0.15}}
raises "two pfets fail" {trip::inverter_devices [file join $cases two_pfets.cdl] N NB} "*2 pfets from N to NB*"
raises "no nfet fails" {trip::inverter_devices [file join $cases no_nfet.cdl] N NB} "*0 nfets from N to NB*"
raises "missing width fails" {trip::inverter_devices [file join $cases no_width.cdl] N NB} "*XMin has no W*"

# the whole check, with ngspice
set cdl [file join $root cdl ma_spl_mux2_1.cdl]
lassign [run $tool $cdl N NB [file join $cases values_near.csv] restore_mux2_trip tt_025C_1v80] code output
report "bench 5 mV from the lone inverter passes" [expr {$code == 0}] "exit $code: $output"
lassign [run $tool $cdl N NB [file join $cases values_swapped.csv] restore_mux2_trip tt_025C_1v80] code output
report "trip point of swapped sense fails" [expr {$code == 1 && [string match *FAIL* $output]}] "exit $code: $output"
lassign [run $tool $cdl N NB [file join $cases no_such.csv] restore_mux2_trip tt_025C_1v80] code output
report "missing values file fails" [expr {$code == 2}] "exit $code: $output"
lassign [run $tool [file join $cases no_such.cdl] N NB [file join $cases values_near.csv] restore_mux2_trip tt_025C_1v80] code output
report "missing netlist fails" [expr {$code == 2}] "exit $code: $output"
lassign [run $tool $cdl N NB [file join $cases values_near.csv] restore_mux2_trip nokit_corner] code output
report "unknown corner fails" [expr {$code == 2}] "exit $code: $output"

finish
