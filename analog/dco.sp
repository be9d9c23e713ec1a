.subckt dco vdd vdd_dco vss
R1 vdd vss 1k
.ends
