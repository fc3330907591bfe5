* the pass nfet from A1 is gated by SB
.subckt wrong_gate A1 S N NB SB VPWR VGND VNB VPB
XMpass1 N SB A1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=2 m=1
XMrestore N NB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.50 W=0.42 nf=1 m=1
.ends
