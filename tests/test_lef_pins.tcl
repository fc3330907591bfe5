#!/usr/bin/env tclsh
# LEF pin grid test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lef]
source [file join $root tests harness.tcl]

namespace eval lef {
    variable track_offset 0.17
    variable track_pitch 0.34
    variable half_cut 0.085
    variable tolerance 1e-6
    variable pin_layers {li1 met1}
    variable unjudged_uses {POWER GROUND}
}

# Read the macros of a LEF file as a list of {name pins}. Each pin is a dict
# of name, use and rects, and each rect is {layer x0 y0 x1 y1}.
proc lef::read {path} {
    if {![file readable $path]} {
        error "lef: cannot read $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set macros {}
    set state top
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        regsub {#.*} $line {} line
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set keyword [lindex $words 0]
        switch -- $state {
            top {
                if {$keyword eq "PROPERTYDEFINITIONS"} {
                    set state properties
                } elseif {$keyword eq "MACRO"} {
                    if {[llength $words] != 2} {
                        error "lef: $where: cannot read '$line'"
                    }
                    set macro [lindex $words 1]
                    set pins {}
                    set state macro
                }
            }
            properties {
                if {$words eq "END PROPERTYDEFINITIONS"} {
                    set state top
                }
            }
            macro {
                switch -- $keyword {
                    PIN {
                        if {[llength $words] != 2} {
                            error "lef: $where: cannot read '$line'"
                        }
                        set pin [dict create name [lindex $words 1] use "" rects {}]
                        set state pin
                    }
                    OBS {
                        set state obstruction
                    }
                    MACRO {
                        error "lef: $where: MACRO inside MACRO $macro"
                    }
                    END {
                        if {$words ne [list END $macro]} {
                            error "lef: $where: '$line' inside MACRO $macro"
                        }
                        if {![llength $pins]} {
                            error "lef: $where: MACRO $macro has no PIN"
                        }
                        lappend macros [list $macro $pins]
                        set state top
                    }
                }
            }
            pin {
                set name [dict get $pin name]
                switch -- $keyword {
                    USE {
                        if {![regexp {^USE\s+([A-Z]+)\s*;$} $line -> use]} {
                            error "lef: $where: cannot read '$line' in PIN $name"
                        }
                        dict set pin use $use
                    }
                    PORT {
                        set layer ""
                        set state port
                    }
                    PIN - MACRO - OBS {
                        error "lef: $where: $keyword inside PIN $name"
                    }
                    END {
                        if {$words ne [list END $name]} {
                            error "lef: $where: '$line' inside PIN $name"
                        }
                        lappend pins $pin
                        set state macro
                    }
                }
            }
            port {
                set name [dict get $pin name]
                switch -- $keyword {
                    LAYER {
                        if {![regexp {^LAYER\s+(\S+)\s*;$} $line -> layer]} {
                            error "lef: $where: cannot read '$line' in PIN $name"
                        }
                    }
                    RECT {
                        if {$layer eq ""} {
                            error "lef: $where: RECT before LAYER in PIN $name"
                        }
                        dict lappend pin rects [list $layer {*}[lef::rect $line $where]]
                    }
                    END {
                        if {[llength $words] != 1} {
                            error "lef: $where: '$line' inside a PORT of PIN $name"
                        }
                        set state pin
                    }
                    default {
                        error "lef: $where: cannot read '$line' in a PORT of PIN $name"
                    }
                }
            }
            obstruction {
                if {$words eq "END"} {
                    set state macro
                }
            }
        }
    }

    # check the end of file
    if {$state ne "top"} {
        error "lef: $path ends inside $state"
    }
    if {![llength $macros]} {
        error "lef: $path has no MACRO"
    }
    return $macros
}

# Return the corners of a RECT line as x0 y0 x1 y1, lower left first.
proc lef::rect {line where} {
    set number {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)}
    if {![regexp "^RECT\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s*;\$" $line -> xa ya xb yb]} {
        error "lef: $where: cannot read RECT '$line'"
    }
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# Return the lowest track whose cut lies between low and high, or "" when none does.
proc lef::track {low high} {
    variable track_offset
    variable track_pitch
    variable half_cut
    variable tolerance
    set index [expr {max(0, int(ceil(($low + $half_cut - $track_offset - $tolerance) / $track_pitch)))}]
    set centre [expr {$track_offset + $index * $track_pitch}]
    if {$centre - $half_cut < $low - $tolerance || $centre + $half_cut > $high + $tolerance} {
        return ""
    }
    return $centre
}

# Return the first grid point whose cut lies wholly inside a rectangle, as "x y", or "".
proc lef::grid_point {x0 y0 x1 y1} {
    set x [lef::track $x0 $x1]
    set y [lef::track $y0 $y1]
    if {$x eq "" || $y eq ""} {
        return ""
    }
    return [format "%.3f %.3f" $x $y]
}

# Return the first grid point held by a pin's li1 and met1 rectangles, or "".
proc lef::held_point {pin} {
    foreach rect [dict get $pin rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer ni $lef::pin_layers} {
            continue
        }
        set point [lef::grid_point $x0 $y0 $x1 $y1]
        if {$point ne ""} {
            return $point
        }
    }
    return ""
}

proc lef::judged {pin} {
    return [expr {[dict get $pin use] ni $lef::unjudged_uses}]
}

# List the judged pins that hold no grid point, as MACRO/PIN.
proc lef::off_grid {macros} {
    set found {}
    foreach macro $macros {
        lassign $macro name pins
        foreach pin $pins {
            if {[lef::judged $pin] && [lef::held_point $pin] eq ""} {
                lappend found $name/[dict get $pin name]
            }
        }
    }
    return $found
}

proc case {name} {
    return [lef::read [file join $::cases $name]]
}

proc case_pin {name macro pin} {
    foreach entry [case $name] {
        if {[lindex $entry 0] ne $macro} {
            continue
        }
        foreach candidate [lindex $entry 1] {
            if {[dict get $candidate name] eq $pin} {
                return $candidate
            }
        }
    }
    error "no pin $macro/$pin in $name"
}

# check the cut square at the grid limits
returns "cut exactly at the first point" {lef::grid_point 0.085 0.085 0.255 0.255} {0.170 0.170}
returns "cut exactly at a later point" {lef::grid_point 2.645 0.595 2.975 0.935} {2.890 0.850}
returns "0.005 short at the left" {lef::grid_point 0.090 0.085 0.255 0.255} {}
returns "0.005 short at the right" {lef::grid_point 0.085 0.085 0.250 0.255} {}
returns "0.005 short at the bottom" {lef::grid_point 0.085 0.090 0.255 0.255} {}
returns "0.005 short at the top" {lef::grid_point 0.085 0.085 0.255 0.250} {}
returns "0.9e-6 short at the left passes" {lef::grid_point 0.0850009 0.085 0.255 0.255} {0.170 0.170}
returns "1.1e-6 short at the left fails" {lef::grid_point 0.0850011 0.085 0.255 0.255} {}
returns "0.9e-6 short at the top passes" {lef::grid_point 0.085 0.085 0.255 0.2549991} {0.170 0.170}
returns "1.1e-6 short at the top fails" {lef::grid_point 0.085 0.085 0.255 0.2549989} {}
returns "grid in x only fails" {lef::grid_point 0.085 0.300 0.935 0.500} {}
returns "grid in y only fails" {lef::grid_point 0.300 0.085 0.500 0.935} {}
returns "no grid point below zero" {lef::grid_point -0.255 -0.255 -0.085 -0.085} {}
returns "wide rectangle holds its lowest point" {lef::grid_point 0.000 0.000 6.440 2.720} {0.170 0.170}

# check pins in small LEF files
returns "pin on a grid point passes" {lef::off_grid [case on_grid.lef]} {}
returns "on-grid pin holds its point" {lef::held_point [case_pin on_grid.lef tc_buf_1 A]} {0.170 0.170}
returns "pin 0.005 short at the left fails" {lef::off_grid [case short_left.lef]} {tc_buf_1/A}
returns "pin 0.005 short at the top fails" {lef::off_grid [case short_top.lef]} {tc_buf_1/A}
returns "pin on the grid in x only fails" {lef::off_grid [case x_only.lef]} {tc_buf_1/A}
returns "second rectangle holds a point" {lef::held_point [case_pin second_rect.lef tc_buf_1 A]} {0.850 0.850}
returns "pin held by its second rectangle passes" {lef::off_grid [case second_rect.lef]} {}
returns "pin held by its first rectangle passes" {lef::off_grid [case first_rect.lef]} {}
returns "corners upper right first are read" {lef::held_point [case_pin reversed_corners.lef tc_buf_1 A]} {0.850 0.850}
returns "met1 port counts" {lef::held_point [case_pin met1_port.lef tc_buf_1 A]} {0.510 0.510}
returns "met2 port does not count" {lef::off_grid [case met2_port.lef]} {tc_buf_1/A}
returns "nwell port does not count" {lef::off_grid [case nwell_port.lef]} {tc_buf_1/A}
returns "pin without USE is judged" {lef::off_grid [case no_use.lef]} {tc_buf_1/A}
returns "pin without USE on the grid passes" {lef::off_grid [case no_use_on_grid.lef]} {}
returns "clock pin is judged" {lef::off_grid [case clock.lef]} {tc_dfxtp_1/CLK}
returns "power rail off the grid" {lef::held_point [case_pin on_grid.lef tc_buf_1 VPWR]} {}
returns "ground rail off the grid" {lef::held_point [case_pin on_grid.lef tc_buf_1 VGND]} {}
returns "power and ground pins are not judged" {lsort [lmap pin [lindex [case on_grid.lef] 0 1] {lef::judged $pin}]} {0 0 0 0 1}
returns "bad second macro fails" {lef::off_grid [case second_macro_bad.lef]} {tc_bad_1/A}
returns "bad first macro fails" {lef::off_grid [case first_macro_bad.lef]} {tc_bad_1/A}
returns "MACRO in property definitions is not a cell" {lmap macro [case properties.lef] {lindex $macro 0}} {tc_buf_1}

# reject unreadable LEF files
raises "garbled RECT fails" {case garbled_rect.lef} "*garbled_rect.lef:16: cannot read RECT 'RECT 0.085 0.O85 0.255 0.255 ;'"
raises "RECT with three numbers fails" {case rect_three_numbers.lef} "*cannot read RECT 'RECT 0.085 0.085 0.255 ;'"
raises "RECT without semicolon fails" {case rect_no_semicolon.lef} "*cannot read RECT*"
raises "RECT before LAYER fails" {case rect_no_layer.lef} "*RECT before LAYER in PIN A"
raises "POLYGON fails" {case polygon.lef} "*cannot read 'POLYGON * in a PORT of PIN A"
raises "garbled USE fails" {case use_garbled.lef} "*cannot read 'USE ;' in PIN A"
raises "END of another pin fails" {case pin_end_name.lef} "*'END nokit' inside PIN A"
raises "missing END of macro fails" {case no_macro_end.lef} "*'END LIBRARY' inside MACRO tc_buf_1"
raises "truncated file fails" {case truncated.lef} "*truncated.lef ends inside port"
raises "macro without PIN fails" {case no_pin.lef} "*MACRO tc_fill_1 has no PIN"
raises "file without MACRO fails" {case no_macro.lef} "*no_macro.lef has no MACRO"
raises "missing file fails" {case nokit.lef} "lef: cannot read *nokit.lef"

# check the committed LEF files
set lef_files [lsort [glob -nocomplain -directory [file join $root lef] *.lef]]
report "committed LEF files found" [llength $lef_files] "no lef/*.lef in $root"
foreach path $lef_files {
    set name [file tail $path]
    if {[catch {lef::read $path} macros]} {
        report "$name is read" 0 $macros
        continue
    }
    foreach macro $macros {
        foreach pin [lindex $macro 1] {
            if {[lef::judged $pin]} {
                set point [lef::held_point $pin]
                puts "$test_name: $name [lindex $macro 0]/[dict get $pin name] holds [expr {$point eq "" ? "no grid point" : $point}]"
            }
        }
    }
    set off [lef::off_grid $macros]
    report "$name: every signal pin holds a met1 grid point" [expr {![llength $off]}] "off the grid: [join $off {, }]"
}

finish
