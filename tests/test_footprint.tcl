#!/usr/bin/env tclsh
# Liberty footprint test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases footprint]
foreach file {config liberty} {
    source [file join $root char $file.tcl]
}
source [file join $root tests harness.tcl]

namespace eval footprint {}

# Read the footprints of a kit Liberty file, each once. A cell_footprint line
# that the pattern cannot read fails, because a footprint left out would let a
# cell that shares it pass.
proc footprint::kit {path} {
    set text [char::read_text $path]
    set lines [regexp -all -line {^\s*cell_footprint\s*:} $text]
    set matches [regexp -all -inline -line {^\s*cell_footprint\s*:\s*"([^"]*)"\s*;\s*$} $text]
    if {[llength $matches] / 2 != $lines} {
        error "footprint: $path has $lines cell_footprint lines, of which [expr {[llength $matches] / 2}] read as quoted names"
    }
    set found {}
    foreach {line name} $matches {
        dict set found $name 1
    }
    if {![dict size $found]} {
        error "footprint: $path has no cell_footprint"
    }
    return [dict keys $found]
}

# Parse a Liberty file; liberty::parse refuses a stray character.
proc footprint::read_library {path} {
    set text [char::read_text $path]
    set library [liberty::parse $text]
    if {[lindex $library 0] ne "library"} {
        error "footprint: $path holds a [lindex $library 0] group, not a library"
    }
    return $library
}

# Drop the drive suffix from a cell name.
proc footprint::family {cell} {
    return [regsub {_[0-9]+$} $cell {}]
}

# List the footprint faults of every cell in a library, one line each.
proc footprint::faults {library kit} {
    set cells [liberty::groups $library cell]
    if {![llength $cells]} {
        error "footprint: library [lindex $library 1 0] has no cell"
    }
    set faults {}
    foreach cell $cells {
        set name [lindex $cell 1 0]
        set footprints {}
        foreach {key value} [lindex $cell 2] {
            if {$key eq "cell_footprint"} {
                lappend footprints $value
            }
        }
        if {[llength $footprints] != 1} {
            lappend faults "$name has [llength $footprints] cell_footprint attributes"
            continue
        }

        # compare with the kit and the family
        set footprint [lindex $footprints 0]
        if {$footprint in $kit} {
            lappend faults "$name uses the kit footprint '$footprint'"
        }
        set family [footprint::family $name]
        if {[string first $family $footprint] != 0} {
            lappend faults "$name has footprint '$footprint', which does not start with $family"
        }
    }
    return $faults
}

proc case {name} {
    return [footprint::faults [footprint::read_library [file join $::cases $name]] $::kit]
}

# read kit stand-ins
returns "kit footprints read once each" {footprint::kit [file join $cases kit_small.lib]} {sky130_fd_sc_hd__mux2 sky130_fd_sc_hd__inv}
raises "kit without footprints fails" {footprint::kit [file join $cases kit_none.lib]} "*kit_none.lib has no cell_footprint"
raises "kit with a bare footprint fails" {footprint::kit [file join $cases kit_unquoted.lib]} "*2 cell_footprint lines, of which 1 read as quoted names"
raises "missing kit fails" {footprint::kit [file join $cases nokit sky130_fd_sc_hd__tt_025C_1v80.lib]} "cannot read *nokit*"

# read the kit Liberty
set kit_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_path [file join $kit_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {[catch {footprint::kit $kit_path} kit]} {
    report "kit footprints read from $kit_path" 0 $kit
    finish
}
puts "$test_name: [llength $kit] footprints in [file tail $kit_path]"
returns "kit uses sky130_fd_sc_hd__mux2" {expr {"sky130_fd_sc_hd__mux2" in $kit}} 1
returns "kit does not use ma_spl_mux2" {expr {"ma_spl_mux2" in $kit}} 0

# check families
returns "drive suffix dropped" {footprint::family ma_spl_mux2_1} ma_spl_mux2
returns "two-digit drive suffix dropped" {footprint::family ma_spl_mux2_12} ma_spl_mux2
returns "name without suffix kept" {footprint::family ma_spl_mux2} ma_spl_mux2

# check small libraries
returns "own footprint passes" {case own.lib} {}
returns "two cells of one family pass" {case own_two.lib} {}
returns "missing footprint fails" {case no_footprint.lib} {{ma_spl_mux2_1 has 0 cell_footprint attributes}}
returns "footprint given twice fails" {case twice.lib} {{ma_spl_mux2_1 has 2 cell_footprint attributes}}
returns "kit footprint on an own cell fails twice" {case kit_footprint.lib} [list \
    "ma_spl_mux2_1 uses the kit footprint 'sky130_fd_sc_hd__mux2'" \
    "ma_spl_mux2_1 has footprint 'sky130_fd_sc_hd__mux2', which does not start with ma_spl_mux2"]
returns "kit footprint of its own family fails" {case kit_cell.lib} {{sky130_fd_sc_hd__mux2_1 uses the kit footprint 'sky130_fd_sc_hd__mux2'}}
returns "footprint of another family fails" {case other_family.lib} {{ma_spl_mux2_1 has footprint 'nokit__mux2', which does not start with ma_spl_mux2}}
returns "empty footprint fails" {case empty_footprint.lib} {{ma_spl_mux2_1 has footprint '', which does not start with ma_spl_mux2}}
returns "bad second cell fails" {case second_bad.lib} [list \
    "ma_spl_mux2_2 uses the kit footprint 'sky130_fd_sc_hd__mux2'" \
    "ma_spl_mux2_2 has footprint 'sky130_fd_sc_hd__mux2', which does not start with ma_spl_mux2"]
returns "bad first cell fails" {case first_bad.lib} [list \
    "ma_spl_mux2_2 uses the kit footprint 'sky130_fd_sc_hd__mux2'" \
    "ma_spl_mux2_2 has footprint 'sky130_fd_sc_hd__mux2', which does not start with ma_spl_mux2"]
returns "second cell without footprint fails" {case second_missing.lib} {{ma_spl_mux2_2 has 0 cell_footprint attributes}}
returns "first cell without footprint fails" {case first_missing.lib} {{ma_spl_mux2_2 has 0 cell_footprint attributes}}

# reject unreadable libraries
raises "missing semicolon fails" {case garbled.lib} "*no ';' after cell_footprint"
raises "stray character fails" {case stray.lib} "liberty: stray character '@'"
raises "unclosed library fails" {case unclosed.lib} "*unclosed group library"
raises "cell group alone fails" {case not_library.lib} "*holds a cell group, not a library"
raises "library without cells fails" {case no_cell.lib} "*library marrow__tt_025C_1v80 has no cell"
raises "missing library fails" {case nokit.lib} "cannot read *nokit.lib"

# check the committed libraries
set libraries [lsort [glob -nocomplain -directory [file join $root lib] marrow__*.lib]]
report "committed Liberty files found" [llength $libraries] "no lib/marrow__*.lib in $root"
foreach path $libraries {
    set name [file tail $path]
    if {[catch {footprint::read_library $path} library]} {
        report "$name is read" 0 $library
        continue
    }
    foreach cell [liberty::groups $library cell] {
        puts "$test_name: $name [lindex $cell 1 0] footprint [liberty::attribute $cell cell_footprint none]"
    }
    set status [catch {footprint::faults $library $kit} faults]
    report "$name: every cell has its own footprint" [expr {!$status && ![llength $faults]}] [join $faults {; }]
}

finish
