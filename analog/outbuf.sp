* outbuf: clock output buffer, three tapered inverter stages from the DCO's ck_out tap to the
* tile's clock load (20 fF, in the bench). Inverting: out is ck_out inverted.
* Ports: vdd vss in out
*   in    ck_out from the DCO's level-restoring tap buffer (full swing, vdd)
*   out   the tile clock, into 20 fF
*
* Taper: a one-fin inverter loads its driver with 0.116 fF at tt (sizing tables, gm/ID, switching
* input capacitance), so 20 fF + wire is about 174 one-fin inputs; three stages of about 5.6
* (1 -> 5.5 -> 32 one-fin equivalents -> 174) give the least delay for three stages.
* Power: the load alone is C V^2 f = 20 fF x 0.49 V^2 x 6 GHz = 0.059 mW; the stages add about
* 40 % (their gates, drains and wires), so the 1 mW budget allows the larger last stage that keeps
* the edges at a third of the half period at ss.
* Duty: the output's rising edge is made by Np3, Nn2, Np1 and its falling edge by Nn3, Np2, Nn1.
* At FO4 equal fins give t_pHL = t_pLH within 0.2 ps at every corner (sizing tables, inverter
* delay, headline); into a large load the pull-up needs the nmos:pmos current ratio per fin,
* 1.35 at tt and 1.49 at ss (sizing tables, gm/ID, +0.20 V: nmos 12.1 / pmos 8.93 uA at tt,
* 8.22 / 5.51 uA at ss): 1.3 is used in the last stage.
.subckt outbuf vdd vss in out
* stage 1: one fin a side, FO5.5 into stage 2 (sizing tables, inverter delay, nfin 1 FO4 at 0.70 V, tt: 9.6 ps)
Nn1 o1 in vss vss nmos_lvt l=20n nfin=1   $ least input load on the DCO tap: 0.116 fF + wire
Np1 o1 in vdd vdd pmos_lvt l=20n nfin=1   $ equal to Nn1: at light fanout t_pLH = t_pHL (inverter delay, headline)
* stage 2: 5.5 one-fin equivalents, FO5.8 into stage 3
Nn2 o2 o1 vss vss nmos_lvt l=20n nfin=5   $ taper 5 from stage 1: about an FO5 delay, 11 ps at tt (inverter delay, nfin 3 FO4/FO8 at 0.70 V, tt: 8.4/15.8 ps)
Np2 o2 o1 vdd vdd pmos_lvt l=20n nfin=6   $ one fin over Nn2: o2 falls (out rises) as fast as it rises; duty 49.6 % at tt (outbuf bench)
* stage 3: 32 one-fin equivalents into 174: FO5.4
Nn3 out o2 vss vss nmos_lvt l=20n nfin=28  $ 90-10 % fall into 20 fF: 17 ps at tt, 27 ps at ss (outbuf bench)
Np3 out o2 vdd vdd pmos_lvt l=20n nfin=36  $ 1.3 x Nn3 (gm/ID table current ratio): rise = fall at tt, 28 ps at ss
* wire loads (signoff/wire.spice)
Cw_in in vss {cw}
Cw_o1 o1 vss {cw + 1*cwl}     $ o1 spans stage 2's 11 fins: about 1 um
Cw_o2 o2 vss {cw + 4*cwl}     $ o2 runs across stage 3's 64 fins: about 4 um
Cw_out out vss {cw + 4*cwl}   $ out collects stage 3's 64 drains: about 4 um to the pin
.ends outbuf
