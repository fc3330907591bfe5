* ma_spl_xor3_1 C to X behind nand2_1, through all four pass paths of depth 2
vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)

* A high, B high: the pass node follows C
xnand11 high ramp 0 0 vpwr vpwr c11 sky130_fd_sc_hd__nand2_1
xdut11 high high c11 0 0 vpwr vpwr x11 ma_spl_xor3_1
cload11 x11 0 5f

* A low, B low: the pass node follows C
xnand00 high ramp 0 0 vpwr vpwr c00 sky130_fd_sc_hd__nand2_1
xdut00 low low c00 0 0 vpwr vpwr x00 ma_spl_xor3_1
cload00 x00 0 5f

* A high, B low: the pass node follows the local inverter's leaf
xnand10 high ramp 0 0 vpwr vpwr c10 sky130_fd_sc_hd__nand2_1
xdut10 high low c10 0 0 vpwr vpwr x10 ma_spl_xor3_1
cload10 x10 0 5f

* A low, B high: the pass node follows the local inverter's leaf
xnand01 high ramp 0 0 vpwr vpwr c01 sky130_fd_sc_hd__nand2_1
xdut01 low high c01 0 0 vpwr vpwr x01 ma_spl_xor3_1
cload01 x01 0 5f

* the kit xor3_1, driven the same way on every path
xnandkit11 high ramp 0 0 vpwr vpwr ckit11 sky130_fd_sc_hd__nand2_1
xkit11 high high ckit11 0 0 vpwr vpwr xkit11 sky130_fd_sc_hd__xor3_1
cloadkit11 xkit11 0 5f
xnandkit00 high ramp 0 0 vpwr vpwr ckit00 sky130_fd_sc_hd__nand2_1
xkit00 low low ckit00 0 0 vpwr vpwr xkit00 sky130_fd_sc_hd__xor3_1
cloadkit00 xkit00 0 5f
xnandkit10 high ramp 0 0 vpwr vpwr ckit10 sky130_fd_sc_hd__nand2_1
xkit10 high low ckit10 0 0 vpwr vpwr xkit10 sky130_fd_sc_hd__xor3_1
cloadkit10 xkit10 0 5f
xnandkit01 high ramp 0 0 vpwr vpwr ckit01 sky130_fd_sc_hd__nand2_1
xkit01 low high ckit01 0 0 vpwr vpwr xkit01 sky130_fd_sc_hd__xor3_1
cloadkit01 xkit01 0 5f

.tran 1p 12n
.meas tran rise11_s trig v(c11) val='vdd/2' rise=1 targ v(x11) val='vdd/2' rise=1
.meas tran fall11_s trig v(c11) val='vdd/2' fall=1 targ v(x11) val='vdd/2' fall=1
.meas tran rise00_s trig v(c00) val='vdd/2' rise=1 targ v(x00) val='vdd/2' rise=1
.meas tran fall00_s trig v(c00) val='vdd/2' fall=1 targ v(x00) val='vdd/2' fall=1
.meas tran rise10_s trig v(c10) val='vdd/2' fall=1 targ v(x10) val='vdd/2' rise=1
.meas tran fall10_s trig v(c10) val='vdd/2' rise=1 targ v(x10) val='vdd/2' fall=1
.meas tran rise01_s trig v(c01) val='vdd/2' fall=1 targ v(x01) val='vdd/2' rise=1
.meas tran fall01_s trig v(c01) val='vdd/2' rise=1 targ v(x01) val='vdd/2' fall=1
.meas tran node_fall_ps param='max(max(fall11_s, fall00_s), max(fall10_s, fall01_s)) * 1e12'
.meas tran node_rise_ps param='max(max(rise11_s, rise00_s), max(rise10_s, rise01_s)) * 1e12'
.meas tran kit_rise11_s trig v(ckit11) val='vdd/2' rise=1 targ v(xkit11) val='vdd/2' rise=1
.meas tran kit_fall11_s trig v(ckit11) val='vdd/2' fall=1 targ v(xkit11) val='vdd/2' fall=1
.meas tran kit_rise00_s trig v(ckit00) val='vdd/2' rise=1 targ v(xkit00) val='vdd/2' rise=1
.meas tran kit_fall00_s trig v(ckit00) val='vdd/2' fall=1 targ v(xkit00) val='vdd/2' fall=1
.meas tran kit_rise10_s trig v(ckit10) val='vdd/2' fall=1 targ v(xkit10) val='vdd/2' rise=1
.meas tran kit_fall10_s trig v(ckit10) val='vdd/2' rise=1 targ v(xkit10) val='vdd/2' fall=1
.meas tran kit_rise01_s trig v(ckit01) val='vdd/2' fall=1 targ v(xkit01) val='vdd/2' rise=1
.meas tran kit_fall01_s trig v(ckit01) val='vdd/2' rise=1 targ v(xkit01) val='vdd/2' fall=1
.meas tran kit_fall_ps param='max(max(kit_fall11_s, kit_fall00_s), max(kit_fall10_s, kit_fall01_s)) * 1e12'
.meas tran kit_rise_ps param='max(max(kit_rise11_s, kit_rise00_s), max(kit_rise10_s, kit_rise01_s)) * 1e12'
.end
