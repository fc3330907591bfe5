# Child tclsh runs for the unit tests

# Run a Tcl script in a child tclsh; returns its exit code and its combined output.
proc run {args} {
    set status [catch {exec [info nameofexecutable] {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list "not run ($code)" $output]
}
