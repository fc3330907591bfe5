* ma_spl_xor3_1 restore levels: trip point and fight level
vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* trip point of the output inverter, with the pass node forced
xtrip low low low 0 0 vpwr vpwr xt ma_spl_xor3_1
vtrip xtrip.n 0 0

* C held low by nand2_1 through both pass paths that take C; X held low
* keeps the restore pMOS fully on
xnand10 high high 0 0 vpwr vpwr c10 sky130_fd_sc_hd__nand2_1
xfight10 high low c10 0 0 vpwr vpwr x10 ma_spl_xor3_1
vrestore10 x10 0 0
xnand01 high high 0 0 vpwr vpwr c01 sky130_fd_sc_hd__nand2_1
xfight01 low high c01 0 0 vpwr vpwr x01 ma_spl_xor3_1
vrestore01 x01 0 0

* C held high by nand2_1, so that its local inverter holds the leaf low
* through the other two paths
xnand11 high low 0 0 vpwr vpwr c11 sky130_fd_sc_hd__nand2_1
xfight11 high high c11 0 0 vpwr vpwr x11 ma_spl_xor3_1
vrestore11 x11 0 0
xnand00 high low 0 0 vpwr vpwr c00 sky130_fd_sc_hd__nand2_1
xfight00 low low c00 0 0 vpwr vpwr x00 ma_spl_xor3_1
vrestore00 x00 0 0

* The sweep stops at 2 V because ngspice does not evaluate a parameter in a .dc line.
.dc vtrip 0 2 1m
.meas dc trip_v find v(xtrip.n) when v(xt)=v(xtrip.n)
.meas dc low_11_v find v(xfight11.n) at=0
.meas dc low_00_v find v(xfight00.n) at=0
.meas dc low_10_v find v(xfight10.n) at=0
.meas dc low_01_v find v(xfight01.n) at=0
.meas dc low_v param='max(max(low_11_v, low_00_v), max(low_10_v, low_01_v))'
.meas dc margin_v param='trip_v - low_v'
.meas dc low_share param='low_v / trip_v'
.end
