# one-stage ma_spl_xor3_1 over the cell description
namespace eval ::cell {
    variable stage one
    variable network {{N A N1 N0} {N1 B !C C} {N0 B C !C}}
}
