* dco_dummy: the matched dummy load on ring phases b and c for the two taps on phase a.
* Ports: vdd vdd_dco vss in
* Phase a carries two dco_tap inputs (ck_div, ck_out); b and c each carry one of these, whose
* first stage is the two taps' first stages merged (2 fins: the same gate load and Miller swing
* on the phase) into the two taps' second-stage gates merged (4 fins), so all three phases see
* the same load and keep 120 degrees apart. Its output goes nowhere: two stages suffice, the
* phase does not see past the second gate.
.subckt dco_dummy vdd vdd_dco vss in
Np1 t1 in vdd_dco vdd_dco pmos_lvt l=20n nfin=2   $ 2 x the tap's 1-fin first stage
Nn1 t1 in vss     vss     nmos_lvt l=20n nfin=2   $ as above
Np2 t2 t1 vdd     vdd     pmos_lvt l=20n nfin=4   $ 2 x the tap's 2-fin second stage: its load
Nn2 t2 t1 vss     vss     nmos_lvt l=20n nfin=4   $ as above
Cw_t1 t1 vss {2*cw}                               $ the two taps' t1 wires
Cw_t2 t2 vss {cw}
.ends dco_dummy
