* dco_unit: one ring unit of the DCO matrix: three tristate inverters A->B, B->C, C->A and the
* unit's own enable gate en = row_on | (row_sel & col) (architecture, "DCO").
* Ports: vdd vdd_dco vss row_on row_sel col a b c
*   vdd              supply of the enable gate (the controls swing 0..vdd from kit buffers)
*   vdd_dco          ring supply behind the PMOS header
*   row_on row_sel   this unit's row lines; col  this unit's column line
*   a b c            ring phases (their wire load is the matrix's, in dco.sp)
* Enable devices sit at the rails, data devices at the output: a disabled unit keeps both data
* gates and the data drains on the phases, so it loads them as an enabled unit does and the
* frequency is linear in enabled units.
* Drive: a rail enable of 5 fins under two stacked 10-fin data devices (40 nm data channel for
* flicker, knowledge "Ring oscillators"). 32 units against 7.2 units of base drive give the range
* with the header in place: 1.92 to 10.09 GHz at tt, 1.41 to 7.72 at ss (bench dco, run dco_sweep),
* K_c 268 MHz at the bottom, 241 near 6 GHz, 204 at the top (tt). A larger unit (6 or 7 fins at
* the rail) gave the same range but a larger coarse step against the fine LSB: the fine row then
* spanned under two steps at the bottom (doc/failures/dco-fine-span-bottom.md). The stack of
* three sets the ring's speed with no ballast capacitor: a self-loaded two-high stack is already
* fast (sizing tables, two-high stacked inverter, nfin 2 FO1 at 0.65 V tt: 6.8 ps, a 25 GHz
* ring), the third device brings the stage to about 17 ps at the top code
* (doc/failures/dco-ring-too-fast.md).
.subckt dco_unit vdd vdd_dco vss row_on row_sel col a b c
* enable gate from vdd: en_b = AOI21(row_sel & col | row_on), en = INV(en_b). Static between code
* updates (4 ns apart): minimum devices. en and en_b each drive three 5-fin enable gates (15 fin
* gates, about 0.9 fF: sizing tables, switching input capacitance, tt 0.116 fF a fin pair), about
* FO8 of a 1-fin gate (sizing tables, inverter delay, nfin 1 FO8 at 0.70 V tt: 16.8 ps), far
* inside the update time
Npg1 x1   row_sel vdd vdd pmos_lvt l=20n nfin=1   $ AOI21 pull-up, row_sel || col branch: minimum
Npg2 x1   col     vdd vdd pmos_lvt l=20n nfin=1   $ minimum, static gate
Npg3 en_b row_on  x1  vdd pmos_lvt l=20n nfin=1   $ minimum, in series with the pair above
Nng1 en_b row_sel x2  vss nmos_lvt l=20n nfin=1   $ AOI21 pull-down, row_sel & col stack: minimum
Nng2 x2   col     vss vss nmos_lvt l=20n nfin=1   $ minimum
Nng3 en_b row_on  vss vss nmos_lvt l=20n nfin=1   $ minimum, parallel branch
Npi  en   en_b    vdd vdd pmos_lvt l=20n nfin=1   $ en inverter: minimum, static
Nni  en   en_b    vss vss nmos_lvt l=20n nfin=1   $ minimum, static
* tristate A->B: rail enable 5 fins (half the data width: with the data pair it sets the unit's
* current, K_c), data pair 10 fins each, stacked (the unit's speed and its share of the drive)
Npe1 pa1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=5    $ enable at the rail, 5 fins
Npa1 pa2 a    pa1     vdd_dco pmos_lvt l=20n nfin=10   $ data, 10 fins, stacked pair
Npa2 b   a    pa2     vdd_dco pmos_lvt l=20n nfin=10   $ data at the output, 10 fins
Nna2 b   a    na2     vss     nmos_lvt l=20n nfin=10   $ data at the output, 10 fins
Nna1 na2 a    na1     vss     nmos_lvt l=20n nfin=10   $ data, 10 fins, stacked pair
Nne1 na1 en   vss     vss     nmos_lvt l=20n nfin=5    $ enable at the rail, 5 fins
* tristate B->C: same sizes (the three stages match, 50 % duty on every phase)
Npe2 pb1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=5    $ as Npe1
Npb1 pb2 b    pb1     vdd_dco pmos_lvt l=20n nfin=10   $ as Npa1
Npb2 c   b    pb2     vdd_dco pmos_lvt l=20n nfin=10   $ as Npa2
Nnb2 c   b    nb2     vss     nmos_lvt l=20n nfin=10   $ as Nna2
Nnb1 nb2 b    nb1     vss     nmos_lvt l=20n nfin=10   $ as Nna1
Nne2 nb1 en   vss     vss     nmos_lvt l=20n nfin=5    $ as Nne1
* tristate C->A: same sizes
Npe3 pc1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=5    $ as Npe1
Npc1 pc2 c    pc1     vdd_dco pmos_lvt l=20n nfin=10   $ as Npa1
Npc2 a   c    pc2     vdd_dco pmos_lvt l=20n nfin=10   $ as Npa2
Nnc2 a   c    nc2     vss     nmos_lvt l=20n nfin=10   $ as Nna2
Nnc1 nc2 c    nc1     vss     nmos_lvt l=20n nfin=10   $ as Nna1
Nne3 nc1 en   vss     vss     nmos_lvt l=20n nfin=5    $ as Nne1
* wire load of the unit's own nets (the unit is about 1.35 um x 1.1 um: local wires only)
Cw_x1   x1   vss {cw}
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
