# test cell with two gate inputs and recorded cross-corner ratios

namespace eval ::cell {
    variable name          tc_and_1
    variable ports         {A B VGND VNB VPB VPWR X}
    variable inputs        {A B}
    variable outputs       {X}
    variable function      {X = A & B}
    variable diffusion     {}
    variable three_state   {}
    variable clocks        {}
    variable paired        none
    variable sites         4
    variable cross_ratio   {ss_100C_1v60 {fs 0.99 sf 0.85} ss_n40C_1v60 {fs 1.19 sf 0.94}}
}
