.subckt dco_fine vss en a b w=1
* w fine LSB units on the stage from a to b: the pull-down half of dco_fine_tri's unit, one LSB
* (fine0 and the dither unit). w unit stacks, each with its own inner nets and wire loads.
* Enable at the rail, data at the output: an off unit loads its phases as an on one does.

* FINE UNIT
Nfe f1 en vss vss nmos_lvt l=20n nfin=1 m={w}   $ as dco_fine_tri's: half its step, 1.0 to 1.1 LSB
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Nfd1 f2 a f1  vss nmos_lvt l=20n nfin=1 m={w}  $ data pair, 40 nm channel
+ asej=4.59e-16 adej=4.59e-16 psej=61n pdej=61n
Nfd2 b  a f2  vss nmos_lvt l=20n nfin=1 m={w}  $ at the output: drain on b in both states
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n

* WIRE LOADS (each unit's own)
Cw_f1 f1 vss {w*cw}
Cw_f2 f2 vss {w*cw}
.ends dco_fine
