* a two-input cell with its ports on a continuation line
.subckt lone_nand A B VGND VNB
+ VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt open_cell A Y
X0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
