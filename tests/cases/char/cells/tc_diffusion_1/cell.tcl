# test cell whose diffusion pin is no input

namespace eval ::cell {
    variable name          tc_diffusion_1
    variable ports         {A B VGND VNB VPB VPWR X}
    variable inputs        {A B}
    variable outputs       {X}
    variable function      {X = A & B}
    variable diffusion     {C}
    variable three_state   {}
    variable clocks        {}
    variable paired        none
    variable sites         4
}
