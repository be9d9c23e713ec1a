.subckt dco_dummy vdd vdd_dco vss in
* The two taps of phase a merged, so that phases b and c carry a's load; the output goes nowhere,
* since a phase does not see past the second gate.

* DUMMY TAP
Np1 t1 in vdd_dco vdd_dco pmos_lvt l=20n nfin=2   $ 2 x the tap's first stage: gate load and Miller swing
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nn1 t1 in vss     vss     nmos_lvt l=20n nfin=2   $ as Np1
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Np2 t2 t1 vdd     vdd     pmos_lvt l=20n nfin=4   $ 2 x the tap's second stage: its load
+ asej=2.7e-15 adej=2.7e-15 psej=266n pdej=266n
Nn2 t2 t1 vss     vss     nmos_lvt l=20n nfin=4   $ as Np2
+ asej=2.7e-15 adej=2.7e-15 psej=266n pdej=266n

* WIRE LOADS
Cw_t1 t1 vss {2*cw}                               $ the two taps' t1 wires
Cw_t2 t2 vss {cw}
.ends dco_dummy
