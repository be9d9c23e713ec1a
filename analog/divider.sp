.include analog/div_sff.sp
.include analog/div_dff.sp
.include analog/div_cell1.sp
.include analog/div_cell.sp

.subckt divider vdd vss ck ref restart p4 p3 p2 p1 p0 div
* Give the held state by .ic in a deck that holds the divider, and run .tran without uic: the
* held state is dynamic (single-phase flops).

* RESTART RETIMING
* Delay ref by four slow stages, about 45 ps at tt, into the restart flop: the first div edge's
* one-T_dco window then balances the early edge at 3 GHz, ff against the late edge at 6 GHz, ss.
Nrp1 rs1  ref  vdd vdd pmos_lvt l=20n nfin=1   $ two-high, one fin: about 11 ps a stage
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
Nph1 hold_b hold vdd vdd pmos_lvt l=20n nfin=2      $ hold_b: 3 stage-1 gates and 6 load devices, about FO4
Nnh1 hold_b hold vss vss nmos_lvt l=20n nfin=2

* RESTART LOAD
* Under hold cell 1 loads q1 = 0, q2 = p0, div = 0 at each ck edge and cells 2 to 4 are forced
* with N - 2 in their pending-swallow bits, so the first div edge comes N - 1 ck edges after h1
* rises and every later one N edges after it. The load is valid for N = 10..25.
* values from p, static while held: x2 = p2 xor p1, o3 = p3 or p2 or p1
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
* load gates, one fin each: *_s = hold and L forces 1, *_rb = not (hold and not L) forces 0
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

* EXTENDED RANGE
* p4 = 0 (N = 12..15) forces cell 3's modin high and drops the last cell: mi3 = nand(m4b, p4)
Npm1 mi3 m4b vdd vdd pmos_lvt l=20n nfin=1
Npm2 mi3 p4  vdd vdd pmos_lvt l=20n nfin=1
Nnm1 mi3 m4b nm1 vss nmos_lvt l=20n nfin=1
Nnm2 nm1 p4  vss vss nmos_lvt l=20n nfin=1

* CHAIN
X1 vdd vss ck m2 p0 hold hold_b o1 div div_cell1                                    $ at f_out
X2 vdd vss o1 m3  p1 hold_b vss  b_rb2 b_s2 hold_b o2 m2 m2b div_cell           $ at f_out / 2
X3 vdd vss o2 mi3 p2 hold_b vss  b_rb3 b_s3 hold_b o3c m3 m3b div_cell          $ at f_out / 4
X4 vdd vss o3c vdd p3 a_rb4 a_s4 hold_b vss hold_b o4 m4 m4b div_cell           $ last cell, modin = 1

* WIRE LOADS
Cw_ck      ck      vss {cw + 4*cwl}   $ spans the divider, about 4 um
Cw_ref     ref     vss {cw + 2*cwl}   $ about 2 um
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
