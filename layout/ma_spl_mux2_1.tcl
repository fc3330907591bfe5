# ma_spl_mux2_1 layout

source [file join [file dirname [file normalize [info script]]] procs.tcl]
namespace eval layout {

begin ma_spl_mux2_1 9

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

# pass network: A0 through SB, A1 through S, both onto N
# The strip sits 0.37 um up so that its lvtn keeps 0.19 um from the VGND edge.
diffusion ndiff 1.19 0.37 2.34 0.79
gate 1.55 0.24 1.16 0.15
gate 1.98 0.24 1.16 0.15
lvt 1.475 0.37 1.625 0.79
lvt 1.905 0.37 2.055 0.79
diffusion_contact ndiff 1.335 {0.495}
diffusion_contact ndiff 1.765 {0.495}
diffusion_contact ndiff 2.195 {0.495}

# SB onto the A0 gate
poly_contact 1.425 1.16 vertical
wire poly 1.425 1.025 1.55 1.295
wire locali 0.69 1.075 1.51 1.245

# S onto the A1 gate, on met1
poly_contact 2.19 1.16 horizontal
wire poly 1.98 1.025 2.19 1.295
via_li 0.37 1.16
via_li 2.19 1.16
wire metal1 0.37 1.045 2.19 1.275

# restore pMOS, gate across a vertical strip, one contact on N
diffusion pdiff 1.555 1.485 1.975 2.515
wire poly 1.425 1.75 2.46 2.25
diffusion_contact pdiff 1.765 {1.525}
diffusion_contact pdiff 1.765 {2.305}
wire locali 1.68 2.225 1.85 2.72
poly_contact 2.295 2.0 horizontal

# N from the pass network to the restore drain and the first inverter
wire locali 1.68 0.415 1.85 1.775
wire locali 1.68 1.445 2.695 1.615
wire locali 2.525 1.075 2.695 1.615
wire locali 2.525 1.075 3.125 1.245

# first inverter N to NB, output inverter NB to X
diffusion ndiff 2.805 0.235 4.0 0.885
diffusion pdiff 2.805 2.065 3.315 2.485
diffusion pdiff 3.315 1.485 4.0 2.485
gate 3.165 0.105 2.615 0.15
gate 3.64 0.105 2.615 0.15
poly_contact 2.96 1.16 horizontal
wire poly 2.96 0.995 3.165 1.325
poly_contact 3.59 1.16 vertical

# NB: both drains, the restore gate and the output gate
diffusion_contact ndiff 2.95 {0.335}
wire locali 2.865 0.255 3.035 0.805
diffusion_contact pdiff 2.95 {2.19}
wire locali 2.865 1.535 3.035 2.44
wire locali 2.865 0.635 3.535 0.805
wire locali 2.865 1.535 3.535 1.705
wire locali 3.365 0.635 3.535 1.705
wire locali 3.365 0.995 3.675 1.325
wire locali 2.13 1.915 3.035 2.085

# power contacts of both inverters
diffusion_contact ndiff 3.385 {0.275} horizontal
wire locali 3.3 0 3.47 0.445
diffusion_contact pdiff 3.385 {2.115}
wire locali 3.3 2.035 3.47 2.72

# X: drains joined on the right edge
diffusion_contact ndiff 3.855 {0.335}
diffusion_contact pdiff 3.855 {1.655 1.995}
wire locali 3.845 0.255 4.015 2.245

# pins
pin A0 input 1.105 0.415 1.42 0.745
pin A1 input 2.11 0.415 2.295 0.745
pin S input 0.085 0.995 0.455 1.325
pin X output 3.825 1.575 3.995 2.245

finish
}
