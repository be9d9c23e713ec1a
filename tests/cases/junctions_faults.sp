* Devices with known faults in their junction parameters, for tests/test_junctions.py: every device
* whose name is not Nok* carries exactly one fault.

.subckt faults a y vdd vss
Nok1      y  a vss vss nmos_lvt l=20n nfin=1   $ right: both ends contacted, 1 fin
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nmissing  y  a vdd vdd pmos_lvt l=20n nfin=1   $ pdej left out
+ asej=6.75e-16 adej=6.75e-16 psej=104n
Ngarbled  y  a vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15x adej=1.35e-15 psej=158n pdej=158n
Nnegative y  a vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=-6.75e-16 psej=104n pdej=104n
Nzero     y  a vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=0 pdej=104n
Nwrong    y  a vss vss nmos_lvt l=20n nfin=2   $ areas of one fin on a 2-fin device
+ asej=6.75e-16 adej=6.75e-16 psej=158n pdej=158n
Ntwice    y  a vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
* a stack y - m - vss: m is one region between two gates, half to each device
Nok2      y  a m   vss nmos_lvt l=20n nfin=2   $ right: its half of m
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nunsplit  m  a vss vss nmos_lvt l=20n nfin=2   $ m written as a contacted end
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Cw_m m vss 0.15f
.ends faults

.subckt faults_w a y vss w=2
Nok3      y  a vss vss nmos_lvt l=20n nfin={w}   $ right, from the parameter
+ asej={w*6.75e-16} adej={w*6.75e-16} psej={w*54e-9+50e-9} pdej={w*54e-9+50e-9}
Nbadexpr  y  a vss vss nmos_lvt l=20n nfin={w}
+ asej={w*} adej={w*6.75e-16} psej={w*54e-9+50e-9} pdej={w*54e-9+50e-9}
.ends faults_w

.subckt faults_stray a y vss
Nstray    y  a vss vss nmos_lvt l=20n nfin=1   $ a word with no value among the parameters
+ asej=6.75e-16 adej=6.75e-16 psej=104 n pdej=104n
.ends faults_stray

.subckt faults_short a y vss
Nshort    y  a vss nmos_lvt l=20n nfin=1   $ the bulk left out: the model falls into its place
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
.ends faults_short
