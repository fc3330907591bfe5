# ma_spl_xor3_1 layout

source [file join [file dirname [file normalize [info script]]] procs.tcl]
namespace eval layout {

begin ma_spl_xor3_1 34
# B inverter: B to BB
diffusion ndiff 0.20 0.235 0.92 0.885
diffusion pdiff 0.20 1.485 0.92 2.135
gate 0.56 0.105 2.265 0.15
diffusion_contact ndiff 0.345 {0.36}
wire locali 0.26 0 0.43 0.44
diffusion_contact pdiff 0.345 {1.61}
wire locali 0.26 1.53 0.43 2.72
diffusion_contact ndiff 0.775 {0.36}
diffusion_contact pdiff 0.775 {1.61}
wire locali 0.69 0.28 0.86 2.06
poly_contact 0.37 1.16 vertical
wire poly 0.37 1.025 0.56 1.295

# C inverter: C to CB, the pMOS in two fingers with VPWR outside
diffusion ndiff 1.385 0.235 2.105 0.655
diffusion pdiff 1.385 1.485 2.535 2.115
gate 1.745 0.105 2.245 0.15
gate 2.175 1.025 2.245 0.15
poly_contact 1.53 1.16 vertical
wire poly 1.53 0.995 2.25 1.325
diffusion_contact ndiff 1.53 {0.36}
wire locali 1.445 0 1.615 0.44
diffusion_contact pdiff 1.53 {1.61}
wire locali 1.445 1.53 1.615 2.72
diffusion_contact pdiff 2.39 {1.61}
wire locali 2.305 1.53 2.475 2.72
diffusion_contact ndiff 1.96 {0.36}
diffusion_contact pdiff 1.96 {1.61}
wire locali 1.875 0.28 2.045 1.86

# pass strip, two fingers to every device, N at both ends and in the middle:
# N | A | N1 | B | C | B | N1 | BB | CB | BB | N1 | A | N | AB | N0 | B | CB | B | N0 | BB | C | BB | N0 | AB | N
# It sits 0.37 um up so that its lvtn keeps 0.19 um from the VGND edge. N1 and
# N0 are joined under the strip, C and CB rise from contacts above it to met1,
# and N is carried on met1 along the strip to the restoring stage.
diffusion ndiff 2.375 0.37 7.825 0.87
for {set index 0} {$index < 12} {incr index} {
    set x [expr {2.735 + 0.43 * $index}]
    lvt [expr {$x - 0.075}] 0.37 [expr {$x + 0.075}] 0.87
}

# contacts: N, N1 and N0 low, C and CB high
foreach x {2.52 2.95 3.81 4.67 5.1 5.53 6.39 7.25 7.68} {
    diffusion_contact ndiff $x {0.41}
}
foreach x {3.38 4.24 5.96 6.82} {
    diffusion_contact ndiff $x {0.66} horizontal
}
wire locali 2.865 0.255 4.755 0.425
wire locali 5.445 0.255 7.335 0.425

# N on met1 from its three contacts
foreach x {2.52 5.1 7.68} {
    via_li $x 0.495
}
wire metal1 2.375 0.38 9.18 0.61

# CB from the C inverter to its two contacts, on met1 above N
foreach x {1.96 4.24 5.96} {
    via_li $x 0.865
}
foreach x {4.24 5.96} {
    wire locali [expr {$x - 0.085}] 0.66 [expr {$x + 0.085}] 0.95
}
wire metal1 1.815 0.75 6.105 0.98

# C from its pin to its two contacts, on met1 above CB
foreach x {1.53 3.38 6.82} {
    via_li $x 1.235
}
foreach x {3.38 6.82} {
    wire locali [expr {$x - 0.085}] 0.66 [expr {$x + 0.085}] 1.32
}
wire metal1 1.385 1.12 6.965 1.35

# A gates carried over the top to the A inverter
gate 2.735 0.24 2.395 0.15
gate 4.885 0.24 2.395 0.15
wire poly 2.66 2.245 8.53 2.395

# B and BB gates in pairs bridged over C or CB, each pair contacted above the
# C and CB tracks; contacts above the npc band sit at y 1.80 or higher, so that
# their own NPC keeps 0.27 um from the band's (npc.2)
gate 3.165 0.24 1.095 0.15
gate 3.595 0.24 1.095 0.15
wire poly 3.09 0.945 3.67 1.095
wire poly 3.09 0.945 3.24 1.80
poly_contact 3.165 1.80 vertical
gate 4.025 0.24 1.095 0.15
gate 4.455 0.24 1.095 0.15
wire poly 3.95 0.945 4.53 1.095
wire poly 3.95 0.945 4.1 1.80
poly_contact 4.025 1.80 vertical
gate 5.745 0.24 1.095 0.15
gate 6.175 0.24 1.095 0.15
wire poly 5.67 0.945 6.25 1.095
wire poly 5.67 0.945 5.82 1.80
poly_contact 5.745 1.80 vertical
gate 6.605 0.24 1.095 0.15
gate 7.035 0.24 1.095 0.15
wire poly 6.53 0.945 7.11 1.095
wire poly 6.53 0.945 6.68 1.80
poly_contact 6.605 1.80 vertical

# B on met1 from its pin to both pairs, BB on met1 from its inverter
via_li 0.37 1.19
wire metal1 0.30 1.075 0.44 1.72
via_li 3.165 1.605
via_li 5.745 1.605
wire metal1 0.30 1.49 5.89 1.72
via_li 0.775 1.975
via_li 4.025 1.975
via_li 6.605 1.975
wire metal1 0.63 1.86 6.75 2.09

# AB gates, the first contacted in the npc band, joined over the top on li
gate 5.315 0.24 1.16 0.15
poly_contact 5.315 1.16 vertical
wire locali 5.23 0.995 5.4 2.405
gate 7.465 0.24 1.80 0.15
poly_contact 7.465 1.80 vertical
wire locali 7.38 1.635 7.55 2.405
wire locali 5.23 2.235 8.325 2.405

# A inverter: A to AB, right of the strip, with its pin on the rail side
diffusion ndiff 8.095 0.235 8.815 0.885
diffusion pdiff 8.095 1.485 8.815 2.135
gate 8.455 0.105 2.395 0.15
diffusion_contact ndiff 8.24 {0.36}
diffusion_contact pdiff 8.24 {1.61}
wire locali 8.155 0.28 8.325 2.405
diffusion_contact ndiff 8.67 {0.36}
wire locali 8.585 0 8.755 0.44
diffusion_contact pdiff 8.67 {1.61}
wire locali 8.585 1.53 8.755 2.72
poly_contact 8.67 1.16 vertical
wire poly 8.455 0.995 8.67 1.325

# restoring pull-down, one unfolded lvt gate, NB above and VGND below
diffusion ndiff 9.335 0.135 13.335 0.815
wire poly 9.11 0.40 13.465 0.55
wire poly 9.11 0.40 9.26 1.025
lvt 9.335 0.40 13.335 0.55
foreach x {9.48 9.945 10.41 10.87 11.335 11.80 12.26 12.725 13.19} {
    rect ndiffc [expr {$x - 0.085}] 0.175 [expr {$x + 0.085}] 0.345
    rect ndiffc [expr {$x - 0.085}] 0.605 [expr {$x + 0.085}] 0.775
}
wire locali 9.295 0 13.375 0.345
wire locali 9.295 0.605 13.375 0.775

# N down from met1 to the pull-down gate, the restore drain and the restoring pMOS gate
via_li 9.035 0.495
wire locali 8.95 0.41 9.12 1.17
wire locali 8.95 0.995 9.315 1.17
poly_contact 9.23 1.16 vertical
wire locali 9.145 0.995 9.315 2.415
poly_contact 9.23 2.25 vertical
wire poly 9.095 2.245 10.635 2.395
net_label N locali 9.145 0.995 9.315 2.415

# restore pMOS and restoring pMOS sharing VPWR, one contact on N
# The restoring pMOS is longer than the floor, which sets the trip point low.
set trip_length 0.2
set trip_end [expr {10.485 + $trip_length}]
diffusion pdiff 9.335 1.485 [expr {$trip_end + 0.285}] 1.905
rect poly 9.62 1.355 10.12 2.035
rect poly 10.485 1.355 $trip_end 2.395
diffusion_contact pdiff 9.48 {1.61}
wire locali 9.145 1.53 9.565 1.86
diffusion_contact pdiff 10.345 {1.61}
wire locali 10.26 1.53 10.43 2.72
diffusion_contact pdiff [expr {$trip_end + 0.14}] {1.61}

# NB from the pull-down row to the restore gate, the restoring drain and the output gates
wire poly 9.735 0.995 10.005 1.355
poly_contact 9.87 1.16 vertical
wire locali 9.785 0.605 9.955 1.325
wire locali [expr {$trip_end + 0.055}] 0.605 [expr {$trip_end + 0.225}] 1.86
wire locali [expr {$trip_end + 0.055}] 1.075 14.12 1.245
poly_contact 14.035 1.16 vertical
wire poly 13.9 0.995 14.325 1.325

# output inverter NB to X, pMOS in two fingers with VPWR outside
diffusion ndiff 13.89 0.235 14.61 0.885
diffusion pdiff 13.89 1.485 15.04 1.985
gate 14.25 0.105 2.115 0.15
gate 14.68 1.175 2.115 0.15
wire poly 14.175 1.175 14.755 1.325
diffusion_contact ndiff 14.035 {0.36}
wire locali 13.95 0 14.12 0.61
diffusion_contact pdiff 14.035 {1.65}
wire locali 13.95 1.57 14.12 2.72
diffusion_contact pdiff 14.895 {1.65}
wire locali 14.81 1.57 14.98 2.72
diffusion_contact ndiff 14.465 {0.335}
diffusion_contact pdiff 14.465 {1.65}
wire locali 14.38 0.255 14.55 1.90

# pins
pin A input 8.585 0.995 8.755 1.325
pin B input 0.085 0.995 0.455 1.325
pin C input 1.445 0.995 1.615 1.325
pin X output 14.365 0.995 14.55 1.90

finish
}
