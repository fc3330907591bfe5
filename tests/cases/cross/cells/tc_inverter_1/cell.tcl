# test cell with one inverting input

namespace eval ::cell {
    variable name          tc_inverter_1
    variable ports         {A VGND VNB VPB VPWR Y}
    variable inputs        {A}
    variable outputs       {Y}
    variable function      {Y = !A}
    variable diffusion     {}
    variable three_state   {}
    variable clocks        {}
    variable paired        none
    variable sites         3
}
