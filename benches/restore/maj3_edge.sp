* ma_spl_maj3_1 C to X behind nand2_1, through both pass paths of depth 2
vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)

* A high, B low: C through the BB device to N1 and the A device to N
xnand1 high ramp 0 0 vpwr vpwr c1 sky130_fd_sc_hd__nand2_1
xdut1 high low c1 0 0 vpwr vpwr x1 ma_spl_maj3_1
cload1 x1 0 5f

* A low, B high: C through the B device to N0 and the AB device to N
xnand0 high ramp 0 0 vpwr vpwr c0 sky130_fd_sc_hd__nand2_1
xdut0 low high c0 0 0 vpwr vpwr x0 ma_spl_maj3_1
cload0 x0 0 5f

* the kit maj3_1, driven the same way on both paths
xnandkit1 high ramp 0 0 vpwr vpwr ckit1 sky130_fd_sc_hd__nand2_1
xkit1 high low ckit1 0 0 vpwr vpwr xkit1 sky130_fd_sc_hd__maj3_1
cloadkit1 xkit1 0 5f
xnandkit0 high ramp 0 0 vpwr vpwr ckit0 sky130_fd_sc_hd__nand2_1
xkit0 low high ckit0 0 0 vpwr vpwr xkit0 sky130_fd_sc_hd__maj3_1
cloadkit0 xkit0 0 5f

.tran 1p 12n
.meas tran fall1_s trig v(c1) val='vdd/2' fall=1 targ v(x1) val='vdd/2' fall=1
.meas tran rise1_s trig v(c1) val='vdd/2' rise=1 targ v(x1) val='vdd/2' rise=1
.meas tran fall0_s trig v(c0) val='vdd/2' fall=1 targ v(x0) val='vdd/2' fall=1
.meas tran rise0_s trig v(c0) val='vdd/2' rise=1 targ v(x0) val='vdd/2' rise=1
.meas tran node_fall_ps param='max(fall1_s, fall0_s) * 1e12'
.meas tran node_rise_ps param='max(rise1_s, rise0_s) * 1e12'
.meas tran kit_fall1_s trig v(ckit1) val='vdd/2' fall=1 targ v(xkit1) val='vdd/2' fall=1
.meas tran kit_rise1_s trig v(ckit1) val='vdd/2' rise=1 targ v(xkit1) val='vdd/2' rise=1
.meas tran kit_fall0_s trig v(ckit0) val='vdd/2' fall=1 targ v(xkit0) val='vdd/2' fall=1
.meas tran kit_rise0_s trig v(ckit0) val='vdd/2' rise=1 targ v(xkit0) val='vdd/2' rise=1
.meas tran kit_fall_ps param='max(kit_fall1_s, kit_fall0_s) * 1e12'
.meas tran kit_rise_ps param='max(kit_rise1_s, kit_rise0_s) * 1e12'
.end
