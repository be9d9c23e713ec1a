.subckt bias vdd vss vdd_dco

* CONSTANT-GM CORE
* Run the operating point without uic: while Nnsu conducts, the zero-current state is no
* solution and the running state is found.
Npb1 n1  vpg vdd vdd pmos_lvt l=20n nfin=2    $ mirror: equal branch currents
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Npb2 vpg vpg vdd vdd pmos_lvt l=20n nfin=2    $ mirror diode, the header's reference
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnb1 n1  n1  vss vss nmos_lvt l=20n nfin=2    $ diode: VGS 0.40 V, gm/ID about 11
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnb2 vpg n1  rs  vss nmos_lvt l=20n nfin=8    $ K = 4: gm(Nnb1) = 1/Rb
+ asej=5.4e-15 adej=5.4e-15 psej=482n pdej=482n
Rb   rs  vss {4k*res_scale}                   $ gm 250 uS, 92 mV across at tt

* START-UP
Npsu1 s1 vss vdd vdd pmos_lvt l=20n nfin=1    $ weak pull-up of su, four high: about 2 uA
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npsu2 s2 vss s1  vdd pmos_lvt l=20n nfin=1    $ as Npsu1
+ asej=4.59e-16 adej=4.59e-16 psej=61n pdej=61n
Npsu3 s3 vss s2  vdd pmos_lvt l=20n nfin=1    $ as Npsu1
+ asej=4.59e-16 adej=4.59e-16 psej=61n pdej=61n
Npsu4 su vss s3  vdd pmos_lvt l=20n nfin=1    $ as Npsu1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnsd  su n1  vss vss nmos_lvt l=20n nfin=2    $ beats the pull-up 4:1 once n1 is near 0.3 V
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnsu  vpg su vss vss nmos_lvt l=20n nfin=1    $ kick into the PMOS diode; leaks under 1 nA when off
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* HEADER AND DECOUPLING
* Keep the header in triode over the whole range (saturation current about four times the ring's
* at the top code): a saturated header would fix the ring's current and cannot pass its 4:1 range.
Nh   vdd_dco vpg vdd vdd pmos_lvt l=20n nfin=1000 $ 500 x Npb2, |VGS| 0.45 V: triode at every code
+ asej=6.75e-13 adej=6.75e-13 psej=54050n pdej=54050n
Cf   vpg vdd {1p*cap_scale}                   $ holds the header's VGS against its drain's kicks
Cn1  n1  vss {0.2p*cap_scale}                 $ damps the core's loop n1 -> vpg -> n1
Cdec vdd_dco vss {10p*cap_scale}              $ smooths the ring's current pulses; about 1,000 um2 of MOS

* WIRE LOADS
Cw_n1  n1  vss {cw}                           $ the core is a few um across
Cw_vpg vpg vss {cw + 10*cwl}
Cw_rs  rs  vss {cw}
Cw_su  su  vss {cw}
Cw_s1  s1  vss {cw}
Cw_s2  s2  vss {cw}
Cw_s3  s3  vss {cw}
Cw_vdd_dco vdd_dco vss {cw + 20*cwl}          $ a grid over the DCO's 13 x 7 um
Cw_vdd vdd vss {cw}
.ends bias
