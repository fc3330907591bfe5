* ma_spl_maj3_1 beside sky130_fd_sc_hd__maj3_1, every pin behind buf_1, 5 fF
vdd vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)

* A switching, B high, C low
xaa ramp 0 0 vpwr vpwr own_a_a sky130_fd_sc_hd__buf_1
xab high 0 0 vpwr vpwr own_a_b sky130_fd_sc_hd__buf_1
xac low 0 0 vpwr vpwr own_a_c sky130_fd_sc_hd__buf_1
xown_a own_a_a own_a_b own_a_c 0 0 vpwr vpwr own_a_x ma_spl_maj3_1
cown_a own_a_x 0 5f
xkaa ramp 0 0 vpwr vpwr kit_a_a sky130_fd_sc_hd__buf_1
xkab high 0 0 vpwr vpwr kit_a_b sky130_fd_sc_hd__buf_1
xkac low 0 0 vpwr vpwr kit_a_c sky130_fd_sc_hd__buf_1
xkit_a kit_a_a kit_a_b kit_a_c 0 0 vpwr vpwr kit_a_x sky130_fd_sc_hd__maj3_1
ckit_a kit_a_x 0 5f

* B switching, A high, C low
xba high 0 0 vpwr vpwr own_b_a sky130_fd_sc_hd__buf_1
xbb ramp 0 0 vpwr vpwr own_b_b sky130_fd_sc_hd__buf_1
xbc low 0 0 vpwr vpwr own_b_c sky130_fd_sc_hd__buf_1
xown_b own_b_a own_b_b own_b_c 0 0 vpwr vpwr own_b_x ma_spl_maj3_1
cown_b own_b_x 0 5f
xkba high 0 0 vpwr vpwr kit_b_a sky130_fd_sc_hd__buf_1
xkbb ramp 0 0 vpwr vpwr kit_b_b sky130_fd_sc_hd__buf_1
xkbc low 0 0 vpwr vpwr kit_b_c sky130_fd_sc_hd__buf_1
xkit_b kit_b_a kit_b_b kit_b_c 0 0 vpwr vpwr kit_b_x sky130_fd_sc_hd__maj3_1
ckit_b kit_b_x 0 5f

* C switching, A high, B low
xca high 0 0 vpwr vpwr own_c_a sky130_fd_sc_hd__buf_1
xcb low 0 0 vpwr vpwr own_c_b sky130_fd_sc_hd__buf_1
xcc ramp 0 0 vpwr vpwr own_c_c sky130_fd_sc_hd__buf_1
xown_c own_c_a own_c_b own_c_c 0 0 vpwr vpwr own_c_x ma_spl_maj3_1
cown_c own_c_x 0 5f
xkca high 0 0 vpwr vpwr kit_c_a sky130_fd_sc_hd__buf_1
xkcb low 0 0 vpwr vpwr kit_c_b sky130_fd_sc_hd__buf_1
xkcc ramp 0 0 vpwr vpwr kit_c_c sky130_fd_sc_hd__buf_1
xkit_c kit_c_a kit_c_b kit_c_c 0 0 vpwr vpwr kit_c_x sky130_fd_sc_hd__maj3_1
ckit_c kit_c_x 0 5f

.tran 1p 12n
.meas tran own_a_rise trig v(own_a_a) val='vdd/2' rise=1 targ v(own_a_x) val='vdd/2' rise=1
.meas tran own_a_fall trig v(own_a_a) val='vdd/2' fall=1 targ v(own_a_x) val='vdd/2' fall=1
.meas tran own_b_rise trig v(own_b_b) val='vdd/2' rise=1 targ v(own_b_x) val='vdd/2' rise=1
.meas tran own_b_fall trig v(own_b_b) val='vdd/2' fall=1 targ v(own_b_x) val='vdd/2' fall=1
.meas tran own_c_rise trig v(own_c_c) val='vdd/2' rise=1 targ v(own_c_x) val='vdd/2' rise=1
.meas tran own_c_fall trig v(own_c_c) val='vdd/2' fall=1 targ v(own_c_x) val='vdd/2' fall=1
.meas tran kit_a_rise trig v(kit_a_a) val='vdd/2' rise=1 targ v(kit_a_x) val='vdd/2' rise=1
.meas tran kit_a_fall trig v(kit_a_a) val='vdd/2' fall=1 targ v(kit_a_x) val='vdd/2' fall=1
.meas tran kit_b_rise trig v(kit_b_b) val='vdd/2' rise=1 targ v(kit_b_x) val='vdd/2' rise=1
.meas tran kit_b_fall trig v(kit_b_b) val='vdd/2' fall=1 targ v(kit_b_x) val='vdd/2' fall=1
.meas tran kit_c_rise trig v(kit_c_c) val='vdd/2' rise=1 targ v(kit_c_x) val='vdd/2' rise=1
.meas tran kit_c_fall trig v(kit_c_c) val='vdd/2' fall=1 targ v(kit_c_x) val='vdd/2' fall=1
.meas tran a_rise_ratio param='own_a_rise / kit_a_rise'
.meas tran a_fall_ratio param='own_a_fall / kit_a_fall'
.meas tran b_rise_ratio param='own_b_rise / kit_b_rise'
.meas tran b_fall_ratio param='own_b_fall / kit_b_fall'
.meas tran c_rise_ratio param='own_c_rise / kit_c_rise'
.meas tran c_fall_ratio param='own_c_fall / kit_c_fall'
.meas tran own_worst_ps param='1e12 * max(max(max(max(max(own_a_rise, own_a_fall), own_b_rise), own_b_fall), own_c_rise), own_c_fall)'
.meas tran kit_worst_ps param='1e12 * max(max(max(max(max(kit_a_rise, kit_a_fall), kit_b_rise), kit_b_fall), kit_c_rise), kit_c_fall)'
.meas tran worst_ratio param='own_worst_ps / kit_worst_ps'
.end
