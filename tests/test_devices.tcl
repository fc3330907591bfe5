#!/usr/bin/env tclsh
# Device check tests

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools check_devices.tcl]
set directory tests/cases/devices
cd $root

# run the check and return its exit code and output
proc run_check {paths} {
    global tool
    if {[catch {exec tclsh $tool {*}$paths 2>@1} output options]} {
        regsub {\nchild process exited abnormally$} $output "" output
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list crash $output]
        }
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# Exit 0 is a pass, 1 a rule violation and 2 a netlist the check cannot read.
# Each case names its files, the exit code and a piece of the expected output.
set cases {
    {"clean netlist" {clean.cdl} 0 "clean.cdl: 7 devices"}
    {"W just under floor" {width_under.cdl} 1 "width_under.cdl:4: XM1: W 0.41 below min_width 0.42"}
    {"W at floor" {width_at.cdl} 0 "width_at.cdl: 2 devices"}
    {"L just under floor" {length_under.cdl} 1 "length_under.cdl:5: XM2: L 0.14 below min_length 0.15"}
    {"L at floor" {length_at.cdl} 0 "length_at.cdl: 2 devices"}
    {"restore L just under floor" {restore_under.cdl} 1 "restore_under.cdl:7: XMrestore: restore L 0.49 below restore_length 0.5"}
    {"restore L at floor" {restore_at.cdl} 0 "restore_at.cdl: 4 devices"}
    {"committed mux2 restore found" {../../../cdl/ma_spl_mux2_1.cdl} 0 "ma_spl_mux2_1: 1 restore device"}
    {"restore through inverter instance" {clean.cdl} 0 "clean.cdl: mux2: 1 restore device"}
    {"renamed restore L just under floor" {restore_renamed_under.cdl} 1 "restore_renamed_under.cdl:7: XM7: restore L 0.49 below restore_length 0.5"}
    {"renamed restore L at floor" {restore_renamed_at.cdl} 0 "restore_renamed_at: 1 restore device"}
    {"restore with source on the input" {restore_reversed_under.cdl} 1 "restore_reversed_under.cdl:7: M7: restore L 0.49 below restore_length 0.5"}
    {"restore nets in mixed case" {restore_net_case.cdl} 1 "restore_net_case.cdl:7: XM7: restore L 0.49 below restore_length 0.5"}
    {"restore outside a subcircuit" {restore_top_level.cdl} 1 "restore_top_level.cdl:5: XM7: restore L 0.49 below restore_length 0.5"}
    {"inverter pMOS is no restore" {inverter_chain.cdl} 0 "inverter_chain: 0 restore devices"}
    {"restore drain on another net" {restore_other_net.cdl} 0 "restore_other_net: 0 restore devices"}
    {"restore gate and drain swapped" {restore_swapped.cdl} 0 "restore_swapped: 0 restore devices"}
    {"restore named but not wired" {restore_named_only.cdl} 1 "restore_named_only.cdl:7: XMrestore: named as a restore pMOS but not wired as one"}
    {"inverter instance L just under floor" {restore_instance_under.cdl} 1 "restore_instance_under.cdl:11: XM7: restore L 0.49 below restore_length 0.5"}
    {"inverter instance L at floor" {restore_instance_at.cdl} 0 "restore_instance_at: 1 restore device"}
    {"inverter instance on another rail" {restore_instance_other_rail.cdl} 0 "restore_instance_other_rail: 0 restore devices"}
    {"inverter cell from another file" {clean.cdl restore_instance_file.cdl} 1 "restore_instance_file.cdl:5: XM7: restore L 0.49 below restore_length 0.5"}
    {"cell that contains itself" {restore_recursive.cdl} 1 "restore_recursive.cdl:7: XM7: restore L 0.49 below restore_length 0.5"}
    {"restore pMOS of another kit" {restore_model_nokit.cdl} 1 "XM7: model nokit__pfet_01v8 not allowed"}
    {"restore L missing" {garbled_restore_length.cdl} 2 "XM7: no L given"}
    {"restore inverter with 3 nodes" {garbled_restore_inverter.cdl} 2 "XM2: 3 nodes, a transistor has 4"}
    {"inverter instance with 5 pins" {garbled_restore_instance.cdl} 2 "x1: 5 pins, cell inv has 6"}
    {"hvt pMOS model" {model_hvt.cdl} 1 "XM2: model sky130_fd_pr__pfet_01v8_hvt not allowed"}
    {"poly resistor" {resistor.cdl} 1 "XR1: model sky130_fd_pr__res_high_po_0p35 not allowed"}
    {"capacitor element" {capacitor.cdl} 1 "C1: element type C not allowed"}
    {"W with suffix under floor" {suffix_under.cdl} 1 "suffix_under.cdl:4: XM1: W 0.41 below min_width 0.42"}
    {"W and L with suffix at floor" {suffix_at.cdl} 0 "suffix_at.cdl: 2 devices"}
    {"nf=2 with total W at floor" {fingers_total.cdl} 0 "fingers_total.cdl: 2 devices"}
    {"nf=2 with total W under floor" {fingers_total_under.cdl} 1 "XM1: W/nf 0.41 below min_width 0.42"}
    {"nf=2 with W as product at floor" {fingers_product.cdl} 0 "fingers_product.cdl: 2 devices"}
    {"nf=2 with W as product under floor" {fingers_product_under.cdl} 1 "XM1: W/nf 0.41 below min_width 0.42"}
    {"W expression at floor" {expression_at.cdl} 0 "expression_at.cdl: 2 devices"}
    {"W on continuation at floor" {continuation_at.cdl} 0 "continuation_at.cdl: 2 devices"}
    {"W on continuation under floor" {continuation_under.cdl} 1 "continuation_under.cdl:4: XM1: W 0.41 below min_width 0.42"}
    {"cell from another file" {clean.cdl hierarchy.cdl} 0 "hierarchy.cdl: 2 devices"}
    {"cell defined nowhere" {hierarchy.cdl} 1 "x1: model mux2 not allowed"}
    {"violation among clean files" {clean.cdl width_under.cdl width_at.cdl} 1 "3 files, 11 devices, 1 violation, 0 errors"}
    {"missing file" {absent.cdl} 2 "absent.cdl: cannot read file"}
    {"missing file among clean files" {clean.cdl absent.cdl} 2 "absent.cdl: cannot read file"}
    {"empty file list" {} 2 "no CDL file given"}
    {"file without devices" {no_devices.cdl} 2 "no_devices.cdl: no devices"}
    {"unterminated subckt" {unterminated.cdl} 2 ".subckt unterminated from line 2 has no .ends"}
    {"transistor with 3 nodes" {garbled_nodes.cdl} 2 "XM1: 3 nodes, a transistor has 4"}
    {"line with too few fields" {garbled_fields.cdl} 2 "XM1: too few fields"}
    {"parameter without =" {garbled_parameter.cdl} 2 "XM1: parameter W has no '='"}
    {"W missing" {garbled_width.cdl} 2 "XM1: no W given"}
    {"W not a number" {garbled_value.cdl} 2 "XM1: cannot evaluate wide"}
    {"W expression of a name" {garbled_expression.cdl} 2 "XM1: cannot evaluate 'W_N * 2 '"}
    {"W with open quote" {garbled_quote.cdl} 2 "garbled_quote.cdl:4: unbalanced quote"}
}

# guard the missing file cases
if {[file exists [file join $directory absent.cdl]]} {
    puts "test_devices: [file join $directory absent.cdl] must not exist"
    exit 1
}

# run cases
set failed 0
foreach case $cases {
    lassign $case label files expected pattern
    set paths {}
    foreach file $files {
        lappend paths [file join $directory $file]
    }
    lassign [run_check $paths] code output

    if {$code eq $expected && [string first $pattern $output] >= 0} {
        puts "test_devices: $label ... ok"
        continue
    }
    incr failed
    puts "test_devices: $label ... FAILED (exit $code, expected $expected with \"$pattern\")"
    foreach line [split $output \n] {
        puts "    $line"
    }
}

# summarize
puts "test_devices: [expr {[llength $cases] - $failed}] of [llength $cases] passed"
if {$failed} {
    exit 1
}
