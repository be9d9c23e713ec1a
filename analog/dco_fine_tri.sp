.subckt dco_fine_tri vdd vdd_dco vss en a b w=1
* w tristate fine units on the stage from a to b, each two fine LSB: a pull-down and its mirror
* pull-up, so that a bit moves both edges of the stage and f stays linear in the fine word (a
* pull-down alone leaves the rising edges fixed, and f bends over the row). w unit stacks, each
* with its own inner nets and wire loads (multiplicity w, w loads a net). Enables at the rails,
* data at the output: an off unit loads its phases as an on one does.

* ENABLE INVERTER
Nni en_b en vss vss nmos_lvt l=20n nfin=1 m={w}       $ the pull-up's enable, the unit's own
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npi en_b en vdd vdd pmos_lvt l=20n nfin=1 m={w}       $ minimum
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* PULL-DOWN
Nfe f1 en vss vss nmos_lvt l=20n nfin=1 m={w}         $ 1 fin: K_c / K_f about 60 to 100 over the codes
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Nfd1 f2 a f1 vss nmos_lvt l=20n nfin=1 m={w}          $ data pair, 40 nm channel: sets K_f
+ asej=4.59e-16 adej=4.59e-16 psej=61n pdej=61n
Nfd2 b a f2 vss nmos_lvt l=20n nfin=1 m={w}           $ at the output: drain on b in both states
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n

* PULL-UP
Npe p1 en_b vdd_dco vdd_dco pmos_lvt l=20n nfin=1 m={w}   $ as Nfe
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npd1 p2 a p1 vdd_dco pmos_lvt l=20n nfin=1 m={w}      $ as Nfd1
+ asej=4.59e-16 adej=4.59e-16 psej=61n pdej=61n
Npd2 b a p2 vdd_dco pmos_lvt l=20n nfin=1 m={w}       $ as Nfd2
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n

* WIRE LOADS (each unit's own)
Cw_en_b en_b vss {w*cw}
Cw_f1 f1 vss {w*cw}
Cw_f2 f2 vss {w*cw}
Cw_p1 p1 vss {w*cw}
Cw_p2 p2 vss {w*cw}
.ends dco_fine_tri
