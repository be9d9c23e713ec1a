.subckt bias vdd vss vdd_dco
R1 vdd vss 1k
.ends
