* sky130_fd_sc_hd__nand2_1, extracted by Magic
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A a_113_47 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 a_113_47 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A B 5.096e-17
Cw1 A VGND 9.49e-18
Cw2 A VNB 1.0995e-16
Cw3 A VPB 3.788e-17
Cw4 A VPWR 4.807e-17
Cw5 A Y 8.548e-17
Cw6 B VGND 5.44e-17
Cw7 B VNB 1.1267e-16
Cw8 B VPB 3.907e-17
Cw9 B VPWR 5.148e-17
Cw10 B Y 4.807e-17
Cw11 VGND VNB 2.3154e-16
Cw12 VGND VPB 4.4e-18
Cw13 VGND VPWR 3.219e-17
Cw14 VGND Y 1.39e-16
Cw15 VGND a_113_47 2.01e-18
Cw16 VNB VPB 3.3898e-16
Cw17 VNB VPWR 2.4021e-16
Cw18 VNB Y 5.566e-17
Cw19 VPB VPWR 5.574e-17
Cw20 VPB Y 6.18e-18
Cw21 VPWR Y 2.1151e-16
Cw22 Y a_113_47 9.37e-18
.ends sky130_fd_sc_hd__nand2_1
