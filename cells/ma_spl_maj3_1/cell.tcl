# ma_spl_maj3_1 cell description

namespace eval ::cell {
    variable name          ma_spl_maj3_1
    variable ports         {A B C VGND VNB VPB VPWR X}
    variable inputs        {A B C}
    variable outputs       {X}
    variable function      {X = (A & B) | (A & C) | (B & C)}
    # one output stage: X gates the restore pMOS, and C reaches the pass
    # network through a local inverter, so no pin is a diffusion input
    variable stage         one
    variable diffusion     {}
    # restored node of the pass network, labelled in the layout
    variable pass_node     N
    # pass network as {node variable one zero}, from the root; BDD order A, B, C,
    # with complemented leaves, so N is the majority's complement
    variable network       {{N A N1 N0} {N1 B VGND !C} {N0 B !C VPWR}}
    variable three_state   {}
    variable clocks        {}
    # largest ratio of any arc at fs and sf to the locked ss corner of the same
    # temperature, rounded up; benches/cross measures it in make test, and
    # tools/derate_check.tcl holds these to its figures
    variable cross_ratio   {ss_100C_1v60 {fs 0.99 sf 0.85} ss_n40C_1v60 {fs 1.22 sf 0.94}}
    variable paired        sky130_fd_sc_hd__maj3_1
    variable sites         26
}
