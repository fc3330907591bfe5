# ngspice start-up file of a run

namespace eval spiceinit {
    variable line "set num_threads=1"
}

# Write the start-up file into a run folder.
proc spiceinit::write {folder} {
    variable line
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "* one thread a run, written by char/spiceinit.tcl"
    puts $channel $line
    close $channel
}

# Start-up file that ngspice reads when started in a folder. ngspice reads
# only one: SPICE_USERINIT_DIR's when that is set, else the folder's.
proc spiceinit::effective {folder} {
    if {[info exists ::env(SPICE_USERINIT_DIR)] && $::env(SPICE_USERINIT_DIR) ne ""} {
        return [file join $::env(SPICE_USERINIT_DIR) .spiceinit]
    }
    return [file join $folder .spiceinit]
}

# Refuse to start ngspice in a folder unless its start-up file sets one
# thread. ngspice ignores OMP_NUM_THREADS and runs two threads without it.
proc spiceinit::check {folder} {
    variable line
    set path [spiceinit::effective $folder]
    if {![file readable $path]} {
        error "no ngspice start-up file $path, so the run would take two threads"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set threads {}
    foreach row [split $text \n] {
        if {[regexp {^\s*set\s+num_threads\s*=\s*(\S+)\s*$} $row -> value]} {
            set threads $value
        }
    }
    if {$threads ne "1"} {
        error "$path does not hold '$line', so the run would take [expr {$threads eq {} ? "two threads" : "$threads threads"}]"
    }
}
