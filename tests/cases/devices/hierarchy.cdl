** hierarchy
.subckt hierarchy A0 A1 S X_N VGND VNB VPB VPWR
*.PININFO A0:I A1:I S:I X_N:O VGND:I VNB:I VPB:I VPWR:I
x1 A0 A1 S X VGND VNB VPB VPWR mux2
XM1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 X_N X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
.ends
