* div_dff: positive-edge single-phase (TSPC) D flip-flop, the divider's restart retiming flop.
* Ports: vdd vss ck d q qb
*   ck   f_out clock (DCO ck_div tap, 3 to 11.8 GHz)
*   d    data; sampled at the rising edge of ck
*   q    d after the edge, buffered (drives the next flop or the hold tree)
*   qb   complement of q, the dynamic stage-3 node: one gate load at most
* Stage 1 (x): inverting, transparent while ck is low, can only fall while ck is high.
* Stage 2 (y): precharged high while ck is low, evaluates y = not x at the rising edge.
* Stage 3 (qb): y inverted while ck is high, holds while ck is low (y high, the clock device off).
* The flop holds qb dynamically for one low phase of ck: 170 ps at 3 GHz, far inside the leakage
* time of a 0.3 fF node at ss 105 C (the divider bench counts at 3 GHz, N = 12, at ss).
.subckt div_dff vdd vss ck d q qb
* stage 1: one fin; d comes from a slow flop, 2 fins would only load it
Npd1 n1  d   vdd vdd pmos_lvt l=20n nfin=1   $ data pull-up at the rail
Npc1 x   ck  n1  vdd pmos_lvt l=20n nfin=1   $ clock device at the output node: x frozen high while ck is high
Nnd1 x   d   vss vss nmos_lvt l=20n nfin=1   $ x falls with d at any time; stage 2 has evaluated by then
* stage 2: 2 fins on the evaluate path, y must fall before the stage-3 clock device has pulled qb far
Npc2 y   ck  vdd vdd pmos_lvt l=20n nfin=1   $ precharge, a whole low phase to do it
Nnx2 y   x   n2  vss nmos_lvt l=20n nfin=2   $ evaluate: 2 fins, twice the stage-3 foot, so y falls before qb has moved far
Nnc2 n2  ck  vss vss nmos_lvt l=20n nfin=2   $ evaluate foot, matches Nnx2
* stage 3: 1 fin; the stage-3 foot is weaker than stage 2's so that qb dips little while y falls
Npy3 qb  y   vdd vdd pmos_lvt l=20n nfin=1   $ pulls qb high when y has fallen
Nny3 qb  y   n3  vss nmos_lvt l=20n nfin=1   $ pulls qb low when y stays high
Nnc3 n3  ck  vss vss nmos_lvt l=20n nfin=1   $ stage-3 foot: opaque while ck is low
* output inverter: 2 fins, drives one flop's stage 1 or the hold buffer (sizing tables, inverter delay,
* nfin 2 FO2 at 0.70 V, tt: 5.2 ps)
* wire load on every net this cell drives; its inputs carry theirs where they are driven
Npo  q   qb  vdd vdd pmos_lvt l=20n nfin=2
Nno  q   qb  vss vss nmos_lvt l=20n nfin=2
Cw_n1 n1 vss {cw}
Cw_x  x  vss {cw}
Cw_y  y  vss {cw}
Cw_n2 n2 vss {cw}
Cw_n3 n3 vss {cw}
Cw_qb qb vss {cw}
Cw_q  q  vss {cw}
.ends div_dff
