#!/usr/bin/env tclsh
# Verilog models read by Icarus Verilog and Yosys

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set models [lsort [glob -nocomplain -directory [file join $root verilog] *.v]]

report "committed models found" [expr {[llength $models] > 0}] "none in verilog/"
set folder [file join $root build test_verilog]
file mkdir $folder

# compile and read each model
foreach model $models {
    set name [file rootname [file tail $model]]
    set status [catch {exec iverilog -g2005 -o [file join $folder $name.vvp] $model 2>@1} output]
    report "$name: iverilog" [expr {!$status}] $output
    set status [catch {exec yosys -q -p "read_verilog -specify $model; hierarchy -top $name; proc; check -assert" 2>@1} output]
    report "$name: yosys" [expr {!$status}] $output
}

# a model with a syntax error must not compile
set broken [file join $folder broken.v]
set channel [open $broken w]
puts $channel "module broken (X, A);\n    output X;\n    input A;\n    assign X = A &;\nendmodule"
close $channel
report "broken model fails iverilog" [catch {exec iverilog -o [file join $folder broken.vvp] $broken 2>@1}] "compiled"
report "broken model fails yosys" [catch {exec yosys -q -p "read_verilog $broken" 2>@1}] "read"

finish
