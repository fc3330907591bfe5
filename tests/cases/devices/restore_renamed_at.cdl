** restore_renamed_at
.subckt restore_renamed_at A0 S X VGND VNB VPB VPWR
*.PININFO A0:I S:I X:O VGND:I VNB:I VPB:I VPWR:I
XM1 net1 S A0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM2 X net1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM3 X net1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
XM7 net1 X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 m=1
.ends
