#!/usr/bin/env tclsh
# inv_1 row layer measurement

set cell_name sky130_fd_sc_hd__inv_1
set tolerance 0.001

proc say {text} {
    puts "measure_inv1: $text"
    flush stdout
}

proc fail {text} {
    return -code error -errorcode MEASURE $text
}

proc usage {} {
    fail "usage: tclsh measure_inv1.tcl ?-check TEMPLATE_FILE?"
}

namespace eval gds {
    variable data ""
    variable size 0
    variable offset 0
    variable place "library header"

    # record types, by code: name and data kind
    variable types [dict create]
    foreach {code name kind} {
        0x00 HEADER       int16
        0x01 BGNLIB       int16
        0x02 LIBNAME      string
        0x03 UNITS        real8
        0x04 ENDLIB       none
        0x05 BGNSTR       int16
        0x06 STRNAME      string
        0x07 ENDSTR       none
        0x08 BOUNDARY     none
        0x09 PATH         none
        0x0a SREF         none
        0x0b AREF         none
        0x0c TEXT         none
        0x0d LAYER        int16
        0x0e DATATYPE     int16
        0x0f WIDTH        int32
        0x10 XY           int32
        0x11 ENDEL        none
        0x12 SNAME        string
        0x13 COLROW       int16
        0x14 TEXTNODE     none
        0x15 NODE         none
        0x16 TEXTTYPE     int16
        0x17 PRESENTATION bits
        0x19 STRING       string
        0x1a STRANS       bits
        0x1b MAG          real8
        0x1c ANGLE        real8
        0x1f REFLIBS      string
        0x20 FONTS        string
        0x21 PATHTYPE     int16
        0x22 GENERATIONS  int16
        0x23 ATTRTABLE    string
        0x24 STYPTABLE    string
        0x25 STRTYPE      int16
        0x26 ELFLAGS      bits
        0x27 ELKEY        int32
        0x2a NODETYPE     int16
        0x2b PROPATTR     int16
        0x2c PROPVALUE    string
        0x2d BOX          none
        0x2e BOXTYPE      int16
        0x2f PLEX         int32
        0x30 BGNEXTN      int32
        0x31 ENDEXTN      int32
        0x32 TAPENUM      int16
        0x33 TAPECODE     int16
        0x34 STRCLASS     bits
        0x35 RESERVED     int32
        0x36 FORMAT       int16
        0x37 MASK         string
        0x38 ENDMASKS     none
        0x39 LIBDIRSIZE   int16
        0x3a SRFNAME      string
        0x3b LIBSECUR     int16
    } {
        dict set types [expr {$code}] [list $name $kind]
    }

    # data kinds: type byte and item size
    variable kinds {
        none   {0 0}
        bits   {1 2}
        int16  {2 2}
        int32  {3 4}
        real8  {5 8}
        string {6 1}
    }

    # records allowed inside each shape element
    variable shape_records {
        BOUNDARY {ELFLAGS PLEX LAYER DATATYPE XY PROPATTR PROPVALUE}
        BOX      {ELFLAGS PLEX LAYER BOXTYPE XY PROPATTR PROPVALUE}
        PATH     {ELFLAGS PLEX LAYER DATATYPE PATHTYPE WIDTH BGNEXTN ENDEXTN XY PROPATTR PROPVALUE}
    }
}

# Read one record and step past it; returns name, payload offset, payload length, record offset.
proc gds::next {} {
    variable data
    variable size
    variable offset
    variable place
    variable types
    variable kinds

    set start $offset
    if {$start == $size} {
        fail "file ends at byte $size in $place, before ENDLIB (truncated)"
    }
    if {$start + 4 > $size} {
        fail "file ends inside a record header at byte $start in $place (truncated)"
    }
    binary scan $data @${start}Sucucu length code kind
    if {$length < 4 || $length % 2} {
        fail "bad record length $length at byte $start in $place"
    }
    if {$start + $length > $size} {
        fail "record at byte $start in $place is $length bytes long and runs past the end of file at byte $size (truncated or garbled)"
    }
    if {![dict exists $types $code]} {
        fail [format "unknown record type 0x%02x at byte %d in %s" $code $start $place]
    }
    lassign [dict get $types $code] name expected
    lassign [dict get $kinds $expected] expected_kind item
    set payload [expr {$length - 4}]
    if {$kind != $expected_kind} {
        fail "$name record at byte $start in $place has data type $kind, expected $expected_kind"
    }
    if {$item == 0 ? $payload != 0 : ($payload == 0 || $payload % $item)} {
        fail "$name record at byte $start in $place has a payload of $payload bytes"
    }
    set offset [expr {$start + $length}]
    return [list $name [expr {$start + 4}] $payload $start]
}

proc gds::int16s {record} {
    variable data
    lassign $record name start length
    binary scan $data @${start}S[expr {$length / 2}] values
    return $values
}

proc gds::int32s {record} {
    variable data
    lassign $record name start length
    binary scan $data @${start}I[expr {$length / 4}] values
    return $values
}

proc gds::text {record} {
    variable data
    lassign $record name start length
    binary scan $data @${start}a$length value
    return [string trimright $value "\0"]
}

# Decode 8-byte GDS reals: sign, excess-64 base-16 exponent, 56-bit fraction.
proc gds::reals {record} {
    variable data
    lassign $record name start length
    set values {}
    for {set at $start} {$at < $start + $length} {incr at 8} {
        binary scan $data @${at}cu8 bytes
        set head [lindex $bytes 0]
        set fraction 0
        foreach byte [lrange $bytes 1 end] {
            set fraction [expr {$fraction * 256 + $byte}]
        }
        set value [expr {$fraction / 72057594037927936.0 * pow(16.0, ($head & 0x7f) - 64)}]
        if {$head & 0x80} {
            set value [expr {-$value}]
        }
        lappend values $value
    }
    return $values
}

proc gds::skip_structure {} {
    while 1 {
        set record [next]
        switch -- [lindex $record 0] {
            ENDSTR {
                return
            }
            BGNSTR - ENDLIB {
                variable place
                fail "$place has no ENDSTR before the [lindex $record 0] at byte [lindex $record 3]"
            }
        }
    }
}

proc gds::skip_element {element} {
    while 1 {
        set record [next]
        switch -- [lindex $record 0] {
            ENDEL {
                return
            }
            BOUNDARY - PATH - BOX - TEXT - NODE - SREF - AREF - ENDSTR - BGNSTR - ENDLIB {
                variable place
                fail "[lindex $element 0] at byte [lindex $element 3] in $place has no ENDEL"
            }
        }
    }
}

# Convert a manhattan path to one rectangle per segment.
proc gds::path_rectangles {points width pathtype begin_extension end_extension where} {
    set half [expr {abs($width) / 2.0}]
    switch -- $pathtype {
        0 {
            set begin_extension 0
            set end_extension 0
        }
        1 - 2 {
            set begin_extension $half
            set end_extension $half
        }
        4 {}
        default {
            fail "$where has unknown PATHTYPE $pathtype"
        }
    }

    set rectangles {}
    set last [expr {[llength $points] / 2 - 2}]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] x1 y1 x2 y2
        set before [expr {$index == 0 ? $begin_extension : $half}]
        set after [expr {$index == $last ? $end_extension : $half}]
        if {$y1 == $y2} {
            if {$x2 >= $x1} {
                lappend rectangles [list [expr {$x1 - $before}] [expr {$y1 - $half}] [expr {$x2 + $after}] [expr {$y1 + $half}]]
            } else {
                lappend rectangles [list [expr {$x2 - $after}] [expr {$y1 - $half}] [expr {$x1 + $before}] [expr {$y1 + $half}]]
            }
        } elseif {$x1 == $x2} {
            if {$y2 >= $y1} {
                lappend rectangles [list [expr {$x1 - $half}] [expr {$y1 - $before}] [expr {$x1 + $half}] [expr {$y2 + $after}]]
            } else {
                lappend rectangles [list [expr {$x1 - $half}] [expr {$y2 - $after}] [expr {$x1 + $half}] [expr {$y1 + $before}]]
            }
        } else {
            fail "$where has a diagonal segment, and only manhattan paths can be measured"
        }
    }
    return $rectangles
}

# Read one BOUNDARY, BOX or PATH; returns the layer key and its rectangles.
proc gds::read_shape {element} {
    variable place
    variable shape_records

    lassign $element kind - - at
    set where "$kind at byte $at in $place"
    set allowed [dict get $shape_records $kind]
    set layer ""
    set datatype ""
    set points {}
    set width 0
    set pathtype 0
    set begin_extension 0
    set end_extension 0

    # collect records up to ENDEL
    while 1 {
        set record [next]
        set name [lindex $record 0]
        if {$name eq "ENDEL"} {
            break
        }
        if {$name ni $allowed} {
            fail "unexpected $name record at byte [lindex $record 3] inside $where"
        }
        switch -- $name {
            LAYER {
                set layer [lindex [int16s $record] 0]
            }
            DATATYPE - BOXTYPE {
                set datatype [lindex [int16s $record] 0]
            }
            XY {
                set points [int32s $record]
            }
            WIDTH {
                set width [lindex [int32s $record] 0]
            }
            PATHTYPE {
                set pathtype [lindex [int16s $record] 0]
            }
            BGNEXTN {
                set begin_extension [lindex [int32s $record] 0]
            }
            ENDEXTN {
                set end_extension [lindex [int32s $record] 0]
            }
        }
    }

    # check required records
    if {$layer eq ""} {
        fail "$where has no LAYER"
    }
    if {$datatype eq ""} {
        fail "$where has no [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}]"
    }
    if {![llength $points]} {
        fail "$where has no XY"
    }
    set count [expr {[llength $points] / 2}]
    set key $layer/$datatype
    append where " on $key"

    if {$kind eq "PATH"} {
        if {$count < 2} {
            fail "$where has $count points"
        }
        return [list $key [path_rectangles $points $width $pathtype $begin_extension $end_extension $where]]
    }

    # take the bounding box of a closed outline
    if {$kind eq "BOX" ? $count != 5 : $count < 4} {
        fail "$where has $count points"
    }
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} {
        fail "$where is not closed"
    }
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    return [list $key [list [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]]]
}

# Read every shape of one structure into a dict of layer key to rectangles.
proc gds::read_elements {} {
    variable place
    set shapes [dict create]
    while 1 {
        set record [next]
        switch -- [lindex $record 0] {
            ENDSTR {
                return $shapes
            }
            STRCLASS {}
            BOUNDARY - BOX - PATH {
                lassign [read_shape $record] key rectangles
                dict lappend shapes $key {*}$rectangles
            }
            TEXT - NODE {
                skip_element $record
            }
            SREF - AREF {
                fail "$place places other structures ([lindex $record 0] at byte [lindex $record 3]), and only flat cells can be measured"
            }
            default {
                fail "unexpected [lindex $record 0] record at byte [lindex $record 3] in $place"
            }
        }
    }
}

# Read a GDS file; returns the um per database unit and the shapes of one cell.
proc gds::read_cell {path cell} {
    variable data
    variable size
    variable offset
    variable place

    set channel [open $path r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set place "library header"
    say "reading $path ($size bytes)"

    set record [next]
    if {[lindex $record 0] ne "HEADER"} {
        fail "not a GDSII stream: the first record is [lindex $record 0], not HEADER"
    }

    # walk the library, skipping other structures
    set unit ""
    set shapes ""
    set structures 0
    while 1 {
        set record [next]
        set name [lindex $record 0]
        switch -- $name {
            BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS - FORMAT - MASK - ENDMASKS - LIBDIRSIZE - SRFNAME - LIBSECUR {}
            UNITS {
                lassign [reals $record] user metres
                if {!($metres > 0)} {
                    fail "UNITS record at byte [lindex $record 3] gives $metres metres per database unit"
                }
                set unit [expr {$metres * 1e6}]
            }
            BGNSTR {
                if {$unit eq ""} {
                    fail "structure at byte [lindex $record 3] comes before UNITS"
                }
                set header $record
                set record [next]
                if {[lindex $record 0] ne "STRNAME"} {
                    fail "BGNSTR at byte [lindex $header 3] is followed by [lindex $record 0], not STRNAME"
                }
                set structure [text $record]
                set place "structure $structure"
                incr structures
                if {$structure eq $cell} {
                    if {$shapes ne ""} {
                        fail "structure $cell appears more than once"
                    }
                    set shapes [read_elements]
                    if {![dict size $shapes]} {
                        fail "structure $cell holds no shapes"
                    }
                    say "found $cell with [llength [concat {*}[dict values $shapes]]] shapes on [dict size $shapes] layers"
                } else {
                    skip_structure
                }
                set place "library"
            }
            ENDLIB {
                break
            }
            default {
                fail "unexpected $name record at byte [lindex $record 3] outside any structure"
            }
        }
    }

    # allow only zero padding after ENDLIB
    if {[regexp {[^\0]} [string range $data $offset end]]} {
        fail "[expr {$size - $offset}] bytes after ENDLIB are not zero padding"
    }
    set data ""
    say "scanned $structures structures"

    if {$shapes eq ""} {
        fail "structure $cell not found"
    }
    return [list $unit $shapes]
}

# Format a length in um, rounded to 1e-6.
proc um {value} {
    if {abs($value) < 5e-7} {
        return 0
    }
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

proc rectangles {shapes key name} {
    global cell_name
    if {![dict exists $shapes $key]} {
        fail "$cell_name has no $name $key shapes"
    }
    return [dict get $shapes $key]
}

# Bounding box of all rectangles on a layer, in database units.
proc extent {shapes key name} {
    set xlo Inf
    set ylo Inf
    set xhi -Inf
    set yhi -Inf
    foreach rectangle [rectangles $shapes $key $name] {
        lassign $rectangle x1 y1 x2 y2
        set xlo [expr {min($xlo, $x1)}]
        set ylo [expr {min($ylo, $y1)}]
        set xhi [expr {max($xhi, $x2)}]
        set yhi [expr {max($yhi, $y2)}]
    }
    return [list $xlo $ylo $xhi $yhi]
}

# Check that the merged x spans of a layer cover the cell from left to right.
proc covers_width {shapes key name left right} {
    set spans {}
    foreach rectangle [rectangles $shapes $key $name] {
        lappend spans [list [lindex $rectangle 0] [lindex $rectangle 2]]
    }
    set reach $left
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2
        if {$x1 > $reach} {
            break
        }
        set reach [expr {max($reach, $x2)}]
    }
    return [expr {$reach >= $right}]
}

# Find the met1 rail that crosses the whole cell on one edge; returns its low and high y.
proc rail {shapes edge left right} {
    set low Inf
    set high -Inf
    foreach rectangle [rectangles $shapes 68/20 met1] {
        lassign $rectangle x1 y1 x2 y2
        if {$x1 <= $left && $x2 >= $right && $y1 <= $edge && $y2 >= $edge} {
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
    }
    if {$low == Inf} {
        return {}
    }
    return [list $low $high]
}

# Measure the row layers; returns a list of check entries: name, label, values in um.
proc measure {unit shapes} {
    global cell_name
    set checks {}
    say "database unit [um $unit] um ([expr {$unit / 1e6}] m)"

    # cell box
    if {[dict exists $shapes 235/4]} {
        set cell_box [extent $shapes 235/4 prBoundary]
        set source "prBoundary 235/4"
    } else {
        set cell_box [extent $shapes 81/4 areaid.sc]
        set source "areaid.sc 81/4"
    }
    lassign $cell_box left bottom right top
    set area_box [extent $shapes 81/4 areaid.sc]
    say "cell box [lmap value $cell_box {um [expr {$value * $unit}]}] (from $source)"
    say "areaid.sc 81/4 box [lmap value $area_box {um [expr {$value * $unit}]}]"
    set height [expr {($top - $bottom) * $unit}]
    say "cell height [um $height]"
    lappend checks [list row_height "cell height" $height]

    # nwell
    lassign [extent $shapes 64/20 nwell] xlo ylo xhi yhi
    set nwell_y [list [expr {$ylo * $unit}] [expr {$yhi * $unit}]]
    set overhang_left [expr {($left - $xlo) * $unit}]
    set overhang_right [expr {($xhi - $right) * $unit}]
    say "nwell 64/20 y [um [lindex $nwell_y 0]] [um [lindex $nwell_y 1]]"
    say "nwell 64/20 past left edge [um $overhang_left]"
    say "nwell 64/20 past right edge [um $overhang_right]"
    lappend checks [list nwell_y "nwell 64/20 y" {*}$nwell_y]
    lappend checks [list nwell_overhang "nwell 64/20 past left edge" $overhang_left]
    lappend checks [list nwell_overhang "nwell 64/20 past right edge" $overhang_right]

    # implants and hvtp
    foreach {variable name key} {
        psdm_y psdm 94/20
        nsdm_y nsdm 93/44
        npc_y  npc  95/20
        hvtp_y hvtp 78/44
    } {
        lassign [extent $shapes $key $name] xlo ylo xhi yhi
        set span [list [expr {$ylo * $unit}] [expr {$yhi * $unit}]]
        say "$name $key y [um [lindex $span 0]] [um [lindex $span 1]]"
        if {[covers_width $shapes $key $name $left $right]} {
            say "$name $key covers the cell width: yes"
        } else {
            say "$name $key covers the cell width: no (x [um [expr {$xlo * $unit}]] [um [expr {$xhi * $unit}]])"
        }
        lappend checks [list $variable "$name $key y" {*}$span]
    }

    # power rails
    foreach {edge label expected} [list $bottom bottom 0 $top top row_height] {
        set span [rail $shapes $edge $left $right]
        if {![llength $span]} {
            fail "$cell_name has no met1 68/20 rail across the cell at y=[um [expr {$edge * $unit}]]"
        }
        lassign $span low high
        set width [expr {($high - $low) * $unit}]
        set centre [expr {($low + $high) / 2.0 * $unit}]
        say "met1 68/20 $label rail width [um $width]"
        say "met1 68/20 $label rail centre [um $centre]"
        lappend checks [list rail_width "met1 68/20 $label rail width" $width]
        lappend checks [list $expected "met1 68/20 $label rail centre" $centre]
    }
    return $checks
}

# Read the template variables that the checks name.
proc template_values {template_file names} {
    set reader [interp create]
    if {[catch {$reader eval [list source $template_file]} message]} {
        interp delete $reader
        fail "cannot source $template_file: $message"
    }
    set values [dict create]
    foreach name $names {
        if {[$reader eval [list info exists template::$name]]} {
            dict set values $name [$reader eval [list set template::$name]]
        }
    }
    interp delete $reader
    return $values
}

# Compare measured values with the template; returns the number of differences.
proc compare {checks template_file} {
    global tolerance
    set values [template_values $template_file [lsort -unique [lmap check $checks {lindex $check 0}]]]
    say "checking against $template_file within $tolerance um"

    set differences 0
    foreach check $checks {
        set measured [lassign $check variable label]

        # find the reference value
        if {[string is double -strict $variable]} {
            set expected $variable
            set source $variable
        } elseif {[dict exists $values $variable]} {
            set expected [dict get $values $variable]
            set source "template $variable $expected"
        } else {
            fail "$template_file does not set template::$variable"
        }
        if {[llength $expected] != [llength $measured]} {
            fail "template::$variable is {$expected}, expected [llength $measured] values"
        }

        set verdict ok
        foreach value $measured reference $expected {
            if {![string is double -strict $reference]} {
                fail "template::$variable is {$expected}, which is not numeric"
            }
            if {abs($value - $reference) > $tolerance + 1e-9} {
                set verdict DIFFERS
            }
        }
        if {$verdict ne "ok"} {
            incr differences
        }
        say "check $label [lmap value $measured {um $value}] against $source: $verdict"
    }
    return $differences
}

proc main {arguments} {
    global env cell_name

    # parse options
    set template_file ""
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-check"} {
        set template_file [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        usage
    }
    if {$template_file ne "" && ![file isfile $template_file]} {
        fail "template file not found: $template_file"
    }

    # locate the kit GDS
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    if {![file isfile $path]} {
        fail "GDS file not found: $path"
    }

    lassign [gds::read_cell $path $cell_name] unit shapes
    set checks [measure $unit $shapes]
    if {$template_file eq ""} {
        return 0
    }

    set differences [compare $checks $template_file]
    if {$differences} {
        say "$differences of [llength $checks] values differ from the template"
        return 1
    }
    say "all [llength $checks] values match the template"
    return 0
}

# Report own errors plainly and anything else with its stack.
if {[catch {main $argv} result options]} {
    if {[dict get $options -errorcode] eq "MEASURE"} {
        puts stderr "measure_inv1: error: $result"
    } else {
        puts stderr "measure_inv1: error: [dict get $options -errorinfo]"
    }
    exit 2
}
exit $result
