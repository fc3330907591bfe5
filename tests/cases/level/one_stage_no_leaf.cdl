* one-stage mux2 without the A1 leaf pull-down, written for this test
.subckt ma_spl_mux2_1 A0 A1 S VGND VNB VPB VPWR X
XMsp SB S VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMsn SB S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMl1p A1B A1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMl0p A0B A0 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMl0n A0B A0 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMpass0 N SB A0B VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMpass1 N S A1B VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMrestore N X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.50 W=0.42 nf=1 m=1
XMop X N VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMon X N VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1 m=1
.ends
