#!/usr/bin/env tclsh
# Layout procedure checks

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout layout]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set magicrc [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]

# pass the kit to Magic, whose rc file looks elsewhere when PDK_ROOT is unset
set env(PDK_ROOT) $pdk_root
set env(PDK) $pdk
set passed 0
set failed 0

# draw one case in Magic; returns ok or the error text
proc draw {script} {
    global magicrc
    set driver [file join [file dirname $script] .draw_[pid].tcl]
    set channel [open $driver w]
    puts $channel "if {\[catch {source [list $script]} message\]} {puts \"draw: failed: \$message\"; quit -noprompt}"
    puts $channel "puts {draw: ok}"
    puts $channel "quit -noprompt"
    close $channel
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $driver 2>@1} output]
    file delete $driver
    if {[regexp -line {^draw: (ok|failed: .*)$} $output -> result]} {
        return $result
    }
    return "no result (exit $status): [string range $output end-300 end]"
}

proc expect {title script pattern} {
    global passed failed
    puts -nonewline "test_layout: $title ... "
    flush stdout
    set result [draw $script]
    if {[string match $pattern $result]} {
        puts ok
        incr passed
    } else {
        puts "FAILED ($result)"
        incr failed
    }
}

# pin grid points, without Magic
source [file join $root layout procs.tcl]
proc holds {title rectangle expected} {
    global passed failed
    set result [layout::holds_grid_point {*}$rectangle]
    if {$result == $expected} {
        puts "test_layout: $title ... ok"
        incr passed
    } else {
        puts "test_layout: $title ... FAILED (returned $result)"
        incr failed
    }
}
holds "mcon exactly on a grid point" {0.085 0.085 0.255 0.255} 1
holds "edges exactly at the cut on track 7" {2.465 0.765 2.635 0.935} 1
holds "5 nm short on the right" {0.085 0.085 0.250 0.255} 0
holds "5 nm short on the left" {0.090 0.085 0.255 0.255} 0
holds "5 nm short at the top" {0.085 0.085 0.255 0.250} 0
holds "5 nm short at the bottom" {0.085 0.090 0.255 0.255} 0
holds "on the grid in x only" {2.465 0.600 2.635 0.760} 0
holds "mux2 pin A0" {2.645 0.595 2.975 0.935} 1

# check the tools
if {![file exists $magicrc]} {
    puts "test_layout: no magicrc at $magicrc"
    exit 1
}
if {[catch {exec which magic}]} {
    puts "test_layout: magic is not installed"
    exit 1
}

# pMOS gates against the hvtp band
expect "gate 0.18 um below the hvtp band is drawn" \
    [file join $cases probe_at_limit.tcl] ok
expect "gate 5 nm closer is refused" \
    [file join $cases probe_past_limit.tcl] "failed: layout: a pMOS gate lies within 0.18 um of the hvtp band*"

# a template without the band must stop the drawing
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_layout_[pid]]
file delete -force $scratch
file mkdir [file join $scratch layout] [file join $scratch template] [file join $scratch tests cases]
file copy [file join $root layout procs.tcl] [file join $scratch layout]
file copy [file join $root tests cases layout] [file join $scratch tests cases]
set channel [open [file join $root template sky130_hd.tcl]]
set template [read $channel]
close $channel
set channel [open [file join $scratch template sky130_hd.tcl] w]
puts -nonewline $channel [regsub -line {^\s*variable hvtp_band_y.*$} $template ""]
close $channel
expect "template without the hvtp band is refused" \
    [file join $scratch tests cases layout layout probe_at_limit.tcl] "failed: *hvtp_band_y*"
file delete -force $scratch

puts "test_layout: $passed passed, $failed failed"
exit [expr {$failed > 0}]
