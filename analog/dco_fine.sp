.subckt dco_fine vss en a b w=1
* w fine LSB units in parallel, pull-down only, on the stage from a to b. Each unit is a 1-fin stack
* with its own two inner nets and their wire loads, written as one stack of multiplicity w with w
* wire loads on each inner net: a bit's devices, junctions and wires all scale with its weight, so
* the bits keep their binary ratios (design review R37; the dither unit is fine0's cell, w = 1).
* Data devices at the output: off, their gates and drains stay on the phases, so the bits add
* linearly whatever the code.

* FINE UNIT
Nfe f1 en vss vss nmos_lvt l=20n nfin=2 m={w}   $ enable at the rail, static between updates: one device, so the unit has two inner nets; 2 fins: K_c / K_f 68 to 83 over the matrix at 1x and up to 105 at ss with doubled wires, inside the hand-over's 48 to 127 with 15 % room (1 fin: 126 there)
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nfd1 f2 a f1  vss nmos_lvt l=20n nfin=1 m={w}  $ data pair: a 40 nm channel sets K_f, about 1.7 MHz near 6 GHz at ss, 2.6 at tt
+ asej=4.59e-16 adej=4.59e-16 psej=61n pdej=61n
Nfd2 b  a f2  vss nmos_lvt l=20n nfin=1 m={w}  $ at the output: drain on b in both states
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n

* WIRE LOADS (each unit's own)
Cw_f1 f1 vss {w*cw}
Cw_f2 f2 vss {w*cw}
.ends dco_fine
