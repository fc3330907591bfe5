** fingers_total
.subckt fingers_total A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
.ends
