#!/usr/bin/env tclsh
# ngspice time of sign-off benches
#
#   tclsh tools/bench_cost.tcl [--out FOLDER] [--jobs N] BENCH...
#
# Runs each bench with signoff sim at every corner and sample of its rows,
# with ngspice found on the PATH through a shim that times every start with
# GNU time, and prints one line a bench: its ngspice starts, their CPU time
# (user and system, s) and the wall time of the whole sim.

namespace eval cost {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# CPU time of every ngspice start in a log of the shim, as {starts seconds}.
# A line that is not a timing line fails, and so does a log without one.
proc cost::sum {path} {
    if {![file readable $path]} {
        error "bench_cost: no timing log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set starts 0
    set seconds 0.0
    set number {[0-9]+(\.[0-9]+)?}
    foreach line [split [string trim $text] \n] {
        if {[regexp "^ngspice_cpu ($number) ($number)\$" $line -> user - system -]} {
            incr starts
            set seconds [expr {$seconds + $user + $system}]
        } elseif {[regexp {^Command exited with non-zero status [0-9]+$} $line]} {
            # GNU time notes a failed start before its timing line
        } else {
            error "bench_cost: $path: cannot read '$line'"
        }
    }
    if {!$starts} {
        error "bench_cost: $path holds no ngspice start"
    }
    return [list $starts $seconds]
}

# Shim that runs the real ngspice under GNU time.
proc cost::shim {folder} {
    set real [auto_execok ngspice]
    if {$real eq ""} {
        error "bench_cost: ngspice is not on the PATH"
    }
    if {![file executable /usr/bin/time]} {
        error "bench_cost: GNU time (/usr/bin/time) is not installed"
    }
    file mkdir $folder
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    puts $channel "# ngspice under GNU time, written by tools/bench_cost.tcl"
    puts $channel "exec /usr/bin/time -a -o \"\$BENCH_COST_LOG\" -f 'ngspice_cpu %U %S' [lindex $real 0] \"\$@\""
    close $channel
    file attributes $path -permissions 0755
}

proc cost::main {arguments} {
    variable root
    set out [file join $root build bench_cost]
    set jobs ""
    set benches {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --out { set arguments [lassign $arguments out] }
            --jobs { set arguments [lassign $arguments jobs] }
            default { lappend benches $word }
        }
    }
    if {![llength $benches]} {
        puts stderr "usage: bench_cost.tcl \[--out FOLDER\] \[--jobs N\] BENCH..."
        return 2
    }
    set out [file normalize $out]
    cost::shim [file join $out shim]
    set ::env(PATH) "[file join $out shim]:$::env(PATH)"
    set status 0
    foreach bench $benches {
        set log [file join $out $bench.cpu]
        file delete -force $log
        set ::env(BENCH_COST_LOG) $log
        set command [list signoff sim signoff/marrow.toml $bench --out [file join $out $bench]]
        if {$jobs ne ""} {
            lappend command -j $jobs
        }
        set start [clock milliseconds]
        cd $root
        # A missed row still gives a cost; a sim that cannot run does not.
        catch {exec {*}$command > [file join $out $bench.log] 2>@1}
        set wall [expr {([clock milliseconds] - $start) / 1000.0}]
        if {[catch {cost::sum $log} found]} {
            puts stderr $found
            set status 1
            continue
        }
        lassign $found starts seconds
        puts [format "%-22s starts %4d ngspice_cpu %8.1f s wall %7.1f s" $bench $starts $seconds $wall]
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cost::main $argv]
}
