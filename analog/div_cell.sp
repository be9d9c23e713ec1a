.subckt div_cell vdd vss c modin p a_rb a_s b_rb b_s c_rb o mo mob
* At the rising edge of c: q1 <= not (q1 or q2), q2 <= q1 and modin and p, mo <= q1 and modin.
* Restart: a_rb low forces q1 = 0, a_s high q1 = 1; b_* likewise q2, c_rb low mo = 0. A load acts
* only while c is low, when the stage-3 node is undriven and one fin forces it.
* One fin but the evaluate paths and the outputs: cell 2 runs at f_out / 2, 5.9 GHz at ff.

* FLOP A (q1)
* xa = nand(q1b, q2b) = q1 + q2
Npa1 na1 q1b  vdd vdd pmos_lvt l=20n nfin=1
Npa2 na1 q2b  vdd vdd pmos_lvt l=20n nfin=1
Npa3 xa  c    na1 vdd pmos_lvt l=20n nfin=1   $ clock device at the output node
Nna1 xa  q1b  na2 vss nmos_lvt l=20n nfin=1
Nna2 na2 q2b  vss vss nmos_lvt l=20n nfin=1
Npa4 ya  c    vdd vdd pmos_lvt l=20n nfin=1   $ stage 2 precharge
Nna3 ya  xa   na3 vss nmos_lvt l=20n nfin=2   $ 2 fins: ya falls before q1b has moved far
Nna4 na3 c    vss vss nmos_lvt l=20n nfin=2
Npa5 q1b ya   vdd vdd pmos_lvt l=20n nfin=1
Nna5 q1b ya   na4 vss nmos_lvt l=20n nfin=1
Nna6 na4 c    vss vss nmos_lvt l=20n nfin=1
Npa6 q1b a_rb vdd vdd pmos_lvt l=20n nfin=1   $ restart: q1 = 0
Nna7 q1b a_s  vss vss nmos_lvt l=20n nfin=1   $ restart: q1 = 1
Npa7 o   q1b  vdd vdd pmos_lvt l=20n nfin=2   $ o: the next cell's clock (12 gates), two stage-1 inputs
Nna8 o   q1b  vss vss nmos_lvt l=20n nfin=2

* FLOP B (q2)
* xb = nand(o, modin, p)
Npb1 nb1 o     vdd vdd pmos_lvt l=20n nfin=1
Npb2 nb1 modin vdd vdd pmos_lvt l=20n nfin=1
Npb3 nb1 p     vdd vdd pmos_lvt l=20n nfin=1
Npb4 xb  c     nb1 vdd pmos_lvt l=20n nfin=1
Nnb1 xb  o     nb2 vss nmos_lvt l=20n nfin=2   $ 3-stack at 2 fins
Nnb2 nb2 modin nb3 vss nmos_lvt l=20n nfin=2
Nnb3 nb3 p     vss vss nmos_lvt l=20n nfin=2   $ static p at the rail
Npb5 yb  c     vdd vdd pmos_lvt l=20n nfin=1
Nnb4 yb  xb    nb4 vss nmos_lvt l=20n nfin=2
Nnb5 nb4 c     vss vss nmos_lvt l=20n nfin=2
Npb6 q2b yb    vdd vdd pmos_lvt l=20n nfin=1
Nnb6 q2b yb    nb5 vss nmos_lvt l=20n nfin=1
Nnb7 nb5 c     vss vss nmos_lvt l=20n nfin=1
Npb8 q2b b_rb  vdd vdd pmos_lvt l=20n nfin=1   $ restart: q2 = 0
Nnb8 q2b b_s   vss vss nmos_lvt l=20n nfin=1   $ restart: q2 = 1

* FLOP C (mo)
* xc = nand(o, modin)
* c -> mo -> the previous cell's stage 1 must fit in one c period less setup.
Npc1 nc1 o     vdd vdd pmos_lvt l=20n nfin=1
Npc2 nc1 modin vdd vdd pmos_lvt l=20n nfin=1
Npc3 xc  c     nc1 vdd pmos_lvt l=20n nfin=1
Nnc1 xc  o     nc2 vss nmos_lvt l=20n nfin=1
Nnc2 nc2 modin vss vss nmos_lvt l=20n nfin=1
Npc4 yc  c     vdd vdd pmos_lvt l=20n nfin=1
Nnc3 yc  xc    nc3 vss nmos_lvt l=20n nfin=2
Nnc4 nc3 c     vss vss nmos_lvt l=20n nfin=2
Npc5 mob yc    vdd vdd pmos_lvt l=20n nfin=1
Nnc5 mob yc    nc4 vss nmos_lvt l=20n nfin=1
Nnc6 nc4 c     vss vss nmos_lvt l=20n nfin=1
Npc6 mob c_rb  vdd vdd pmos_lvt l=20n nfin=1   $ restart: mo = 0
Npc7 mo  mob   vdd vdd pmos_lvt l=20n nfin=2   $ mo: two stage-1 gates of the previous cell
Nnc7 mo  mob   vss vss nmos_lvt l=20n nfin=2

* WIRE LOADS
* Every net this cell drives; inputs carry theirs where they are driven.
Cw_na1 na1 vss {cw}
Cw_na2 na2 vss {cw}
Cw_xa  xa  vss {cw}
Cw_ya  ya  vss {cw}
Cw_na3 na3 vss {cw}
Cw_na4 na4 vss {cw}
Cw_q1b q1b vss {cw}
Cw_o   o   vss {cw + 2*cwl}   $ o runs to the next cell, about 2 um
Cw_nb1 nb1 vss {cw}
Cw_nb2 nb2 vss {cw}
Cw_nb3 nb3 vss {cw}
Cw_xb  xb  vss {cw}
Cw_yb  yb  vss {cw}
Cw_nb4 nb4 vss {cw}
Cw_nb5 nb5 vss {cw}
Cw_q2b q2b vss {cw}
Cw_nc1 nc1 vss {cw}
Cw_nc2 nc2 vss {cw}
Cw_xc  xc  vss {cw}
Cw_yc  yc  vss {cw}
Cw_nc3 nc3 vss {cw}
Cw_nc4 nc4 vss {cw}
Cw_mob mob vss {cw}
Cw_mo  mo  vss {cw + 2*cwl}   $ mo runs back to the previous cell, about 2 um
.ends div_cell
