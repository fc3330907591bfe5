# probe cell description

namespace eval ::cell {
    variable name          probe
    variable ports         {VGND VNB VPB VPWR}
    variable inputs        {}
    variable outputs       {}
    variable function      {}
    variable diffusion     {}
    variable three_state   {}
    variable clocks        {}
    variable paired        {}
    variable sites         3
}
