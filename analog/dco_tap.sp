* dco_tap: level-restoring tap buffer from a ring phase (0..vdd_dco) to a full vdd clock.
* Ports: vdd vdd_dco vss in out
*   in   ring phase (A for ck_div and ck_out; B and C carry matched dummies)
*   out  inverted phase at vdd levels, for the divider's first cell or the output buffer
* Stage 1 sits on vdd_dco, so the ring sees the same small gate load whatever the tap drives;
* stage 2, on vdd, takes the 0..vdd_dco swing: with the input high its PMOS has |VGS| = vdd -
* vdd_dco, at most 0.10 V at tt, 0.12 V under VT (sizing tables, threshold voltage pmos_lvt tt
* 0.222 V; gm/ID pmos_lvt -0.10 V tt: 0.012 uA/fin), so it leaks nothing that matters and needs
* no keeper; stage 3 restores full-swing edges into the next block.
.subckt dco_tap vdd vdd_dco vss in out
Np1 t1  in  vdd_dco vdd_dco pmos_lvt l=20n nfin=1   $ stage 1: 1 fin, 2 fin-gates on the phase
Nn1 t1  in  vss     vss     nmos_lvt l=20n nfin=1   $ (matrix, base, fine row: about 1,900)
Np2 t2  t1  vdd     vdd     pmos_lvt l=20n nfin=2   $ stage 2: FO2 from stage 1 at 0.6 V
Nn2 t2  t1  vss     vss     nmos_lvt l=20n nfin=2   $ (sizing tables, nfin 1 FO2 0.60 V tt: 7.6 ps)
Np3 out t2  vdd     vdd     pmos_lvt l=20n nfin=4   $ stage 3: 4 fins, FO2 from stage 2, drives the
Nn3 out t2  vss     vss     nmos_lvt l=20n nfin=4   $ next block's input (a few fF) in about 10 ps
Cw_t1 t1 vss {cw}
Cw_t2 t2 vss {cw}
.ends dco_tap
