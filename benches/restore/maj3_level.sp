* ma_spl_maj3_1 restore levels: trip point and fight level behind nand2_1
vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* trip point of the restoring inverter, with the pass node forced
xtrip low low low 0 0 vpwr vpwr xt ma_spl_maj3_1
vtrip xtrip.n 0 0

* C held low by nand2_1 through both pass paths of depth 2, restore pMOS forced fully on
xnand1 high high 0 0 vpwr vpwr c1 sky130_fd_sc_hd__nand2_1
xfight1 high low c1 0 0 vpwr vpwr x1 ma_spl_maj3_1
vrestore1 xfight1.nb 0 0
xnand0 high high 0 0 vpwr vpwr c0 sky130_fd_sc_hd__nand2_1
xfight0 low high c0 0 0 vpwr vpwr x0 ma_spl_maj3_1
vrestore0 xfight0.nb 0 0

.control
* take the fight levels and the coarse step that holds the trip point
dc vtrip 0 2 50m
meas dc low_n1_v find v(xfight1.n) at=0
meas dc low_n0_v find v(xfight0.n) at=0
meas dc coarse_trip_v find v(xtrip.n) when v(xtrip.nb)=v(xtrip.n)

* The fine sweep keeps to the 1 mV grid of a sweep from 0 V, and covers the
* coarse step that holds the crossing with 10 mV to spare each side.
let start = floor(coarse_trip_v * 20) * 0.05 - 0.01
let stop = start + 0.07
dc vtrip $&start $&stop 1m
meas dc trip_v find v(xtrip.n) when v(xtrip.nb)=v(xtrip.n)

* combine the figures of both sweeps
compose lows values dc1.low_n1_v dc1.low_n0_v
let low_v = vecmax(lows)
let margin_v = trip_v - low_v
let low_share = low_v / trip_v
print low_v margin_v low_share
.endc
.end
