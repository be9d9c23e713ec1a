.subckt div_cell vdd vss c modin p a_rb a_s b_rb b_s c_rb o mo mob
* At the rising edge of c: q1 <= not (q1 or q2), q2 <= q1 and modin and p, mo <= q1 and modin.
* Restart: a_rb low forces q1 = 0, a_s high q1 = 1; b_* likewise q2, c_rb low mo = 0. A load acts
* only while c is low, when the stage-3 node is undriven and one fin forces it.
* One fin but the evaluate paths and the outputs: cell 2 runs at f_out / 2, 5.9 GHz at ff.

* FLOP A (q1)
* xa = nand(q1b, q2b) = q1 + q2
Npa1 na1 q1b  vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npa2 na1 q2b  vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npa3 xa  c    na1 vdd pmos_lvt l=20n nfin=1   $ clock device at the output node
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nna1 xa  q1b  na2 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nna2 na2 q2b  vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npa4 ya  c    vdd vdd pmos_lvt l=20n nfin=1   $ stage 2 precharge
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nna3 ya  xa   na3 vss nmos_lvt l=20n nfin=2   $ 2 fins: ya falls before q1b has moved far
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nna4 na3 c    vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npa5 q1b ya   vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nna5 q1b ya   na4 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nna6 na4 c    vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npa6 q1b a_rb vdd vdd pmos_lvt l=20n nfin=1   $ restart: q1 = 0
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nna7 q1b a_s  vss vss nmos_lvt l=20n nfin=1   $ restart: q1 = 1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npa7 o   q1b  vdd vdd pmos_lvt l=20n nfin=2   $ o: the next cell's clock (12 gates), two stage-1 inputs
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nna8 o   q1b  vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n

* FLOP B (q2)
* xb = nand(o, modin, p)
Npb1 nb1 o     vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npb2 nb1 modin vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npb3 nb1 p     vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npb4 xb  c     nb1 vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnb1 xb  o     nb2 vss nmos_lvt l=20n nfin=2   $ 3-stack at 2 fins
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnb2 nb2 modin nb3 vss nmos_lvt l=20n nfin=2
+ asej=9.18e-16 adej=9.18e-16 psej=88n pdej=88n
Nnb3 nb3 p     vss vss nmos_lvt l=20n nfin=2   $ static p at the rail
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npb5 yb  c     vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnb4 yb  xb    nb4 vss nmos_lvt l=20n nfin=2
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnb5 nb4 c     vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npb6 q2b yb    vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnb6 q2b yb    nb5 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnb7 nb5 c     vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npb8 q2b b_rb  vdd vdd pmos_lvt l=20n nfin=1   $ restart: q2 = 0
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnb8 q2b b_s   vss vss nmos_lvt l=20n nfin=1   $ restart: q2 = 1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* FLOP C (mo)
* xc = nand(o, modin)
* c -> mo -> the previous cell's stage 1 must fit in one c period less setup.
Npc1 nc1 o     vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npc2 nc1 modin vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npc3 xc  c     nc1 vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnc1 xc  o     nc2 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnc2 nc2 modin vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npc4 yc  c     vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnc3 yc  xc    nc3 vss nmos_lvt l=20n nfin=2
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnc4 nc3 c     vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npc5 mob yc    vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnc5 mob yc    nc4 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnc6 nc4 c     vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npc6 mob c_rb  vdd vdd pmos_lvt l=20n nfin=1   $ restart: mo = 0
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npc7 mo  mob   vdd vdd pmos_lvt l=20n nfin=2   $ mo: two stage-1 gates of the previous cell
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnc7 mo  mob   vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n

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
