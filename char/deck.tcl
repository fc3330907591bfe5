# ngspice deck of one cell at one corner

namespace eval deck {}

# Model files of the kit's combined set for a process.
proc deck::models {pdk process} {
    set base [file join $pdk libs.tech combined]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_nom.spice \
                      continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice \
                      continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
                      continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
                      rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice] {
        set path [file join $base $file]
        if {![file readable $path]} {
            error "deck: no model file $path"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# Ports of a subcircuit in a netlist file.
proc deck::ports {path name} {
    foreach line [split [char::read_text $path] \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [string equal -nocase [lindex $line 1] $name]} {
            return [lrange $line 2 end]
        }
    }
    error "deck: $path has no subcircuit $name"
}

proc deck::node {pin} {
    return [string tolower $pin]
}

# Nodes of a cell's ports, in the netlist's order.
proc deck::connections {cell ports} {
    set rails {VPWR vpwr VPB vpb VGND vgnd VNB vnb}
    set found {}
    foreach port $ports {
        set name [string toupper $port]
        if {[dict exists $rails $name]} {
            lappend found [dict get $rails $name]
        } elseif {$name in [dict get $cell inputs] || $name in [dict get $cell outputs]} {
            lappend found [deck::node $name]
        } else {
            error "deck: port $port of [dict get $cell name] is neither a rail nor a pin of its description"
        }
    }
    if {[lsort [string toupper $ports]] ne [lsort [string toupper [dict get $cell ports]]]} {
        error "deck: netlist ports $ports differ from the description's [dict get $cell ports]"
    }
    return $found
}

proc deck::ns {value} {
    return [format %.6gn $value]
}

# Deck text for the runs of one piece. Corner is {name process vdd temp}.
proc deck::text {cell corner runs netlist driver_netlist pdk {title ""}} {
    lassign $corner corner_name process vdd temp
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    set output [lindex [dict get $cell outputs] 0]
    set out [deck::node $output]

    set lines [list "* $name at $corner_name$title, written by char/char.tcl"]
    lappend lines {*}[deck::models $pdk $process]
    lappend lines ".temp $temp"
    lappend lines ".include [file normalize $netlist]"
    if {[llength [dict get $cell diffusion]]} {
        lappend lines ".include [file normalize $driver_netlist]"
    }

    # supplies
    lappend lines "vvpwr vpwr 0 $vdd" "vvpb vpb 0 $vdd" "vvgnd vgnd 0 0" "vvnb vnb 0 0"
    lappend lines "vdrv_pwr vpwr_drv 0 $vdd" "vdrv_gnd vgnd_drv 0 0"

    # Give every input a series resistor, and diffusion pins buf_1 as well.
    # Every run sets each of these again with alter.
    set driver_ports [deck::ports $driver_netlist $char::driver]
    set flat "pwl(0 0 [deck::seconds $char::edge_at] 0 [deck::seconds [expr {$char::edge_at + 0.01}]] 0)"
    foreach pin $inputs {
        set node [deck::node $pin]
        lappend lines "v${node}_in ${node}_in 0 $flat"
        lappend lines "r${node}_in ${node}_in $node $char::series_on"
        if {$pin in [dict get $cell diffusion]} {
            set map [dict create A ${node}_drv VGND vgnd_drv VNB vgnd_drv VPB vpwr_drv VPWR vpwr_drv X ${node}_buf]
            set nodes [lmap port $driver_ports {dict get $map [string toupper $port]}]
            lappend lines "v${node}_drv ${node}_drv 0 $flat"
            lappend lines "x${node}_drv $nodes $char::driver"
            lappend lines "r${node}_buf ${node}_buf $node $char::series_off"
            lappend lines "c${node}_net $node 0 0"
        }
    }
    lappend lines "xdut [deck::connections $cell [deck::ports $netlist $name]] $name"
    lappend lines "c${out}_load $out 0 [deck::farads [lindex $char::loads 0]]"
    lappend lines ".option $char::options" ".control"

    foreach run $runs {
        lappend lines {*}[deck::run $cell $corner $run [dict get $run id]]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc deck::seconds {ns} {
    return [format %.6ge-9 $ns]
}

proc deck::farads {pf} {
    return [format %.6ge-12 $pf]
}

# Every source, resistor and capacitor of the test fixture for a run, as
# {element parameter value}. A run sets all of them, so nothing carries over
# from the run before.
proc deck::fixture {cell corner run} {
    lassign $corner corner_name process vdd temp
    set settings {}
    set t0 $char::edge_at
    foreach {pin level} [dict get $run vector] {
        set node [deck::node $pin]
        set after $level
        set switching [expr {[dict exists $run pin] && [dict get $run pin] eq $pin}]
        if {$switching} {
            set after [expr {1 - $level}]
        }
        set before_volts [expr {$level * $vdd}]
        set after_volts [expr {$after * $vdd}]
        set buffered [expr {[dict get $run drive $pin] eq "buffer"}]
        set ramp 0.01
        if {$switching && !$buffered} {
            set ramp [plan::ramp [dict get $run slew]]
        }
        lappend settings [list v${node}_in pwl [deck::pwl $t0 $ramp $before_volts $after_volts]]
        lappend settings [list r${node}_in resistance [format %g [expr {$buffered ? $char::series_off : $char::series_on}]]]
        if {$pin in [dict get $cell diffusion]} {
            lappend settings [list v${node}_drv pwl [deck::pwl $t0 [plan::ramp $char::driver_slew] $before_volts $after_volts]]
            lappend settings [list r${node}_buf resistance [format %g [expr {$buffered ? $char::series_on : $char::series_off}]]]
            if {!($buffered && $switching)} {
                lappend settings [list c${node}_net capacitance 0]
            }
        }
    }
    set load [expr {[dict exists $run load] ? [dict get $run load] : [lindex $char::loads 0]}]
    lappend settings [list c[deck::node [lindex [dict get $cell outputs] 0]]_load capacitance [deck::farads $load]]
    return $settings
}

# PWL vector of an edge at t0 with a ramp, both in ns.
proc deck::pwl {t0 ramp before after} {
    set values [list 0 [format %.6g $before] [deck::seconds $t0] [format %.6g $before] \
                    [deck::seconds [expr {$t0 + $ramp}]] [format %.6g $after]]
    return "\[ [join $values] \]"
}

# Control lines of one run.
proc deck::run {cell corner run id} {
    lassign $corner corner_name process vdd temp
    set kind [dict get $run kind]
    set lines {}
    foreach setting [deck::fixture $cell $corner $run] {
        lassign $setting element parameter value
        lappend lines "alter @$element\[$parameter\] = $value"
    }

    if {$kind eq "leak"} {
        lappend lines {*}[deck::leak $cell $id]
        lappend lines "echo char_done $id" "destroy all"
        return $lines
    }

    # net capacitance of a buffered pin: searched, or read from the search
    set pin [dict get $run pin]
    set node [deck::node $pin]
    set edge [dict get $run edge]
    if {$kind eq "search"} {
        lappend lines {*}[deck::search_cap $run $vdd]
    } elseif {[dict get $run drive $pin] eq "buffer"} {
        lappend lines "alter @c${node}_net\[capacitance\] = \$[deck::search_variable $run]"
    }

    set end [plan::window [dict get $run slew] [dict get $run load_index]]
    # Run a little past the window, so that the last find lies inside the data.
    lappend lines "tran 1p [deck::ns [expr {$end + $char::max_step}]] 0 [deck::ns $char::max_step]"
    set t0 [deck::ns $char::edge_at]
    set out [deck::node [dict get $run output]]
    set lower [expr {$char::slew_lower * $vdd}]
    set upper [expr {$char::slew_upper * $vdd}]
    set middle [expr {$char::delay_threshold * $vdd}]
    set measures {}
    switch -- $kind {
        timing {
            set out_edge [dict get $run out_edge]
            lappend measures "${id}_d trig v($node) val=$middle td=$t0 $edge=1 targ v($out) val=$middle td=$t0 $out_edge=1"
            lappend measures [deck::transition ${id}_s $out $out_edge $lower $upper $t0]
            lappend measures "${id}_qp integ i(vvpwr) from=$t0 to=[deck::ns $end]"
            lappend measures "${id}_qb integ i(vvpb) from=$t0 to=[deck::ns $end]"
            if {[dict get $run drive $pin] eq "buffer"} {
                lappend measures [deck::transition ${id}_pt $node $edge $lower $upper $t0]
            }
        }
        cap {
            lappend measures "${id}_qin integ i(v${node}_in) from=$t0 to=[deck::ns $end]"
        }
        energy {
            lappend measures "${id}_qp integ i(vvpwr) from=$t0 to=[deck::ns $end]"
            lappend measures "${id}_qb integ i(vvpb) from=$t0 to=[deck::ns $end]"
        }
        search {
            lappend measures [deck::transition ${id}_pt $node $edge $lower $upper $t0]
        }
    }
    lappend measures "${id}_o0 find v($out) at=$t0" "${id}_o1 find v($out) at=[deck::ns $end]"
    foreach measure $measures {
        lappend lines "meas tran $measure"
    }
    if {$kind eq "search"} {
        lappend lines {*}[deck::search_keep $run $id]
    }

    # Drop the run's vectors, which would otherwise pile up over a piece.
    lappend lines "echo char_done $id" "destroy all"
    return $lines
}

proc deck::transition {name node edge lower upper t0} {
    if {$edge eq "rise"} {
        return "$name trig v($node) val=$lower td=$t0 rise=1 targ v($node) val=$upper td=$t0 rise=1"
    }
    return "$name trig v($node) val=$upper td=$t0 fall=1 targ v($node) val=$lower td=$t0 fall=1"
}

# Name part of a diffusion pin's search in one side state and edge.
proc deck::search_stem {run} {
    return "[deck::node [dict get $run pin]]_s[dict get $run state]_[dict get $run edge]"
}

# Control variable that holds the net capacitance of a diffusion pin's side
# state, edge and index.
proc deck::search_variable {run} {
    return "c_[deck::search_stem $run]_[dict get $run slew_index]"
}

# Set the net capacitance before a search run: the chord of both fitting
# runs, then a secant to the fitting run on the other side of the target,
# then a secant through the last two steps.
proc deck::search_cap {run vdd} {
    set node [deck::node [dict get $run pin]]
    set stem [deck::search_stem $run]
    set step [dict get $run step]
    if {$step in {fit0 fit1}} {
        return [list "alter @c${node}_net\[capacitance\] = [deck::farads [dict get $run cap]]"]
    }
    set variable [deck::search_variable $run]
    set target [format %.6ge-9 [dict get $run slew]]
    set big [format %.6ge-12 $char::search_big]
    switch -- $step {
        chord {
            set lines [list "let c = ($target - \$f0_$stem) / \$slope_$stem"]
        }
        bracket {
            set lines [list "let c1 = \$c1_$variable" "let g1 = \$g1_$variable" "if g1 > $target" \
                           "let c = c1 * ($target - \$f0_$stem) / (g1 - \$f0_$stem)" "else" \
                           "let c = c1 + ($target - g1) * ($big - c1) / (\$f1_$stem - g1)" "end"]
        }
        secant {
            # Two equal edges leave the second step's capacitance as it is.
            set lines [list "let c1 = \$c1_$variable" "let c2 = \$$variable" "let g1 = \$g1_$variable" \
                           "let g2 = \$g2_$variable" "let c = c2" "if abs(g2 - g1) > 0" \
                           "let c = c2 + ($target - g2) * (c2 - c1) / (g2 - g1)" "end"]
        }
    }
    lappend lines "if c < 0" "let c = 0" "end" "set $variable = \"\$&c\"" "alter @c${node}_net\[capacitance\] = \$$variable"
    return $lines
}

# Keep what a search run found for the later runs.
proc deck::search_keep {run id} {
    set stem [deck::search_stem $run]
    switch -- [dict get $run step] {
        fit0 {
            return [list "set f0_$stem = \"\$&${id}_pt\""]
        }
        fit1 {
            set big [format %.6ge-12 $char::search_big]
            return [list "set f1_$stem = \"\$&${id}_pt\"" "let slope = (${id}_pt - \$f0_$stem) / $big" "set slope_$stem = \"\$&slope\""]
        }
        chord {
            set variable [deck::search_variable $run]
            return [list "set c1_$variable = \$$variable" "set g1_$variable = \"\$&${id}_pt\""]
        }
        bracket {
            set variable [deck::search_variable $run]
            return [list "set g2_$variable = \"\$&${id}_pt\""]
        }
        secant {
            set variable [deck::search_variable $run]
            return [list "echo $variable = \$$variable"]
        }
    }
}

# Operating point: supply and input currents, output and pass node levels.
proc deck::leak {cell id} {
    set lines [list op]
    set names {}
    foreach source {vvpwr vvpb vvgnd vvnb} {
        lappend lines "let ${id}_$source = i($source)"
        lappend names ${id}_$source
    }
    foreach pin [dict get $cell inputs] {
        set node [deck::node $pin]
        lappend lines "let ${id}_in_$node = i(v${node}_in)"
        lappend names ${id}_in_$node
    }
    foreach pin [dict get $cell outputs] {
        lappend lines "let ${id}_out_[deck::node $pin] = v([deck::node $pin])"
        lappend names ${id}_out_[deck::node $pin]
    }
    if {[dict get $cell pass_node] ne ""} {
        lappend lines "let ${id}_pass = v(xdut.[deck::node [dict get $cell pass_node]])"
        lappend names ${id}_pass
    }
    lappend lines "print [join $names]"
    return $lines
}
