** mux2 with level restore
.subckt inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
.ends

.subckt mux2 A0 A1 S X VGND VNB VPB VPWR
*.PININFO A0:I A1:I S:I X:O VGND:I VNB:I VPB:I VPWR:I
XM1 net1 SB A0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM2 net1 S A1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM3 SB S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM4 SB S VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
XMrestore net1 X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 m=1
x1 net1 X VGND VNB VPB VPWR inv
.ends
