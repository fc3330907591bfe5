* cells of the arcs deck test: stand-ins with the ports of the real ones
.subckt tc_and_1 A B VGND VNB VPB VPWR X
r1 A X 1k
r2 B X 1k
.ends tc_and_1
.subckt tc_and_twin VPWR VPB VNB VGND A B X
r1 A X 1k
r2 B X 1k
.ends tc_and_twin
.subckt tc_buf_1 A VGND VNB VPB VPWR X
r1 A X 1k
.ends tc_buf_1
