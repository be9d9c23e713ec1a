.subckt tdc vdd vss ref div ckr
Nmn1 ckr ref vss vss nmos_lvt l=20n nfin=2
Nmp1 ckr ref vdd vdd pmos_lvt l=20n nfin=2
Xb vss vdd ref x BUFx2_ASAP7_75t_L
.ends
