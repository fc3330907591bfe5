#!/usr/bin/env tclsh
# Row template measurement test

set root [file dirname [file dirname [file normalize [info script]]]]
set measure_script [file join $root template measure_inv1.tcl]
set template_file [file join $root template sky130_hd.tcl]
set case_writer [file join $root tests cases template write_cases.tcl]
set kit_gds {sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds}
source [file join $root tests child.tcl]
set passed 0
set failed 0

proc say {text} {
    puts "test_template: $text"
    flush stdout
}

# Run the measurement with PDK_ROOT set to a kit root, or unset when the root is empty.
proc measure {kit_root args} {
    global env measure_script
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
    if {$kit_root ne ""} {
        set env(PDK_ROOT) $kit_root
    }
    set result [run $measure_script {*}$args]
    unset -nocomplain env(PDK_ROOT)
    array set env $saved
    return $result
}

# Run one step and require an exit code and output lines that match every pattern.
proc expect {title code patterns script} {
    global passed failed
    puts -nonewline "test_template: $title ... "
    flush stdout
    lassign [uplevel 1 $script] status output
    set missing {}
    foreach pattern $patterns {
        if {![string match $pattern $output]} {
            lappend missing $pattern
        }
    }
    if {$status eq $code && ![llength $missing]} {
        puts ok
        incr passed
        return
    }
    puts "FAILED (exit $status, expected $code)"
    foreach pattern $missing {
        puts "    no output matches [string map {\n \\n} $pattern]"
    }
    foreach line [split $output \n] {
        puts "    | $line"
    }
    incr failed
}

# Lay out a kit root holding only the hd GDS, given its bytes.
proc kit_with {name bytes} {
    global temporary kit_gds
    set kit_root [file join $temporary kits $name]
    set path [file join $kit_root {*}$kit_gds]
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $bytes
    close $channel
    return $kit_root
}

proc read_bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Copy the template with one variable moved, or fail when the variable line is not found.
proc moved_template {name variable index delta} {
    global template_file temporary
    set reader [interp create]
    $reader eval [list source $template_file]
    set values [$reader eval [list set template::$variable]]
    interp delete $reader
    lset values $index [format %.4f [expr {[lindex $values $index] + $delta}]]

    set text [read_bytes $template_file]
    set count [regsub -line "^(\\s*variable\\s+$variable\\s+).*\$" $text "\\1{$values}" text]
    if {$count != 1} {
        error "template::$variable is set on $count lines of $template_file"
    }
    set path [file join $temporary $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [list $path $values]
}

# temporary folder
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set temporary [file join $base test_template.[pid]]
file delete -force $temporary
file mkdir $temporary
set started [clock milliseconds]

# kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    say "PDK_ROOT is not set, so the kit GDS cannot be measured"
    exit 1
}
set kit_root $env(PDK_ROOT)
set kit_path [file join $kit_root {*}$kit_gds]
if {![file isfile $kit_path]} {
    say "kit GDS not found: $kit_path"
    exit 1
}

# 1. kit against the template
expect "measure inv_1 against template" 0 {
    "*check nwell 64/20 y * against template nwell_y *: ok*"
    "*check met1 68/20 top rail width * against template rail_width *: ok*"
    "*all 12 values match the template*"
} {measure $kit_root -check $template_file}

# 2. template values moved past and inside the tolerance
lassign [moved_template outside.tcl nwell_overhang 0 0.005] outside moved
expect "nwell_overhang moved by 0.005 um is caught" 1 [list \
    "*against template nwell_overhang $moved: DIFFERS*" \
    "*2 of 12 values differ from the template*"] {measure $kit_root -check $outside}
lassign [moved_template pair_outside.tcl psdm_y 1 -0.005] outside moved
expect "psdm_y top moved by -0.005 um is caught" 1 [list \
    "*against template psdm_y $moved: DIFFERS*" \
    "*1 of 12 values differ from the template*"] {measure $kit_root -check $outside}
lassign [moved_template inside.tcl nwell_overhang 0 0.0005] inside moved
expect "nwell_overhang moved by 0.0005 um passes" 0 [list \
    "*against template nwell_overhang $moved: ok*" \
    "*all 12 values match the template*"] {measure $kit_root -check $inside}

# 3. missing inputs
expect "missing GDS fails" 2 {{*GDS file not found*}} {measure [file join $temporary kits nokit]}
expect "unset PDK_ROOT fails" 2 {{*PDK_ROOT is not set*}} {measure ""}
expect "missing template fails" 2 {{*template file not found*}} {measure $kit_root -check [file join $temporary none.tcl]}
expect "unknown option fails" 2 {*usage*} {measure $kit_root -compare $template_file}

# 4. truncated copies of the kit GDS
set kit_bytes [read_bytes $kit_path]
set size [string length $kit_bytes]
foreach {name length pattern} [list \
    half [expr {$size / 2 + 1}] "*truncated*" \
    no_endlib [expr {$size - 4}] "*before ENDLIB (truncated)*" \
    split_endlib [expr {$size - 2}] "*inside a record header*"] {
    set truncated [kit_with $name [string range $kit_bytes 0 [expr {$length - 1}]]]
    expect "kit GDS cut to $length bytes fails" 2 [list $pattern] {measure $truncated}
}
unset kit_bytes

# hand-built cases
expect "write GDS cases" 0 {*good_1nm.gds*} {run $case_writer [file join $temporary cases]}
proc case_kit {name} {
    global temporary
    return [kit_with [file rootname $name] [read_bytes [file join $temporary cases $name]]]
}

# well-formed cells at 1 nm and 0.5 nm database units
foreach {name unit} {good_1nm.gds 0.001 good_halfnm.gds 0.0005} {
    expect "measure $name" 0 [list \
        "*database unit $unit um*" \
        "*nwell 64/20 y 1.305 2.91\n*" \
        "*nwell 64/20 past left edge 0.19\n*" \
        "*nwell 64/20 past right edge 0.19\n*" \
        "*psdm 94/20 y 1.355 2.91\n*" \
        "*nsdm 93/44 y -0.19 1.015\n*" \
        "*npc 95/20 y 0.975 1.345\n*" \
        "*hvtp 78/44 y 1.25 2.72\n*" \
        "*hvtp 78/44 covers the cell width: yes*" \
        "*met1 68/20 bottom rail width 0.48\n*" \
        "*met1 68/20 top rail centre 2.72*"] {measure [case_kit $name]}
}

# pieces of unequal extent, in both orders
foreach name {pieces_in_order.gds pieces_reversed.gds} {
    expect "measure $name" 0 [list \
        "*nwell 64/20 y 1.305 2.91\n*" \
        "*nwell 64/20 past left edge 0.19\n*" \
        "*nwell 64/20 past right edge 0.19\n*" \
        "*psdm 94/20 y 1.355 2.91\n*" \
        "*psdm 94/20 covers the cell width: yes*"] {measure [case_kit $name]}
}

# garbled files
foreach {name pattern} {
    past_eof.gds     {*runs past the end of file*}
    odd_length.gds   {*bad record length 5 *}
    unknown_type.gds {*unknown record type 0x7f *}
    no_strname.gds   {*followed by BOUNDARY, not STRNAME*}
    no_xy.gds        {*BOUNDARY at byte * has no XY*}
    bad_kind.gds     {*LAYER record at byte * has data type 3*}
    stray_record.gds {*unexpected SNAME record*}
    not_gds.gds      {*not a GDSII stream*}
    no_units.gds     {*comes before UNITS*}
    no_endlib.gds    {*before ENDLIB*}
    twice.gds        {*appears more than once*}
    reference.gds    {*only flat cells can be measured*}
    no_inv1.gds      {*structure sky130_fd_sc_hd__inv_1 not found*}
} {
    expect "garbled $name fails" 2 [list $pattern] {measure [case_kit $name]}
}

# 5. inv_1 without one layer
foreach {name pattern} {
    no_areaid.sc.gds {*has no areaid.sc 81/4 shapes*}
    no_nwell.gds     {*has no nwell 64/20 shapes*}
    no_psdm.gds      {*has no psdm 94/20 shapes*}
    no_nsdm.gds      {*has no nsdm 93/44 shapes*}
    no_npc.gds       {*has no npc 95/20 shapes*}
    no_hvtp.gds      {*has no hvtp 78/44 shapes*}
    no_rails.gds     {*has no met1 68/20 shapes*}
} {
    expect "inv_1 in $name fails" 2 [list $pattern] {measure [case_kit $name]}
}

# report
file delete -force $temporary
say "run time [expr {([clock milliseconds] - $started) / 1000.0}] s"
say "$passed passed, $failed failed"
exit [expr {$failed > 0}]
