#!/usr/bin/env tclsh
# Generator of the small GDS cases for tests/test_template.tcl

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh write_cases.tcl OUTPUT_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
file mkdir $folder

# record codes and data kinds
array set code {
    HEADER 0x00 BGNLIB 0x01 LIBNAME 0x02 UNITS 0x03 ENDLIB 0x04 BGNSTR 0x05
    STRNAME 0x06 ENDSTR 0x07 BOUNDARY 0x08 PATH 0x09 SREF 0x0a TEXT 0x0c
    LAYER 0x0d DATATYPE 0x0e WIDTH 0x0f XY 0x10 ENDEL 0x11 SNAME 0x12
    TEXTTYPE 0x16 STRING 0x19 BOX 0x2d BOXTYPE 0x2e
}
array set kind {none 0 int16 2 int32 3 real8 5 string 6}

proc record {name data_kind {payload ""}} {
    global code kind
    return [binary format Scc [expr {4 + [string length $payload]}] $code($name) $kind($data_kind)]$payload
}

proc int16s {name args} {
    return [record $name int16 [binary format S* $args]]
}

proc int32s {name args} {
    return [record $name int32 [binary format I* $args]]
}

proc text {name value} {
    if {[string length $value] % 2} {
        append value "\0"
    }
    return [record $name string $value]
}

# Encode a positive number as an 8-byte GDS real.
proc real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {wide(round($value * 72057594037927936.0))}]
    return [binary format W [expr {($exponent << 56) | $fraction}]]
}

proc library {unit_metres structures} {
    set date [lrepeat 12 0]
    set bytes [int16s HEADER 600]
    append bytes [int16s BGNLIB {*}$date]
    append bytes [text LIBNAME cases]
    append bytes [record UNITS real8 [real8 [expr {$unit_metres / 1e-6}]][real8 $unit_metres]]
    append bytes {*}$structures
    append bytes [record ENDLIB none]
    return $bytes
}

proc structure {name elements} {
    set bytes [int16s BGNSTR {*}[lrepeat 12 0]]
    append bytes [text STRNAME $name]
    append bytes {*}$elements
    append bytes [record ENDSTR none]
    return $bytes
}

# a rectangle as a BOUNDARY or a BOX element
proc rectangle {element type_record layer type x1 y1 x2 y2} {
    set bytes [record $element none]
    append bytes [int16s LAYER $layer] [int16s $type_record $type]
    append bytes [int32s XY $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
    append bytes [record ENDEL none]
    return $bytes
}

proc boundary {layer datatype x1 y1 x2 y2} {
    return [rectangle BOUNDARY DATATYPE $layer $datatype $x1 $y1 $x2 $y2]
}

proc box {layer boxtype x1 y1 x2 y2} {
    return [rectangle BOX BOXTYPE $layer $boxtype $x1 $y1 $x2 $y2]
}

proc path {layer datatype width args} {
    set bytes [record PATH none]
    append bytes [int16s LAYER $layer] [int16s DATATYPE $datatype]
    append bytes [int32s WIDTH $width] [int32s XY {*}$args]
    append bytes [record ENDEL none]
    return $bytes
}

proc label {layer x y value} {
    set bytes [record TEXT none]
    append bytes [int16s LAYER $layer] [int16s TEXTTYPE 0]
    append bytes [int32s XY $x $y] [text STRING $value]
    append bytes [record ENDEL none]
    return $bytes
}

# Build the inv_1 row layers in units of 1 nm times scale, leaving out the named layers.
proc row_layers {scale {leave_out {}}} {
    set elements {}
    foreach {name element} {
        areaid.sc {boundary 81 4      0     0 1380 2720}
        nwell     {boundary 64 20  -190  1305 1570 2910}
        psdm      {boundary 94 20     0  1355 1380 2910}
        nsdm      {boundary 93 44     0  -190 1380 1015}
        npc       {box      95 20     0   975 1380 1345}
        hvtp      {boundary 78 44     0  1250 1380 2720}
        poly      {boundary 66 20   340   105  500 2615}
        rails     {path 68 20 480     0     0 1380    0}
        rails     {path 68 20 480     0  2720 1380 2720}
    } {
        if {$name in $leave_out} {
            continue
        }
        set numbers [lmap value [lrange $element 3 end] {expr {$value * $scale}}]
        lappend elements [[lindex $element 0] {*}[lrange $element 1 2] {*}$numbers]
    }
    lappend elements [label 67 [expr {905 * $scale}] [expr {1530 * $scale}] Y]
    return $elements
}

set inv sky130_fd_sc_hd__inv_1
set filler [structure sky130_fd_sc_hd__fill_1 [list [boundary 81 4 0 0 460 2720]]]
set good [structure $inv [row_layers 1]]

# well-formed cells, at two database units
set cases(good_1nm.gds) [library 1e-9 [list $filler $good $filler]]
set cases(good_halfnm.gds) [library 5e-10 [list $filler [structure $inv [list [boundary 235 4 0 0 2760 5440] {*}[row_layers 2]]]]]

# nwell and psdm in two unequal pieces, in both orders; the extents must not depend on the order
set first [list [boundary 64 20 -190 1305 700 2500] [boundary 94 20 0 1355 700 2600]]
set second [list [boundary 64 20 600 1400 1570 2910] [boundary 94 20 650 1500 1380 2910]]
set rest [row_layers 1 {nwell psdm}]
set cases(pieces_in_order.gds) [library 1e-9 [list $filler [structure $inv [concat $first $second $rest]]]]
set cases(pieces_reversed.gds) [library 1e-9 [list $filler [structure $inv [concat $rest [lreverse $second] [lreverse $first]]]]]

# inv_1 with one layer left out
foreach layer {areaid.sc nwell psdm nsdm npc hvtp rails} {
    set cases(no_$layer.gds) [library 1e-9 [list $filler [structure $inv [row_layers 1 $layer]]]]
}

# library faults
set cases(no_inv1.gds) [library 1e-9 [list $filler]]
set cases(twice.gds) [library 1e-9 [list $good $good]]
set cases(no_endlib.gds) [string range $cases(good_1nm.gds) 0 end-4]
set cases(not_gds.gds) [text LIBNAME cases][library 1e-9 [list $good]]
set cases(no_units.gds) [int16s HEADER 600][int16s BGNLIB {*}[lrepeat 12 0]]$good[record ENDLIB none]

# record faults
set xy [int32s XY 0 0 10 0 10 10 0 10 0 0]
set opened [int16s BGNSTR {*}[lrepeat 12 0]][text STRNAME $inv]
set shape [record BOUNDARY none][int16s LAYER 64][int16s DATATYPE 20]
set cases(past_eof.gds) [string range [library 1e-9 [list $filler]] 0 end-4][string range $opened$shape$xy 0 end-20]
set cases(odd_length.gds) [library 1e-9 [list $opened[binary format Scc 5 0x0d 2]\0\0\0[record ENDSTR none]]]
set cases(unknown_type.gds) [library 1e-9 [list $opened[binary format Scc 4 0x7f 0][record ENDSTR none]]]
set cases(no_strname.gds) [library 1e-9 [list [int16s BGNSTR {*}[lrepeat 12 0]]$shape$xy[record ENDEL none][record ENDSTR none]]]
set cases(no_xy.gds) [library 1e-9 [list $opened$shape[record ENDEL none][record ENDSTR none]]]
set cases(bad_kind.gds) [library 1e-9 [list $opened[record BOUNDARY none][int32s LAYER 64][int16s DATATYPE 20]$xy[record ENDEL none][record ENDSTR none]]]
set cases(stray_record.gds) [library 1e-9 [list $opened$shape[text SNAME other]$xy[record ENDEL none][record ENDSTR none]]]
set cases(reference.gds) [library 1e-9 [list $filler [structure $inv [list [record SREF none][text SNAME sky130_fd_sc_hd__fill_1][int32s XY 0 0][record ENDEL none]]]]]

# write
foreach name [lsort [array names cases]] {
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $cases($name)
    close $channel
    puts "write_cases: $name ([string length $cases($name)] bytes)"
}
