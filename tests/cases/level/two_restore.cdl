* two pfets from VPWR to N
.subckt two_restore A1 S N NB VPWR VGND VNB VPB
XMpass1 N S A1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=2 m=1
XMrestore N NB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.50 W=0.42 nf=1 m=1
XMkeeper N VGND VPWR VPB sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 m=1
.ends
