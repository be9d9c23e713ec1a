* dco_fine: one bit of the DCO fine row (and the dither unit): w weak fine units in parallel,
* acting on the falling edge of stage A->B only.
* Ports: vss en a b   params: w (the bit's weight in fine LSB units: 1, 2, 4 .. 64)
*   en   fine bit from a kit buffer (0..vdd); a b  ring phases (input a, output b)
* A fine LSB unit is one fin, pull-down only, a stack of four enable devices at the rail and two
* data devices at the output: about 0.22 single-fin equivalents (stack of 6, sizing tables,
* gm/ID nmos_lvt; stack currents at tt 0.59x for 2-high, 0.33x for 4-high), against a matrix
* unit's 1.2 a side on all three stages, 6 edges. One edge of six at 1/5.5 of a unit's drive gives
* K_f = 1.91 MHz at 6.6 GHz at tt, K_c/K_f = 32, and a fine span of 3.0 to 4.5 coarse steps over
* the range at tt and ss (bench dco, run dco_sweep; architecture, "DCO", and R8), with no
* switched capacitor. The data gate and drain stay on a and b when the bit is off, so the load
* does not move with the code and the bits add linearly; bit i is 2^i such units (nfin = w).
.subckt dco_fine vss en a b w=1
Nfe1 f1 en vss vss nmos_lvt l=20n nfin={w}   $ enable stack at the rail: four 1-fin devices
Nfe2 f2 en f1  vss nmos_lvt l=20n nfin={w}   $ (x w) make the 80 nm weak channel that sets
Nfe3 f3 en f2  vss nmos_lvt l=20n nfin={w}   $ K_f without adding gate load on the ring
Nfe4 f4 en f3  vss nmos_lvt l=20n nfin={w}   $ (en is static between updates)
Nfd1 f5 a  f4  vss nmos_lvt l=20n nfin={w}   $ data pair, 1 fin (x w): 40 nm data channel as
Nfd2 b  a  f5  vss nmos_lvt l=20n nfin={w}   $ in the matrix units, drain on b in both states
Cw_f1 f1 vss {cw}
Cw_f2 f2 vss {cw}
Cw_f3 f3 vss {cw}
Cw_f4 f4 vss {cw}
Cw_f5 f5 vss {cw}
.ends dco_fine
