# ma_spl_maj3_1 layout

source [file join [file dirname [file normalize [info script]]] procs.tcl]
namespace eval layout {

begin ma_spl_maj3_1 25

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
wire locali 0.69 0.28 0.86 2.325
poly_contact 0.37 1.0 vertical

# A inverter: A to AB, nMOS on the VGND end of the pass strip
# The A gate sits 0.425 um from the first lvt gate, because a standard and an
# lvt channel on one diffusion need 0.415 um between them.
diffusion ndiff 1.31 0.37 1.87 0.79
diffusion pdiff 1.31 1.485 2.03 1.905
gate 1.67 0.24 2.395 0.15
diffusion_contact ndiff 1.455 {0.41}
diffusion_contact pdiff 1.455 {1.61}
wire locali 1.37 0.33 1.54 1.86
diffusion_contact pdiff 1.885 {1.61}
via_li 1.885 1.695
wire metal1 1.74 1.58 2.03 2.72

# pass strip, root devices in three fingers and C devices in two:
# VGND | BB | N0 | B | C | B | N0 | AB | N | AB | N0 | AB | N | A | N1 | A | N | A | N1 | BB | C | BB | N1 | B | VPWR
# It sits 0.37 um up so that its lvtn keeps 0.19 um from the VGND edge, and it
# starts at x 2.03 so that the first C contact falls on the met1 grid column at
# x 2.89, where the C pin is. N0 and N1 each meet six fingers, so one unbroken
# strip holds every device.
diffusion ndiff 1.87 0.37 7.335 0.87
for {set index 0} {$index < 12} {incr index} {
    set x [expr {2.245 + 0.43 * $index}]
    lvt [expr {$x - 0.075}] 0.37 [expr {$x + 0.075}] 0.87
}

# contacts, N and C high and the rest low
diffusion_contact ndiff 2.03 {0.41}
wire locali 1.945 0 2.115 0.66
foreach x {2.46 3.32 4.18 5.04 5.90 6.76} {
    diffusion_contact ndiff $x {0.41}
}
foreach x {2.89 3.75 4.61 5.47 6.33} {
    diffusion_contact ndiff $x {0.66} horizontal
}
diffusion_contact ndiff 7.19 {0.41}

# N0 and N1 joined under the strip
wire locali 2.375 0.255 4.265 0.425
wire locali 4.955 0.255 6.845 0.425

# first BB gate, contact clear of the A inverter pMOS
# Contacts above the npc band sit at y 1.80 or higher, so that their own NPC
# keeps 0.27 um from the band's (npc.2).
gate 2.245 0.24 1.965 0.15
wire poly 2.17 1.635 2.595 1.965
poly_contact 2.46 1.80 vertical

# B gates bridged over C, fed from above the AB track
gate 2.675 0.24 1.095 0.15
gate 3.105 0.24 2.035 0.15
wire poly 2.60 0.945 3.18 1.095
poly_contact 3.105 1.90 horizontal

# AB gates bridged over N, fed on li1 from the A inverter
gate 3.535 0.24 1.095 0.15
gate 3.965 0.24 1.095 0.15
gate 4.395 0.24 1.095 0.15
wire poly 3.46 0.945 4.47 1.095
wire poly 3.585 0.945 3.915 1.39
poly_contact 3.75 1.255 horizontal
wire locali 1.37 1.17 3.915 1.34

# A gates bridged over N, joined to the A inverter over the top
# The pin contact overlaps the npc band by 10 nm so that its NPC merges with it.
gate 4.825 0.24 1.095 0.15
gate 5.255 0.24 2.395 0.15
gate 5.685 0.24 1.095 0.15
wire poly 4.75 0.945 5.76 1.095
wire poly 1.595 2.245 5.33 2.395
poly_contact 5.27 1.52 horizontal

# BB gates bridged over C, fed from above
gate 6.115 0.24 1.965 0.15
gate 6.545 0.24 1.095 0.15
wire poly 6.04 0.945 6.62 1.095
poly_contact 6.115 1.80 vertical

# last B gate
gate 6.975 0.24 1.58 0.15
wire poly 6.595 1.31 7.05 1.58
poly_contact 6.76 1.445 horizontal

# BB over the top to every BB gate
wire locali 0.69 2.155 6.20 2.325
wire locali 2.375 1.635 2.545 2.325
wire locali 6.03 1.635 6.20 2.325

# B on met1 to every B gate
# The run sits at y 1.83, high enough to keep 0.14 um from a via pad on A's
# grid point at (5.27, 1.53).
wire locali 6.675 1.36 6.845 1.985
via_li 0.37 1.265
via_li 3.105 1.90
via_li 6.76 1.90
wire metal1 0.225 1.15 2.40 1.38
wire metal1 2.20 1.15 2.40 1.97
wire metal1 2.20 1.83 6.905 1.97

# C on met1 between its two contacts
# The three N contacts lie between the C contacts, so C crosses them on met1.
via_li 2.89 0.745
via_li 6.33 0.745
wire metal1 2.745 0.63 6.475 0.86

# N joined over the strip and carried above the C contact to the pull-down gate
wire locali 3.585 0.83 5.635 1.0
wire locali 5.465 0.83 5.635 1.17
wire locali 5.465 1.0 7.615 1.17
net_label N locali 3.585 0.83 5.635 1.0

# VPWR end of the strip to the rail on met1, over the N track
via_li 7.19 0.495
wire metal1 7.12 0.38 7.335 2.72

# restoring pull-down, one unfolded lvt gate, NB above and VGND below
diffusion ndiff 7.635 0.135 9.635 0.815
wire poly 7.41 0.40 9.765 0.55
wire poly 7.41 0.40 7.56 1.025
lvt 7.635 0.40 9.635 0.55
foreach x {7.78 8.22 8.665 9.05 9.49} {
    rect ndiffc [expr {$x - 0.085}] 0.175 [expr {$x + 0.085}] 0.345
    rect ndiffc [expr {$x - 0.085}] 0.605 [expr {$x + 0.085}] 0.775
}
wire locali 7.595 0 9.675 0.345
wire locali 7.595 0.605 9.675 0.775

# N to the pull-down gate, the restore drain and the restoring pMOS gate
poly_contact 7.53 1.16 vertical
wire locali 7.445 0.995 7.615 2.415
poly_contact 7.53 2.25 vertical
wire poly 7.395 2.245 8.935 2.395

# restore pMOS and restoring pMOS sharing VPWR, one contact on N
# The restoring pMOS is longer than the floor, which sets the trip point low.
set trip_length 0.2
set trip_end [expr {8.785 + $trip_length}]
diffusion pdiff 7.635 1.485 [expr {$trip_end + 0.285}] 1.905
rect poly 7.92 1.355 8.42 2.035
rect poly 8.785 1.355 $trip_end 2.395
diffusion_contact pdiff 7.78 {1.61}
wire locali 7.445 1.53 7.865 1.86
diffusion_contact pdiff 8.645 {1.61}
wire locali 8.56 1.53 8.73 2.72
diffusion_contact pdiff [expr {$trip_end + 0.14}] {1.61}

# NB from the pull-down row to the restore gate, the restoring drain and the output gates
wire poly 8.035 0.995 8.305 1.355
poly_contact 8.17 1.16 vertical
wire locali 8.085 0.605 8.255 1.325
wire locali [expr {$trip_end + 0.055}] 0.605 [expr {$trip_end + 0.225}] 1.86
wire locali [expr {$trip_end + 0.055}] 1.075 10.38 1.245
poly_contact 10.295 1.16 vertical
wire poly 10.16 0.995 10.585 1.325

# output inverter NB to X, pMOS in two fingers with VPWR outside
diffusion ndiff 10.15 0.235 10.87 0.885
diffusion pdiff 10.15 1.485 11.30 1.985
gate 10.51 0.105 2.115 0.15
gate 10.94 1.175 2.115 0.15
wire poly 10.435 1.175 11.015 1.325
diffusion_contact ndiff 10.295 {0.36}
wire locali 10.21 0 10.38 0.61
diffusion_contact pdiff 10.295 {1.65}
wire locali 10.21 1.57 10.38 2.72
diffusion_contact pdiff 11.155 {1.65}
wire locali 11.07 1.57 11.24 2.72
diffusion_contact ndiff 10.725 {0.335}
diffusion_contact pdiff 10.725 {1.65}
wire locali 10.64 0.255 10.81 1.90

# pins
pin A input 5.105 1.435 5.435 1.615
pin B input 0.085 0.695 0.52 1.36
pin C input 2.725 0.66 3.055 0.935
pin X output 10.625 0.995 10.81 1.90

finish
}
