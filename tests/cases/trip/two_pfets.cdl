* two pfets drive NB from N
.subckt two_pfets N NB VPWR VGND
XMip NB N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMextra NB N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMin NB N VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 m=1
.ends
