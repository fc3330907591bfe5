* pass device written source first, parameters on continuation lines
.subckt continued A1 S N NB VPWR VGND VNB VPB
XMpass1 A1 S N VNB sky130_fd_pr__nfet_01v8_lvt
+ L=150n W=1u nf=2 m=1
XMrestore VPWR NB N VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XMip NB N VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
