#!/usr/bin/env tclsh
# Bench cost log test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bench_cost]
source [file join $root tools bench_cost.tcl]
source [file join $root tests harness.tcl]

proc sum {name} {
    lassign [cost::sum [file join $::cases $name]] starts seconds
    return [list $starts [format %.2f $seconds]]
}
returns "starts and CPU seconds" {sum good.cpu} {2 6.62}
returns "a failed start still counts" {sum failed.cpu} {2 3.27}
raises "garbled line fails" {sum garbled.cpu} "*cannot read 'ngspice_cpu 3.7x 0.05'"
raises "empty log fails" {sum empty.cpu} "*holds no ngspice start"
raises "missing log fails" {sum absent.cpu} "*no timing log*"
returns "no bench is a usage error" {cost::main {}} 2

finish
