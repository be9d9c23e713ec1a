* dco_unit: one ring unit of the DCO matrix: three tristate inverters A->B, B->C, C->A and the
* unit's own enable gate en = row_on | (row_sel & col) (architecture, "DCO").
* Ports: vdd vdd_dco vss row_on row_sel col a b c
*   vdd              supply of the enable gate (the controls swing 0..vdd from kit buffers)
*   vdd_dco          ring supply behind the PMOS header (about 0.60 to 0.69 V at tt)
*   row_on row_sel   this unit's row lines; col  this unit's column line
*   a b c            ring phases (their wire load is the matrix's, in dco.sp)
* Enable devices sit at the rails, data devices at the output: a disabled unit keeps both data
* gates and the data drains on the phases, so it loads them as an enabled unit does and the
* frequency is linear in enabled units.
* Drive: enable 2 fins in series with two 4-fin data devices (a 40 nm data channel for flicker,
* knowledge "Ring oscillators"): about 1.2 single-fin equivalents a side (stack currents at tt,
* VGS = VDS/2 = 0.35 V: 2-high 0.59x, 4-high 0.33x of one device, sizing tables, gm/ID nmos_lvt
* +0.40 V tt 31.5 uA/fin). With 28 base units and 128 of these, the 3 stages run 2.18 to 10.1 GHz
* at tt behind the header, K_c 61 MHz at 6.6 GHz (bench dco, run dco_sweep); the unit's drive
* against the fine LSB sets K_c/K_f (32 at tt).
.subckt dco_unit vdd vdd_dco vss row_on row_sel col a b c
* enable gate from vdd: en_b = AOI21(row_sel & col | row_on), en = INV(en_b); static between
* code updates (4 ns apart), so minimum devices: 1 fin each, it drives 3 + 3 enable gates
* (sizing tables, inverter delay, nfin 1 FO8 at 0.70 V tt: 16.8 ps, far inside the update time)
Npg1 x1   row_sel vdd vdd pmos_lvt l=20n nfin=1   $ AOI21 pull-up, row_sel || col branch: minimum
Npg2 x1   col     vdd vdd pmos_lvt l=20n nfin=1   $ minimum, static gate
Npg3 en_b row_on  x1  vdd pmos_lvt l=20n nfin=1   $ minimum, in series with the pair above
Nng1 en_b row_sel x2  vss nmos_lvt l=20n nfin=1   $ AOI21 pull-down, row_sel & col stack: minimum
Nng2 x2   col     vss vss nmos_lvt l=20n nfin=1   $ minimum
Nng3 en_b row_on  vss vss nmos_lvt l=20n nfin=1   $ minimum, parallel branch
Npi  en   en_b    vdd vdd pmos_lvt l=20n nfin=1   $ en inverter: minimum, static
Nni  en   en_b    vss vss nmos_lvt l=20n nfin=1   $ minimum, static
* tristate A->B: rail enable (2 fins: sets the unit's current with the data pair, K_c 61 MHz at
* 6.6 GHz tt), data pair (4 fins each, stacked: 40 nm channel for flicker, and the speed that puts
* the top code at 10.1 GHz tt; sizing tables, two-high stacked inverter FO1 0.65 V tt: 9.0 ps)
Npe1 pa1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=2   $ enable at the rail, 2 fins (drive)
Npa1 pa2 a    pa1     vdd_dco pmos_lvt l=20n nfin=4   $ data, 4 fins, stacked pair
Npa2 b   a    pa2     vdd_dco pmos_lvt l=20n nfin=4   $ data at the output, 4 fins
Nna2 b   a    na2     vss     nmos_lvt l=20n nfin=4   $ data at the output, 4 fins
Nna1 na2 a    na1     vss     nmos_lvt l=20n nfin=4   $ data, 4 fins, stacked pair
Nne1 na1 en   vss     vss     nmos_lvt l=20n nfin=2   $ enable at the rail, 2 fins
* tristate B->C: same sizes (the three stages match, 50 % duty on every phase)
Npe2 pb1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=2   $ as Npe1
Npb1 pb2 b    pb1     vdd_dco pmos_lvt l=20n nfin=4   $ as Npa1
Npb2 c   b    pb2     vdd_dco pmos_lvt l=20n nfin=4   $ as Npa2
Nnb2 c   b    nb2     vss     nmos_lvt l=20n nfin=4   $ as Nna2
Nnb1 nb2 b    nb1     vss     nmos_lvt l=20n nfin=4   $ as Nna1
Nne2 nb1 en   vss     vss     nmos_lvt l=20n nfin=2   $ as Nne1
* tristate C->A: same sizes
Npe3 pc1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=2   $ as Npe1
Npc1 pc2 c    pc1     vdd_dco pmos_lvt l=20n nfin=4   $ as Npa1
Npc2 a   c    pc2     vdd_dco pmos_lvt l=20n nfin=4   $ as Npa2
Nnc2 a   c    nc2     vss     nmos_lvt l=20n nfin=4   $ as Nna2
Nnc1 nc2 c    nc1     vss     nmos_lvt l=20n nfin=4   $ as Nna1
Nne3 nc1 en   vss     vss     nmos_lvt l=20n nfin=2   $ as Nne1
* wire load of the unit's own nets (the unit is about 0.8 um x 0.54 um: local wires only)
Cw_x1   x1   vss {cw}
Cw_x2   x2   vss {cw}
Cw_en   en   vss {cw}
Cw_en_b en_b vss {cw}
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
