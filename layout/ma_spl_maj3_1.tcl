# ma_spl_maj3_1 layout

source [file join [file dirname [file normalize [info script]]] procs.tcl]
namespace eval layout {

begin ma_spl_maj3_1 23

# B inverter: B to BB
diffusion ndiff 0.20 0.235 0.92 0.655
diffusion pdiff 0.20 1.485 0.92 1.905
gate 0.56 0.105 2.035 0.15
diffusion_contact ndiff 0.345 {0.275}
wire locali 0.26 0 0.43 0.44
diffusion_contact pdiff 0.345 {1.61}
wire locali 0.26 1.53 0.43 2.72
diffusion_contact ndiff 0.775 {0.36}
diffusion_contact pdiff 0.775 {1.61}
wire locali 0.69 0.28 0.86 2.2
poly_contact 0.37 1.0 vertical

# A inverter: A to AB, nMOS on the VGND end of the pass strip
# The A gate sits 0.425 um from the first lvt gate, because a standard and an
# lvt channel on one diffusion need 0.415 um between them.
diffusion ndiff 1.19 0.37 1.75 0.79
diffusion pdiff 1.19 1.485 1.91 1.905
gate 1.55 0.24 2.325 0.15
diffusion_contact ndiff 1.335 {0.41}
diffusion_contact pdiff 1.335 {1.61}
wire locali 1.25 0.33 1.42 1.86
diffusion_contact pdiff 1.765 {1.61}
via_li 1.765 1.695
wire metal1 1.62 1.58 1.91 2.72

# pass strip, every device but the rail ones in two fingers:
# VGND | BB | N0 | AB | N | AB | N0 | B | C | B | N0 || N1 | BB | C | BB | N1 | A | N | A | N1 | B | VPWR
# It sits 0.37 um up so that its lvtn keeps 0.19 um from the VGND edge. N0 and
# N1 each meet five devices, an odd number, so one unbroken strip cannot hold
# them all, and the diffusion breaks between N0 and N1.
diffusion ndiff 1.75 0.37 4.205 0.87
diffusion ndiff 4.475 0.37 6.915 0.87
foreach x {2.125 2.555 2.985 3.415 3.845 4.835 5.265 5.695 6.125 6.555} {
    lvt [expr {$x - 0.075}] 0.37 [expr {$x + 0.075}] 0.87
}

# contacts, N and C high and the rest low
diffusion_contact ndiff 1.91 {0.41}
wire locali 1.825 0 1.995 0.66
foreach x {2.34 3.20 4.06 4.62 5.48 6.34} {
    diffusion_contact ndiff $x {0.41}
}
foreach x {2.77 3.63 5.05 5.91} {
    diffusion_contact ndiff $x {0.66} horizontal
}
diffusion_contact ndiff 6.77 {0.41}
wire locali 6.685 0.33 6.855 2.72

# N0 and N1 joined under the strip
wire locali 2.255 0.255 4.145 0.425
wire locali 4.535 0.255 6.425 0.425

# C joined over the break
wire locali 3.465 0.83 5.215 1.0

# first BB gate, contact clear of the A inverter pMOS
# Contacts above the npc band sit at y 1.80 or higher, so that their own NPC
# keeps 0.27 um from the band's (npc.2).
gate 2.125 0.24 1.965 0.15
wire poly 2.05 1.635 2.475 1.965
poly_contact 2.34 1.80 vertical

# AB gates bridged over N, fed on li1
gate 2.555 0.24 1.095 0.15
gate 2.985 0.24 1.095 0.15
wire poly 2.48 0.945 3.06 1.095
poly_contact 2.77 1.165 vertical
wire locali 1.25 1.0 2.855 1.17

# B gates bridged over C
# The contact sits above the middle of the npc band to keep 0.17 um of li1
# from the C bridge. Its NPC still merges with the band's.
gate 3.415 0.24 1.50 0.15
gate 3.845 0.24 1.095 0.15
wire poly 3.34 0.945 3.92 1.095
wire poly 3.34 0.945 3.55 1.50
poly_contact 3.415 1.335 vertical

# BB gates bridged over C, fed from above
gate 4.835 0.24 1.965 0.15
gate 5.265 0.24 1.095 0.15
wire poly 4.76 0.945 5.34 1.095
poly_contact 4.835 1.80 vertical

# A gates bridged over N, joined to the A inverter over the top
gate 5.695 0.24 2.325 0.15
gate 6.125 0.24 1.095 0.15
wire poly 5.62 0.945 6.20 1.095
wire poly 1.475 2.175 5.77 2.325
poly_contact 5.61 2.2 vertical

# last B gate
gate 6.555 0.24 1.64 0.15
wire poly 6.205 1.31 6.63 1.64
poly_contact 6.34 1.475 vertical

# BB over the top to every BB gate
wire locali 0.69 2.03 4.92 2.2
wire locali 2.255 1.635 2.425 2.2
wire locali 4.75 1.635 4.92 2.2

# B on met1 to every B gate
# The long run sits at y 1.70, high enough that the router can reach C's grid
# point at (4.25, 1.19) between it and the N run and leave it on met1 or met2.
wire locali 3.33 1.17 3.50 1.855
wire locali 6.255 1.31 6.425 1.855
via_li 0.37 1.265
via_li 3.415 1.77
via_li 6.34 1.77
wire metal1 0.225 1.15 2.50 1.38
wire metal1 2.30 1.15 2.50 1.84
wire metal1 2.30 1.70 6.485 1.84

# N on met1 over the strip and the VPWR column
via_li 2.77 0.745
via_li 5.91 0.745
wire metal1 2.625 0.765 7.255 0.905
net_label N locali 2.605 0.66 2.935 0.83

# restoring pull-down, one unfolded lvt gate, NB above and VGND below
diffusion ndiff 7.215 0.135 9.215 0.815
wire poly 6.99 0.40 9.345 0.55
wire poly 6.99 0.40 7.14 1.025
lvt 7.215 0.40 9.215 0.55
foreach x {7.36 7.79 8.215 8.645 9.07} {
    rect ndiffc [expr {$x - 0.085}] 0.175 [expr {$x + 0.085}] 0.345
    rect ndiffc [expr {$x - 0.085}] 0.605 [expr {$x + 0.085}] 0.775
}
wire locali 7.175 0 9.255 0.345
wire locali 7.175 0.605 9.255 0.775

# N to the pull-down gate, the restore drain and the restoring pMOS gate
poly_contact 7.11 1.16 vertical
via_li 7.11 1.08
wire metal1 6.965 0.765 7.255 1.195
wire locali 7.025 0.995 7.195 2.415
poly_contact 7.11 2.25 vertical
wire poly 6.975 2.245 8.515 2.395

# restore pMOS and restoring pMOS sharing VPWR, one contact on N
diffusion pdiff 7.215 1.485 8.80 1.905
rect poly 7.50 1.355 8.00 2.035
gate 8.44 1.355 2.395 0.15
diffusion_contact pdiff 7.36 {1.61}
wire locali 7.025 1.53 7.445 1.86
diffusion_contact pdiff 8.225 {1.61}
wire locali 8.14 1.53 8.31 2.72
diffusion_contact pdiff 8.655 {1.61}

# NB to the restore gate from below and to the output gate
wire poly 7.615 0.995 7.885 1.355
poly_contact 7.75 1.16 vertical
wire locali 8.57 0.605 8.74 1.86
wire locali 7.665 1.075 9.80 1.245
poly_contact 9.715 1.16 vertical
wire poly 9.58 0.995 10.005 1.325

# output inverter NB to X
diffusion ndiff 9.57 0.235 10.29 0.885
diffusion pdiff 9.57 1.485 10.29 2.135
gate 9.93 0.105 2.265 0.15
diffusion_contact ndiff 9.715 {0.36}
wire locali 9.63 0 9.80 0.61
diffusion_contact pdiff 9.715 {1.865}
wire locali 9.63 1.785 9.80 2.72
diffusion_contact ndiff 10.145 {0.335}
diffusion_contact pdiff 10.145 {1.525 1.865}
wire locali 10.06 0.255 10.23 2.115

# pins
pin A input 5.525 2.035 5.695 2.365
pin B input 0.085 0.695 0.52 1.36
pin C input 4.165 0.83 4.335 1.275
pin X output 10.06 1.525 10.455 2.115

finish
}
