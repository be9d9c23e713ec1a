.subckt div_dff vdd vss ck d q qb
* qb is dynamic through one low phase of ck, 170 ps at 3 GHz: no keeper, far inside the leakage
* time of its 0.3 fF at ss, 105 C.

* STAGE 1: x inverts d while ck is low, can only fall while ck is high
Npd1 n1  d   vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: d comes from a slow flop
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npc1 x   ck  n1  vdd pmos_lvt l=20n nfin=1   $ clock device at the output: x frozen high while ck is high
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnd1 x   d   vss vss nmos_lvt l=20n nfin=1   $ x falls with d at any time; stage 2 has evaluated by then
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* STAGE 2: y precharged while ck is low, evaluates not x at the rising edge
Npc2 y   ck  vdd vdd pmos_lvt l=20n nfin=1   $ precharge, a whole low phase to do it
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnx2 y   x   n2  vss nmos_lvt l=20n nfin=2   $ twice the stage-3 foot: y falls before qb moves far
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnc2 n2  ck  vss vss nmos_lvt l=20n nfin=2   $ evaluate foot, matches Nnx2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n

* STAGE 3: qb = not y while ck is high, holds while ck is low
Npy3 qb  y   vdd vdd pmos_lvt l=20n nfin=1   $ pulls qb high when y has fallen
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nny3 qb  y   n3  vss nmos_lvt l=20n nfin=1   $ pulls qb low when y stays high
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnc3 n3  ck  vss vss nmos_lvt l=20n nfin=1   $ weaker foot than stage 2's: qb dips little while y falls
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n

* OUTPUT
Npo  q   qb  vdd vdd pmos_lvt l=20n nfin=2   $ FO2: one flop's stage 1 or the hold buffer
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nno  q   qb  vss vss nmos_lvt l=20n nfin=2   $ as Npo
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n

* WIRE LOADS
* Every net this cell drives; its inputs carry theirs where they are driven.
Cw_n1 n1 vss {cw}
Cw_x  x  vss {cw}
Cw_y  y  vss {cw}
Cw_n2 n2 vss {cw}
Cw_n3 n3 vss {cw}
Cw_qb qb vss {cw}
Cw_q  q  vss {cw}
.ends div_dff
