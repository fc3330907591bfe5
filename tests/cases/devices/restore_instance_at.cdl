** restore_instance_at
.subckt inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
.ends

.subckt restore_instance_at A0 S X VGND VNB VPB VPWR VDDX
*.PININFO A0:I S:I X:O VGND:I VNB:I VPB:I VPWR:I VDDX:I
XM3 net1 S A0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM7 net1 X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 m=1
x1 net1 X VGND VNB VPB VPWR inv
.ends
