# ma_spl_mux2_1 cell description

namespace eval ::cell {
    variable name          ma_spl_mux2_1
    variable ports         {A0 A1 S VGND VNB VPB VPWR X}
    variable inputs        {A0 A1 S}
    variable outputs       {X}
    variable function      {X = (S & A1) | (!S & A0)}
    # two output stages: a restoring inverter on N gates the restore pMOS, and
    # an output inverter drives X
    variable stage         two
    # A0 and A1 reach the sources of the pass network
    variable diffusion     {A0 A1}
    # restored node of the pass network, labelled in the layout
    variable pass_node     N
    # pass network as {node variable one zero}, from the root
    variable network       {{N S A1 A0}}
    variable three_state   {}
    variable clocks        {}
    # largest ratio of any arc at fs and sf to the locked ss corner of the same
    # temperature, rounded up; benches/cross measures it in make test, and
    # tools/derate_check.tcl holds these to its figures
    variable cross_ratio   {ss_100C_1v60 {fs 0.99 sf 0.85} ss_n40C_1v60 {fs 1.19 sf 0.94}}
    variable paired        sky130_fd_sc_hd__mux2_1
    variable sites         14
}
