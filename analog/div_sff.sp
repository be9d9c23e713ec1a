.subckt div_sff vdd vss ck d q
* Keep it static: it holds restart for whole 4 ns reference periods at 105 C. One fin throughout:
* 2 ns of set-up slack at 250 MHz, and q feeds one flop.

* CLOCK PHASES
Npc1 cb  ck  vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnc1 cb  ck  vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npc2 ci  cb  vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnc2 ci  cb  vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* MASTER: transparent while ck is low
Nnt1 m   cb  d   vss nmos_lvt l=20n nfin=1   $ input gate
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npt1 m   ci  d   vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npm1 mb  m   vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnm1 mb  m   vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npm2 mf  mb  vdd vdd pmos_lvt l=20n nfin=1   $ keeper inverter
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnm2 mf  mb  vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnt2 m   ci  mf  vss nmos_lvt l=20n nfin=1   $ keeper gate: closed while ck is high
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npt2 m   cb  mf  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* SLAVE: transparent while ck is high
Nnt3 s   ci  mb  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npt3 s   cb  mb  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nps1 q   s   vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nns1 q   s   vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nps2 sf  q   vdd vdd pmos_lvt l=20n nfin=1   $ keeper inverter
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nns2 sf  q   vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnt4 s   cb  sf  vss nmos_lvt l=20n nfin=1   $ keeper gate: closed while ck is low
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npt4 s   ci  sf  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* WIRE LOADS
Cw_cb cb vss {cw}
Cw_ci ci vss {cw}
Cw_m  m  vss {cw}
Cw_mb mb vss {cw}
Cw_mf mf vss {cw}
Cw_s  s  vss {cw}
Cw_sf sf vss {cw}
Cw_q  q  vss {cw}
.ends div_sff
