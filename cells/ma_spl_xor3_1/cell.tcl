# ma_spl_xor3_1 cell description

namespace eval ::cell {
    variable name          ma_spl_xor3_1
    variable ports         {A B C VGND VNB VPB VPWR X}
    variable inputs        {A B C}
    variable outputs       {X}
    variable function      {X = A ^ B ^ C}
    # two output stages: a restoring inverter on N gates the restore pMOS, and
    # an output inverter drives X
    variable stage         two
    # C reaches the sources of the pass network; A and B drive gates only
    variable diffusion     {C}
    # C carries two pass devices, the gates of its own inverter and, in the
    # arc, the pass node, so buf_1 alone gives it a 312 ps rise at
    # ss_n40C_1v60 with A and B equal; the index starts above it
    variable diffusion_slews {0.32 0.47 0.69 1.02 1.5}
    # restored node of the pass network, labelled in the layout
    variable pass_node     N
    # pass network as {node variable one zero}, from the root; BDD order A, B,
    # C, with the node of C taken as the pin and its complement from a local
    # inverter, so no path is deeper than 2
    variable network       {{N A N1 N0} {N1 B C !C} {N0 B !C C}}
    variable three_state   {}
    variable clocks        {}
    # largest ratio of any arc at fs and sf to the locked ss corner of the same
    # temperature, rounded up; benches/cross measures it in make test, and
    # tools/derate_check.tcl holds these to its figures
    variable cross_ratio   {ss_100C_1v60 {fs 1.05 sf 0.82} ss_n40C_1v60 {fs 1.09 sf 0.91}}
    variable paired        sky130_fd_sc_hd__xor3_1
    variable sites         34
}
