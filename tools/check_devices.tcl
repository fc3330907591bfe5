#!/usr/bin/env tclsh
# CDL device check

set root [file dirname [file dirname [file normalize [info script]]]]

# list allowed transistor models
set pull_up_models {sky130_fd_pr__pfet_01v8}
set pull_down_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}
set models [concat $pull_up_models $pull_down_models]

# read statements, fields and values
source [file join $root tools cdl.tcl]

# Values are compared with a small slack so that an exact floor computed
# through W/nf or a suffix is not rejected for rounding.
set slack 1e-9

# Errors mean a netlist could not be checked and exit with 2, rule
# violations exit with 1.
set violations 0
set errors 0

# report problems
proc report_error {message} {
    incr ::errors
    puts stderr "check_devices: error: $message"
}

proc report_violation {path line name message} {
    incr ::violations
    puts "check_devices: $path:$line: $name: $message"
}

# write a count with its noun
proc plural {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

# load limits
set template_path [file join $root template sky130_hd.tcl]
if {[catch {source $template_path} message]} {
    puts stderr "check_devices: error: cannot load $template_path: $message"
    exit 2
}
foreach limit {min_width min_length restore_length} {
    if {![info exists template::$limit] || ![string is double -strict [set template::$limit]]} {
        puts stderr "check_devices: error: $template_path gives no number for $limit"
        exit 2
    }
    set $limit [set template::$limit]
}

# check the size of one transistor and return its L, or nothing on error
proc check_transistor {path line name nodes parameters} {
    global min_width min_length slack

    if {[llength $nodes] != 4} {
        report_error "$path:$line: $name: [llength $nodes] nodes, a transistor has 4"
        return
    }

    # collect parameters
    set values {}
    foreach parameter $parameters {
        set position [string first = $parameter]
        set key [string toupper [string range $parameter 0 [expr {$position - 1}]]]
        if {[dict exists $values $key]} {
            report_error "$path:$line: $name: parameter $key given twice"
            return
        }
        dict set values $key [string range $parameter [expr {$position + 1}] end]
    }
    foreach key {W L} {
        if {![dict exists $values $key]} {
            report_error "$path:$line: $name: no $key given"
            return
        }
    }

    # evaluate sizes
    if {[catch {
        set width [evaluate [dict get $values W] 1]
        set length [evaluate [dict get $values L] 1]
        set fingers 1
        if {[dict exists $values NF]} {
            set fingers [evaluate [dict get $values NF] 0]
        }
        set multiplier 1
        if {[dict exists $values M]} {
            set multiplier [evaluate [dict get $values M] 0]
        }
    } message]} {
        report_error "$path:$line: $name: $message"
        return
    }
    if {$fingers < 1 || $fingers != floor($fingers)} {
        report_error "$path:$line: $name: nf [format %g $fingers] is not a positive whole number"
        return
    }
    if {$multiplier < 1 || $multiplier != floor($multiplier)} {
        report_error "$path:$line: $name: m [format %g $multiplier] is not a positive whole number"
        return
    }

    # The netlister writes W as the total over all fingers for both the
    # plain and the _nf symbols, so the finger width is W/nf.
    set finger_width [expr {$width / $fingers}]
    set width_label [expr {$fingers == 1 ? "W" : "W/nf"}]
    if {$finger_width < $min_width - $slack} {
        report_violation $path $line $name "$width_label [format %g $finger_width] below min_width $min_width"
    }
    if {$length < $min_length - $slack} {
        report_violation $path $line $name "L [format %g $length] below min_length $min_length"
    }
    return $length
}

# find the definition an instance uses, as {path ports}
proc definition {cell path} {
    set definitions [dict get $::cells $cell]
    if {[dict exists $definitions $path]} {
        return [list $path [dict get $definitions $path]]
    }
    return [lrange $definitions 0 1]
}

# Check one element and return 1 if it is a device. Transistors and cell
# instances are kept per cell for the restore search.
proc check_element {path cell line fields} {
    global models cells transistors instances

    set name [lindex $fields 0]
    set kind [string tolower [string index $name 0]]
    if {$kind ni {x m}} {
        report_violation $path $line $name "element type [string toupper $kind] not allowed, only X or M transistors"
        return 1
    }

    # split nodes, model and parameters
    set positional {}
    set parameters {}
    foreach field $fields {
        if {[string first = $field] >= 0} {
            if {![regexp {^[^=]+=.+$} $field]} {
                report_error "$path:$line: $name: malformed parameter $field"
                return 1
            }
            lappend parameters $field
        } elseif {[llength $parameters]} {
            report_error "$path:$line: $name: parameter $field has no '='"
            return 1
        } else {
            lappend positional $field
        }
    }
    if {[llength $positional] < 3} {
        report_error "$path:$line: $name: too few fields"
        return 1
    }
    set model [string tolower [lindex $positional end]]
    set nodes [lrange $positional 1 end-1]

    set nets [string tolower $nodes]
    if {$model in $models} {
        set length [check_transistor $path $line $name $nodes $parameters]
        if {$length ne ""} {
            lappend transistors([list $path $cell]) [list $name $line $model $nets $length]
        }
        return 1
    }

    # A PDK primitive is a device even if some file defines it as a cell.
    if {$kind eq "x" && ![string match sky130_fd_pr__* $model] && [dict exists $cells $model]} {
        set ports [lindex [definition $model $path] 1]
        if {[llength $nodes] != [llength $ports]} {
            report_error "$path:$line: $name: [llength $nodes] pins, cell $model has [llength $ports]"
        } else {
            lappend instances([list $path $cell]) [list $model $nets]
        }
        return 0
    }

    report_violation $path $line $name "model $model not allowed, only [join $models {, }]"
    return 1
}

# list {gate far} for each transistor of a cell with one diffusion on a rail
proc rail_devices {key models rail} {
    set pairs {}
    if {![info exists ::transistors($key)]} {
        return $pairs
    }
    foreach record $::transistors($key) {
        lassign $record name line model nets
        lassign $nets drain gate source
        if {$model ni $models} {
            continue
        }
        foreach {near far} [list $drain $source $source $drain] {
            if {$near eq $rail && $far ne $rail} {
                lappend pairs [list $gate $far]
            }
        }
    }
    return $pairs
}

# List the inverters of a cell as {in out} nets. An inverter is a pfet from
# VPWR and an nfet to VGND on the same gate and drain, or one inside an
# instance whose rail pins are on VPWR and VGND.
proc inverters {path cell} {
    global inverter_cache
    set key [list $path $cell]
    if {[info exists inverter_cache($key)]} {
        return $inverter_cache($key)
    }

    # A cell that instantiates itself would recurse forever, so it has no
    # inverters while its own are collected.
    set inverter_cache($key) {}

    # pair pull-ups with pull-downs
    set found {}
    set pull_downs [rail_devices $key $::pull_down_models vgnd]
    foreach pair [rail_devices $key $::pull_up_models vpwr] {
        if {$pair in $pull_downs && $pair ni $found} {
            lappend found $pair
        }
    }

    # map inverters up from instances
    if {[info exists ::instances($key)]} {
        foreach instance $::instances($key) {
            lassign $instance model nets
            lassign [definition $model $path] child_path ports
            set pins {}
            foreach port $ports net $nets {
                dict set pins $port $net
            }
            if {([dict exists $pins vpwr] && [dict get $pins vpwr] ne "vpwr")
                    || ([dict exists $pins vgnd] && [dict get $pins vgnd] ne "vgnd")} {
                continue
            }
            foreach pair [inverters $child_path $model] {
                lassign $pair in out
                if {[dict exists $pins $in] && [dict exists $pins $out]} {
                    set mapped [list [dict get $pins $in] [dict get $pins $out]]
                    if {$mapped ni $found} {
                        lappend found $mapped
                    }
                }
            }
        }
    }
    set inverter_cache($key) $found
    return $found
}

# Find the restore pMOS of a cell by its nets and check its length, and
# return how many were found. A restore pMOS is a pfet with one diffusion on
# VPWR, the other on an inverter's input and its gate on that inverter's
# output. Note that in a cross-coupled pair each inverter's pfet matches as
# the restore of the other, so both are held to restore_length.
proc check_restores {path cell} {
    global restore_length slack
    set key [list $path $cell]
    if {![info exists ::transistors($key)]} {
        return 0
    }
    set pairs [inverters $path $cell]

    set count 0
    foreach record $::transistors($key) {
        lassign $record name line model nets length
        lassign $nets drain gate source
        set restore 0
        if {$model in $::pull_up_models} {
            foreach {near far} [list $drain $source $source $drain] {
                if {$near eq "vpwr" && $far ne "vpwr" && [list $far $gate] in $pairs} {
                    set restore 1
                }
            }
        }

        # A device named as a restore that is wired otherwise is a violation,
        # because the length floor would not reach it.
        if {!$restore} {
            if {[string match -nocase *restore* $name]} {
                report_violation $path $line $name "named as a restore pMOS but not wired as one (VPWR to an inverter input, gate on its output)"
            }
            continue
        }
        incr count
        if {$length < $restore_length - $slack} {
            report_violation $path $line $name "restore L [format %g $length] below restore_length $restore_length"
        }
    }
    return $count
}

# check arguments
if {[llength $argv] == 0} {
    puts stderr "check_devices: error: no CDL file given"
    puts stderr "usage: tclsh tools/check_devices.tcl file.cdl ..."
    exit 2
}

# read files and collect cell definitions
set cells {}
set elements {}
set file_cell_lists {}
set checked {}
foreach path $argv {
    if {![file isfile $path] || ![file readable $path]} {
        report_error "$path: cannot read file"
        continue
    }
    if {[catch {read_statements $path} statements]} {
        report_error $statements
        continue
    }
    lappend checked $path

    set open ""
    set ended 0
    set file_elements {}
    set file_cells {}
    foreach statement $statements {
        lassign $statement line text
        if {$ended} {
            report_error "$path:$line: statement after .end"
            break
        }
        if {[catch {split_fields $text} fields]} {
            report_error "$path:$line: $fields"
            continue
        }
        set first [string tolower [lindex $fields 0]]
        switch -glob -- $first {
            .subckt {
                set cell [string tolower [lindex $fields 1]]
                if {$open ne ""} {
                    report_error "$path:$line: .subckt inside .subckt [lindex $open 0] from line [lindex $open 1]"
                } elseif {$cell eq ""} {
                    report_error "$path:$line: .subckt without a name"
                } elseif {[dict exists $cells $cell $path]} {
                    report_error "$path:$line: cell $cell defined twice"
                } else {
                    set ports {}
                    foreach field [lrange $fields 2 end] {
                        if {[string first = $field] < 0} {
                            lappend ports [string tolower $field]
                        }
                    }
                    dict set cells $cell $path $ports
                }
                if {$cell ne "" && $cell ni $file_cells} {
                    lappend file_cells $cell
                }
                set open [list $cell $line]
            }
            .ends {
                set cell [string tolower [lindex $fields 1]]
                if {$open eq ""} {
                    report_error "$path:$line: .ends without .subckt"
                } elseif {$cell ne "" && $cell ne [lindex $open 0]} {
                    report_error "$path:$line: .ends $cell closes .subckt [lindex $open 0]"
                }
                set open ""
            }
            .end {
                set ended 1
            }
            .include - .lib - .param - .global - .option - .options {}
            .* {
                report_error "$path:$line: unknown directive $first"
            }
            {[a-z]*} {
                lappend file_elements [list $line [lindex $open 0] $fields]
            }
            default {
                report_error "$path:$line: cannot parse line"
            }
        }
    }
    if {$open ne ""} {
        report_error "$path: .subckt [lindex $open 0] from line [lindex $open 1] has no .ends"
    }
    dict set elements $path $file_elements
    dict set file_cell_lists $path $file_cells
}

# check devices
set counts {}
foreach path $checked {
    set count 0
    foreach element [dict get $elements $path] {
        lassign $element line cell fields
        incr count [check_element $path $cell $line $fields]
    }
    dict set counts $path $count
}

# Restore devices are found once every file is read, because a cell can
# use an inverter cell from another file.
set total 0
foreach path $checked {
    foreach cell [dict get $file_cell_lists $path] {
        puts "check_devices: $path: $cell: [plural [check_restores $path $cell] {restore device}]"
    }
    if {[info exists transistors([list $path ""])]} {
        puts "check_devices: $path: top level: [plural [check_restores $path ""] {restore device}]"
    }
    set count [dict get $counts $path]
    puts "check_devices: $path: [plural $count device]"
    if {$count == 0} {
        report_error "$path: no devices"
    }
    incr total $count
}

# summarize
puts "check_devices: [plural [llength $argv] file], [plural $total device], [plural $violations violation], [plural $errors error]"
if {$errors} {
    exit 2
}
if {$violations} {
    exit 1
}
