.subckt dco_tap vdd vdd_dco vss in out
* Stage 2 on vdd takes stage 1's 0..vdd_dco swing with no keeper: with its input high the PMOS
* sees |VGS| = vdd - vdd_dco, at most 0.10 V at tt, under VT.

* LEVEL-RESTORING TAP
Np1 t1  in  vdd_dco vdd_dco pmos_lvt l=20n nfin=1   $ on vdd_dco: the phase's load whatever the tap drives
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nn1 t1  in  vss     vss     nmos_lvt l=20n nfin=1   $ 2 fin-gates against the phase's 1,900
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Np2 t2  t1  vdd     vdd     pmos_lvt l=20n nfin=2   $ FO2 from stage 1, restores vdd levels
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nn2 t2  t1  vss     vss     nmos_lvt l=20n nfin=2   $ as Np2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Np3 out t2  vdd     vdd     pmos_lvt l=20n nfin=4   $ FO2: full-swing edges into the next block
+ asej=2.7e-15 adej=2.7e-15 psej=266n pdej=266n
Nn3 out t2  vss     vss     nmos_lvt l=20n nfin=4   $ as Np3
+ asej=2.7e-15 adej=2.7e-15 psej=266n pdej=266n

* WIRE LOADS
Cw_t1 t1 vss {cw}
Cw_t2 t2 vss {cw}
.ends dco_tap
