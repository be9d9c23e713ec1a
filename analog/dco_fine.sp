.subckt dco_fine vss en a b w=1
* w fine LSB units in parallel, pull-down only, on the stage from a to b. Data devices at the
* output: off, their gates and drains stay on the phases, so the bits add linearly.

* FINE UNITS
Nfe1 f1 en vss vss nmos_lvt l=20n nfin={w}   $ enable at the rail, 1 fin a unit: on at vdd, nearly a resistor
+ asej={w*6.75e-16} adej={w*4.59e-16} psej={w*54e-9+50e-9} pdej={w*27e-9+34e-9}
Nfe2 f2 en f1  vss nmos_lvt l=20n nfin={w}   $ as Nfe1; static between updates
+ asej={w*4.59e-16} adej={w*4.59e-16} psej={w*27e-9+34e-9} pdej={w*27e-9+34e-9}
Nfd1 f3 a  f2  vss nmos_lvt l=20n nfin={w}   $ data stack of three sets K_f: a 60 nm channel
+ asej={w*4.59e-16} adej={w*4.59e-16} psej={w*27e-9+34e-9} pdej={w*27e-9+34e-9}
Nfd2 f4 a  f3  vss nmos_lvt l=20n nfin={w}   $ as Nfd1
+ asej={w*4.59e-16} adej={w*4.59e-16} psej={w*27e-9+34e-9} pdej={w*27e-9+34e-9}
Nfd3 b  a  f4  vss nmos_lvt l=20n nfin={w}   $ at the output: drain on b in both states
+ asej={w*4.59e-16} adej={w*6.75e-16} psej={w*27e-9+34e-9} pdej={w*54e-9+50e-9}

* WIRE LOADS
Cw_f1 f1 vss {cw}
Cw_f2 f2 vss {cw}
Cw_f3 f3 vss {cw}
Cw_f4 f4 vss {cw}
.ends dco_fine
