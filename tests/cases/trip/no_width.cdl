* the pull-down has no width
.subckt no_width N NB VPWR VGND
XMip NB N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMin NB N VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 nf=1 m=1
.ends
