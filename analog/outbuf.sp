.subckt outbuf vdd vss in out
* Three stages tapered by about 5.6 into 20 fF and wire, 174 one-fin inputs. out is in inverted.

* STAGE 1: FO5.5
Nn1 o1 in vss vss nmos_lvt l=20n nfin=1   $ least input load on the DCO tap: 0.116 fF + wire
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Np1 o1 in vdd vdd pmos_lvt l=20n nfin=1   $ equal to Nn1: at light fanout t_pLH = t_pHL
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* STAGE 2: 5.5 one-fin inputs, FO5.8
Nn2 o2 o1 vss vss nmos_lvt l=20n nfin=5   $ taper 5 from stage 1: about FO5
+ asej=3.375e-15 adej=3.375e-15 psej=320n pdej=320n
Np2 o2 o1 vdd vdd pmos_lvt l=20n nfin=6   $ one fin over Nn2: o2 rises as fast as it falls, for duty
+ asej=4.05e-15 adej=4.05e-15 psej=374n pdej=374n

* STAGE 3: 32 one-fin inputs into 174, FO5.4
Nn3 out o2 vss vss nmos_lvt l=20n nfin=28  $ edges within a third of the half period at ss
+ asej=1.89e-14 adej=1.89e-14 psej=1562n pdej=1562n
Np3 out o2 vdd vdd pmos_lvt l=20n nfin=36  $ 1.3 x Nn3, the nmos:pmos current a fin: rise = fall
+ asej=2.43e-14 adej=2.43e-14 psej=1994n pdej=1994n

* WIRE LOADS
Cw_in in vss {cw}
Cw_o1 o1 vss {cw + 1*cwl}     $ o1 spans stage 2's 11 fins: about 1 um
Cw_o2 o2 vss {cw + 4*cwl}     $ o2 runs across stage 3's 64 fins: about 4 um
Cw_out out vss {cw + 4*cwl}   $ out collects stage 3's 64 drains: about 4 um to the pin
.ends outbuf
