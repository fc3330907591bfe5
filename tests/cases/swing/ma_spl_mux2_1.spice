* ma_spl_mux2_1, extracted by Magic
.subckt ma_spl_mux2_1 A0 A1 S VGND VNB VPB VPWR X
X0 sb S VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 n sb A0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1425 pd=1.57 as=0.07 ps=0.78 w=0.5 l=0.15
X2 VPWR n nb VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 X nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18525 pd=1.87 as=0.18525 ps=1.87 w=0.65 l=0.15
X4 A0 sb n VNB sky130_fd_pr__nfet_01v8_lvt ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15
X5 VPWR nb n VPB sky130_fd_pr__pfet_01v8 ad=0.1533 pd=1.57 as=0.1197 ps=1.41 w=0.42 l=0.5
X6 sb S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X7 A1 S n VNB sky130_fd_pr__nfet_01v8_lvt ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=0.15
X8 nb n VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.15
X9 n S A1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15
X10 X nb VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.18525 pd=1.87 as=0.18525 ps=1.87 w=0.65 l=0.15
Cw0 A0 A1 1.047e-17
Cw1 A0 S 1.33e-18
Cw2 A0 VGND 4.94e-18
Cw3 A0 VNB 1.13e-18
Cw4 A0 n 6.768e-17
Cw5 A0 sb 4.77e-17
Cw6 A1 S 1.415e-17
Cw7 A1 VGND 4.94e-18
Cw8 A1 VNB 2.41e-18
Cw9 A1 VPWR 2.3e-18
Cw10 A1 n 6.687e-17
Cw11 A1 nb 8.91e-18
Cw12 A1 sb 1.117e-17
Cw13 S VGND 5.263e-17
Cw14 S VNB 3.2593e-16
Cw15 S VPB 8.611e-17
Cw16 S VPWR 3.598e-17
Cw17 S n 4.465e-17
Cw18 S nb 3.565e-17
Cw19 S sb 9.4e-17
Cw20 VGND VNB 7.5581e-16
Cw21 VGND VPB 3.466e-17
Cw22 VGND VPWR 7.303e-17
Cw23 VGND X 5.535e-17
Cw24 VGND n 2.6879e-16
Cw25 VGND nb 1.9744e-16
Cw26 VGND sb 1.4984e-16
Cw27 VNB VPB 1.31353e-15
Cw28 VNB VPWR 6.2525e-16
Cw29 VNB X 7.55e-17
Cw30 VNB n 2.4537e-16
Cw31 VNB nb 1.709e-16
Cw32 VNB sb 1.6318e-16
Cw33 VPB VPWR 3.6908e-16
Cw34 VPB X 1.775e-17
Cw35 VPB n 1.0852e-16
Cw36 VPB nb 2.5251e-16
Cw37 VPB sb 6.175e-17
Cw38 VPWR X 5.263e-17
Cw39 VPWR n 5.56e-17
Cw40 VPWR nb 5.1216e-16
Cw41 VPWR sb 8.281e-17
Cw42 X nb 5.803e-17
Cw43 n nb 1.3206e-16
Cw44 n sb 1.7991e-16
Cw45 nb sb 6.481e-17
.ends ma_spl_mux2_1
