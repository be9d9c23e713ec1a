.subckt dco_fine vss en a b w=1
* w fine LSB units, pull-down only, on the stage from a to b: w unit stacks, each with its own inner
* nets and wire loads (one stack of multiplicity w, w loads a net), so a bit scales with its weight.
* Enable at the rail, data at the output: the bits add linearly whatever the code.

* FINE UNIT
Nfe f1 en vss vss nmos_lvt l=20n nfin=2 m={w}   $ sets K_c / K_f inside the hand-over window with room
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nfd1 f2 a f1  vss nmos_lvt l=20n nfin=1 m={w}  $ data pair, 40 nm channel: sets K_f
+ asej=4.59e-16 adej=4.59e-16 psej=61n pdej=61n
Nfd2 b  a f2  vss nmos_lvt l=20n nfin=1 m={w}  $ at the output: drain on b in both states
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n

* WIRE LOADS (each unit's own)
Cw_f1 f1 vss {w*cw}
Cw_f2 f2 vss {w*cw}
.ends dco_fine
