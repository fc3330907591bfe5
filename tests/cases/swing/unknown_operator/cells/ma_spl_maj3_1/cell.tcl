# ma_spl_maj3_1 cell description

namespace eval ::cell {
    variable name          ma_spl_maj3_1
    variable ports         {A B C VGND VNB VPB VPWR X}
    variable inputs        {A B C}
    variable outputs       {X}
    variable function      {X = MAJ(A, B, C)}
    variable diffusion     {C}
    variable pass_node     N
    variable three_state   {}
    variable clocks        {}
    variable paired        sky130_fd_sc_hd__maj3_1
    variable sites         16
}
