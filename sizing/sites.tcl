# Site estimate of a sizing point

namespace eval sizing {
    # drawn dimensions in um, from the mux2 layout: a contacted gate adds one
    # poly pitch to its strip, a strip has its two end contacts, an lvt device
    # drawn as one finger with its gate along the strip is as long as it is wide
    variable pitch 0.43
    variable ends 0.29
    variable gap 0.27
    variable lvt_gap 0.30
    variable margin 0.465
    variable site 0.46
    # a restore pMOS of length L takes 0.65 um plus L along the row
    variable restore_extra 0.65
}

# length of a strip of contacted gates
proc sizing::strip {gates} {
    variable pitch
    variable ends
    return [expr {$gates * $pitch + $ends}]
}

# length of a device with nf fingers, drawn along the strip when it has one
# finger and is wider than a plain strip would hold
proc sizing::folded {w nf} {
    if {$nf == 1 && $w > 0.65} {
        return $w
    }
    return [strip $nf]
}

# strips of a group of lvt pass devices, each {w nf}, and the gates of
# plain devices that share their diffusion; a finger wider than the strip's
# 0.5 um is drawn as its own device with its gate along the strip
proc sizing::pass_strips {devices {shared 0}} {
    set gates $shared
    set strips {}
    foreach device $devices {
        lassign $device w nf
        if {$w / $nf > 0.5 + 1e-9} {
            if {$nf != 1} {
                error "sizing: an lvt pass strip holds fingers of at most 0.5 um, not [expr {$w / $nf}]"
            }
            lappend strips [list [expr {$w + 0.29}] 1]
        } else {
            incr gates $nf
        }
    }
    if {$gates} {
        lappend strips [list [strip $gates] 1]
    }
    return $strips
}

# length of a row of strips, each {length lvt}, with its end margins
proc sizing::row_length {strips} {
    variable gap
    variable lvt_gap
    variable margin
    set length $margin
    set previous {}
    foreach strip $strips {
        lassign $strip size lvt
        if {$previous ne {}} {
            set length [expr {$length + ($lvt || $previous ? $lvt_gap : $gap)}]
        }
        set length [expr {$length + $size}]
        set previous $lvt
    }
    return $length
}

# sites of a point: the longer of its nMOS and pMOS rows
proc sizing::sites {cell stage point} {
    variable site
    variable restore_extra
    set p [parameters $cell $stage $point]
    dict with p {}
    set restore [expr {$restore_l + $restore_extra}]
    switch -- $cell,$stage {
        ma_spl_mux2_1,two {
            set n [list [list [strip 1] 0] {*}[pass_strips [list [list $pass_w $pass_nf] [list $pass_w $pass_nf]]] \
                        [list [folded $trip_nw $trip_nf] 1] [list [strip 1] 0]]
            set p [list [list [strip 1] 0] [list $restore 0] [list [expr {[strip 1] + $trip_pl - 0.15}] 0] [list [strip $out_pf] 0]]
        }
        ma_spl_mux2_1,one {
            # the leaf inverters share the pass strip at its two ends
            set n [list [list [strip 1] 0] {*}[pass_strips [list [list $pass_w $pass_nf] [list $pass_w $pass_nf]] 2] \
                        [list [folded $out_nw $out_nf] 1]]
            set p [list [list [strip 3] 0] [list $restore 0] [list [expr {[strip $out_pf] + $out_pl - 0.15}] 0]]
        }
        ma_spl_maj3_1,two {
            set n [list [list [strip 2] 0] {*}[pass_strips [list [list $a_w $a_nf] [list $a_w $a_nf]] 2] \
                        {*}[pass_strips [list [list $c_w $c_nf] [list $c_w $c_nf]]] [list [folded $trip_nw $trip_nf] 1] [list [strip 1] 0]]
            set p [list [list [strip 2] 0] [list $restore 0] [list [expr {[strip 1] + $trip_pl - 0.15}] 0] [list [strip $out_pf] 0]]
        }
        ma_spl_maj3_1,one {
            set n [list [list [strip 2] 0] [list [strip 1] 0] {*}[pass_strips [list [list $a_w $a_nf] [list $a_w $a_nf]] 2] \
                        {*}[pass_strips [list [list $c_w $c_nf] [list $c_w $c_nf]]] [list [folded $out_nw $out_nf] 1]]
            set p [list [list [strip 3] 0] [list $restore 0] [list [expr {[strip $out_pf] + $out_pl - 0.15}] 0]]
        }
        ma_spl_xor3_1,two {
            set n [list [list [strip 3] 0] {*}[pass_strips [list [list $a_w $a_nf] [list $a_w $a_nf] \
                        [list $b_w $b_nf] [list $b_w $b_nf] [list $b_w $b_nf] [list $b_w $b_nf]]] \
                        [list [folded $trip_nw $trip_nf] 1] [list [strip 1] 0]]
            set p [list [list [strip 3] 0] [list $restore 0] [list [expr {[strip 1] + $trip_pl - 0.15}] 0] [list [strip $out_pf] 0]]
        }
        ma_spl_xor3_1,one {
            set n [list [list [strip 3] 0] {*}[pass_strips [list [list $a_w $a_nf] [list $a_w $a_nf] \
                        [list $b_w $b_nf] [list $b_w $b_nf] [list $b_w $b_nf] [list $b_w $b_nf]]] \
                        [list [folded $out_nw $out_nf] 1]]
            set p [list [list [strip 3] 0] [list $restore 0] [list [expr {[strip $out_pf] + $out_pl - 0.15}] 0]]
        }
    }
    set length [expr {max([row_length $n], [row_length $p])}]
    return [expr {int(ceil($length / $site - 1e-9))}]
}
