# one-stage ma_spl_maj3_1 over the cell description
namespace eval ::cell {
    variable stage one
    variable diffusion {}
    variable network {{N A N1 N0} {N1 B VGND !C} {N0 B !C VPWR}}
}
