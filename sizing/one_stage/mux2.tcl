# one-stage ma_spl_mux2_1 over the cell description
namespace eval ::cell {
    variable stage one
    variable diffusion {}
    variable network {{N S !A1 !A0}}
}
