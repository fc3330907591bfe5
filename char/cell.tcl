# Cell descriptions and their logic

namespace eval cell_logic {}

# Load cells/CELL/cell.tcl into a dict.
proc cell_logic::load {root name} {
    set path [file join $root cells $name cell.tcl]
    if {![file readable $path]} {
        error "cell: no description $path"
    }
    namespace eval ::cell {}
    namespace delete ::cell
    uplevel #0 [list source $path]
    set found [dict create]
    foreach key {name ports inputs outputs function diffusion three_state clocks paired sites} {
        if {![info exists ::cell::$key]} {
            error "cell: $path does not set $key"
        }
        dict set found $key [set ::cell::$key]
    }
    foreach key {pass_node network diffusion_slews cross_ratio} {
        dict set found $key [expr {[info exists ::cell::$key] ? [set ::cell::$key] : ""}]
    }
    dict set found stage [expr {[info exists ::cell::stage] ? $::cell::stage : "two"}]
    if {[dict get $found stage] ni {one two}} {
        error "cell: $path has output stage '[dict get $found stage]', neither one nor two"
    }
    namespace delete ::cell
    if {[dict get $found name] ne $name} {
        error "cell: $path describes [dict get $found name], not $name"
    }
    foreach pin [dict get $found diffusion] {
        if {$pin ni [dict get $found inputs]} {
            error "cell: diffusion pin $pin of $name is no input"
        }
    }
    cell_logic::functions $found
    if {[dict get $found network] ne ""} {
        cell_logic::check_network $found
    }
    return $found
}

# Value of a pass network node for a vector. The network is a list of
# {node variable one zero}: the node passes `one` when the variable is 1 and
# `zero` when it is 0, each another node, an input, an input's complement
# from a local inverter (!A), VPWR or VGND.
proc cell_logic::node_value {cell node vector {depth 0}} {
    if {[string index $node 0] eq "!" && [dict exists $vector [string range $node 1 end]]} {
        return [expr {![dict get $vector [string range $node 1 end]]}]
    }
    if {$node eq "VPWR"} {
        return 1
    }
    if {$node eq "VGND"} {
        return 0
    }
    if {[dict exists $vector $node]} {
        return [dict get $vector $node]
    }
    if {$depth > [llength [dict get $cell network]]} {
        error "cell: pass network of [dict get $cell name] loops through $node"
    }
    foreach row [dict get $cell network] {
        if {[llength $row] != 4} {
            error "cell: pass network row '$row' of [dict get $cell name] is not {node variable one zero}"
        }
        lassign $row name variable one zero
        if {$name ne $node} {
            continue
        }
        if {![dict exists $vector $variable]} {
            error "cell: pass network node $node of [dict get $cell name] selects on $variable, which is no input"
        }
        set next [expr {[dict get $vector $variable] ? $one : $zero}]
        return [cell_logic::node_value $cell $next $vector [expr {$depth + 1}]]
    }
    error "cell: pass network of [dict get $cell name] has no node $node"
}

# The pass node must follow the output over every vector, or its complement
# in a cell of one output stage.
proc cell_logic::check_network {cell} {
    set inverted [expr {[dict get $cell stage] eq "one"}]
    set output [lindex [dict get $cell outputs] 0]
    set node [dict get $cell pass_node]
    if {$node eq ""} {
        error "cell: [dict get $cell name] has a pass network but no pass node"
    }
    foreach vector [cell_logic::vectors [dict get $cell inputs]] {
        if {[cell_logic::node_value $cell $node $vector] != ([cell_logic::value $cell $output $vector] ^ $inverted)} {
            set relation [expr {$inverted ? "== $output" : "!= $output"}]
            error "cell: pass network of [dict get $cell name] gives $node $relation at [join [dict values $vector] {}]"
        }
    }
}

# Output -> Tcl expression over the inputs, from "X = expr; Y = expr".
proc cell_logic::functions {cell} {
    set found [dict create]
    foreach part [split [dict get $cell function] ";"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $part -> output text]} {
            error "cell: cannot read function '$part'"
        }
        if {$output ni [dict get $cell outputs]} {
            error "cell: function of $output, which is no output"
        }
        if {![regexp {^[A-Za-z0-9_ ()!&|^]+$} $text]} {
            error "cell: function of $output has an unknown operator: $text"
        }
        set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]
        foreach pin $names {
            if {$pin ni [dict get $cell inputs]} {
                error "cell: function of $output names $pin, which is no input"
            }
        }
        set expression [string map {& && | ||} $text]
        set expression [regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $expression {$v(\1)}]
        dict set found $output $expression
    }
    foreach output [dict get $cell outputs] {
        if {![dict exists $found $output]} {
            error "cell: no function for $output"
        }
    }
    return $found
}

# Value of an output for a vector (dict input -> 0/1).
proc cell_logic::value {cell output vector} {
    set expression [dict get [cell_logic::functions $cell] $output]
    foreach {pin level} $vector {
        set v($pin) $level
    }
    return [expr "($expression) ? 1 : 0"]
}

# Every vector over the inputs, in order of the inputs (first input most significant).
proc cell_logic::vectors {pins} {
    set found {{}}
    foreach pin $pins {
        set next {}
        foreach partial $found {
            lappend next [concat $partial [list $pin 0]] [concat $partial [list $pin 1]]
        }
        set found $next
    }
    return $found
}

# Sense in which the output follows the pin under a side state, or "" if it does not.
proc cell_logic::follows {cell pin output side} {
    set low [cell_logic::value $cell $output [concat $side [list $pin 0]]]
    set high [cell_logic::value $cell $output [concat $side [list $pin 1]]]
    if {$low == $high} {
        return ""
    }
    return [expr {$high ? "positive" : "negative"}]
}

# Side states of an arc: vectors of the other inputs under which the output follows the pin.
proc cell_logic::side_states {cell pin output} {
    set others [lsearch -all -inline -not -exact [dict get $cell inputs] $pin]
    set found {}
    foreach side [cell_logic::vectors $others] {
        set sense [cell_logic::follows $cell $pin $output $side]
        if {$sense ne ""} {
            lappend found [list $side $sense]
        }
    }
    return $found
}

# Side states under which the output does not follow the pin.
proc cell_logic::quiet_states {cell pin output} {
    set others [lsearch -all -inline -not -exact [dict get $cell inputs] $pin]
    set found {}
    foreach side [cell_logic::vectors $others] {
        if {[cell_logic::follows $cell $pin $output $side] eq ""} {
            lappend found $side
        }
    }
    return $found
}

# Liberty timing sense from the senses of the side states.
proc cell_logic::sense {states} {
    set senses [lsort -unique [lmap state $states {lindex $state 1}]]
    switch -- $senses {
        positive { return positive_unate }
        negative { return negative_unate }
        {negative positive} { return non_unate }
    }
    error "cell: no side state"
}

# Liberty function text from a cell's function.
proc cell_logic::liberty_function {cell output} {
    foreach part [split [dict get $cell function] ";"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $part -> name text] && $name eq $output} {
            return $text
        }
    }
    error "cell: no function for $output"
}
