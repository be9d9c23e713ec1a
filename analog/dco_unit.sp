.subckt dco_unit vdd vdd_dco vss row_on row_sel col a b c
* Enables at the rails, data at the output: an off unit keeps its data gates and drains on the
* phases and loads them as an on unit does, so f is linear in the units on.

* ENABLE GATE
Npg1 x1   row_sel vdd vdd pmos_lvt l=20n nfin=1   $ AOI21 pull-up: minimum, static between updates
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npg2 x1   col     vdd vdd pmos_lvt l=20n nfin=1   $ minimum
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npg3 en_b row_on  x1  vdd pmos_lvt l=20n nfin=1   $ minimum
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nng1 en_b row_sel x2  vss nmos_lvt l=20n nfin=1   $ AOI21 pull-down: minimum
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nng2 x2   col     vss vss nmos_lvt l=20n nfin=1   $ minimum
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Nng3 en_b row_on  vss vss nmos_lvt l=20n nfin=1   $ minimum
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npi  en   en_b    vdd vdd pmos_lvt l=20n nfin=1   $ en: FO8 into 15 fins, far inside the 4 ns update
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nni  en   en_b    vss vss nmos_lvt l=20n nfin=1   $ minimum
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* STAGE A TO B
* Three devices in series set the ring's speed with no ballast capacitor: a two-high stack alone
* runs too fast.
Npe1 pa1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=5    $ sets K_c, about 240 MHz at tt
+ asej=3.375e-15 adej=2.295e-15 psej=320n pdej=169n
Npa1 pa2 a    pa1     vdd_dco pmos_lvt l=20n nfin=10   $ stacked pair, 40 nm channel for flicker
+ asej=4.59e-15 adej=4.59e-15 psej=304n pdej=304n
Npa2 b   a    pa2     vdd_dco pmos_lvt l=20n nfin=10   $ the unit's speed and share of the drive
+ asej=4.59e-15 adej=6.75e-15 psej=304n pdej=590n
Nna2 b   a    na2     vss     nmos_lvt l=20n nfin=10   $ as Npa2
+ asej=4.59e-15 adej=6.75e-15 psej=304n pdej=590n
Nna1 na2 a    na1     vss     nmos_lvt l=20n nfin=10   $ as Npa1
+ asej=4.59e-15 adej=4.59e-15 psej=304n pdej=304n
Nne1 na1 en   vss     vss     nmos_lvt l=20n nfin=5    $ as Npe1
+ asej=3.375e-15 adej=2.295e-15 psej=320n pdej=169n

* STAGE B TO C
Npe2 pb1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=5    $ as Npe1: stages match, 50 % duty
+ asej=3.375e-15 adej=2.295e-15 psej=320n pdej=169n
Npb1 pb2 b    pb1     vdd_dco pmos_lvt l=20n nfin=10   $ as Npa1
+ asej=4.59e-15 adej=4.59e-15 psej=304n pdej=304n
Npb2 c   b    pb2     vdd_dco pmos_lvt l=20n nfin=10   $ as Npa2
+ asej=4.59e-15 adej=6.75e-15 psej=304n pdej=590n
Nnb2 c   b    nb2     vss     nmos_lvt l=20n nfin=10   $ as Nna2
+ asej=4.59e-15 adej=6.75e-15 psej=304n pdej=590n
Nnb1 nb2 b    nb1     vss     nmos_lvt l=20n nfin=10   $ as Nna1
+ asej=4.59e-15 adej=4.59e-15 psej=304n pdej=304n
Nne2 nb1 en   vss     vss     nmos_lvt l=20n nfin=5    $ as Nne1
+ asej=3.375e-15 adej=2.295e-15 psej=320n pdej=169n

* STAGE C TO A
Npe3 pc1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=5    $ as Npe1
+ asej=3.375e-15 adej=2.295e-15 psej=320n pdej=169n
Npc1 pc2 c    pc1     vdd_dco pmos_lvt l=20n nfin=10   $ as Npa1
+ asej=4.59e-15 adej=4.59e-15 psej=304n pdej=304n
Npc2 a   c    pc2     vdd_dco pmos_lvt l=20n nfin=10   $ as Npa2
+ asej=4.59e-15 adej=6.75e-15 psej=304n pdej=590n
Nnc2 a   c    nc2     vss     nmos_lvt l=20n nfin=10   $ as Nna2
+ asej=4.59e-15 adej=6.75e-15 psej=304n pdej=590n
Nnc1 nc2 c    nc1     vss     nmos_lvt l=20n nfin=10   $ as Nna1
+ asej=4.59e-15 adej=4.59e-15 psej=304n pdej=304n
Nne3 nc1 en   vss     vss     nmos_lvt l=20n nfin=5    $ as Nne1
+ asej=3.375e-15 adej=2.295e-15 psej=320n pdej=169n

* WIRE LOADS
Cw_x1   x1   vss {cw}             $ unit 1.35 x 1.1 um: local wires only
Cw_x2   x2   vss {cw}
Cw_en   en   vss {cw + 1.5*cwl}   $ en and en_b reach the three stages: about 1.5 um
Cw_en_b en_b vss {cw + 1.5*cwl}
Cw_pa1  pa1  vss {cw}
Cw_pa2  pa2  vss {cw}
Cw_na1  na1  vss {cw}
Cw_na2  na2  vss {cw}
Cw_pb1  pb1  vss {cw}
Cw_pb2  pb2  vss {cw}
Cw_nb1  nb1  vss {cw}
Cw_nb2  nb2  vss {cw}
Cw_pc1  pc1  vss {cw}
Cw_pc2  pc2  vss {cw}
Cw_nc1  nc1  vss {cw}
Cw_nc2  nc2  vss {cw}
.ends dco_unit
