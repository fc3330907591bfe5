* ma_spl_maj3_1 C to X behind nand2_1, through both pass paths of depth 2
.param max_step=5p
.csparam max_step={max_step}
.csparam supply={vdd}

vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 100p 0 150p {vdd})

* Each path has a cell of its own, because a mismatch sample draws every
* instance apart and the row takes the slowest of them.

* A high, B low: C through the BB device to N1 and the A device to N
xnand1 high ramp 0 0 vpwr vpwr c1 sky130_fd_sc_hd__nand2_1
xdut1 high low c1 0 0 vpwr vpwr x1 ma_spl_maj3_1
cload1 x1 0 5f

* A low, B high: C through the B device to N0 and the AB device to N
xnand0 high ramp 0 0 vpwr vpwr c0 sky130_fd_sc_hd__nand2_1
xdut0 low high c0 0 0 vpwr vpwr x0 ma_spl_maj3_1
cload0 x0 0 5f

* Each edge comes at 0.1 ns from its own operating point, and a delay that
* runs past the 2.2 ns stop fails its measure.
.control
let half = supply / 2

* C falling
alter @vramp[pwl] = [ 0 0 100p 0 150p $&supply ]
tran 1p 2.2n 0 $&max_step
meas tran fall1_s trig v(c1) val=$&half fall=1 targ v(x1) val=$&half fall=1
meas tran fall0_s trig v(c0) val=$&half fall=1 targ v(x0) val=$&half fall=1
let node_fall_ps = max(fall1_s, fall0_s) * 1e12
print node_fall_ps
destroy all

* C rising
alter @vramp[pwl] = [ 0 $&supply 100p $&supply 150p 0 ]
tran 1p 2.2n 0 $&max_step
meas tran rise1_s trig v(c1) val=$&half rise=1 targ v(x1) val=$&half rise=1
meas tran rise0_s trig v(c0) val=$&half rise=1 targ v(x0) val=$&half rise=1
let node_rise_ps = max(rise1_s, rise0_s) * 1e12
print node_rise_ps
destroy all
.endc
.end
