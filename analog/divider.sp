* divider: programmable divider N = 12..24, four extended-range 2/3 cells (single-phase flops),
* the first at f_out, with a restart that is taken at the reference's rising edge.
* Ports: vdd vss ck ref restart p4 p3 p2 p1 p0 div
*   ck       f_out clock from the DCO's ck_div tap (level-restored, vdd swing), up to 11.8 GHz
*   ref      250 MHz reference from a kit buffer
*   restart  from the logic (changes at ckr, the reference's falling edge); high holds the divider
*   p4..p0   N in binary, held at N throughout (changes at ckr, 2 ns clear of div in lock)
*   div      one rising edge every N ck periods; high for 2 + p0 ck periods
*
* Division (architecture, "Divider"): cell i divides its clock by 2, or by 3 once per division
* cycle when its modin is high and its p is 1; modout runs back up the chain. p4 = 1 uses the four
* cells (N = 16 + 8 p3 + 4 p2 + 2 p1 + p0); p4 = 0 forces cell 3's modin high, so the last cell is
* dropped (N = 8 + 4 p2 + 2 p1 + p0, with p3 = 1 for N = 12..15).
*
* Restart (design review R3): restart is sampled by a static flop on the rising edge of ref, delayed
* by four stacked inverters, then by two ck flops (h1 at ck edge e1, h2 at e1 + 1); their output is
* hold. While hold is high cell 1 loads q1 = 0, q2 = p0, div = 0 at each ck edge and cells 2 to 4
* are forced (their clocks stay low). The load is N - 2 written into the pending-swallow bits:
*   cell 2 q2 = L1, cell 3 q2 = L2, cell 4 q1 = not L4 (L = N - 2; cell 4 q2 = L3 and L4 = 0 for
*   N <= 25), cell 1 q2 = L0 = p0,
* so that the first division after release counts N - 2 edges from e1 + 1: the first div edge
* comes at ck edge e1 + N - 1, and every later one N edges after it. With e1 the first ck edge
* after ref + d (d: the reference delay, the restart flop's clock-to-q and h1's setup), the first
* div edge is at
*   ref + N T_dco + (e1 - ref - d) + d + t_div - T_dco,  (e1 - ref - d) in [0, T_dco)
* i.e. within [d + t_div - T_dco, d + t_div) of the reference edge one reference period later, the
* edge that the loop locks div to. The window is one T_dco wide (the synchroniser's quantisation),
* so no fixed latency keeps it within +-T_dco/2 from 3 to 6 GHz; the reference delay (about 45 ps
* at tt) sets d + t_div to about 100 ps at tt, which balances the early edge at 3 GHz, ff against
* the late edge at 6 GHz, ss: the divider bench reads -0.75 to +0.75 T_dco over N = 12..24 and the
* three corners at the ck phases either side of the aperture (doc/failures/divider-restart-window.md).
* Operating point: the held state is dynamic (single-phase flops), so a deck that holds the divider
* gives ngspice the held state by .ic (benches/divider.py, ic_lines) and runs .tran without uic.
* The load is valid for N = 10..25 (the register block refuses N outside 12..24).
* unit cells (paths from the project root, found through ngspice's sourcepath)
.include analog/div_sff.sp
.include analog/div_dff.sp
.include analog/div_cell1.sp
.include analog/div_cell.sp

.subckt divider vdd vss ck ref restart p4 p3 p2 p1 p0 div
* ---- restart retiming
* reference delay into the restart flop (R3): four two-high stacked inverters, one fin each, about
* 45 ps at tt (sizing tables, inverter delay, two-high stack FO1 at 0.70 V, tt: 8.1 ps; each stage
* here drives a stack's two gates and a wire, about 11 ps); moves the first div edge's one-T_dco
* window at N = 12, tt from [-0.84, 0.16) to [-0.69, 0.31) T_dco (doc/failures/divider-restart-window.md)
Nrp1 rs1  ref  vdd vdd pmos_lvt l=20n nfin=1   $ stacked pair at the rails, the data pair at the output
Nrp2 rd1  ref  rs1 vdd pmos_lvt l=20n nfin=1
Nrn2 rd1  ref  rs2 vss nmos_lvt l=20n nfin=1
Nrn1 rs2  ref  vss vss nmos_lvt l=20n nfin=1
Nrp3 rs3  rd1  vdd vdd pmos_lvt l=20n nfin=1
Nrp4 rd2  rd1  rs3 vdd pmos_lvt l=20n nfin=1
Nrn4 rd2  rd1  rs4 vss nmos_lvt l=20n nfin=1
Nrn3 rs4  rd1  vss vss nmos_lvt l=20n nfin=1
Nrp5 rs5  rd2  vdd vdd pmos_lvt l=20n nfin=1
Nrp6 rd3  rd2  rs5 vdd pmos_lvt l=20n nfin=1
Nrn6 rd3  rd2  rs6 vss nmos_lvt l=20n nfin=1
Nrn5 rs6  rd2  vss vss nmos_lvt l=20n nfin=1
Nrp7 rs7  rd3  vdd vdd pmos_lvt l=20n nfin=1
Nrp8 refd rd3  rs7 vdd pmos_lvt l=20n nfin=1
Nrn8 refd rd3  rs8 vss nmos_lvt l=20n nfin=1
Nrn7 rs8  rd3  vss vss nmos_lvt l=20n nfin=1
XR0  vdd vss refd restart r0 div_sff                $ static flop on the delayed ref: holds for 4 ns periods at 105 C
Xh1  vdd vss ck r0 h1q h1qb div_dff                 $ first ck flop: may go metastable, a whole ck period to settle
Xh2  vdd vss ck h1q hold h2qb div_dff               $ second ck flop: hold changes just after a ck edge
Nph1 hold_b hold vdd vdd pmos_lvt l=20n nfin=2      $ hold_b: 3 stage-1 gates in cell 1 and 6 load devices, about FO4 (sizing tables, inverter delay, nfin 2 FO4 at 0.70 V, tt: 8.7 ps)
Nnh1 hold_b hold vss vss nmos_lvt l=20n nfin=2
* ---- restart load values from p (static while held): x2 = p2 xor p1, o3 = p3 or p2 or p1
Npi1 p1b p1 vdd vdd pmos_lvt l=20n nfin=1           $ static logic: one fin, minimum load on p
Nni1 p1b p1 vss vss nmos_lvt l=20n nfin=1
Npi2 p2b p2 vdd vdd pmos_lvt l=20n nfin=1
Nni2 p2b p2 vss vss nmos_lvt l=20n nfin=1
Npx1 nx1 p2  vdd vdd pmos_lvt l=20n nfin=1          $ x2 = aoi22(p2 p1, p2b p1b)
Npx2 nx1 p1  vdd vdd pmos_lvt l=20n nfin=1
Npx3 x2  p2b nx1 vdd pmos_lvt l=20n nfin=1
Npx4 x2  p1b nx1 vdd pmos_lvt l=20n nfin=1
Nnx1 x2  p2  nx2 vss nmos_lvt l=20n nfin=1
Nnx2 nx2 p1  vss vss nmos_lvt l=20n nfin=1
Nnx3 x2  p2b nx3 vss nmos_lvt l=20n nfin=1
Nnx4 nx3 p1b vss vss nmos_lvt l=20n nfin=1
Npo1 no1 p3  vdd vdd pmos_lvt l=20n nfin=1          $ u = nor(p3, p2, p1), o3 = not u
Npo2 no2 p2  no1 vdd pmos_lvt l=20n nfin=1
Npo3 u   p1  no2 vdd pmos_lvt l=20n nfin=1
Nno1 u   p3  vss vss nmos_lvt l=20n nfin=1
Nno2 u   p2  vss vss nmos_lvt l=20n nfin=1
Nno3 u   p1  vss vss nmos_lvt l=20n nfin=1
Npo4 o3  u   vdd vdd pmos_lvt l=20n nfin=1
Nno4 o3  u   vss vss nmos_lvt l=20n nfin=1
* ---- load gates: *_s = hold and L (force 1), *_rb = not (hold and not L) (force 0); one fin each
* cell 2 q2 = not p1
Npl1 nl1   hold_b vdd  vdd pmos_lvt l=20n nfin=1    $ b_s2 = nor(hold_b, p1)
Npl2 b_s2  p1     nl1  vdd pmos_lvt l=20n nfin=1
Nnl1 b_s2  hold_b vss  vss nmos_lvt l=20n nfin=1
Nnl2 b_s2  p1     vss  vss nmos_lvt l=20n nfin=1
Cw_nl1 nl1 vss {cw}
Npl3 b_rb2 hold   vdd  vdd pmos_lvt l=20n nfin=1    $ b_rb2 = nand(hold, p1)
Npl4 b_rb2 p1     vdd  vdd pmos_lvt l=20n nfin=1
Nnl3 b_rb2 hold   nl2  vss nmos_lvt l=20n nfin=1
Nnl4 nl2   p1     vss  vss nmos_lvt l=20n nfin=1
* cell 3 q2 = not x2 = p2 xnor p1
Npl5 nl3   hold_b vdd  vdd pmos_lvt l=20n nfin=1    $ b_s3 = nor(hold_b, x2)
Npl6 b_s3  x2     nl3  vdd pmos_lvt l=20n nfin=1
Nnl5 b_s3  hold_b vss  vss nmos_lvt l=20n nfin=1
Nnl6 b_s3  x2     vss  vss nmos_lvt l=20n nfin=1
Npl7 b_rb3 hold   vdd  vdd pmos_lvt l=20n nfin=1    $ b_rb3 = nand(hold, x2)
Npl8 b_rb3 x2     vdd  vdd pmos_lvt l=20n nfin=1
Nnl7 b_rb3 hold   nl4  vss nmos_lvt l=20n nfin=1
Nnl8 nl4   x2     vss  vss nmos_lvt l=20n nfin=1
* cell 4 q1 = u = not o3
Npl9 nl5   hold_b vdd  vdd pmos_lvt l=20n nfin=1    $ a_s4 = nor(hold_b, o3)
Npla a_s4  o3     nl5  vdd pmos_lvt l=20n nfin=1
Nnl9 a_s4  hold_b vss  vss nmos_lvt l=20n nfin=1
Nnla a_s4  o3     vss  vss nmos_lvt l=20n nfin=1
Nplb a_rb4 hold   vdd  vdd pmos_lvt l=20n nfin=1    $ a_rb4 = nand(hold, o3)
Nplc a_rb4 o3     vdd  vdd pmos_lvt l=20n nfin=1
Nnlb a_rb4 hold   nl6  vss nmos_lvt l=20n nfin=1
Nnlc nl6   o3     vss  vss nmos_lvt l=20n nfin=1
* ---- extended range: cell 3's modin = m4 or not p4 = nand(m4b, p4)
Npm1 mi3 m4b vdd vdd pmos_lvt l=20n nfin=1
Npm2 mi3 p4  vdd vdd pmos_lvt l=20n nfin=1
Nnm1 mi3 m4b nm1 vss nmos_lvt l=20n nfin=1
Nnm2 nm1 p4  vss vss nmos_lvt l=20n nfin=1
* ---- the chain
X1 vdd vss ck m2 p0 hold hold_b o1 div div_cell1                                    $ at f_out
X2 vdd vss o1 m3  p1 hold_b vss  b_rb2 b_s2 hold_b o2 m2 m2b div_cell           $ at f_out / 2
X3 vdd vss o2 mi3 p2 hold_b vss  b_rb3 b_s3 hold_b o3c m3 m3b div_cell          $ at f_out / 4
X4 vdd vss o3c vdd p3 a_rb4 a_s4 hold_b vss hold_b o4 m4 m4b div_cell           $ last cell, modin = 1
* wire loads: ports (ck and ref span the divider, about 4 um and 2 um), then the internal nets
Cw_ck      ck      vss {cw + 4*cwl}
Cw_ref     ref     vss {cw + 2*cwl}
Cw_restart restart vss {cw}
Cw_p4 p4 vss {cw}
Cw_p3 p3 vss {cw}
Cw_p2 p2 vss {cw}
Cw_p1 p1 vss {cw}
Cw_p0 p0 vss {cw}
Cw_r0  r0  vss {cw}
Cw_rs1 rs1 vss {cw}
Cw_rs2 rs2 vss {cw}
Cw_rs3 rs3 vss {cw}
Cw_rs4 rs4 vss {cw}
Cw_rs5 rs5 vss {cw}
Cw_rs6 rs6 vss {cw}
Cw_rs7 rs7 vss {cw}
Cw_rs8 rs8 vss {cw}
Cw_rd1 rd1 vss {cw}
Cw_rd2 rd2 vss {cw}
Cw_rd3 rd3 vss {cw}
Cw_refd refd vss {cw}
Cw_hold   hold   vss {cw + 4*cwl}   $ hold and hold_b run along the four cells, about 4 um
Cw_hold_b hold_b vss {cw + 4*cwl}
Cw_p1b p1b vss {cw}
Cw_p2b p2b vss {cw}
Cw_nx1 nx1 vss {cw}
Cw_nx2 nx2 vss {cw}
Cw_nx3 nx3 vss {cw}
Cw_x2  x2  vss {cw}
Cw_no1 no1 vss {cw}
Cw_no2 no2 vss {cw}
Cw_u   u   vss {cw}
Cw_o3  o3  vss {cw}
Cw_b_s2  b_s2  vss {cw}
Cw_b_rb2 b_rb2 vss {cw}
Cw_nl2   nl2   vss {cw}
Cw_b_s3  b_s3  vss {cw}
Cw_b_rb3 b_rb3 vss {cw}
Cw_nl3   nl3   vss {cw}
Cw_nl4   nl4   vss {cw}
Cw_a_s4  a_s4  vss {cw}
Cw_a_rb4 a_rb4 vss {cw}
Cw_nl5   nl5   vss {cw}
Cw_nl6   nl6   vss {cw}
Cw_mi3 mi3 vss {cw}
Cw_nm1 nm1 vss {cw}
.ends divider
