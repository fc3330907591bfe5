* ma_spl_mux2_1 S to X falling, A0 ideal against A0 held low by buf_1 and by nand2_1
vdd vpwr 0 {vdd}
vs s 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
va1 a1 0 {vdd}
va0 a0i 0 0
xideal a0i a1 s 0 0 vpwr vpwr xi ma_spl_mux2_1
xbuf a0i 0 0 vpwr vpwr a0b sky130_fd_sc_hd__buf_1
xbehind a0b a1 s 0 0 vpwr vpwr xb ma_spl_mux2_1
xnand vpwr vpwr 0 0 vpwr vpwr a0n sky130_fd_sc_hd__nand2_1
xnandheld a0n a1 s 0 0 vpwr vpwr xn ma_spl_mux2_1
ci xi 0 5f
cb xb 0 5f
cn xn 0 5f
.param max_step=5p
.tran 1p 3.5n 0 {max_step}
.meas tran ideal_s trig v(s) val='vdd/2' fall=1 targ v(xi) val='vdd/2' fall=1
.meas tran behind_s trig v(s) val='vdd/2' fall=1 targ v(xb) val='vdd/2' fall=1
.meas tran nand_s trig v(s) val='vdd/2' fall=1 targ v(xn) val='vdd/2' fall=1
.meas tran ideal_ps param='ideal_s * 1e12'
.meas tran behind_ps param='behind_s * 1e12'
.meas tran nand_ps param='nand_s * 1e12'
.meas tran slower_pct param='100 * (behind_s / ideal_s - 1)'
.meas tran nand_slower_pct param='100 * (nand_s / ideal_s - 1)'
.end
