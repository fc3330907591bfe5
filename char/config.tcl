# Characterisation settings

namespace eval char {
    # Table indices: input transition in ns (20 to 80 %), output load in pF.
    variable slews {0.01 0.04 0.15 0.5 1.5}
    variable loads {0.0005 0.002 0.006 0.018 0.05}
    variable max_transition 1.5
    variable max_capacitance 0.05

    # Diffusion pins are indexed by their own transition behind buf_1 in the
    # arc. The first value must be at or above buf_1's bare edge on the
    # selected pin in every side state and at every corner, because the
    # search can only add capacitance. This index fits ma_spl_mux2_1, whose
    # A0 rises in 115 ps at ss_n40C_1v60; a cell with a slower pin sets its
    # own (diffusion_slews in its cell.tcl).
    variable diffusion_slews {0.12 0.22 0.42 0.8 1.5}
    variable driver sky130_fd_sc_hd__buf_1
    variable driver_slew 0.05

    # Net capacitance search: two fitting runs, then three steps, which must
    # land within this share of the target transition. The pin's own
    # transition in every timing run must lie as close to its index.
    variable search_big 0.1
    variable search_tolerance 0.01

    # Thresholds, as shares of the swing
    variable delay_threshold 0.5
    variable slew_lower 0.2
    variable slew_upper 0.8

    # Capacitance and pin energy are taken at this transition and the first load.
    variable quick_slew 0.05

    # Window after each edge, in ns, by load index: 1.5 times the slowest
    # delay plus transition of ma_spl_mux2_1 at ss_n40C_1v60 (1.62, 1.68,
    # 1.81, 2.23 and 3.39 ns). Every run checks that its output has settled.
    variable edge_at 0.1
    variable settle {2.5 2.6 2.8 3.4 5.1}

    # An output within this share of vdd of its rail has settled.
    variable settled 0.05

    # Series resistors that connect a diffusion pin to its ideal source or to buf_1
    variable series_on 1e-3
    variable series_off 1e12

    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    variable max_step 0.02

    # Transients for the whole library at the three corners, and the time
    # of one on one core, by kind of cell (plan, budgets)
    variable budget {combinational 7500 flipflop 2000}
    variable transient_time {combinational 0.15 flipflop 0.6}
}

# Whole text of a file.
proc char::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Transition index of an input pin of a cell.
proc char::pin_slews {cell pin} {
    variable slews
    variable diffusion_slews
    if {$pin ni [dict get $cell diffusion]} {
        return $slews
    }
    if {[dict exists $cell diffusion_slews] && [dict get $cell diffusion_slews] ne ""} {
        return [dict get $cell diffusion_slews]
    }
    return $diffusion_slews
}
