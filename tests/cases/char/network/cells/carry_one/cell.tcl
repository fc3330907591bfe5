# carry_one cell description

namespace eval ::cell {
    variable name          carry_one
    variable ports         {A B C VGND VNB VPB VPWR X}
    variable inputs        {A B C}
    variable outputs       {X}
    variable function      {X = (A & B) | (A & C) | (B & C)}
    # C reaches the network through a local inverter
    variable diffusion     {}
    variable stage         one
    # restored node of the pass network, labelled in the layout
    variable pass_node     N
    variable network       {{N A N1 N0} {N1 B VGND !C} {N0 B !C VPWR}}
    variable three_state   {}
    variable clocks        {}
    variable paired        sky130_fd_sc_hd__maj3_1
    variable sites         20
}
