# two-stage ma_spl_mux2_1 over the cell description
namespace eval ::cell {
    variable stage two
    variable diffusion {A0 A1}
}
