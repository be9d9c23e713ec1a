.include tdc_cells.sp

.subckt tdc vdd vss ref div q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ckr
* q[k] = 1 once the ref edge has passed tap k at div's rising edge: 16 ones at zero phase error,
* more when div is late. q holds from just after the sampling instant until the reset arrives,
* well after ckr (ref's falling edge, buffered) rises.

* INPUT BUFFERS
* The same cell on both inputs; ref_a also feeds ckr, div_a an equal dummy inverter.
Xibr ref ref_a ref_b vdd vss tdc_inbuf
Xibd div div_a div_b vdd vss tdc_inbuf
Ngdn gd div_a vss vss nmos_lvt l=20n nfin=2     $ dummy of ref_a's ckr inverter, on a node of its own
Ngdp gd div_a vdd vdd pmos_lvt l=20n nfin=2
Cw_gd gd vss {cw}

* CKR: not ref, buffered
Nc1n ckr_b ref_a vss vss nmos_lvt l=20n nfin=2  $ 2 fins: the same gate as the dummy on div_a
Nc1p ckr_b ref_a vdd vdd pmos_lvt l=20n nfin=2
Nc2n ckr ckr_b vss vss nmos_lvt l=20n nfin=6    $ 6 fins: the logic's clock root, about 5 fF, in 10 ps
Nc2p ckr ckr_b vdd vdd pmos_lvt l=20n nfin=6
Cw_ckr_b ckr_b vss {cw}
Cw_ckr ckr vss {cw+10*cwl}                      $ to the logic's clock root, about 10 um

* RESET
* Reset both hold latches from ckr through four slow stages: q holds past the logic's clock edge
* and its hold time, and no longer, since every picosecond of edges is simulated every cycle.
Xd1 ckr d1 vdd vss tdc_sinv
Xd2 d1 d2 vdd vss tdc_sinv
Xd3 d2 d3 vdd vss tdc_sinv
Xd4 d3 rst vdd vss tdc_sinv
Cw_rst rst vss {10*cwl}                         $ span to both hold latches, about 10 um ({cw} is in Xd4)

* REF SIDE
* A latch and tree equal to the div side's, into a dummy sampler load, so that zero reads 16.
* Leaf k0 also launches the line (l0).
Xctr ref_b rst rk1 l0 vdd vss tdc_ctree
Xrld1 rk1 vdd vss tdc_saload16
Xrld0 l0 vdd vss tdc_saload16
Xrst1 rk1 vdd vss tdc_stload

* LINE
* Taps l1..l32. Stage 33 only loads l32 as every other tap is loaded, and a dummy input stands in
* for the second sampler that every other tap carries.
Xl1 l0 l1 vdd vss tdc_stage
Xl2 l1 l2 vdd vss tdc_stage
Xl3 l2 l3 vdd vss tdc_stage
Xl4 l3 l4 vdd vss tdc_stage
Xl5 l4 l5 vdd vss tdc_stage
Xl6 l5 l6 vdd vss tdc_stage
Xl7 l6 l7 vdd vss tdc_stage
Xl8 l7 l8 vdd vss tdc_stage
Xl9 l8 l9 vdd vss tdc_stage
Xl10 l9 l10 vdd vss tdc_stage
Xl11 l10 l11 vdd vss tdc_stage
Xl12 l11 l12 vdd vss tdc_stage
Xl13 l12 l13 vdd vss tdc_stage
Xl14 l13 l14 vdd vss tdc_stage
Xl15 l14 l15 vdd vss tdc_stage
Xl16 l15 l16 vdd vss tdc_stage
Xl17 l16 l17 vdd vss tdc_stage
Xl18 l17 l18 vdd vss tdc_stage
Xl19 l18 l19 vdd vss tdc_stage
Xl20 l19 l20 vdd vss tdc_stage
Xl21 l20 l21 vdd vss tdc_stage
Xl22 l21 l22 vdd vss tdc_stage
Xl23 l22 l23 vdd vss tdc_stage
Xl24 l23 l24 vdd vss tdc_stage
Xl25 l24 l25 vdd vss tdc_stage
Xl26 l25 l26 vdd vss tdc_stage
Xl27 l26 l27 vdd vss tdc_stage
Xl28 l27 l28 vdd vss tdc_stage
Xl29 l28 l29 vdd vss tdc_stage
Xl30 l29 l30 vdd vss tdc_stage
Xl31 l30 l31 vdd vss tdc_stage
Xl32 l31 l32 vdd vss tdc_stage
Xl33 l32 l33 vdd vss tdc_stage
Xlt32 l32 vdd vss tdc_tapload1

* REPLICA
* 14 stages, 16 less two: a sampler decides about two stages after its clock's mid-swing, and two
* line stages track that aperture over the corners. Keep the count even, so that the last tap
* rises with div: an odd count sets the hold latch at rest. Each tap is loaded as a line tap.
Xr1 div_b r1 vdd vss tdc_stage
Xr2 r1 r2 vdd vss tdc_stage
Xr3 r2 r3 vdd vss tdc_stage
Xr4 r3 r4 vdd vss tdc_stage
Xr5 r4 r5 vdd vss tdc_stage
Xr6 r5 r6 vdd vss tdc_stage
Xr7 r6 r7 vdd vss tdc_stage
Xr8 r7 r8 vdd vss tdc_stage
Xr9 r8 r9 vdd vss tdc_stage
Xr10 r9 r10 vdd vss tdc_stage
Xr11 r10 r11 vdd vss tdc_stage
Xr12 r11 r12 vdd vss tdc_stage
Xr13 r12 r13 vdd vss tdc_stage
Xr14 r13 r14 vdd vss tdc_stage
Xrt1 r1 vdd vss tdc_tapload
Xrt2 r2 vdd vss tdc_tapload
Xrt3 r3 vdd vss tdc_tapload
Xrt4 r4 vdd vss tdc_tapload
Xrt5 r5 vdd vss tdc_tapload
Xrt6 r6 vdd vss tdc_tapload
Xrt7 r7 vdd vss tdc_tapload
Xrt8 r8 vdd vss tdc_tapload
Xrt9 r9 vdd vss tdc_tapload
Xrt10 r10 vdd vss tdc_tapload
Xrt11 r11 vdd vss tdc_tapload
Xrt12 r12 vdd vss tdc_tapload
Xrt13 r13 vdd vss tdc_tapload
Xrt14 r14 vdd vss tdc_tapload

* DIV SIDE
* Hold latch and tree into the samplers; each leaf also carries the line-start load.
Xctd r14 rst dk1 dk0 vdd vss tdc_ctree
Xdst1 dk1 vdd vss tdc_stload
Xdst0 dk0 vdd vss tdc_stload

* SAMPLERS
* Sampler k on leaf dk(k/16) compares taps k and k+1, which cross half a stage after tap k; odd
* samplers take the pair swapped, so every q reads 1 once the edge has passed, and use tdc_sao,
* whose faster tail decides their low-common-mode crossing at the even samplers' instant.
Xs0 dk0 l0 l1 q0 vdd vss tdc_sa
Xs1 dk0 l2 l1 q1 vdd vss tdc_sao
Xs2 dk0 l2 l3 q2 vdd vss tdc_sa
Xs3 dk0 l4 l3 q3 vdd vss tdc_sao
Xs4 dk0 l4 l5 q4 vdd vss tdc_sa
Xs5 dk0 l6 l5 q5 vdd vss tdc_sao
Xs6 dk0 l6 l7 q6 vdd vss tdc_sa
Xs7 dk0 l8 l7 q7 vdd vss tdc_sao
Xs8 dk0 l8 l9 q8 vdd vss tdc_sa
Xs9 dk0 l10 l9 q9 vdd vss tdc_sao
Xs10 dk0 l10 l11 q10 vdd vss tdc_sa
Xs11 dk0 l12 l11 q11 vdd vss tdc_sao
Xs12 dk0 l12 l13 q12 vdd vss tdc_sa
Xs13 dk0 l14 l13 q13 vdd vss tdc_sao
Xs14 dk0 l14 l15 q14 vdd vss tdc_sa
Xs15 dk0 l16 l15 q15 vdd vss tdc_sao
Xs16 dk1 l16 l17 q16 vdd vss tdc_sa
Xs17 dk1 l18 l17 q17 vdd vss tdc_sao
Xs18 dk1 l18 l19 q18 vdd vss tdc_sa
Xs19 dk1 l20 l19 q19 vdd vss tdc_sao
Xs20 dk1 l20 l21 q20 vdd vss tdc_sa
Xs21 dk1 l22 l21 q21 vdd vss tdc_sao
Xs22 dk1 l22 l23 q22 vdd vss tdc_sa
Xs23 dk1 l24 l23 q23 vdd vss tdc_sao
Xs24 dk1 l24 l25 q24 vdd vss tdc_sa
Xs25 dk1 l26 l25 q25 vdd vss tdc_sao
Xs26 dk1 l26 l27 q26 vdd vss tdc_sa
Xs27 dk1 l28 l27 q27 vdd vss tdc_sao
Xs28 dk1 l28 l29 q28 vdd vss tdc_sa
Xs29 dk1 l30 l29 q29 vdd vss tdc_sao
Xs30 dk1 l30 l31 q30 vdd vss tdc_sa
Xs31 dk1 l32 l31 q31 vdd vss tdc_sao

* WIRE LOADS
Cw_ref ref vss {cw+2*cwl}                       $ input wire from the kit buffer, about 2 um
Cw_div div vss {cw+2*cwl}
.ends tdc
