* dco_beh: behavioural DCO with the ports of dco (analog/dco.sp), for the loop's settling run.
* It is not one of the IP's blocks: its parameters are fitted to the transistor DCO at each corner
* by benches/dco.py (fit_params), and the loop bench passes them in.
*   n   = sum over rows of (row_on ? 16 : row_sel x number of col set)    enabled matrix units
*   m   = sum 2^i fine_i + dith                                           fine code
*   f   = f0 + k1 n + k2 n^2 + k3 n^3 + (kf + kfn n) m
*         f0 in GHz, k1 in MHz, k2 in kHz, k3 in Hz (per unit, unit^2, unit^3), kf in MHz per LSB,
*         kfn in kHz per LSB and unit (the fine gain falls slowly along the range)
*   phi = integral of f dt, in cycles: a 1 nF capacitor fed with f in GHz as amperes from t = 0
*         (phi = 0 at the operating point)
*   ck  = vdd/2 (1 + tanh(6 sin(2 pi phi))), through 100 ohm: 10-90 % edges of 10 ps at 6 GHz
* A code change moves f and never phi, so the phase has no jump. Controls read as 1 above vdd/2.
* Plain B-sources, capacitors and resistors only. vdd_dco draws the ring's current near 6 GHz at
* tt through rdco (0.66 V / 2.4 mA), so that the bias block and its header carry a load; f does
* not depend on vdd_dco. The control inputs load their drivers as the transistor DCO's do.
* Defaults: the fit at tt (bench dco, run dco_sweep).
.func lvl(x, vref) {1 / (1 + exp(-(x - vref/2) / 0.002))}
.subckt dco_beh vdd vdd_dco vss row_on7 row_on6 row_on5 row_on4 row_on3 row_on2 row_on1 row_on0
+ row_sel7 row_sel6 row_sel5 row_sel4 row_sel3 row_sel2 row_sel1 row_sel0 col15 col14 col13
+ col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 fine6 fine5 fine4 fine3
+ fine2 fine1 fine0 dith ck_div ck_out
+ params: f0=2.17 k1=80 k2=-176 k3=198 kf=2.02 kfn=-3.2 rdco=280
* control bits as 0..1 (a logistic step about 10 mV wide at vdd/2: smooth for the solver)
Bon7  on7  vss V = {lvl(v(row_on7),  v(vdd))}
Bon6  on6  vss V = {lvl(v(row_on6),  v(vdd))}
Bon5  on5  vss V = {lvl(v(row_on5),  v(vdd))}
Bon4  on4  vss V = {lvl(v(row_on4),  v(vdd))}
Bon3  on3  vss V = {lvl(v(row_on3),  v(vdd))}
Bon2  on2  vss V = {lvl(v(row_on2),  v(vdd))}
Bon1  on1  vss V = {lvl(v(row_on1),  v(vdd))}
Bon0  on0  vss V = {lvl(v(row_on0),  v(vdd))}
Bsel7 sel7 vss V = {lvl(v(row_sel7), v(vdd))}
Bsel6 sel6 vss V = {lvl(v(row_sel6), v(vdd))}
Bsel5 sel5 vss V = {lvl(v(row_sel5), v(vdd))}
Bsel4 sel4 vss V = {lvl(v(row_sel4), v(vdd))}
Bsel3 sel3 vss V = {lvl(v(row_sel3), v(vdd))}
Bsel2 sel2 vss V = {lvl(v(row_sel2), v(vdd))}
Bsel1 sel1 vss V = {lvl(v(row_sel1), v(vdd))}
Bsel0 sel0 vss V = {lvl(v(row_sel0), v(vdd))}
Bncol ncol vss V = {lvl(v(col15), v(vdd)) + lvl(v(col14), v(vdd)) + lvl(v(col13), v(vdd)) +
+ lvl(v(col12), v(vdd)) + lvl(v(col11), v(vdd)) + lvl(v(col10), v(vdd)) +
+ lvl(v(col9), v(vdd)) + lvl(v(col8), v(vdd)) + lvl(v(col7), v(vdd)) +
+ lvl(v(col6), v(vdd)) + lvl(v(col5), v(vdd)) + lvl(v(col4), v(vdd)) +
+ lvl(v(col3), v(vdd)) + lvl(v(col2), v(vdd)) + lvl(v(col1), v(vdd)) +
+ lvl(v(col0), v(vdd))}
Bn    n    vss V = {16*v(on7) + (1-v(on7))*v(sel7)*v(ncol) + 16*v(on6) + (1-v(on6))*v(sel6)*v(ncol) +
+ 16*v(on5) + (1-v(on5))*v(sel5)*v(ncol) + 16*v(on4) + (1-v(on4))*v(sel4)*v(ncol) +
+ 16*v(on3) + (1-v(on3))*v(sel3)*v(ncol) + 16*v(on2) + (1-v(on2))*v(sel2)*v(ncol) +
+ 16*v(on1) + (1-v(on1))*v(sel1)*v(ncol) + 16*v(on0) + (1-v(on0))*v(sel0)*v(ncol)}
Bm    m    vss V = {64*lvl(v(fine6), v(vdd)) + 32*lvl(v(fine5), v(vdd)) + 16*lvl(v(fine4), v(vdd)) +
+ 8*lvl(v(fine3), v(vdd)) + 4*lvl(v(fine2), v(vdd)) + 2*lvl(v(fine1), v(vdd)) +
+ 1*lvl(v(fine0), v(vdd)) + lvl(v(dith), v(vdd))}
* frequency in GHz, and the phase in cycles
Bf    fg   vss V = {f0 + k1*1e-3*v(n) + k2*1e-6*v(n)*v(n) + k3*1e-9*v(n)*v(n)*v(n)
+ + (kf*1e-3 + kfn*1e-6*v(n))*v(m)}
Bphi  vss  phi I = {v(fg) * (time > 0 ? 1 : 0)}
Cphi  phi  vss 1n
Rphi  phi  vss 1e12                  $ DC path for the operating point only: tau 1000 s
* outputs
Bck   cki  vss V = {v(vdd)/2 * (1 + tanh(6*sin(2*pi*v(phi))))}
Rdiv  cki  ck_div 100
Rout  cki  ck_out 100
Rdco  vdd_dco vss {rdco}
* input loads: the enable gates' inputs (0.058 fF a fin-gate at tt, sizing tables) and the wires
* of analog/dco.sp (an unloaded kit-cell output made the solver take 15 iterations a step)
Cin_row_on7  row_on7  vss 4.6f   $ 16 units x 2 fin-gates + 13 um of row line
Cin_row_on6  row_on6  vss 4.6f   $ 16 units x 2 fin-gates + 13 um of row line
Cin_row_on5  row_on5  vss 4.6f   $ 16 units x 2 fin-gates + 13 um of row line
Cin_row_on4  row_on4  vss 4.6f   $ 16 units x 2 fin-gates + 13 um of row line
Cin_row_on3  row_on3  vss 4.6f   $ 16 units x 2 fin-gates + 13 um of row line
Cin_row_on2  row_on2  vss 4.6f   $ 16 units x 2 fin-gates + 13 um of row line
Cin_row_on1  row_on1  vss 4.6f   $ 16 units x 2 fin-gates + 13 um of row line
Cin_row_on0  row_on0  vss 4.6f   $ 16 units x 2 fin-gates + 13 um of row line
Cin_row_sel7 row_sel7 vss 4.6f   $ as row_on
Cin_row_sel6 row_sel6 vss 4.6f   $ as row_on
Cin_row_sel5 row_sel5 vss 4.6f   $ as row_on
Cin_row_sel4 row_sel4 vss 4.6f   $ as row_on
Cin_row_sel3 row_sel3 vss 4.6f   $ as row_on
Cin_row_sel2 row_sel2 vss 4.6f   $ as row_on
Cin_row_sel1 row_sel1 vss 4.6f   $ as row_on
Cin_row_sel0 row_sel0 vss 4.6f   $ as row_on
Cin_col15 col15 vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col14 col14 vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col13 col13 vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col12 col12 vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col11 col11 vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col10 col10 vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col9  col9  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col8  col8  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col7  col7  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col6  col6  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col5  col5  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col4  col4  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col3  col3  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col2  col2  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col1  col1  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_col0  col0  vss 2.1f   $ 8 units x 2 fin-gates + 5 um of column line
Cin_fine6 fine6 vss 16.20f   $ 4 x 64 fin-gates of the enable stack + 6 um
Cin_fine5 fine5 vss 8.77f   $ 4 x 32 fin-gates of the enable stack + 6 um
Cin_fine4 fine4 vss 5.06f   $ 4 x 16 fin-gates of the enable stack + 6 um
Cin_fine3 fine3 vss 3.21f   $ 4 x 8 fin-gates of the enable stack + 6 um
Cin_fine2 fine2 vss 2.28f   $ 4 x 4 fin-gates of the enable stack + 6 um
Cin_fine1 fine1 vss 1.81f   $ 4 x 2 fin-gates of the enable stack + 6 um
Cin_fine0 fine0 vss 1.58f   $ 4 x 1 fin-gates of the enable stack + 6 um
Cin_dith  dith  vss 1.58f   $ as fine0
.ends dco_beh
