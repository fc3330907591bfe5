* sky130_fd_sc_hd__buf_1, extracted by Magic
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11455 pd=1.08 as=0.2054 ps=2.1 w=0.79 l=0.15
X1 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0754 ps=0.81 w=0.52 l=0.15
X2 X a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2054 pd=2.1 as=0.11455 ps=1.08 w=0.79 l=0.15
X3 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0754 pd=0.81 as=0.1352 ps=1.56 w=0.52 l=0.15
Cw0 A VGND 1.842e-17
Cw1 A VNB 1.3089e-16
Cw2 A VPB 5.239e-17
Cw3 A VPWR 2.154e-17
Cw4 A X 1.51e-18
Cw5 A a_27_47 1.8544e-16
Cw6 VGND VNB 2.0638e-16
Cw7 VGND VPB 5.05e-18
Cw8 VGND VPWR 2.897e-17
Cw9 VGND X 5.591e-17
Cw10 VGND a_27_47 1.0575e-16
Cw11 VNB VPB 3.3898e-16
Cw12 VNB VPWR 1.723e-16
Cw13 VNB X 9.221e-17
Cw14 VNB a_27_47 1.7199e-16
Cw15 VPB VPWR 3.85e-17
Cw16 VPB X 1.276e-17
Cw17 VPB a_27_47 6.036e-17
Cw18 VPWR X 8.978e-17
Cw19 VPWR a_27_47 1.3555e-16
Cw20 X a_27_47 1.0914e-16
.ends sky130_fd_sc_hd__buf_1
