* the pull-down gate is on another net
.subckt no_nfet N NB VPWR VGND
XMip NB N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMin NB M VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 m=1
.ends
