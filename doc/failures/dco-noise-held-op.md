# dco noise: each frozen ring state's operating point took 4 to 18 CPU seconds

**Seen:** run dco_noise at tt (DCO cell with bias, header, drivers and loads; a, b and c held by
voltage sources, `.options rshunt=1e12`, default solver as .noise needs): every state's operating
point started from scratch, whatever the one before had found. Direct Newton failed each time;
dynamic gmin stepping converged in about 4 s, and at some states (b held a little below 0 V) it
failed with true gmin stepping and source stepping took 18 s. Twelve states over the cycle cost
212 CPU s. A pseudo-transient operating point (`optran 0 0 0 50p 2n 0`) took 1.4 s but left the
bias core off (vdd_dco 0.08 V: the core starts in about 21 ns); over 60 ns it stopped on its time
step at xbias.n1 and ngspice then hung.

**Cause:** the OSDI BSIM-CMG devices have no voltage limiting and the off units' stack nodes hang
on leakage (dco-op-source-stepping); ngspice does not start a new operating point from the last
one.

**Fix:** three states over a third of the cycle (0, 40 and 80 degrees after a's rising
crossing). A state a third of a cycle on is the same state with the phases renamed, so each
state gives all three stages and each stage gets nine phases. Checked at tt against the twelve
states over the whole cycle (a subset of four): white part -89.67 against -89.65 dBc/Hz at 1 MHz,
flicker corner 175 against 169 kHz. Run dco_noise now costs about 31 CPU s at tt.
