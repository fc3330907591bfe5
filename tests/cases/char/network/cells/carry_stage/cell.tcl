# carry_stage cell description

namespace eval ::cell {
    variable name          carry_stage
    variable ports         {A B C VGND VNB VPB VPWR X}
    variable inputs        {A B C}
    variable outputs       {X}
    variable function      {X = (A & B) | (A & C) | (B & C)}
    # C reaches the sources of the pass network; A and B drive gates only
    variable diffusion     {C}
    variable stage         three
    # restored node of the pass network, labelled in the layout
    variable pass_node     N
    variable network       {{N A N1 N0} {N1 B VPWR C} {N0 B C VGND}}
    variable three_state   {}
    variable clocks        {}
    variable paired        sky130_fd_sc_hd__maj3_1
    variable sites         20
}
