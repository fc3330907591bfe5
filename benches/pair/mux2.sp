* ma_spl_mux2_1 beside sky130_fd_sc_hd__mux2_1, every pin behind buf_1, 5 fF
vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)

* A0 switching, S low, A1 high
xa0r ramp 0 0 vpwr vpwr own_a0_a0 sky130_fd_sc_hd__buf_1
xa0h high 0 0 vpwr vpwr own_a0_a1 sky130_fd_sc_hd__buf_1
xa0l low 0 0 vpwr vpwr own_a0_s sky130_fd_sc_hd__buf_1
xown_a0 own_a0_a0 own_a0_a1 own_a0_s 0 0 vpwr vpwr own_a0_x ma_spl_mux2_1
cown_a0 own_a0_x 0 5f
xka0r ramp 0 0 vpwr vpwr kit_a0_a0 sky130_fd_sc_hd__buf_1
xka0h high 0 0 vpwr vpwr kit_a0_a1 sky130_fd_sc_hd__buf_1
xka0l low 0 0 vpwr vpwr kit_a0_s sky130_fd_sc_hd__buf_1
xkit_a0 kit_a0_a0 kit_a0_a1 kit_a0_s 0 0 vpwr vpwr kit_a0_x sky130_fd_sc_hd__mux2_1
ckit_a0 kit_a0_x 0 5f

* A1 switching, S high, A0 low
xa1l low 0 0 vpwr vpwr own_a1_a0 sky130_fd_sc_hd__buf_1
xa1r ramp 0 0 vpwr vpwr own_a1_a1 sky130_fd_sc_hd__buf_1
xa1h high 0 0 vpwr vpwr own_a1_s sky130_fd_sc_hd__buf_1
xown_a1 own_a1_a0 own_a1_a1 own_a1_s 0 0 vpwr vpwr own_a1_x ma_spl_mux2_1
cown_a1 own_a1_x 0 5f
xka1l low 0 0 vpwr vpwr kit_a1_a0 sky130_fd_sc_hd__buf_1
xka1r ramp 0 0 vpwr vpwr kit_a1_a1 sky130_fd_sc_hd__buf_1
xka1h high 0 0 vpwr vpwr kit_a1_s sky130_fd_sc_hd__buf_1
xkit_a1 kit_a1_a0 kit_a1_a1 kit_a1_s 0 0 vpwr vpwr kit_a1_x sky130_fd_sc_hd__mux2_1
ckit_a1 kit_a1_x 0 5f

* S switching, A0 low, A1 high
xsl low 0 0 vpwr vpwr own_s_a0 sky130_fd_sc_hd__buf_1
xsh high 0 0 vpwr vpwr own_s_a1 sky130_fd_sc_hd__buf_1
xsr ramp 0 0 vpwr vpwr own_s_s sky130_fd_sc_hd__buf_1
xown_s own_s_a0 own_s_a1 own_s_s 0 0 vpwr vpwr own_s_x ma_spl_mux2_1
cown_s own_s_x 0 5f
xksl low 0 0 vpwr vpwr kit_s_a0 sky130_fd_sc_hd__buf_1
xksh high 0 0 vpwr vpwr kit_s_a1 sky130_fd_sc_hd__buf_1
xksr ramp 0 0 vpwr vpwr kit_s_s sky130_fd_sc_hd__buf_1
xkit_s kit_s_a0 kit_s_a1 kit_s_s 0 0 vpwr vpwr kit_s_x sky130_fd_sc_hd__mux2_1
ckit_s kit_s_x 0 5f

.tran 1p 12n
.meas tran own_a0_rise trig v(own_a0_a0) val='vdd/2' rise=1 targ v(own_a0_x) val='vdd/2' rise=1
.meas tran own_a0_fall trig v(own_a0_a0) val='vdd/2' fall=1 targ v(own_a0_x) val='vdd/2' fall=1
.meas tran own_a1_rise trig v(own_a1_a1) val='vdd/2' rise=1 targ v(own_a1_x) val='vdd/2' rise=1
.meas tran own_a1_fall trig v(own_a1_a1) val='vdd/2' fall=1 targ v(own_a1_x) val='vdd/2' fall=1
.meas tran own_s_rise trig v(own_s_s) val='vdd/2' rise=1 targ v(own_s_x) val='vdd/2' rise=1
.meas tran own_s_fall trig v(own_s_s) val='vdd/2' fall=1 targ v(own_s_x) val='vdd/2' fall=1
.meas tran kit_a0_rise trig v(kit_a0_a0) val='vdd/2' rise=1 targ v(kit_a0_x) val='vdd/2' rise=1
.meas tran kit_a0_fall trig v(kit_a0_a0) val='vdd/2' fall=1 targ v(kit_a0_x) val='vdd/2' fall=1
.meas tran kit_a1_rise trig v(kit_a1_a1) val='vdd/2' rise=1 targ v(kit_a1_x) val='vdd/2' rise=1
.meas tran kit_a1_fall trig v(kit_a1_a1) val='vdd/2' fall=1 targ v(kit_a1_x) val='vdd/2' fall=1
.meas tran kit_s_rise trig v(kit_s_s) val='vdd/2' rise=1 targ v(kit_s_x) val='vdd/2' rise=1
.meas tran kit_s_fall trig v(kit_s_s) val='vdd/2' fall=1 targ v(kit_s_x) val='vdd/2' fall=1
.meas tran a0_rise_ratio param='own_a0_rise / kit_a0_rise'
.meas tran a0_fall_ratio param='own_a0_fall / kit_a0_fall'
.meas tran a1_rise_ratio param='own_a1_rise / kit_a1_rise'
.meas tran a1_fall_ratio param='own_a1_fall / kit_a1_fall'
.meas tran s_rise_ratio param='own_s_rise / kit_s_rise'
.meas tran s_fall_ratio param='own_s_fall / kit_s_fall'
.meas tran own_worst_ps param='1e12 * max(max(max(max(max(own_a0_rise, own_a0_fall), own_a1_rise), own_a1_fall), own_s_rise), own_s_fall)'
.meas tran kit_worst_ps param='1e12 * max(max(max(max(max(kit_a0_rise, kit_a0_fall), kit_a1_rise), kit_a1_fall), kit_s_rise), kit_s_fall)'
.meas tran worst_ratio param='own_worst_ps / kit_worst_ps'
.end
