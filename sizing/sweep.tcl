# Sizing sweep

source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] sites.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char cell.tcl]

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # benches of each cell and the corners each runs at
    variable benches {
        ma_spl_mux2_1 {restore_mux2_level {} restore_mux2_edge {} pair_mux2 {}
                       cross_mux2 {ss_100C_1v60 ss_n40C_1v60}}
        ma_spl_maj3_1 {restore_maj3_level {} restore_maj3_edge {} pair_maj3 {}
                       cross_maj3 {ss_100C_1v60 ss_n40C_1v60}}
        ma_spl_xor3_1 {restore_xor3_level {} restore_xor3_edge {} pair_xor3 {}
                       cross_xor3 {ss_100C_1v60 ss_n40C_1v60}}
    }

    # the short name of each cell in bench and deck names
    variable short {ma_spl_mux2_1 mux2 ma_spl_maj3_1 maj3 ma_spl_xor3_1 xor3}

    # samples of the mismatch row, as two independent sets of seeds
    variable sets {A {1 30} B {31 60}}
}

# read a points file: a label and key=value pairs on each line
proc sweep::read_points {path} {
    set points {}
    set handle [open $path]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} {
            close $handle
            error "sweep: $path:$number: needs a label and a stage"
        }
        lassign $words label stage
        if {$stage ni {one two}} {
            close $handle
            error "sweep: $path:$number: stage '$stage' is neither one nor two"
        }
        set values {}
        foreach word [lrange $words 2 end] {
            if {![regexp {^([a-z_]+)=([0-9.]+)$} $word -> key value] || ![string is double -strict $value]} {
                close $handle
                error "sweep: $path:$number: cannot read '$word'"
            }
            dict set values $key $value
        }
        if {[dict exists $points $label]} {
            close $handle
            error "sweep: $path:$number: label $label appears twice"
        }
        dict set points $label [list $stage $values]
    }
    close $handle
    if {![dict size $points]} {
        error "sweep: $path holds no point"
    }
    return $points
}

# a copy of the project with the point's netlist and its stage's decks
proc sweep::prepare {cell stage values folder} {
    variable root
    variable short
    file delete -force $folder
    file mkdir $folder
    exec rsync -a --exclude build --exclude .git $root/ $folder/
    file mkdir $folder/build

    # the other stage's restore decks and cell description
    set name [dict get $short $cell]
    set chosen [stage_of $cell]
    if {$stage ne $chosen} {
        foreach kind {level edge} {
            file copy -force $root/sizing/${stage}_stage/${name}_$kind.sp $folder/benches/restore/${name}_$kind.sp
        }
        set description [file join $folder cells $cell cell.tcl]
        set handle [open $description a]
        puts $handle [read_file $root/sizing/${stage}_stage/$name.tcl]
        close $handle
    }

    # the point's schematic netlist
    set handle [open $folder/cdl/$cell.cdl w]
    puts -nonewline $handle [sizing::netlist $cell $stage $values]
    close $handle
}

# rows that judge no point: the stretch rows, and the kit twin's cross row
proc sweep::informative {cell} {
    variable short
    return [concat [stretch_rows] [list cross_[dict get $short $cell]_twin]]
}

# rows that gate nothing: the stretch rows of the sign-off configuration
proc sweep::stretch_rows {} {
    variable root
    set rows {}
    set name {}
    foreach line [split [read_file [file join $root signoff marrow.toml]] \n] {
        if {[string match {\[\[*} $line]} {
            set name {}
        } elseif {[regexp {^name = "([^"]+)"} $line -> found]} {
            set name $found
        } elseif {[regexp {^stretch = true} $line] && $name ne {}} {
            lappend rows $name
        }
    }
    return $rows
}

proc sweep::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the output stage the project's cell description is drawn in
proc sweep::stage_of {cell} {
    variable root
    return [dict get [cell_logic::load $root $cell] stage]
}

# run one bench in the copy, and return its values.csv rows and row verdicts
proc sweep::simulate {folder bench corners samples} {
    set command [list signoff sim signoff/marrow.toml $bench --schematic --samples $samples]
    set results {}
    if {$corners eq {}} {
        set corners {{}}
    }
    foreach corner $corners {
        set arguments $command
        if {$corner ne {}} {
            lappend arguments --corner $corner
        }
        if {[catch {exec -ignorestderr {*}$arguments 2>@1} output options]} {
            if {[dict get $options -code] != 1 || ![string match *CHILDSTATUS* [dict get $options -errorcode]]} {
                error "sweep: $bench did not run: $output"
            }
        }
        set log [open $folder/build/$bench.[expr {$corner eq {} ? "all" : $corner}].log w]
        puts $log $output
        close $log
        if {[regexp -line {^.*(error|Error|ERROR).*$} $output line] && ![regexp {^row } $line]} {
            error "sweep: $bench failed: $line"
        }
        set values [file join $folder build signoff marrow.sim.$bench spec values.csv]
        if {![file exists $values]} {
            error "sweep: $bench left no values.csv"
        }
        lappend results [concat [read_values $values] [read_figures $folder $bench]] [read_limits $output]
    }
    return $results
}

# figures that no row bounds, from each run's log: the slowest arc of a pair
# deck and the arc that sets each cross-corner ratio
proc sweep::read_figures {folder bench} {
    set figures {}
    foreach log [glob -nocomplain -directory [file join $folder build signoff marrow.sim.$bench spec $bench] */run.log */command.log] {
        set corner [file tail [file dirname $log]]
        if {[string match *sample* $corner]} {
            continue
        }
        foreach line [split [read_file $log] \n] {
            if {[regexp {^(own_worst_ps|own_worst_20f_ps)\s*=\s*(\S+)$} $line -> name value]} {
                lappend figures [list $bench.$name $corner [expr {double($value)}] ps]
            }
            if {[regexp {^cross: (fs|sf) largest ratio ([0-9.]+) on (\S+);} $line -> skew value arc]} {
                lappend figures [list $bench.$skew.$arc $corner $value {}]
            }
        }
    }
    return $figures
}

# values.csv as a list of {row where value unit}
proc sweep::read_values {path} {
    set rows {}
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "sweep: $path does not start with the values header"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "sweep: $path: cannot read '$line'"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "sweep: $path: $row at $where is not a number: $value"
        }
        lappend rows [list $row $where $value $unit]
    }
    return $rows
}

# each row's bound and whether it is a stretch row, from sim's row lines
proc sweep::read_limits {output} {
    set limits {}
    foreach line [split $output \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {[regexp {^row (\S+), not measured: } $line -> row]} {
            dict set limits $row {unmeasured {}}
            continue
        }
        if {![regexp {^row (\S+), (met|missed) on the schematic: \S+(?: \S+)? \((at most|at least) ([-0-9.e]+)\)} $line -> row verdict sense bound]} {
            error "sweep: cannot read '$line'"
        }
        set kind [expr {$sense eq "at most" ? "max" : "min"}]
        dict set limits $row [list $kind $bound]
    }
    return $limits
}

# whether a value holds its bound
proc sweep::holds {kind bound value} {
    if {$kind eq "max"} {
        return [expr {$value <= $bound}]
    }
    return [expr {$value >= $bound}]
}

# the worst value of a row over some of its values, by its bound's sense
proc sweep::worst {kind values} {
    if {![llength $values]} {
        error "sweep: no value to judge"
    }
    if {$kind eq "max"} {
        return [tcl::mathfunc::max {*}$values]
    }
    return [tcl::mathfunc::min {*}$values]
}

# a row's values grouped as the table gives them: each corner, and the
# mismatch samples as set A and set B
proc sweep::group {where} {
    variable sets
    if {[regexp {^(\S+) sample ([0-9]+)$} $where -> corner sample]} {
        dict for {set range} $sets {
            lassign $range first last
            if {$sample >= $first && $sample <= $last} {
                return "$corner set $set"
            }
        }
        error "sweep: sample $sample is in no set"
    }
    if {[regexp {^(\S+)(?: (vdd=\S+))?$} $where -> corner at]} {
        return $corner
    }
    error "sweep: cannot read where '$where'"
}

# the table of a point: row, group, worst value, unit, bound, holds
proc sweep::table {results} {
    set table {}
    foreach {values limits} $results {
        dict for {row limit} $limits {
            if {[lindex $limit 0] eq "unmeasured"} {
                lappend table [list $row all nan {} unmeasured {} 0]
            }
        }
        set grouped {}
        foreach entry $values {
            lassign $entry row where value unit
            dict lappend grouped [list $row [group $where] $unit] $value
        }
        dict for {key list} $grouped {
            lassign $key row where unit
            if {![dict exists $limits $row]} {
                if {[string first . $row] > 0} {
                    lappend table [list $row $where [worst max $list] $unit {} {} {}]
                }
                continue
            }
            lassign [dict get $limits $row] kind bound
            if {$kind eq "unmeasured"} {
                continue
            }
            set value [worst $kind $list]
            lappend table [list $row $where $value $unit $kind $bound [holds $kind $bound $value]]
        }
    }
    return $table
}

# sweep every point of a file, appending to the cell's results
proc sweep::run {cell path output} {
    variable root
    variable benches
    set points [read_points $path]
    file mkdir [file dirname $output]
    set exists [file exists $output]
    set handle [open $output a]
    if {!$exists} {
        puts $handle "# generated by sizing/sweep.tcl: point,stage,sites,row,where,value,unit,bound,holds"
    }
    dict for {label point} $points {
        lassign $point stage values
        puts "sweep: $cell $label ($stage stage) [sizing::parameters $cell $stage $values]"
        set folder [file join $root build sizing runs $cell-$label]
        prepare $cell $stage $values $folder
        set sites [sizing::sites $cell $stage $values]
        set results {}
        set start [clock seconds]
        dict for {bench corners} [dict get $benches $cell] {
            set samples [expr {[string match *_edge $bench] ? 60 : 0}]
            set here [pwd]
            cd $folder
            try {
                lappend results {*}[simulate $folder $bench $corners $samples]
            } finally {
                cd $here
            }
        }
        set failed 0
        set informative [informative $cell]
        foreach line [table $results] {
            lassign $line row where value unit kind bound holds
            if {$holds eq "0" && $row ni $informative} {
                incr failed
            }
            puts $handle [join [list $label $stage $sites $row $where $value $unit "$kind $bound" $holds] ,]
        }
        flush $handle
        puts "sweep: $cell $label: $sites sites, $failed rows missed, [expr {[clock seconds] - $start}] s"
    }
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh sizing/sweep.tcl CELL POINTS RESULTS"
        exit 2
    }
    sweep::run {*}$argv
}
