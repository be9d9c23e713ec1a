.subckt div_sff vdd vss ck d q
* Keep it static: it holds restart for whole 4 ns reference periods at 105 C. One fin throughout:
* 2 ns of set-up slack at 250 MHz, and q feeds one flop.

* CLOCK PHASES
Npc1 cb  ck  vdd vdd pmos_lvt l=20n nfin=1
Nnc1 cb  ck  vss vss nmos_lvt l=20n nfin=1
Npc2 ci  cb  vdd vdd pmos_lvt l=20n nfin=1
Nnc2 ci  cb  vss vss nmos_lvt l=20n nfin=1

* MASTER: transparent while ck is low
Nnt1 m   cb  d   vss nmos_lvt l=20n nfin=1   $ input gate
Npt1 m   ci  d   vdd pmos_lvt l=20n nfin=1
Npm1 mb  m   vdd vdd pmos_lvt l=20n nfin=1
Nnm1 mb  m   vss vss nmos_lvt l=20n nfin=1
Npm2 mf  mb  vdd vdd pmos_lvt l=20n nfin=1   $ keeper inverter
Nnm2 mf  mb  vss vss nmos_lvt l=20n nfin=1
Nnt2 m   ci  mf  vss nmos_lvt l=20n nfin=1   $ keeper gate: closed while ck is high
Npt2 m   cb  mf  vdd pmos_lvt l=20n nfin=1

* SLAVE: transparent while ck is high
Nnt3 s   ci  mb  vss nmos_lvt l=20n nfin=1
Npt3 s   cb  mb  vdd pmos_lvt l=20n nfin=1
Nps1 q   s   vdd vdd pmos_lvt l=20n nfin=1
Nns1 q   s   vss vss nmos_lvt l=20n nfin=1
Nps2 sf  q   vdd vdd pmos_lvt l=20n nfin=1   $ keeper inverter
Nns2 sf  q   vss vss nmos_lvt l=20n nfin=1
Nnt4 s   cb  sf  vss nmos_lvt l=20n nfin=1   $ keeper gate: closed while ck is low
Npt4 s   ci  sf  vdd pmos_lvt l=20n nfin=1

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
