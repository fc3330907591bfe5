* ma_spl_mux2_1 A1 to X behind nand2_1, A0 held low by buf_1
vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
xnand high ramp 0 0 vpwr vpwr a1 sky130_fd_sc_hd__nand2_1
xbuf low 0 0 vpwr vpwr a0 sky130_fd_sc_hd__buf_1
xdut a0 a1 high 0 0 vpwr vpwr x ma_spl_mux2_1
cload x 0 5f

* the kit mux2_1, driven the same way
xnandkit high ramp 0 0 vpwr vpwr a1kit sky130_fd_sc_hd__nand2_1
xbufkit low 0 0 vpwr vpwr a0kit sky130_fd_sc_hd__buf_1
xkit a0kit a1kit high 0 0 vpwr vpwr xkit sky130_fd_sc_hd__mux2_1
cloadkit xkit 0 5f

.tran 1p 12n
.meas tran fall_s trig v(a1) val='vdd/2' fall=1 targ v(x) val='vdd/2' fall=1
.meas tran rise_s trig v(a1) val='vdd/2' rise=1 targ v(x) val='vdd/2' rise=1
.meas tran node_fall_ps param='fall_s * 1e12'
.meas tran node_rise_ps param='rise_s * 1e12'
.meas tran kit_fall_s trig v(a1kit) val='vdd/2' fall=1 targ v(xkit) val='vdd/2' fall=1
.meas tran kit_rise_s trig v(a1kit) val='vdd/2' rise=1 targ v(xkit) val='vdd/2' rise=1
.meas tran kit_fall_ps param='kit_fall_s * 1e12'
.meas tran kit_rise_ps param='kit_rise_s * 1e12'
.end
