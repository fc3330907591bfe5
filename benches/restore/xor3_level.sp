* ma_spl_xor3_1 restore levels: trip point and fight level behind nand2_1
vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* trip point of the restoring inverter, with the pass node forced
xtrip low low low 0 0 vpwr vpwr xt ma_spl_xor3_1
vtrip xtrip.n 0 0

* C held low by nand2_1 through both pass paths that take C, restore pMOS forced fully on
xnand11 high high 0 0 vpwr vpwr c11 sky130_fd_sc_hd__nand2_1
xfight11 high high c11 0 0 vpwr vpwr x11 ma_spl_xor3_1
vrestore11 xfight11.nb 0 0
xnand00 high high 0 0 vpwr vpwr c00 sky130_fd_sc_hd__nand2_1
xfight00 low low c00 0 0 vpwr vpwr x00 ma_spl_xor3_1
vrestore00 xfight00.nb 0 0

* C held high by nand2_1, so that its local inverter holds the leaf low
* through the other two paths
xnand10 high low 0 0 vpwr vpwr c10 sky130_fd_sc_hd__nand2_1
xfight10 high low c10 0 0 vpwr vpwr x10 ma_spl_xor3_1
vrestore10 xfight10.nb 0 0
xnand01 high low 0 0 vpwr vpwr c01 sky130_fd_sc_hd__nand2_1
xfight01 low high c01 0 0 vpwr vpwr x01 ma_spl_xor3_1
vrestore01 xfight01.nb 0 0

.control
* take the fight levels and the coarse step that holds the trip point
dc vtrip 0 2 50m
meas dc low_11_v find v(xfight11.n) at=0
meas dc low_00_v find v(xfight00.n) at=0
meas dc low_10_v find v(xfight10.n) at=0
meas dc low_01_v find v(xfight01.n) at=0
meas dc coarse_trip_v find v(xtrip.n) when v(xtrip.nb)=v(xtrip.n)

* The fine sweep keeps to the 1 mV grid of a sweep from 0 V, and covers the
* coarse step that holds the crossing with 10 mV to spare each side.
let start = floor(coarse_trip_v * 20) * 0.05 - 0.01
let stop = start + 0.07
dc vtrip $&start $&stop 1m
meas dc trip_v find v(xtrip.n) when v(xtrip.nb)=v(xtrip.n)

* combine the figures of both sweeps
compose lows values dc1.low_11_v dc1.low_00_v dc1.low_10_v dc1.low_01_v
let low_v = vecmax(lows)
let margin_v = trip_v - low_v
let low_share = low_v / trip_v
print low_v margin_v low_share
.endc
.end
