# Unit test harness

source [file join [file dirname [file normalize [info script]]] child.tcl]

set test_name [file rootname [file tail $argv0]]
set passed 0
set failed 0

proc report {title ok detail} {
    global passed failed test_name
    if {$ok} {
        puts "$test_name: $title ... ok"
        incr passed
    } else {
        puts "$test_name: $title ... FAILED ($detail)"
        incr failed
    }
    flush stdout
}

# Expect a script to return a value, or to raise an error that matches.
proc returns {title script expected} {
    set status [catch {uplevel 1 $script} result]
    report $title [expr {!$status && $result eq $expected}] "returned $result"
}

proc raises {title script pattern} {
    set status [catch {uplevel 1 $script} result]
    report $title [expr {$status && [string match $pattern $result]}] "status $status, $result"
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Print the count and exit with the verdict.
proc finish {} {
    global passed failed test_name
    puts "$test_name: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
