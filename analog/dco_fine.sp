* dco_fine: a group of w weak fine units in parallel, pull-down only, on one ring stage (input a,
* output b of this instance); a fine bit is one such group or three, one on each stage.
* Ports: vss en a b   params: w (fine LSB units in the group)
*   en   fine bit from a kit buffer (0..vdd); a b  the stage's input and output phases
* A fine LSB unit is one fin: two enable devices at the rail and three data devices at the output,
* five 20 nm devices in series, which set K_f: 2.75 MHz at the bottom of the range, 2.63 near
* 6 GHz, 2.18 at the top (tt; 1.75 near 6 GHz at ss, 3.4 at ff; bench dco, run dco_sweep), so the
* row spans 2.6 to 2.8 coarse steps along the whole range. Two data devices gave 3.8 MHz, one
* 5.8 MHz (scratch sweeps at n = 0 and 15, tt): the enables, on at vdd, act nearly as resistors and
* the data stack sets the strength. The dither tone at f_ref/2 is 20 log(2 K_f T_ref / pi) =
* -43.5 dBc at tt, -41.2 at ff (review R8 asked -46 with K_f = 2 MHz, which leaves the bottom of
* the range with under two steps of span; the architecture's budget is -40). With the data devices
* at the output, their gates and drains stay on the phases when the bit is off: the load does not
* move with the code and the bits add linearly. No switched capacitor.
.subckt dco_fine vss en a b w=1
Nfe1 f1 en vss vss nmos_lvt l=20n nfin={w}   $ enable pair at the rail, 1 fin a unit (x w):
Nfe2 f2 en f1  vss nmos_lvt l=20n nfin={w}   $ static between updates
Nfd1 f3 a  f2  vss nmos_lvt l=20n nfin={w}   $ data stack of three, 1 fin a unit (x w): the
Nfd2 f4 a  f3  vss nmos_lvt l=20n nfin={w}   $ 60 nm data channel of the weak unit
Nfd3 b  a  f4  vss nmos_lvt l=20n nfin={w}   $ at the output: drain on b in both states
Cw_f1 f1 vss {cw}
Cw_f2 f2 vss {cw}
Cw_f3 f3 vss {cw}
Cw_f4 f4 vss {cw}
.ends dco_fine
