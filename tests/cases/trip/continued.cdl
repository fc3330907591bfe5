* parameters on a continuation line, source on NB
.subckt continued N NB VPWR VGND
XMip VPWR N NB VPWR sky130_fd_pr__pfet_01v8
+ L=0.15 W=0.42 nf=1 m=1
XMin NB N VGND VGND sky130_fd_pr__nfet_01v8_lvt L=150n W=1.5u nf=1 m=1
.ends
