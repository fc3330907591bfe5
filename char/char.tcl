#!/usr/bin/env tclsh
# Characterise cells with ngspice

set here [file dirname [file normalize [info script]]]
foreach file {config corners cell plan deck results liberty} {
    source [file join $here $file.tcl]
}
set root [file dirname $here]

proc usage {} {
    puts stderr "usage: char.tcl \[--jobs N\] \[--plan | --logs\] \[--capacitance PIN\] CELL..."
    exit 2
}

# options
set jobs 1
set plan_only 0
set from_logs 0
set capacitance {}
set cells {}
for {set at 0} {$at < [llength $argv]} {incr at} {
    set word [lindex $argv $at]
    switch -- $word {
        --jobs { set jobs [lindex $argv [incr at]] }
        --plan { set plan_only 1 }
        --logs { set from_logs 1 }
        --capacitance { lappend capacitance [lindex $argv [incr at]] }
        default {
            if {[string match -* $word]} {
                usage
            }
            lappend cells $word
        }
    }
}
if {![llength $cells] || ![string is integer -strict $jobs] || $jobs < 1} {
    usage
}

set pdk [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
             [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]]
set corners [corners::read [file join $root signoff marrow.limits.toml]]

# plan every cell and corner
set work {}
set total 0
foreach name $cells {
    set cell [cell_logic::load $root $name]
    set runs [plan::runs $cell $capacitance]
    foreach corner_name [dict keys $corners] {
        lappend work [list $cell [list $corner_name {*}[dict get $corners $corner_name]] $runs]
        incr total [plan::transients $runs]
    }
}
puts "char: planned $total transients in [llength $work] ngspice runs, budget $char::budget"
if {[catch {plan::check_budget $total} problem]} {
    puts "char: $problem"
    exit 1
}
if {$plan_only} {
    exit 0
}

# one ngspice process per core at most, each with one thread
if {![catch {exec nproc} cores] && [string is integer -strict $cores] && $jobs > $cores} {
    set jobs $cores
}
set env(OMP_NUM_THREADS) 1
set running [dict create]
set queue $work
set failed 0
set started [clock seconds]

# Folder and file stem of a cell's run at a corner.
proc run_place {cell corner} {
    global root capacitance
    set folder [file join $root build char [dict get $cell name] [lindex $corner 0]]
    set stem [expr {[llength $capacitance] ? "capacitance_[join $capacitance _]" : "deck"}]
    return [list $folder $stem]
}

# Start the next ngspice run of the queue.
proc start_next {} {
    global queue running root pdk capacitance
    set item [lindex $queue 0]
    set queue [lrange $queue 1 end]
    lassign $item cell corner runs
    set name [dict get $cell name]
    lassign [run_place $cell $corner] folder stem
    file mkdir $folder
    set deck [file join $folder $stem.sp]
    set channel [open $deck w]
    puts -nonewline $channel [deck::text $cell $corner $runs \
                                  [file join $root build extracted $name.spice] \
                                  [file join $root build extracted $char::driver.spice] $pdk]
    close $channel
    # Start ngspice in the run's folder, where it writes its model check file.
    set here [pwd]
    cd $folder
    set pipe [open "|ngspice -b [list [file tail $deck]] 2>@1" r]
    cd $here
    fconfigure $pipe -blocking 0
    dict set running $pipe [dict create cell $cell corner $corner runs $runs folder $folder stem $stem text "" done 0 shown 0 \
                                started [clock seconds]]
    fileevent $pipe readable [list collect $pipe]
}

# Read what a run prints, and finish it at its end.
proc collect {pipe} {
    global running failed
    set state [dict get $running $pipe]
    set chunk [read $pipe]
    dict append state text $chunk
    set count [llength [regexp -all -inline {char_done r[0-9]+} $chunk]]
    dict incr state done $count
    set runs [llength [dict get $state runs]]
    set label "[dict get $state cell name] [lindex [dict get $state corner] 0]"
    set share [expr {10 * [dict get $state done] / $runs}]
    if {$share > [dict get $state shown]} {
        puts "char: $label [dict get $state done] of $runs"
        dict set state shown $share
    }
    dict set running $pipe $state
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict unset running $pipe
    set text [dict get $state text]
    set log [open [file join [dict get $state folder] [dict get $state stem].log] w]
    puts -nonewline $log $text
    close $log
    if {[catch {finish $state $status $message} problem]} {
        puts "char: $label FAILED: $problem"
        set failed 1
    } else {
        puts "char: $label done, [plan::transients [dict get $state runs]] transients in [expr {[clock seconds] - [dict get $state started]}] s"
    }
    if {[llength $::queue]} {
        start_next
    }
    if {![dict size $running]} {
        set ::finished 1
    }
}

# Reduce a finished run and write its figures and fragment.
proc finish {state status message} {
    global capacitance
    if {$status} {
        error "ngspice stopped: $message"
    }
    set values [results::parse [dict get $state text]]
    set cell [dict get $state cell]
    set figures [results::reduce $cell [dict get $state corner] [dict get $state runs] $values]
    set path [file join [dict get $state folder] figures.tcl]
    if {[llength $capacitance]} {
        set old [read_figures $path]
        foreach pin $capacitance {
            dict set old cap $pin [dict get $figures cap $pin]
        }
        set figures $old
    }
    set channel [open $path w]
    puts $channel "# [dict get $cell name] at [lindex [dict get $state corner] 0], generated by char/char.tcl"
    puts $channel [list set figures $figures]
    close $channel
    set channel [open [file join [dict get $state folder] [dict get $cell name].lib] w]
    puts -nonewline $channel [liberty::fragment $cell $figures]
    close $channel
}

proc read_figures {path} {
    if {![file readable $path]} {
        error "no figures at $path; characterise the cell first"
    }
    set figures {}
    source $path
    return $figures
}

# reduce the logs of the last runs again, without ngspice
if {$from_logs} {
    set failed 0
    foreach item $work {
        lassign $item cell corner runs
        lassign [run_place $cell $corner] folder stem
        set channel [open [file join $folder $stem.log]]
        set text [read $channel]
        close $channel
        set state [dict create cell $cell corner $corner runs $runs folder $folder stem $stem text $text]
        if {[catch {finish $state 0 ""} problem]} {
            puts "char: [dict get $cell name] [lindex $corner 0] FAILED: $problem"
            set failed 1
        }
    }
    exit $failed
}

for {set count 0} {$count < $jobs && [llength $queue]} {incr count} {
    start_next
}
vwait finished
puts "char: [expr {[clock seconds] - $started}] s"
exit $failed
