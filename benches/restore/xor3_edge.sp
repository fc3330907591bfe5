* ma_spl_xor3_1 C to X behind nand2_1, through all four pass paths of depth 2
.param max_step=5p
.csparam max_step={max_step}
.csparam supply={vdd}

vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 100p 0 150p {vdd})

* Each path has a cell of its own, because a mismatch sample draws every
* instance apart and the row takes the slowest of them.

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

* Each edge comes at 0.1 ns from its own operating point, and a delay that
* runs past the 2.2 ns stop fails its measure.
.control
let half = supply / 2

* C falling
alter @vramp[pwl] = [ 0 0 100p 0 150p $&supply ]
tran 1p 2.2n 0 $&max_step
meas tran fall11_s trig v(c11) val=$&half fall=1 targ v(x11) val=$&half fall=1
meas tran fall00_s trig v(c00) val=$&half fall=1 targ v(x00) val=$&half fall=1
meas tran rise10_s trig v(c10) val=$&half fall=1 targ v(x10) val=$&half rise=1
meas tran rise01_s trig v(c01) val=$&half fall=1 targ v(x01) val=$&half rise=1
let fall_a = max(fall11_s, fall00_s)
let rise_a = max(rise10_s, rise01_s)
set fall_worst = "$&fall_a"
set rise_worst = "$&rise_a"
destroy all

* C rising
alter @vramp[pwl] = [ 0 $&supply 100p $&supply 150p 0 ]
tran 1p 2.2n 0 $&max_step
meas tran rise11_s trig v(c11) val=$&half rise=1 targ v(x11) val=$&half rise=1
meas tran rise00_s trig v(c00) val=$&half rise=1 targ v(x00) val=$&half rise=1
meas tran fall10_s trig v(c10) val=$&half rise=1 targ v(x10) val=$&half fall=1
meas tran fall01_s trig v(c01) val=$&half rise=1 targ v(x01) val=$&half fall=1
let node_fall_ps = max($fall_worst, max(fall10_s, fall01_s)) * 1e12
let node_rise_ps = max($rise_worst, max(rise11_s, rise00_s)) * 1e12
print node_fall_ps node_rise_ps
destroy all
.endc
.end
