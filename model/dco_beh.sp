.subckt dco_beh vdd vdd_dco vss row_on3 row_on2 row_on1 row_on0 row_sel3 row_sel2 row_sel1 row_sel0
+ col7 col6 col5 col4 col3 col2 col1 col0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ ck_div ck_out params: f0=2.2 k1=300 k2=-2000 k3=0 kf=2.0 rdco=280
* dco's ports and tuning law for the settling run, fitted at each corner by the dco bench:
* f = f0 + k1 n + k2 n^2 + k3 n^3 + kf m, f0 in GHz, k1 MHz, k2 kHz, k3 Hz, kf MHz.

* CODES
* n: matrix units on, each row 8 if row_on, else the columns set if row_sel; m: fine code
.func lvl(x) {0.5 + 0.5*tanh((x - v(vdd)/2) / 0.03)}
Bncol ncol vss V = {lvl(v(col7)) + lvl(v(col6)) + lvl(v(col5)) + lvl(v(col4)) +
+ lvl(v(col3)) + lvl(v(col2)) + lvl(v(col1)) + lvl(v(col0))}
Bn    n    vss V = {8*lvl(v(row_on3)) + (1-lvl(v(row_on3)))*lvl(v(row_sel3))*v(ncol) +
+ 8*lvl(v(row_on2)) + (1-lvl(v(row_on2)))*lvl(v(row_sel2))*v(ncol) +
+ 8*lvl(v(row_on1)) + (1-lvl(v(row_on1)))*lvl(v(row_sel1))*v(ncol) +
+ 8*lvl(v(row_on0)) + (1-lvl(v(row_on0)))*lvl(v(row_sel0))*v(ncol)}
Bm    m    vss V = {128*lvl(v(fine7)) + 64*lvl(v(fine6)) + 32*lvl(v(fine5)) + 16*lvl(v(fine4)) +
+ 8*lvl(v(fine3)) + 4*lvl(v(fine2)) + 2*lvl(v(fine1)) + lvl(v(fine0)) + lvl(v(dith))}

* OSCILLATOR
* Make the clock an XSPICE d_osc: its edges are events, so 6 GHz sets no analog time step, and a
* code change moves f, never the phase. ck_div and ck_out are digital nodes, for the divider model.
Bf    fg   vss V = {f0 + k1*1e-3*v(n) + k2*1e-6*v(n)*v(n) + k3*1e-9*v(n)*v(n)*v(n) + kf*1e-3*v(m)}   $ f in GHz
Aosc  fg ck_div osc_m
.model osc_m d_osc cntl_array=[-1 0.1 20] freq_array=[1e8 1e8 20e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13
Abuf  ck_div ck_out buf_m
.model buf_m d_buffer rise_delay=1e-13 fall_delay=1e-13

* SUPPLY LOAD
Rdco  vdd_dco vss {rdco}                $ the ring's current at 6 GHz, a load for the bias block

* INPUT LOADS
* Load every control about as dco's gates and lines do: an unloaded kit-cell output makes the
* solver take many iterations a step.
Cin_row_on3 row_on3 vss 2.5f
Cin_row_on2 row_on2 vss 2.5f
Cin_row_on1 row_on1 vss 2.5f
Cin_row_on0 row_on0 vss 2.5f
Cin_row_sel3 row_sel3 vss 2.5f
Cin_row_sel2 row_sel2 vss 2.5f
Cin_row_sel1 row_sel1 vss 2.5f
Cin_row_sel0 row_sel0 vss 2.5f
Cin_col7 col7 vss 1.2f
Cin_col6 col6 vss 1.2f
Cin_col5 col5 vss 1.2f
Cin_col4 col4 vss 1.2f
Cin_col3 col3 vss 1.2f
Cin_col2 col2 vss 1.2f
Cin_col1 col1 vss 1.2f
Cin_col0 col0 vss 1.2f
Cin_fine7 fine7 vss 1.5f
Cin_fine6 fine6 vss 1.5f
Cin_fine5 fine5 vss 1.5f
Cin_fine4 fine4 vss 1.5f
Cin_fine3 fine3 vss 1.5f
Cin_fine2 fine2 vss 1.5f
Cin_fine1 fine1 vss 1.5f
Cin_fine0 fine0 vss 1.5f
Cin_dith dith vss 1.5f
.ends dco_beh
