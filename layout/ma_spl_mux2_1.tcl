# ma_spl_mux2_1 layout

source [file join [file dirname [file normalize [info script]]] procs.tcl]
namespace eval layout {

begin ma_spl_mux2_1 14

# select inverter: S to SB
diffusion ndiff 0.20 0.235 0.92 0.655
diffusion pdiff 0.20 1.485 0.92 1.905
gate 0.56 0.105 2.035 0.15
diffusion_contact ndiff 0.345 {0.36}
wire locali 0.26 0 0.43 0.44
diffusion_contact pdiff 0.345 {1.61}
wire locali 0.26 1.53 0.43 2.72
diffusion_contact ndiff 0.775 {0.36}
diffusion_contact pdiff 0.775 {1.61}
wire locali 0.69 0.28 0.86 1.86
poly_contact 0.37 1.16 vertical
wire poly 0.37 1.025 0.56 1.295

# pass network, two fingers each: N | S | A1 | S | N | SB | A0 | SB | N
# The strip sits 0.37 um up so that its lvtn keeps 0.19 um from the VGND edge.
diffusion ndiff 1.375 0.37 3.385 0.87
foreach x {1.735 2.165 2.595 3.025} {
    gate $x 0.24 1.0 0.15
    lvt [expr {$x - 0.075}] 0.37 [expr {$x + 0.075}] 0.87
}

# N contacts low, joined under the strip; A1 and A0 contacts high
diffusion_contact ndiff 1.52 {0.41}
diffusion_contact ndiff 2.38 {0.41}
diffusion_contact ndiff 3.24 {0.41}
wire locali 1.435 0.255 3.325 0.425
diffusion_contact ndiff 1.95 {0.66} horizontal
diffusion_contact ndiff 2.81 {0.66} horizontal
net_label N locali 1.435 0.255 3.325 0.425

# S on poly from the select inverter gate to both A1 gates
wire poly 0.485 0.945 2.24 1.095

# SB onto both A0 gates, on met1
wire poly 2.52 0.945 3.1 1.095
poly_contact 2.81 1.2 horizontal
via_li 0.775 1.2
via_li 2.81 1.2
wire metal1 0.775 1.085 2.81 1.315

# restore pMOS, vertical gate of restore_length, one contact on N
diffusion pdiff 1.375 1.485 2.525 1.905
rect poly 1.66 1.355 2.16 2.06
diffusion_contact pdiff 1.52 {1.61}
wire locali 1.435 0.33 1.605 1.86
diffusion_contact pdiff 2.38 {1.61}
wire locali 2.295 1.53 2.465 2.72
poly_contact 1.91 2.225 vertical

# N over to the restoring inverter gates
wire locali 3.155 0.255 3.325 1.325
wire locali 3.155 0.995 3.535 1.325
poly_contact 3.45 1.16 vertical

# restoring pull-down, one lvt gate along the strip, NB above and VGND below
# Draw it wide and unfolded, because three 0.5 um fingers carry half the
# current of one 1.5 um device near threshold at ss -40 C.
diffusion ndiff 3.685 0.135 5.185 0.815
wire poly 3.46 0.40 5.315 0.55
wire poly 3.46 0.40 3.61 1.025
lvt 3.685 0.40 5.185 0.55
foreach x {3.83 4.235 4.635 5.04} {
    rect ndiffc [expr {$x - 0.085}] 0.175 [expr {$x + 0.085}] 0.345
    rect ndiffc [expr {$x - 0.085}] 0.605 [expr {$x + 0.085}] 0.775
}
wire locali 3.645 0 5.225 0.345
wire locali 3.645 0.605 5.225 0.775

# pMOS of the restoring inverter, gate from the N poly
diffusion pdiff 3.855 1.485 4.575 1.905
wire poly 3.45 1.025 4.29 1.295
gate 4.215 1.025 2.035 0.15
diffusion_contact pdiff 4.0 {1.61}
diffusion_contact pdiff 4.43 {1.61}
wire locali 4.345 1.53 4.515 2.72

# NB: the pull-down and pMOS drains, the output gate, and the restore gate on met1
wire locali 3.915 0.605 4.085 2.31
wire locali 3.915 1.075 5.765 1.245
poly_contact 5.68 1.16 vertical
via_li 1.91 2.225
via_li 4.0 2.225
wire metal1 1.91 2.11 4.0 2.34

# output inverter NB to X
diffusion ndiff 5.455 0.235 6.175 0.885
diffusion pdiff 5.455 1.485 6.175 2.135
gate 5.815 0.105 2.265 0.15
diffusion_contact ndiff 5.60 {0.36}
wire locali 5.515 0 5.685 0.61
diffusion_contact pdiff 5.60 {1.865}
wire locali 5.515 1.785 5.685 2.72
diffusion_contact ndiff 6.03 {0.335}
diffusion_contact pdiff 6.03 {1.525 1.865}
wire locali 5.945 0.255 6.115 2.115

# pins
pin A1 input 1.785 0.595 2.115 0.935
pin A0 input 2.645 0.595 2.975 0.935
pin S input 0.085 0.995 0.455 1.325
pin X output 5.865 1.525 6.115 2.115

finish
}
