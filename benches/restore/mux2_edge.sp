* ma_spl_mux2_1 A1 to X behind nand2_1, A0 held low by buf_1
.param max_step=5p
.csparam max_step={max_step}
.csparam supply={vdd}

vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 100p 0 150p {vdd})
xnand high ramp 0 0 vpwr vpwr a1 sky130_fd_sc_hd__nand2_1
xbuf low 0 0 vpwr vpwr a0 sky130_fd_sc_hd__buf_1
xdut a0 a1 high 0 0 vpwr vpwr x ma_spl_mux2_1
cload x 0 5f

* Each edge comes at 0.1 ns from its own operating point, and a delay that
* runs past the 2.2 ns stop fails its measure.
.control
let half = supply / 2

* A1 falling
alter @vramp[pwl] = [ 0 0 100p 0 150p $&supply ]
tran 1p 2.2n 0 $&max_step
meas tran fall_s trig v(a1) val=$&half fall=1 targ v(x) val=$&half fall=1
let node_fall_ps = fall_s * 1e12
print node_fall_ps
destroy all

* A1 rising
alter @vramp[pwl] = [ 0 $&supply 100p $&supply 150p 0 ]
tran 1p 2.2n 0 $&max_step
meas tran rise_s trig v(a1) val=$&half rise=1 targ v(x) val=$&half rise=1
let node_rise_ps = rise_s * 1e12
print node_rise_ps
destroy all
.endc
.end
