** restore_net_case
.subckt restore_net_case A0 S X VGND VNB VPB VPWR
*.PININFO A0:I S:I X:O VGND:I VNB:I VPB:I VPWR:I
XM1 Net1 S A0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM2 X Net1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM3 X Net1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
XM7 NET1 x vpwr VPB sky130_fd_pr__pfet_01v8 L=0.49 W=0.42 nf=1 m=1
.ends
