* ma_spl_mux2_1 restore levels: trip point and fight level
vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* trip point of the output inverter, with the pass node forced
xtrip low low high 0 0 vpwr vpwr xt ma_spl_mux2_1
vtrip xtrip.n 0 0

* selected leaf held low by its local inverter, the pin by nand2_1;
* X held low keeps the restore pMOS fully on
xnand1 high low 0 0 vpwr vpwr a1 sky130_fd_sc_hd__nand2_1
xfight1 low a1 high 0 0 vpwr vpwr x1 ma_spl_mux2_1
vrestore1 x1 0 0
xnand0 high low 0 0 vpwr vpwr a0 sky130_fd_sc_hd__nand2_1
xfight0 a0 low low 0 0 vpwr vpwr x0 ma_spl_mux2_1
vrestore0 x0 0 0

* The sweep stops at 2 V because ngspice does not evaluate a parameter in a .dc line.
.dc vtrip 0 2 1m
.meas dc trip_v find v(xtrip.n) when v(xt)=v(xtrip.n)
.meas dc low_a1_v find v(xfight1.n) at=0
.meas dc low_a0_v find v(xfight0.n) at=0
.meas dc low_v param='max(low_a1_v, low_a0_v)'
.meas dc margin_v param='trip_v - low_v'
.meas dc low_share param='low_v / trip_v'
.end
