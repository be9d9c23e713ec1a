* tdc: 64-step delay-line TDC (architecture, TDC). ref launches into a 64-stage inverter line;
* div launches into a matched replica (32 stages less two for the samplers' aperture) whose output, through a hold latch and a clock tree,
* clocks 64 StrongARM samplers. The ref path runs through an identical latch and tree into an
* identical dummy load ahead of the line (design review R5), so zero phase error reads 32.
*
* Ports: vdd vss ref div q63 .. q0 ckr
*   ref     250 MHz reference from a kit buffer; its rising edge launches the line
*   div     divider pulse (300 to 700 ps) from a kit buffer; its rising edge samples
*   q63..q0 thermometer: q[k] = 1 when the ref edge has passed tap k at the sampling instant;
*           the count of ones is 32 at zero phase error, above 32 when div is late
*   ckr     ref falling edge, buffered: the logic's clock. q holds from about 30 ps after the
*           sampling instant until the reset reaches the samplers, about 200 ps after ckr rises
*
* Sampler k compares taps k and k+1 (l0 = line input): adjacent taps are complementary, so the
* decision flips where the two cross, half a stage after tap k; odd samplers take the pair the
* other way round, so every q reads 1 once the edge has passed. The code is
* round(32 + delay / step), with zero in the middle of code 32.
* Devices: 926 (BSIM-CMG instances). Unit cells in tdc_cells.sp.
.include tdc_cells.sp

.subckt tdc vdd vss ref div q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ckr
* input buffers: the same cell on both inputs; ref_a also feeds ckr, div_a an equal dummy gate
Xibr ref ref_a ref_b vdd vss tdc_inbuf
Xibd div div_a div_b vdd vss tdc_inbuf
Ngdn vss div_a vss vss nmos_lvt l=20n nfin=2   $ dummy for the ckr inverter's gate on ref_a
Ngdp vdd div_a vdd vdd pmos_lvt l=20n nfin=2

* ckr = not ref, buffered (rises 2 ns after the ref rising edge at 250 MHz)
Nc1n ckr_b ref_a vss vss nmos_lvt l=20n nfin=2  $ 2 fins: the same gate as the dummy on div_a
Nc1p ckr_b ref_a vdd vdd pmos_lvt l=20n nfin=2
Nc2n ckr ckr_b vss vss nmos_lvt l=20n nfin=6    $ 6 fins: the logic's clock root, about 5 fF, in 10 ps
Nc2p ckr ckr_b vdd vdd pmos_lvt l=20n nfin=6
Cw_ckr_b ckr_b vss {cw}
Cw_ckr ckr vss {cw+10*cwl}                      $ to the logic's clock root, about 10 um

* reset of both hold latches: ckr delayed by six slow stages, so that the samplers reset 260 ps
* after ckr rises at tt (tdc_hold_ps)
* and q holds well past the logic's clock edge and its hold time
Xd1 ckr d1 vdd vss tdc_sinv
Xd2 d1 d2 vdd vss tdc_sinv
Xd3 d2 d3 vdd vss tdc_sinv
Xd4 d3 d4 vdd vss tdc_sinv
Xd5 d4 d5 vdd vss tdc_sinv
Xd6 d5 rst vdd vss tdc_sinv
Cw_rst rst vss {10*cwl}                         $ span to both hold latches, about 10 um ({cw} is in Xd6)

* ref side: hold latch and tree into the dummy sampler load; leaf k0 also launches the line (l0)
Xctr ref_b rst rk3 rk2 rk1 l0 vdd vss tdc_ctree
Xrld3 rk3 vdd vss tdc_saload16
Xrld2 rk2 vdd vss tdc_saload16
Xrld1 rk1 vdd vss tdc_saload16
Xrld0 l0 vdd vss tdc_saload16
Xrst3 rk3 vdd vss tdc_stload
Xrst2 rk2 vdd vss tdc_stload
Xrst1 rk1 vdd vss tdc_stload

* line: taps l1..l64; stage 65 only loads l64 as every other tap is loaded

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
Xl34 l33 l34 vdd vss tdc_stage
Xl35 l34 l35 vdd vss tdc_stage
Xl36 l35 l36 vdd vss tdc_stage
Xl37 l36 l37 vdd vss tdc_stage
Xl38 l37 l38 vdd vss tdc_stage
Xl39 l38 l39 vdd vss tdc_stage
Xl40 l39 l40 vdd vss tdc_stage
Xl41 l40 l41 vdd vss tdc_stage
Xl42 l41 l42 vdd vss tdc_stage
Xl43 l42 l43 vdd vss tdc_stage
Xl44 l43 l44 vdd vss tdc_stage
Xl45 l44 l45 vdd vss tdc_stage
Xl46 l45 l46 vdd vss tdc_stage
Xl47 l46 l47 vdd vss tdc_stage
Xl48 l47 l48 vdd vss tdc_stage
Xl49 l48 l49 vdd vss tdc_stage
Xl50 l49 l50 vdd vss tdc_stage
Xl51 l50 l51 vdd vss tdc_stage
Xl52 l51 l52 vdd vss tdc_stage
Xl53 l52 l53 vdd vss tdc_stage
Xl54 l53 l54 vdd vss tdc_stage
Xl55 l54 l55 vdd vss tdc_stage
Xl56 l55 l56 vdd vss tdc_stage
Xl57 l56 l57 vdd vss tdc_stage
Xl58 l57 l58 vdd vss tdc_stage
Xl59 l58 l59 vdd vss tdc_stage
Xl60 l59 l60 vdd vss tdc_stage
Xl61 l60 l61 vdd vss tdc_stage
Xl62 l61 l62 vdd vss tdc_stage
Xl63 l62 l63 vdd vss tdc_stage
Xl64 l63 l64 vdd vss tdc_stage
Xl65 l64 l65 vdd vss tdc_stage

* replica: 30 stages from div_b, each tap loaded as a line tap (two sampler inputs + next stage).
* 32 stages less two: a sampler decides 17 ps (2.3 stages at tt) after its clock's mid-swing, and
* that aperture sits in the div path alone; two stages of the same line track it over corners
* (doc/failures/tdc-aperture-offset.md). Zero delay then reads 32.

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
Xr15 r14 r15 vdd vss tdc_stage
Xr16 r15 r16 vdd vss tdc_stage
Xr17 r16 r17 vdd vss tdc_stage
Xr18 r17 r18 vdd vss tdc_stage
Xr19 r18 r19 vdd vss tdc_stage
Xr20 r19 r20 vdd vss tdc_stage
Xr21 r20 r21 vdd vss tdc_stage
Xr22 r21 r22 vdd vss tdc_stage
Xr23 r22 r23 vdd vss tdc_stage
Xr24 r23 r24 vdd vss tdc_stage
Xr25 r24 r25 vdd vss tdc_stage
Xr26 r25 r26 vdd vss tdc_stage
Xr27 r26 r27 vdd vss tdc_stage
Xr28 r27 r28 vdd vss tdc_stage
Xr29 r28 r29 vdd vss tdc_stage
Xr30 r29 r30 vdd vss tdc_stage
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
Xrt15 r15 vdd vss tdc_tapload
Xrt16 r16 vdd vss tdc_tapload
Xrt17 r17 vdd vss tdc_tapload
Xrt18 r18 vdd vss tdc_tapload
Xrt19 r19 vdd vss tdc_tapload
Xrt20 r20 vdd vss tdc_tapload
Xrt21 r21 vdd vss tdc_tapload
Xrt22 r22 vdd vss tdc_tapload
Xrt23 r23 vdd vss tdc_tapload
Xrt24 r24 vdd vss tdc_tapload
Xrt25 r25 vdd vss tdc_tapload
Xrt26 r26 vdd vss tdc_tapload
Xrt27 r27 vdd vss tdc_tapload
Xrt28 r28 vdd vss tdc_tapload
Xrt29 r29 vdd vss tdc_tapload
Xrt30 r30 vdd vss tdc_tapload

* div side: hold latch and tree into the samplers; each leaf also carries the line-start load
Xctd r30 rst dk3 dk2 dk1 dk0 vdd vss tdc_ctree
Xdst3 dk3 vdd vss tdc_stload
Xdst2 dk2 vdd vss tdc_stload
Xdst1 dk1 vdd vss tdc_stload
Xdst0 dk0 vdd vss tdc_stload

* samplers: sampler k on leaf dk(k/16), taps (k, k+1), swapped for odd k

Xs0 dk0 l0 l1 q0 vdd vss tdc_sa
Xs1 dk0 l2 l1 q1 vdd vss tdc_sa
Xs2 dk0 l2 l3 q2 vdd vss tdc_sa
Xs3 dk0 l4 l3 q3 vdd vss tdc_sa
Xs4 dk0 l4 l5 q4 vdd vss tdc_sa
Xs5 dk0 l6 l5 q5 vdd vss tdc_sa
Xs6 dk0 l6 l7 q6 vdd vss tdc_sa
Xs7 dk0 l8 l7 q7 vdd vss tdc_sa
Xs8 dk0 l8 l9 q8 vdd vss tdc_sa
Xs9 dk0 l10 l9 q9 vdd vss tdc_sa
Xs10 dk0 l10 l11 q10 vdd vss tdc_sa
Xs11 dk0 l12 l11 q11 vdd vss tdc_sa
Xs12 dk0 l12 l13 q12 vdd vss tdc_sa
Xs13 dk0 l14 l13 q13 vdd vss tdc_sa
Xs14 dk0 l14 l15 q14 vdd vss tdc_sa
Xs15 dk0 l16 l15 q15 vdd vss tdc_sa
Xs16 dk1 l16 l17 q16 vdd vss tdc_sa
Xs17 dk1 l18 l17 q17 vdd vss tdc_sa
Xs18 dk1 l18 l19 q18 vdd vss tdc_sa
Xs19 dk1 l20 l19 q19 vdd vss tdc_sa
Xs20 dk1 l20 l21 q20 vdd vss tdc_sa
Xs21 dk1 l22 l21 q21 vdd vss tdc_sa
Xs22 dk1 l22 l23 q22 vdd vss tdc_sa
Xs23 dk1 l24 l23 q23 vdd vss tdc_sa
Xs24 dk1 l24 l25 q24 vdd vss tdc_sa
Xs25 dk1 l26 l25 q25 vdd vss tdc_sa
Xs26 dk1 l26 l27 q26 vdd vss tdc_sa
Xs27 dk1 l28 l27 q27 vdd vss tdc_sa
Xs28 dk1 l28 l29 q28 vdd vss tdc_sa
Xs29 dk1 l30 l29 q29 vdd vss tdc_sa
Xs30 dk1 l30 l31 q30 vdd vss tdc_sa
Xs31 dk1 l32 l31 q31 vdd vss tdc_sa
Xs32 dk2 l32 l33 q32 vdd vss tdc_sa
Xs33 dk2 l34 l33 q33 vdd vss tdc_sa
Xs34 dk2 l34 l35 q34 vdd vss tdc_sa
Xs35 dk2 l36 l35 q35 vdd vss tdc_sa
Xs36 dk2 l36 l37 q36 vdd vss tdc_sa
Xs37 dk2 l38 l37 q37 vdd vss tdc_sa
Xs38 dk2 l38 l39 q38 vdd vss tdc_sa
Xs39 dk2 l40 l39 q39 vdd vss tdc_sa
Xs40 dk2 l40 l41 q40 vdd vss tdc_sa
Xs41 dk2 l42 l41 q41 vdd vss tdc_sa
Xs42 dk2 l42 l43 q42 vdd vss tdc_sa
Xs43 dk2 l44 l43 q43 vdd vss tdc_sa
Xs44 dk2 l44 l45 q44 vdd vss tdc_sa
Xs45 dk2 l46 l45 q45 vdd vss tdc_sa
Xs46 dk2 l46 l47 q46 vdd vss tdc_sa
Xs47 dk2 l48 l47 q47 vdd vss tdc_sa
Xs48 dk3 l48 l49 q48 vdd vss tdc_sa
Xs49 dk3 l50 l49 q49 vdd vss tdc_sa
Xs50 dk3 l50 l51 q50 vdd vss tdc_sa
Xs51 dk3 l52 l51 q51 vdd vss tdc_sa
Xs52 dk3 l52 l53 q52 vdd vss tdc_sa
Xs53 dk3 l54 l53 q53 vdd vss tdc_sa
Xs54 dk3 l54 l55 q54 vdd vss tdc_sa
Xs55 dk3 l56 l55 q55 vdd vss tdc_sa
Xs56 dk3 l56 l57 q56 vdd vss tdc_sa
Xs57 dk3 l58 l57 q57 vdd vss tdc_sa
Xs58 dk3 l58 l59 q58 vdd vss tdc_sa
Xs59 dk3 l60 l59 q59 vdd vss tdc_sa
Xs60 dk3 l60 l61 q60 vdd vss tdc_sa
Xs61 dk3 l62 l61 q61 vdd vss tdc_sa
Xs62 dk3 l62 l63 q62 vdd vss tdc_sa
Xs63 dk3 l64 l63 q63 vdd vss tdc_sa

Cw_ref ref vss {cw+2*cwl}                       $ input wire from the kit buffer, about 2 um
Cw_div div vss {cw+2*cwl}
.ends tdc
