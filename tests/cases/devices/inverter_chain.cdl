** inverter_chain
.subckt inverter_chain A0 S X VGND VNB VPB VPWR
*.PININFO A0:I S:I X:O VGND:I VNB:I VPB:I VPWR:I
XM1 net1 S A0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM2 net2 net1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM3 net2 net1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
XM4 X net2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM5 X net2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
.ends
