.subckt div_cell1 vdd vss ck modin p hold hold_b o div
* At the rising ck edge: q1 <= not (q1 or q2 or hold), q2 <= p and (hold or (q1 and modin)),
* dv <= modin and not hold and (q1 or dv). Under hold q1 stays low, so cells 2 to 4 see no clock.
* Critical path at 11.8 GHz (85 ps): ck -> o -> cell 2's modout -> modin -> stage 1 here.

* FLOP A (q1)
* xa = nand(q1b, q2b, hold_b) = q1 + q2 + hold
Npa1 na1 q1b    vdd vdd pmos_lvt l=20n nfin=1   $ parallel pull-ups: one conducts at a time
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npa2 na1 q2b    vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npa3 na1 hold_b vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npa4 xa  ck     na1 vdd pmos_lvt l=20n nfin=2   $ clock device at the output: xa rises in the low phase, 42 ps at ff top
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nna1 xa  q1b    na2 vss nmos_lvt l=20n nfin=2   $ 3-stack pull-down at 2 fins: falls within a ck high phase
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nna2 na2 q2b    na3 vss nmos_lvt l=20n nfin=2
+ asej=9.18e-16 adej=9.18e-16 psej=88n pdej=88n
Nna3 na3 hold_b vss vss nmos_lvt l=20n nfin=2   $ static input at the rail
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npa5 ya  ck     vdd vdd pmos_lvt l=20n nfin=1   $ stage 2 precharge
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nna4 ya  xa     na4 vss nmos_lvt l=20n nfin=2   $ stage 2 evaluate: 2 fins, faster than stage 3's foot
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nna5 na4 ck     vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npa6 q1b ya     vdd vdd pmos_lvt l=20n nfin=2   $ stage 3: q1b drives flop A's own stage 1 and the o inverter
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nna6 q1b ya     na5 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nna7 na5 ck     vss vss nmos_lvt l=20n nfin=1   $ 1-fin foot: qb dips little while ya falls
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npa7 o   q1b    vdd vdd pmos_lvt l=20n nfin=3   $ o: cell 2's clock (12 gates), two stage-1 inputs: near FO4
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Nna8 o   q1b    vss vss nmos_lvt l=20n nfin=3
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n

* FLOP B (q2, the pending swallow)
* xb = not (p and (hold or (o and modin)))
Npb1 xb  ck     nb1 vdd pmos_lvt l=20n nfin=2   $ clock device at the output
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Npb2 nb1 p      vdd vdd pmos_lvt l=20n nfin=1   $ p = 0: xb high, no swallow
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npb3 nb1 hold   nb2 vdd pmos_lvt l=20n nfin=2   $ hold = 0 and (o = 0 or modin = 0): xb high
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Npb4 nb2 o      vdd vdd pmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Npb5 nb2 modin  vdd vdd pmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnb1 xb  hold   nb3 vss nmos_lvt l=20n nfin=2   $ hold = 1: load p into q2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnb2 xb  o      nb4 vss nmos_lvt l=20n nfin=2   $ o and modin: swallow at the end of the cycle
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnb3 nb4 modin  nb3 vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nnb4 nb3 p      vss vss nmos_lvt l=20n nfin=3   $ static p at the rail, 3 fins: it carries both branches
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Npb6 yb  ck     vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnb5 yb  xb     nb5 vss nmos_lvt l=20n nfin=2
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnb6 nb5 ck     vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npb7 q2b yb     vdd vdd pmos_lvt l=20n nfin=1   $ q2b drives flop A's stage 1 only
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnb7 q2b yb     nb6 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnb8 nb6 ck     vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n

* FLOP C (dv, the output pulse)
* xc = not (modin and hold_b and (o or div))
Npc1 xc  ck     nc1 vdd pmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Npc2 nc1 modin  vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npc3 nc1 hold_b vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npc4 nc1 o      nc2 vdd pmos_lvt l=20n nfin=2   $ o = 0 and div = 0: series pair at 2 fins
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Npc5 nc2 div    vdd vdd pmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nnc1 xc  modin  nc3 vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnc2 nc3 o      nc4 vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnc3 nc3 div    nc4 vss nmos_lvt l=20n nfin=2   $ div holds itself high for the rest of modin's window
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnc4 nc4 hold_b vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Npc6 yc  ck     vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnc5 yc  xc     nc5 vss nmos_lvt l=20n nfin=2
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnc6 nc5 ck     vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npc7 dvb yc     vdd vdd pmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnc7 dvb yc     nc6 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnc8 nc6 ck     vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npc8 div dvb    vdd vdd pmos_lvt l=20n nfin=3   $ div: the TDC's input and the counter's clock buffer, 8 fins: FO3
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Nnc9 div dvb    vss vss nmos_lvt l=20n nfin=3
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n

* WIRE LOADS
* Every net this cell drives; inputs carry theirs where they are driven.
Cw_na1 na1 vss {cw}
Cw_na2 na2 vss {cw}
Cw_na3 na3 vss {cw}
Cw_xa  xa  vss {cw}
Cw_ya  ya  vss {cw}
Cw_na4 na4 vss {cw}
Cw_na5 na5 vss {cw}
Cw_q1b q1b vss {cw}
Cw_o   o   vss {cw + 2*cwl}   $ o runs to cell 2, about 2 um
Cw_nb1 nb1 vss {cw}
Cw_nb2 nb2 vss {cw}
Cw_nb3 nb3 vss {cw}
Cw_nb4 nb4 vss {cw}
Cw_xb  xb  vss {cw}
Cw_yb  yb  vss {cw}
Cw_nb5 nb5 vss {cw}
Cw_nb6 nb6 vss {cw}
Cw_q2b q2b vss {cw}
Cw_nc1 nc1 vss {cw}
Cw_nc2 nc2 vss {cw}
Cw_nc3 nc3 vss {cw}
Cw_nc4 nc4 vss {cw}
Cw_xc  xc  vss {cw}
Cw_yc  yc  vss {cw}
Cw_nc5 nc5 vss {cw}
Cw_nc6 nc6 vss {cw}
Cw_dvb dvb vss {cw}
Cw_div div vss {cw}
.ends div_cell1
