# Layout procedures for marrow cells

source [file join [file dirname [file normalize [info script]]] .. template sky130_hd.tcl]

namespace eval layout {
    variable width 0
    variable ports {}
}

# a value in um as Magic reads it, on the 5 nm grid
proc layout::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

# set the box to a rectangle in um
proc layout::place_box {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc layout::rect {layer x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    paint $layer
}

# start a row cell of the given number of sites
proc layout::begin {name sites} {
    variable width
    variable ports

    # port order from the cell description
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root cells $name cell.tcl]
    set ports $::cell::ports
    if {$::cell::name ne $name || $::cell::sites != $sites} {
        error "layout: $name does not match its cell description"
    }
    set width [expr {$sites * $template::site_width}]
    set height $template::row_height
    load $name -silent
    snap internal

    # abutment box
    property FIXED_BBOX [um 0] [um 0] [um $width] [um $height]

    # rails on li1 and met1, with mcon every site
    set half [expr {$template::rail_width / 2.0}]
    foreach y [list 0 $height] {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        rect locali 0 [expr {$y - 0.085}] $width [expr {$y + 0.085}]
        for {set site 0} {$site < $sites} {incr site} {
            set x [expr {$site * $template::site_width + 0.23}]
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    # nwell across the cell, past each side
    lassign $template::nwell_y well_bottom well_top
    set overhang $template::nwell_overhang
    rect nwell [expr {-$overhang}] $well_bottom [expr {$width + $overhang}] $well_top

    # implant bands and the standard-cell marker as mask hints
    lassign $template::nsdm_y bottom top
    property MASKHINTS_NSDM [um 0] [um $bottom] [um $width] [um $top]
    lassign $template::psdm_y bottom top
    property MASKHINTS_PSDM [um 0] [um $bottom] [um $width] [um $top]
    lassign $template::npc_y bottom top
    property MASKHINTS_NPC [um 0] [um $bottom] [um $width] [um $top]
    lassign $template::hvtp_band_y bottom top
    property MASKHINTS_HVTP [um 0] [um $bottom] [um $width] [um $top]
    property MASKHINTS_STDCELL [um 0] [um 0] [um $width] [um $height]
}

# finish the cell: supply ports and LEF properties
proc layout::finish {} {
    variable width
    set height $template::row_height
    set half [expr {$template::rail_width / 2.0}]

    # supply and body ports
    port_label VGND metal1 0 [expr {-$half}] $width $half ground
    port_label VPWR metal1 0 [expr {$height - $half}] $width [expr {$height + $half}] power
    port_label VPB nwell 0.145 [expr {$height - 0.085}] 0.315 [expr {$height + 0.085}] power
    rect pwell 0.145 -0.085 0.315 0.085
    port_label VNB pwell 0.145 -0.085 0.315 0.085 ground

    # keep pMOS gates clear of the hvtp band, which no DRC deck here checks
    lassign $template::hvtp_band_y band_bottom
    place_box 0 [expr {$band_bottom - $template::hvtp_gate_gap}] $width $height
    select clear
    select area pfet
    set gates [lindex [what -list] 0]
    select clear
    if {[llength $gates]} {
        error "layout: a pMOS gate lies within $template::hvtp_gate_gap um of the hvtp band at y = $band_bottom um"
    }

    property LEFclass CORE
    property LEFsite $template::site_name
    property LEFsymmetry "X Y"
    place_box 0 0 $width $height
}

# a label that is a port, on the given layer and box
proc layout::port_label {name layer x0 y0 x1 y1 {use signal} {direction inout}} {
    variable ports
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "layout: port $name is not in the cell description"
    }
    place_box $x0 $y0 $x1 $y1
    label $name FreeSans 0.2um 0 0 0 c $layer
    select area label
    port make [expr {$index + 1}]
    port use $use
    port class $direction
    select clear
}

# a label that names an inner net, so that extraction and probes keep the name
proc layout::net_label {name layer x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# Whether a rectangle holds a met1 grid point with its mcon inside. Edges are
# compared within 1 nm, because the track sums carry rounding and the layout
# grid is 5 nm.
proc layout::holds_grid_point {x0 y0 x1 y1} {
    for {set column 0} {$template::track_offset + $column * $template::track_pitch < $x1} {incr column} {
        for {set row 0} {$template::track_offset + $row * $template::track_pitch < $y1} {incr row} {
            set x [expr {$template::track_offset + $column * $template::track_pitch}]
            set y [expr {$template::track_offset + $row * $template::track_pitch}]
            if {$x - 0.085 >= $x0 - 0.001 && $x + 0.085 <= $x1 + 0.001 && $y - 0.085 >= $y0 - 0.001 && $y + 0.085 <= $y1 + 0.001} {
                return 1
            }
        }
    }
    return 0
}

# a signal pin: an li1 rectangle, labelled whole, that a met1 grid point lies in
proc layout::pin {name direction x0 y0 x1 y1} {
    if {![holds_grid_point $x0 $y0 $x1 $y1]} {
        error "layout: pin $name holds no met1 grid point"
    }
    rect locali $x0 $y0 $x1 $y1
    port_label $name locali $x0 $y0 $x1 $y1 signal $direction
}

# diffusion from x0 to x1 and y0 to y1; type ndiff or pdiff
proc layout::diffusion {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
}

# a vertical poly gate of the given length centred at x, from y0 to y1
proc layout::gate {x y0 y1 length} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# mark a channel as nfet_01v8_lvt
proc layout::lvt {x0 y0 x1 y1} {
    rect nmoslvt $x0 $y0 $x1 $y1
}

# diffusion contact cuts centred at x, one per bottom edge in the list, with li
# reaching 0.08 past the cuts along the given axis
proc layout::diffusion_contact {type x bottoms {axis vertical}} {
    set contact [expr {$type eq "ndiff" ? "ndiffc" : "pdiffc"}]
    foreach bottom $bottoms {
        rect $contact [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] [expr {$bottom + 0.17}]
    }
    set low [tcl::mathfunc::min {*}$bottoms]
    set high [expr {[tcl::mathfunc::max {*}$bottoms] + 0.17}]
    if {$axis eq "vertical"} {
        rect locali [expr {$x - 0.085}] [expr {$low - 0.08}] [expr {$x + 0.085}] [expr {$high + 0.08}]
    } else {
        rect locali [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
    }
}

# a poly contact centred at x, y; the poly and li pads reach 0.08 past the cut along the given axis
proc layout::poly_contact {x y {axis vertical}} {
    if {$axis eq "vertical"} {
        set poly_x 0.135
        set poly_y 0.165
        set li_x 0.085
        set li_y 0.165
    } else {
        set poly_x 0.165
        set poly_y 0.135
        set li_x 0.165
        set li_y 0.085
    }
    rect poly [expr {$x - $poly_x}] [expr {$y - $poly_y}] [expr {$x + $poly_x}] [expr {$y + $poly_y}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - $li_x}] [expr {$y - $li_y}] [expr {$x + $li_x}] [expr {$y + $li_y}]
}

# an mcon between li1 and met1 centred at x, y, with its met1 pad
proc layout::via_li {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc layout::wire {layer x0 y0 x1 y1} {
    rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}
