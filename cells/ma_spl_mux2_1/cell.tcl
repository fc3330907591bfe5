# ma_spl_mux2_1 cell description

namespace eval ::cell {
    variable name          ma_spl_mux2_1
    variable ports         {A0 A1 S VGND VNB VPB VPWR X}
    variable inputs        {A0 A1 S}
    variable outputs       {X}
    variable function      {X = (S & A1) | (!S & A0)}
    # A0 and A1 reach the sources of the pass network
    variable diffusion     {A0 A1}
    # restored node of the pass network, labelled in the layout
    variable pass_node     N
    # pass network as {node variable one zero}, from the root
    variable network       {{N S A1 A0}}
    variable three_state   {}
    variable clocks        {}
    variable paired        sky130_fd_sc_hd__mux2_1
    variable sites         14
}
