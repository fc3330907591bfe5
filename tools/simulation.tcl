# Second simulations beside the benches

source [file join [file dirname [file normalize [info script]]] cdl.tcl]

namespace eval simulation {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $simulation::root char corners.tcl]
source [file join $simulation::root char spiceinit.tcl]

# check for a plain decimal number that is finite
proc simulation::is_number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# look up a locked corner: {process vdd temp}
proc simulation::corner {name} {
    variable root
    set corners [corners::read [file join $root signoff marrow.limits.toml]]
    if {![dict exists $corners $name]} {
        error "unknown corner $name, expected one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

proc simulation::kit {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    return [file join $pdk_root $pdk]
}

# Copy one process section of the kit's combined sky130.lib.spice, with
# absolute paths. A .lib line makes ngspice read the files of every section,
# which costs about 8 s a run against 0.4 s for the section's own files.
proc simulation::models {process} {
    set path [file join [kit] libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no models at $path"
    }
    set folder [file dirname $path]
    set lines {}
    set inside 0
    set closed 0
    foreach statement [read_statements $path] {
        set fields [split_fields [lindex $statement 1]]
        set keyword [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $fields] == 2 && [lindex $fields 1] eq $process} {
                set inside 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            set closed 1
            break
        }
        if {$keyword eq ".include"} {
            set file [file join $folder [string trim [lindex $fields 1] {"'}]]
            if {![file readable $file]} {
                error "$path: section $process includes $file, which cannot be read"
            }
            lappend lines ".include $file"
        } elseif {$keyword eq ".param"} {
            lappend lines [lindex $statement 1]
        } else {
            error "$path: section $process holds [lindex $statement 1], which is neither .param nor .include"
        }
    }
    if {!$closed || ![llength $lines]} {
        error "$path has no section $process"
    }
    return $lines
}

# copy one subcircuit out of a SPICE file, continuations joined
proc simulation::subcircuit {path name} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set lines {}
    set inside 0
    foreach statement [read_statements $path] {
        set text [lindex $statement 1]
        if {!$inside} {
            if {[string match -nocase .subckt* $text] && [string equal -nocase [lindex [split_fields $text] 1] $name]} {
                set inside 1
                lappend lines $text
            }
            continue
        }
        lappend lines $text
        if {[string match -nocase .ends* $text]} {
            return [join $lines \n]
        }
    }
    if {$inside} {
        error "$path: subcircuit $name has no .ends"
    }
    error "$path has no subcircuit $name"
}

# list the ports of a subcircuit, upper case
proc simulation::ports {text} {
    set ports {}
    foreach field [lrange [split_fields [lindex [split $text \n] 0]] 2 end] {
        if {[string first = $field] < 0} {
            lappend ports [string toupper $field]
        }
    }
    return $ports
}

# Write an instance line that connects a subcircuit's ports by name. Every
# port must be given, so a netlist with other ports stops the check.
proc simulation::instance {name cell text connections} {
    set ports [ports $text]
    set given [lsort [string toupper [dict keys $connections]]]
    if {[lsort $ports] ne $given} {
        error "$cell has ports $ports, expected [join $given { }]"
    }
    set nodes {}
    foreach port $ports {
        foreach {key node} $connections {
            if {[string equal -nocase $key $port]} {
                lappend nodes $node
            }
        }
    }
    return "$name [join $nodes] $cell"
}

# Read the transistors of a CDL netlist. Each is a dict of its name, the
# upper-case drain, gate, source and body, the model, kind and sizes.
proc simulation::transistors {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set found {}
    foreach entry [read_statements $path] {
        set statement [lindex $entry 1]
        if {![string match -nocase x* $statement]} {
            continue
        }
        set fields [split_fields $statement]
        if {[llength $fields] < 6} {
            error "$path: device line too short: $statement"
        }
        lassign $fields name drain gate source body model
        if {[string match *pfet* $model]} {
            set kind pfet
        } elseif {[string match *nfet* $model]} {
            set kind nfet
        } else {
            continue
        }
        set parameters {}
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([A-Za-z]+)=(.+)$} $field -> key value]} {
                error "$path: $name: cannot read parameter $field"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$path: $name has no [string toupper $key]"
            }
        }
        set device [dict create name $name kind $kind model $model \
            drain [string toupper $drain] gate [string toupper $gate] \
            source [string toupper $source] body [string toupper $body] \
            w [evaluate [dict get $parameters w] 1] l [evaluate [dict get $parameters l] 1] nf 1.0 m 1.0]
        foreach key {nf m} {
            if {[dict exists $parameters $key]} {
                dict set device $key [evaluate [dict get $parameters $key] 0]
            }
        }
        lappend found $device
    }
    return $found
}

# Pick the one transistor of a kind whose drain and source are the two
# nets, in either order, and whose gate is the given net unless that is empty.
proc simulation::transistor {devices kind ends gate} {
    set ends [lsort [string toupper $ends]]
    set chosen {}
    foreach device $devices {
        if {[dict get $device kind] ne $kind} {
            continue
        }
        if {[lsort [list [dict get $device drain] [dict get $device source]]] ne $ends} {
            continue
        }
        if {$gate ne "" && [dict get $device gate] ne [string toupper $gate]} {
            continue
        }
        lappend chosen $device
    }
    set where "between [join $ends { and }][expr {$gate eq "" ? "" : " with gate [string toupper $gate]"}]"
    if {[llength $chosen] != 1} {
        error "[llength $chosen] ${kind}s $where, expected one"
    }
    return [lindex $chosen 0]
}

# Write a transistor line, mapping each terminal by its role (gate, body)
# or else by its net. A terminal left unmapped stops the check.
proc simulation::transistor_line {device map} {
    set nodes {}
    foreach terminal {drain gate source body} {
        set net [dict get $device $terminal]
        if {[dict exists $map $terminal]} {
            lappend nodes [dict get $map $terminal]
        } elseif {[dict exists $map $net]} {
            lappend nodes [dict get $map $net]
        } else {
            error "[dict get $device name]: no node for its $terminal $net"
        }
    }
    return [format "x%s %s %s w=%g l=%g nf=%g m=%g" [dict get $device name] [join $nodes] \
        [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device nf] [dict get $device m]]
}

# read one figure from sign-off's spec/values.csv, in the given unit
proc simulation::read_value {path row where unit} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header [lindex $lines 0]"
    }
    set value ""
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read line: $line"
        }
        lassign $fields name place text given
        if {$name ne $row || $place ne $where} {
            continue
        }
        if {$value ne ""} {
            error "$path: $row at $where appears twice"
        }
        if {![is_number $text]} {
            error "$path: $row at $where is not a number: $text"
        }
        if {$given ne $unit} {
            error "$path: $row at $where is in '$given', expected '$unit'"
        }
        set value [expr {double($text)}]
    }
    if {$value eq ""} {
        error "$path: no $row at $where"
    }
    return $value
}

# stop at any line where ngspice reports an error or gives up
proc simulation::check_output {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {(^|[^a-z])(error|fatal)\M} $line] || [regexp -nocase {aborted|timestep too small} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# Read "name = number" lines of ngspice's output for the given names. An
# error line, a value that is not a number, or a name missing or twice stops.
proc simulation::figures {text names} {
    check_output $text
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "ngspice printed $name twice"
        }
        if {![is_number $value]} {
            error "ngspice: $name is $value"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice printed no $name"
        }
    }
    return $found
}

# Run ngspice on a deck in a folder of its own, which also takes its
# bsim4v5.out. The output is kept beside the deck and returned.
proc simulation::ngspice {folder name text} {
    return [dict get [ngspice_all $folder [dict create $name $text]] $name]
}

# Run several decks of one folder side by side, one ngspice process each, and
# return each output by deck name. Every run is waited for before the first
# failure is raised, so that no process outlives the bench.
proc simulation::ngspice_all {folder decks} {
    variable running
    variable output
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![dict size $decks]} {
        error "no deck to run"
    }
    file mkdir $folder
    dict for {name text} $decks {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }

    # start every deck with one thread, from the folder's start-up file or sign-off's
    spiceinit::write $folder
    spiceinit::check $folder
    set here [pwd]
    cd $folder
    set channels {}
    set running 0
    dict for {name text} $decks {
        set channel [open |[list ngspice -b $name 2>@1] r]
        fconfigure $channel -blocking 0
        dict set channels $name $channel
        set output($channel) ""
        fileevent $channel readable [list simulation::collect $channel]
        incr running
    }
    cd $here
    while {$running > 0} {
        vwait simulation::running
    }

    # keep each log, then judge every run
    set outputs {}
    set failures {}
    dict for {name channel} $channels {
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message options]
        set text [string trimright $output($channel) "\n"]
        unset output($channel)
        set log [open [file join $folder [file rootname $name].log] w]
        puts $log $text
        close $log
        if {$status} {
            lappend failures [failure $folder $name $text $message $options]
        } elseif {[catch {check_output $text} message]} {
            lappend failures $message
        }
        dict set outputs $name $text
    }
    if {[llength $failures]} {
        error [lindex $failures 0]
    }
    return $outputs
}

# Gather a running deck's output; at its end, count it as finished.
proc simulation::collect {channel} {
    variable running
    variable output
    append output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        incr running -1
    }
}

# Message of an ngspice process that did not exit cleanly.
proc simulation::failure {folder name output message options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            set text "ngspice exited with [lindex $code 2] on [file join $folder $name]"
            if {[catch {check_output $output} first]} {
                append text " ($first)"
            }
            return $text
        }
        CHILDKILLED {
            return "ngspice was killed by [lindex $code 2] on [file join $folder $name]"
        }
        default {
            return "cannot run ngspice: $message"
        }
    }
}

# Cell of a command bench that sign-off runs as "tclsh SCRIPT CELL", with
# each setting of keys set as a global of its lower-case name. A wrong call
# or a missing setting stops the bench.
proc simulation::bench_start {bench keys} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: [file tail $::argv0] CELL (run by signoff with SIGNOFF_* set)"
        exit 2
    }
    foreach key $keys {
        if {![info exists ::env(SIGNOFF_$key)]} {
            puts stderr "$bench: SIGNOFF_$key is not set"
            exit 2
        }
        uplevel #0 [list set [string tolower $key] $::env(SIGNOFF_$key)]
    }
    return [lindex $::argv 0]
}

# Largest transient step of a bench: 5 ps, or sign-off's max_step parameter
# where a run sets one (the 1 ps comparison does).
proc simulation::max_step {} {
    set step 5p
    if {[info exists ::env(SIGNOFF_MAX_STEP)]} {
        set step $::env(SIGNOFF_MAX_STEP)
    }
    if {![regexp {^([0-9]+\.?[0-9]*)p$} $step -> picoseconds] || $picoseconds <= 0 || $picoseconds > 5} {
        error "the maximum step must be given in ps, above 0 and at most 5p, not '$step'"
    }
    return $step
}

# print the last words of a check and give its exit code
proc simulation::verdict {tool agreed} {
    if {$agreed} {
        puts "$tool: pass"
        return 0
    }
    puts "$tool: FAIL"
    return 1
}

# report a check that could not run and give its exit code
proc simulation::broken {tool message} {
    puts stderr "$tool: error: $message"
    puts "$tool: FAIL"
    return 2
}
