# two-stage ma_spl_maj3_1 over the cell description
namespace eval ::cell {
    variable stage two
    variable diffusion {C}
    variable diffusion_slews {0.13 0.25 0.45 0.85 1.5}
}
