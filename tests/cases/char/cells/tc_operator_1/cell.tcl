# test cell with an unknown operator

namespace eval ::cell {
    variable name          tc_operator_1
    variable ports         {A B VGND VNB VPB VPWR X}
    variable inputs        {A B}
    variable outputs       {X}
    variable function      {X = A + B}
    variable diffusion     {}
    variable three_state   {}
    variable clocks        {}
    variable paired        none
    variable sites         4
}
