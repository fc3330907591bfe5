#!/usr/bin/env tclsh
# Characteriser test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
foreach file {config corners cell plan deck results liberty spiceinit} {
    source [file join $root char $file.tcl]
}
source [file join $root benches diffusion procs.tcl]
source [file join $root tests harness.tcl]

# locked corners
returns "corners read" {corners::read [file join $cases corners_good.toml]} {tt_025C_1v80 {tt 1.8 25.0} ss_n40C_1v60 {ss 1.6 -40.0}}
returns "locked file has three corners" {dict keys [corners::read [file join $root signoff marrow.limits.toml]]} {tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60}
raises "corner without temp fails" {corners::read [file join $cases corners_no_temp.toml]} "*corner has no temp"
raises "garbled vdd fails" {corners::read [file join $cases corners_garbled_vdd.toml]} "*vdd is not a number*"
raises "unknown process fails" {corners::read [file join $cases corners_process.toml]} "*unknown process nokit"
raises "corner given twice fails" {corners::read [file join $cases corners_twice.toml]} "*given twice"
raises "no corner fails" {corners::read [file join $cases corners_none.toml]} "*has no*corner*"
raises "garbled line fails" {corners::read [file join $cases corners_garbled_line.toml]} "*cannot read 'vdd 1.8'"
raises "missing file fails" {corners::read [file join $cases corners_absent.toml]} "*cannot read*"

# cell logic
set mux [cell_logic::load $root ma_spl_mux2_1]
set carry [cell_logic::load $root ma_spl_maj3_1]
returns "A0 side states" {cell_logic::side_states $mux A0 X} {{{A1 0 S 0} positive} {{A1 1 S 0} positive}}
returns "S side states" {cell_logic::side_states $mux S X} {{{A0 0 A1 1} positive} {{A0 1 A1 0} negative}}
returns "S is non-unate" {cell_logic::sense [cell_logic::side_states $mux S X]} non_unate
returns "A1 deselected states" {cell_logic::quiet_states $mux A1 X} {{A0 0 S 0} {A0 1 S 0}}
returns "function value" {cell_logic::value $mux X {A0 1 A1 0 S 0}} 1
raises "unknown operator fails" {cell_logic::load $cases tc_operator_1} "*unknown operator*"
raises "diffusion pin that is no input fails" {cell_logic::load $cases tc_diffusion_1} "*diffusion pin C*no input"
raises "missing description fails" {cell_logic::load $cases tc_absent_1} "*no description*"

# pass networks against the function
set networks [file join $cases network]
returns "carry network loads" {dict get [cell_logic::load $networks carry_good] name} carry_good
returns "rows in another order load" {dict get [cell_logic::load $networks carry_order] name} carry_order
returns "pass node at A=0 B=1 C=1" {cell_logic::node_value [cell_logic::load $networks carry_good] N {A 0 B 1 C 1}} 1
returns "committed carry cell loads" {dict get [cell_logic::load $root ma_spl_maj3_1] network} {{N A N1 N0} {N1 B VPWR C} {N0 B C VGND}}
returns "committed mux cell loads" {dict get [cell_logic::load $root ma_spl_mux2_1] stage} two
returns "one-stage network with complemented leaves loads" {dict get [cell_logic::load $networks carry_one] stage} one
returns "complemented leaf at A=1 B=0 C=0" {cell_logic::node_value [cell_logic::load $networks carry_one] N {A 1 B 0 C 0}} 1
raises "one-stage node that follows X fails" {cell_logic::load $networks carry_one_uninverted} "*gives N == X at 000"
raises "unknown output stage fails" {cell_logic::load $networks carry_stage} "*output stage 'three'*"
returns "a description without a stage is two-stage" {dict get [cell_logic::load $networks carry_good] stage} two
raises "leaves swapped fail" {cell_logic::load $networks carry_swapped} "*gives N != X at 100"
raises "loop fails" {cell_logic::load $networks carry_loop} "*loops through*"
raises "missing node fails" {cell_logic::load $networks carry_missing} "*has no node N0"
raises "select on no input fails" {cell_logic::load $networks carry_select} "*selects on D, which is no input"
raises "short row fails" {cell_logic::load $networks carry_short} "*row 'N A N1' *"
raises "network without a pass node fails" {cell_logic::load $networks carry_no_node} "*no pass node"

set sum [cell_logic::load $root ma_spl_xor3_1]
returns "committed sum cell loads" {dict get $sum network} {{N A N1 N0} {N1 B C !C} {N0 B !C C}}

# transition index of each pin
proc search_slews {runs pin} {
    set found {}
    foreach run $runs {
        if {[dict get $run kind] eq "search" && [dict get $run pin] eq $pin && [dict get $run step] eq "chord"} {
            lappend found [dict get $run slew]
        }
    }
    return [lsort -unique -real $found]
}
returns "gate pin takes the gate index" {char::pin_slews $carry A} $char::slews
returns "diffusion pin takes the library's index" {char::pin_slews $mux A0} $char::diffusion_slews
returns "diffusion pin takes its cell's own index" {char::pin_slews $carry C} {0.19 0.32 0.53 0.9 1.5}
returns "a cell's own index reaches the plan" \
    {search_slews [plan::runs $carry] C} \
    {0.19 0.32 0.53 0.9 1.5}

# every timing run of a diffusion pin has a search in its own arc
proc unsearched {cell} {
    set runs [plan::runs $cell]
    set searched {}
    foreach run $runs {
        if {[dict get $run kind] eq "search" && [dict get $run step] eq "secant"} {
            dict set searched [deck::search_variable $run] [dict get $run vector]
        }
    }
    set missing {}
    foreach run $runs {
        if {[dict get $run kind] ne "timing" || [dict get $run drive [dict get $run pin]] ne "buffer"} {
            continue
        }
        set variable [deck::search_variable $run]
        if {![dict exists $searched $variable] || [dict get $searched $variable] ne [dict get $run vector]} {
            lappend missing "[dict get $run id] [dict get $run vector]"
        }
    }
    return $missing
}
returns "A0 and A1 are searched in each arc" {unsearched $mux} {}
returns "C of the carry is searched in each arc" {unsearched $carry} {}
returns "C of the sum is searched in each of its four arcs" {unsearched $sum} {}
returns "C of the sum has a search for each side state and edge" \
    {llength [lsearch -all -inline [lmap run [plan::runs $sum] {
        expr {[dict get $run kind] eq "search" && [dict get $run step] eq "fit0" ? [dict get $run pin] : [continue]}}] C]} 8

# plan, pieces and budget
set runs [plan::runs $mux]
returns "mux runs" {llength $runs} 528
returns "mux transients" {plan::transients $runs} 520
returns "runs carry their plan index as id" {lmap run [lrange $runs 0 2] {dict get $run id}} {r0 r1 r2}
set pieces [plan::pieces $mux $runs]
returns "pieces by pin" {dict keys $pieces} {leak A0_cap A0 A1_cap A1 S_cap S}
returns "capacitance runs of one pin" {llength [dict get $pieces S_cap]} 8
returns "capacitance pieces of a pin" {plan::capacitance_pieces $mux S} S_cap
raises "capacitance of an output fails" {plan::capacitance_pieces $mux X} "*X is no input*"
set pieced {}
dict for {name members} $pieces {
    lappend pieced {*}[lmap run $members {dict get $run id}]
}
returns "every run in exactly one piece" {lsort -dictionary $pieced} [lsort -dictionary [lmap run $runs {dict get $run id}]]
returns "every operating point in the leak piece" {lsort -unique [lmap run [dict get $pieces leak] {dict get $run kind}]} leak
returns "a search stays with its pin's timing runs" \
    {lsort -unique [lmap run [dict get $pieces A1] {dict get $run kind}]} {energy search timing}
returns "the plan's budgets" {set char::budget} {combinational 7500 flipflop 2000}
returns "budget reached passes" {plan::check_budget $char::budget} ""
raises "one combinational transient past the budget fails" \
    {plan::check_budget [dict replace $char::budget combinational 7501]} "*7501 combinational transients are over the budget of 7500"
raises "one flip-flop transient past the budget fails" \
    {plan::check_budget [dict replace $char::budget flipflop 2001]} "*2001 flipflop transients are over the budget of 2000"
raises "a count without its class fails" {plan::check_budget {combinational 10}} "*no count of flipflop*"
raises "a garbled count fails" {plan::check_budget {combinational 1x flipflop 0}} "*no count of combinational*"
raises "a class without a budget fails" {plan::check_budget {combinational 0 flipflop 0 analog 1}} "*no budget for analog*"
returns "budget time of both classes" {plan::budget_time {combinational 100 flipflop 10}} 21.0
returns "a cell without a clock is combinational" {plan::class $mux} combinational
returns "a cell with a clock is a flip-flop" {plan::class [dict replace $mux clocks CLK]} flipflop
set library {combinational 0 flipflop 0}
regexp -line {^CELLS := (.*)$} [slurp [file join $root Makefile]] -> names
foreach name $names {
    set cell [cell_logic::load $root $name]
    dict incr library [plan::class $cell] [expr {3 * [plan::transients [plan::runs $cell]]}]
}
report "library plan within both budgets" \
    [expr {[dict get $library combinational] > 0 && ![catch {plan::check_budget $library}]}] $library
set status [run [file join $root char char.tcl] --plan ma_spl_mux2_1]
report "char.tcl prints its plan first" \
    [expr {[lindex $status 0] == 0 && [string match "char: planned 1560 combinational and 0 flip-flop transients in 21 ngspice runs*" [lindex $status 1]]}] $status

# one thread a run
set folder [file join [pwd] build test_char spiceinit]
file delete -force $folder
set saved [expr {[info exists env(SPICE_USERINIT_DIR)] ? [list $env(SPICE_USERINIT_DIR)] : {}}]
unset -nocomplain env(SPICE_USERINIT_DIR)
raises "a folder without a start-up file fails" {spiceinit::check $folder} "*no ngspice start-up file*"
spiceinit::write $folder
returns "a written start-up file passes" {spiceinit::check $folder} ""
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=2"
close $channel
raises "a start-up file with two threads fails" {spiceinit::check $folder} "*would take 2 threads"
set channel [open [file join $folder .spiceinit] w]
puts $channel "set ngbehavior=hsa"
close $channel
raises "a start-up file without a thread count fails" {spiceinit::check $folder} "*would take two threads"
spiceinit::write $folder
set env(SPICE_USERINIT_DIR) [file join $folder elsewhere]
raises "SPICE_USERINIT_DIR without a start-up file fails" {spiceinit::check $folder} "*elsewhere/.spiceinit*"
set status [run [file join $root char char.tcl] --jobs 1 ma_spl_mux2_1]
report "the characteriser starts no run without one thread" \
    [expr {[lindex $status 0] == 1 && [string match "*FAILED: no ngspice start-up file*" [lindex $status 1]]
           && ![string match "*piece * done*" [lindex $status 1]]}] $status
if {[llength $saved]} {
    set env(SPICE_USERINIT_DIR) [lindex $saved 0]
} else {
    unset env(SPICE_USERINIT_DIR)
}

# every run sets the whole fixture with alter, and nothing resets
set fixture {ca0_net ca1_net cx_load ra0_buf ra0_in ra1_buf ra1_in rs_in va0_drv va0_in va1_drv va1_in vs_in}
set short {}
set stale {}
foreach run $runs {
    set text [join [deck::run $mux {tt_025C_1v80 tt 1.8 25.0} $run [dict get $run id]] \n]
    set altered [lsort -unique [lmap {whole name} [regexp -all -inline -line {^alter @(\w+)\[} $text] {set name}]]
    if {$altered ne $fixture} {
        lappend short "[dict get $run id] sets $altered"
    }
    if {[regexp -line {^(reset|alterparam)} $text]} {
        lappend stale [dict get $run id]
    }
}
report "every run sets every source, resistor and load" [expr {![llength $short]}] [lrange $short 0 2]
report "no run resets or alters a parameter" [expr {![llength $stale]}] [lrange $stale 0 2]
set timing [lindex $runs [lsearch -exact -index 1 [lmap run $runs {list [dict get $run id] [dict get $run kind]}] timing]]
set lines [deck::run $mux {tt_025C_1v80 tt 1.8 25.0} [dict replace $timing pin A0 drive {A0 ideal A1 buffer S ideal} slew 0.15 vector {A0 0 A1 1 S 0}] r9]
returns "an ideal edge ramps from 0 to vdd over its 0 to 100 % time" \
    {lsearch -inline $lines "alter @va0_in*"} "alter @va0_in\[pwl\] = \[ 0 0 0.1e-9 0 0.35e-9 1.8 \]"
returns "a held diffusion pin goes through buf_1" \
    {lsearch -all -inline $lines "alter @ra1_*"} {{alter @ra1_in[resistance] = 1e+12} {alter @ra1_buf[resistance] = 0.001}}

# values of a cell's pieces
returns "pieces merge" {results::merge {A0 "r1_d = 1e-10" A1 "r2_d = 2e-10"}} {r1_d 1e-10 r2_d 2e-10}
raises "a name printed by two pieces fails" {results::merge {A0 "r1_d = 1e-10" A1 "r1_d = 2e-10"}} "r1_d printed by pieces A0 and A1"
raises "an error in a piece fails with its name" {results::merge {A0 "r1_d = 1e-10" S "Error: no such vector"}} "piece S: *Error*"

# ngspice output
returns "values read" {dict get [results::parse [slurp [file join $cases ngspice_good.txt]]] c_a_rise_0} 2.14585E-14
raises "error line fails" {results::parse [slurp [file join $cases ngspice_error.txt]]} "*Error: measure*"
raises "failed measure fails" {results::parse [slurp [file join $cases ngspice_failed.txt]]} "*failed!*"
raises "time step too small fails" {results::parse [slurp [file join $cases ngspice_timestep.txt]]} "*too small*"
raises "garbled value fails" {results::parse [slurp [file join $cases ngspice_garbled.txt]]} "*not a number*"
raises "nan fails" {results::parse [slurp [file join $cases ngspice_nan.txt]]} "*not a number: nan"
raises "value printed twice fails" {results::parse [slurp [file join $cases ngspice_twice.txt]]} "*printed twice"
raises "missing value fails" {results::get [results::parse [slurp [file join $cases ngspice_good.txt]]] r0_qp} "*no r0_qp"

# end of a piece's log
set piece "r1_d = 1e-10\nchar_done r1\nr2_d = 2e-10\nchar_done r2\n"
returns "CPU time of a piece" {results::piece_cpu "${piece}char_cpu 12.50 0.25" 2} 12.75
raises "a piece that finished fewer runs fails" {results::piece_cpu "${piece}char_cpu 12.50 0.25" 3} "*finished 2 of 3 runs"
raises "a piece without its CPU time fails" {results::piece_cpu $piece 2} "*no CPU time*"
raises "a garbled CPU time fails" {results::piece_cpu "${piece}char_cpu 12,50 0.25" 2} "*no CPU time*"
raises "an error line in a piece fails" {results::piece_cpu "${piece}Error: singular matrix\nchar_cpu 1.00 0.00" 2} "*Error: singular*"

# settling at the window's ends, 5 % of vdd
set edge [dict create kind timing pin A0 edge rise vector {A1 0 S 0 A0 0} output X]
returns "4.9 % short of the rail settles" {results::settled $mux {r1_o0 0.0882 r1_o1 1.7118} r1 $edge 1.8} ""
raises "5.1 % short at the end fails" {results::settled $mux {r1_o0 0.0 r1_o1 1.7082} r1 $edge 1.8} "*at the window's end*"
raises "5.1 % off at the edge fails" {results::settled $mux {r1_o0 0.0918 r1_o1 1.8} r1 $edge 1.8} "*at the edge*"
raises "output at the wrong rail fails" {results::settled $mux {r1_o0 1.8 r1_o1 0.0} r1 $edge 1.8} "*from its rail*"

# the slowest side state is kept, in either order
set figures {}
results::keep_most figures {delay A0 rise 0 0} 0.2
results::keep_most figures {delay A0 rise 0 0} 0.3
returns "slower second state kept" {dict get $figures delay A0 rise 0 0} 0.3
set figures {}
results::keep_most figures {delay A0 rise 0 0} 0.3
results::keep_most figures {delay A0 rise 0 0} 0.2
returns "slower first state kept" {dict get $figures delay A0 rise 0 0} 0.3

# Fill the measures of every run with settled, plausible figures.
proc synthetic {cell runs vdd} {
    set values {}
    foreach run $runs {
        set id [dict get $run id]
        set kind [dict get $run kind]
        if {$kind eq "leak"} {
            foreach name {vvpwr vvpb vvgnd vvnb} {
                dict set values ${id}_$name -1e-12
            }
            foreach pin [dict get $cell inputs] {
                dict set values ${id}_in_[string tolower $pin] 0
            }
            dict set values ${id}_out_x [expr {$vdd * [cell_logic::value $cell X [dict get $run vector]]}]
            dict set values ${id}_pass [expr {$vdd * [cell_logic::value $cell X [dict get $run vector]]}]
            continue
        }
        set vector [dict get $run vector]
        dict set values ${id}_o0 [expr {$vdd * [cell_logic::value $cell X $vector]}]
        dict set vector [dict get $run pin] [expr {1 - [dict get $vector [dict get $run pin]]}]
        dict set values ${id}_o1 [expr {$vdd * [cell_logic::value $cell X $vector]}]
        foreach name {qp qb qin} {
            dict set values ${id}_$name -1e-15
        }
        dict set values ${id}_d 1e-10
        dict set values ${id}_s 5e-11
        dict set values ${id}_pt [expr {[dict get $run slew] * 1e-9}]
        if {$kind eq "search" && [dict get $run step] eq "secant"} {
            dict set values [deck::search_variable $run] 1e-14
        }
    }
    return $values
}

set corner {tt_025C_1v80 tt 1.8 25.0}
set values [synthetic $mux $runs 1.8]
report "synthetic figures reduce" [expr {![catch {results::reduce $mux $corner $runs $values} figures]}] $figures

# Index of the first run that matches key and value pairs.
proc find_run {runs args} {
    set index 0
    foreach run $runs {
        set match 1
        foreach {key value} $args {
            if {![dict exists $run $key] || [dict get $run $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            return $index
        }
        incr index
    }
    error "no run with $args"
}

# slowest side state through the whole reduction, in either order
set first [find_run $runs kind timing pin A0 edge rise vector {A1 0 S 0 A0 0} slew_index 0 load_index 0]
set second [find_run $runs kind timing pin A0 edge rise vector {A1 1 S 0 A0 0} slew_index 0 load_index 0]
foreach {slow fast title} [list $first $second "first state slower" $second $first "second state slower"] {
    set trial $values
    dict set trial r${slow}_d 3e-10
    dict set trial r${fast}_d 2e-10
    set figures [results::reduce $mux $corner $runs $trial]
    returns "$title: slowest kept" {dict get $figures delay A0 rise 0 0} 0.3
}

# Reduce with the pin transition of one run a share off a value, for each
# share and expected verdict.
proc pin_edge_cases {title id value cases} {
    global values mux corner runs
    foreach {share verdict} $cases {
        set trial $values
        dict set trial r${id}_pt [expr {$value * (1 + $share) * 1e-9}]
        set status [catch {results::reduce $mux $corner $runs $trial} message]
        report "$title, [format %g [expr {100 * $share}]] %: $verdict" [expr {$status == ($verdict eq "fail")}] $message
    }
}

# net capacitance search within 1 % of the target
pin_edge_cases "search off the target" [find_run $runs kind search pin A0 state 1 edge fall step secant slew_index 2] \
    [lindex $char::diffusion_slews 2] {0.0099 pass -0.0099 pass 0.0101 fail -0.0101 fail}

# the selected pin's bare edge behind buf_1 at or below the first index
set bare [find_run $runs kind search pin A1 state 0 edge rise step fit0]
set lowest [lindex $char::diffusion_slews 0]
pin_edge_cases "bare edge above the first index" $bare $lowest {0 pass -0.5 pass 0.0001 fail}
set trial $values
dict set trial r${bare}_pt [expr {$lowest * 1.2e-9}]
raises "a bare edge above the first index names the pin" {results::reduce $mux $corner $runs $trial} \
    "*buf_1 alone gives A1 a 0.144 ns rise, above its first index of $lowest ns*"

# the pin's own transition in every timing run within 1 % of its index
set arc [find_run $runs kind timing pin A0 state 1 edge fall slew_index 3 load_index 4]
set index [lindex $char::diffusion_slews 3]
pin_edge_cases "pin's own edge off its index in the arc" $arc $index {0.0099 pass -0.0099 pass 0.0101 fail -0.0101 fail}
set trial $values
dict unset trial r${arc}_pt
raises "a timing run without the pin's own edge fails" {results::reduce $mux $corner $runs $trial} "*no r${arc}_pt"
set trial $values
dict set trial r${arc}_pt [expr {$index * 2e-9}]
raises "a pin twice as slow as its index fails" {results::reduce $mux $corner $runs $trial} "*A0's own fall takes 1.6 ns in the arc, not its index of 0.8 ns*"

# missing and garbled figures in a reduction
set trial $values
dict unset trial r${first}_s
raises "missing transition fails the reduction" {results::reduce $mux $corner $runs $trial} "*no r${first}_s"
set trial $values
dict set trial r${first}_o1 0.5
raises "unsettled output fails the reduction" {results::reduce $mux $corner $runs $trial} "*window's end*"

# Liberty fragment and reader
set figures [results::reduce $mux $corner $runs $values]
set text "[liberty::header tt_025C_1v80 1.8 25][liberty::fragment $mux $figures]\}\n"
report "fragment parses" [expr {![catch {liberty::parse $text} group]}] $group
set cell [lindex [liberty::groups $group cell ma_spl_mux2_1] 0]
returns "area from the sites" {liberty::attribute $cell area} 17.5168
returns "own footprint" {liberty::attribute $cell cell_footprint} ma_spl_mux2
set small [liberty::read_cell [file join $cases liberty_small.lib] tc_buf_1]
set table [lindex [liberty::groups [lindex [liberty::groups [lindex [liberty::groups $small pin X] 0] timing] 0] cell_rise] 0]
returns "lookup at a grid point" {liberty::lookup $table 0.3 0.005} 0.5
returns "lookup between points" {liberty::lookup $table 0.2 0.003} 0.275
raises "lookup outside the index fails" {liberty::lookup $table 0.31 0.003} "*outside the index*"
raises "missing semicolon fails" {liberty::read_cell [file join $cases liberty_garbled.lib] tc_buf_1} "*no ';' after area"
raises "missing cell fails" {liberty::read_cell [file join $cases liberty_small.lib] tc_inv_1} "*has no cell tc_inv_1"
raises "stray character fails" {liberty::parse {library (x) { area : 3 @ ; }}} "liberty: stray character '@'"
raises "stray character in a group head fails" {liberty::parse {library (x) { cell (y) = { area : 3 ; } }}} "liberty: stray character '='"

# diffusion bench measures and misses
returns "bench measures read" {dict get [measures [slurp [file join $cases diffusion_good.txt]] good] c1} 1.2e-10
raises "bench error line fails" {measures [slurp [file join $cases diffusion_error.txt]] error} "*Error: measure*"
raises "bench garbled value fails" {measures [slurp [file join $cases diffusion_garbled.txt]] garbled} "*not a number*"
returns "4.9 % above is inside" {expr {[miss 104.9 100.0 0.05 2.0] <= 1}} 1
returns "5.1 % above is outside" {expr {[miss 105.1 100.0 0.05 2.0] <= 1}} 0
returns "5.1 % below is outside" {expr {[miss 94.9 100.0 0.05 2.0] <= 1}} 0
returns "1.9 ps off a 20 ps delay is inside" {expr {[miss 21.9 20.0 0.05 2.0] <= 1}} 1
returns "2.1 ps off a 20 ps delay is outside" {expr {[miss 17.9 20.0 0.05 2.0] <= 1}} 0
raises "negative delay fails" {miss 10.0 -5.0 0.05 2.0} "*not positive"

finish
