#!/usr/bin/env tclsh
# Extraction after a device change

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases make]
set cell ma_spl_mux2_1
set target build/extracted/$cell.spice
set start [clock milliseconds]

# check the tools
foreach tool {git make patch xschem magic signoff} {
    if {[auto_execok $tool] eq ""} {
        puts "$test_name: $tool is not installed"
        exit 1
    }
}

# Run make on the target in a project copy; returns its exit code and output.
proc make_target {copy} {
    global target
    set status [catch {exec make --no-print-directory -C $copy $target 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $output]
}

proc apply_patch {copy name} {
    global cases test_name
    if {[catch {exec patch -p1 -s -d $copy -i [file join $cases $name] 2>@1} output]} {
        puts "$test_name: $name does not apply: $output"
        exit 1
    }
}

proc last_lines {text} {
    regsub {\nchild process exited abnormally$} $text {} text
    return [join [lrange [split [string trimright $text \n] \n] end-5 end] " | "]
}

# copy the tracked files as they stand in the checkout, edits included
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_make_extract_[pid]]
file delete -force $scratch
if {[catch {exec git -C $root ls-files -z} listing]} {
    puts "$test_name: cannot list the tracked files: $listing"
    exit 1
}
set copied 0
foreach path [split [string trimright $listing \0] \0] {
    set source [file join $root $path]
    if {![file exists $source] && [catch {file readlink $source}]} {
        continue
    }
    file mkdir [file dirname [file join $scratch $path]]
    file copy $source [file join $scratch $path]
    incr copied
}
puts "$test_name: copied $copied files to $scratch"

# narrow the output pMOS in the schematic alone
apply_patch $scratch mux2_output_pmos_schematic.patch
puts "$test_name: make $target, schematic changed"
lassign [make_target $scratch] status output
puts "$test_name: make exit $status, [last_lines $output]"
report "schematic change alone stops extraction" \
    [expr {$status != 0 && [string first "$target\] Error" $output] >= 0}] "make exit $status"
report "netlist and GDS built before extraction" \
    [expr {[file exists [file join $scratch build cdl $cell.cdl]] && [file exists [file join $scratch build gds $cell.gds]]}] \
    "build/cdl or build/gds missing"

# narrow it in the layout too
apply_patch $scratch mux2_output_pmos_layout.patch
puts "$test_name: make $target, layout changed too"
lassign [make_target $scratch] status output
puts "$test_name: make exit $status"
report "schematic and layout change extracts" [expr {$status == 0}] "make exit $status: [last_lines $output]"

# find the narrowed pMOS on X in the extracted netlist
set extracted [file join $scratch $target]
set narrowed 0
if {[file exists $extracted]} {
    set narrowed [regexp -line {^X\S* (X nb VPWR|VPWR nb X) VPB sky130_fd_pr__pfet_01v8 .*\mw=0\.6\M} [slurp $extracted]]
}
report "extracted output pMOS is 0.6 um wide" $narrowed "no such device in $extracted"

# keep the copy only when something failed
if {$failed} {
    puts "$test_name: copy kept in $scratch"
} else {
    file delete -force $scratch
}
puts "$test_name: [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
finish
