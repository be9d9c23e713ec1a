.subckt tdc_stage a y vdd vss
* One inverting stage of the line and of the replica; its output is a tap.
Nn y a vss vss nmos_lvt l=20n nfin=2   $ 2 fins: with the tap's load, sets the step
Np y a vdd vdd pmos_lvt l=20n nfin=2   $ as Nn
Cw_y y vss {cw+2*cwl}                  $ tap net: stage to its two samplers, about 2 um
.ends tdc_stage

.subckt tdc_tapload t vdd vss
* Load a replica tap as two sampler inputs in precharge: their source and drain sit near vdd - Vt,
* so their gate load is mostly overlap; a grounded dummy gate would load as an evaluating sampler.
* Drive both channel ends at every bias: a floating end, or source, drain and bulk on one node,
* leaves the operating point without a solution.
Nd vdd t x vss nmos_lvt l=20n nfin=6    $ two sampler inputs (2 x 2 fins) + 2 fins: trims the zero to 16
Nf vdd vdd x vss nmos_lvt l=20n nfin=1  $ holds x at vdd - Vt, as a latch nmos holds a sampler's x node
Cw_x x vss {cw}
.ends tdc_tapload

.subckt tdc_tapload1 t vdd vss
* One sampler input, on the last line tap (l32), which feeds sampler 31 alone.
Nd vdd t x vss nmos_lvt l=20n nfin=3    $ one sampler input (2 fins) + 1 fin as in tdc_tapload
Nf vdd vdd x vss nmos_lvt l=20n nfin=1  $ as in tdc_tapload
Cw_x x vss {cw}
.ends tdc_tapload1

.subckt tdc_sa clk inp inn q vdd vss
* StrongARM sampler of the even taps: evaluates while clk is high and holds until clk falls; q = 1
* when inp > inn. Size the pair for the taps' load, not for offset: the taps cross at about
* 100 mV/ps, so 25 mV of offset is 0.25 ps.
Ntl tail clk vss vss nmos_lvt l=20n nfin=3  $ 3 fins: regenerates in time at ss
Nip xp inp tail vss nmos_lvt l=20n nfin=2   $ 2 fins: the tap load that sets the step (with the stage)
Nin xn inn tail vss nmos_lvt l=20n nfin=2   $ matched to Nip
Nlp op q xp vss nmos_lvt l=20n nfin=2       $ latch nmos as the pair, so the pair's current sets the decision
Nln q op xn vss nmos_lvt l=20n nfin=2
Nplp op q vdd vdd pmos_lvt l=20n nfin=1      $ 1 fin: restores the high side; the nmos latch wins the fight
Npln q op vdd vdd pmos_lvt l=20n nfin=1
Nppp op clk vdd vdd pmos_lvt l=20n nfin=1    $ precharge: 1 fin resets op and q soon after clk falls
Nppn q clk vdd vdd pmos_lvt l=20n nfin=1
* WIRE LOADS
Cw_tail tail vss {cw}
Cw_xp xp vss {cw}
Cw_xn xn vss {cw}
Cw_op op vss {cw}
Cw_q q vss {cw+2*cwl}                       $ q leaves the row towards the logic: 2 um inside the block
.ends tdc_sa

.subckt tdc_sao clk inp inn q vdd vss
* The odd samplers' StrongARM. Their tap on inn falls first, so the pair's common mode at the
* crossing is low (about vdd/4, against 3/4 vdd for the even ones) and tdc_sa would decide late.
Ntl tail clk vss vss nmos_lvt l=20n nfin=10  $ 10 fins: a faster tail decides with the even samplers
Nip xp inp tail vss nmos_lvt l=20n nfin=2   $ 2 fins: the tap load that sets the step (with the stage)
Nin xn inn tail vss nmos_lvt l=20n nfin=2   $ matched to Nip
Nlp op q xp vss nmos_lvt l=20n nfin=2       $ latch nmos as the pair, so the pair's current sets the decision
Nln q op xn vss nmos_lvt l=20n nfin=2
Nplp op q vdd vdd pmos_lvt l=20n nfin=1      $ 1 fin: restores the high side; the nmos latch wins the fight
Npln q op vdd vdd pmos_lvt l=20n nfin=1
Nppp op clk vdd vdd pmos_lvt l=20n nfin=1    $ precharge: 1 fin resets op and q soon after clk falls
Nppn q clk vdd vdd pmos_lvt l=20n nfin=1
* WIRE LOADS
Cw_tail tail vss {cw}
Cw_xp xp vss {cw}
Cw_xn xn vss {cw}
Cw_op op vss {cw}
Cw_q q vss {cw+2*cwl}                       $ q leaves the row towards the logic: 2 um inside the block
.ends tdc_sao

.subckt tdc_hold s r y vdd vss
* Set-reset latch of two NOR2 that holds the sampling clock from the edge on s until r: y falls
* one gate after s rises whatever r does, and rises one gate after r once s is low.
Npa1 m1 s vdd vdd pmos_lvt l=20n nfin=2   $ s gate 2p + 2n: the load of a line stage on the replica's last tap
Npa2 y qq m1 vdd pmos_lvt l=20n nfin=2    $ series pmos of the NOR: only the reset edge uses it
Na1 y s vss vss nmos_lvt l=20n nfin=2    $ the set edge: pulls y down in one stage delay
Na2 y qq vss vss nmos_lvt l=20n nfin=1   $ holds y low after s falls
Npb1 m2 r vdd vdd pmos_lvt l=20n nfin=1   $ second NOR: holding side, minimum size
Npb2 qq y m2 vdd pmos_lvt l=20n nfin=1
Nb1 qq r vss vss nmos_lvt l=20n nfin=1
Nb2 qq y vss vss nmos_lvt l=20n nfin=1
* WIRE LOADS
Cw_m1 m1 vss {cw}
Cw_m2 m2 vss {cw}
Cw_y y vss {cw}
Cw_qq qq vss {cw}
.ends tdc_hold

.subckt tdc_ctree s r k1 k0 vdd vss
* Hold latch and clock tree, y (falling) -> b1 -> root spine -> two leaves (rising). The same on
* both sides, div into the samplers and ref into the dummy load and the line, so it cancels at
* the zero.
Xh s r y vdd vss tdc_hold
Nb1n b1 y vss vss nmos_lvt l=20n nfin=3    $ 3 fins: about FO3 into the 16-fin root gate
Nb1p b1 y vdd vdd pmos_lvt l=20n nfin=3
Nrn sp b1 vss vss nmos_lvt l=20n nfin=8    $ 8 fins: 2 leaf gates and the spine, about FO4; fast stages keep the trees' mismatch down
Nrp sp b1 vdd vdd pmos_lvt l=20n nfin=8
Nk1n k1 sp vss vss nmos_lvt l=20n nfin=12  $ 12 fins a leaf: 16 sampler clocks and 16 um, about 15 fF, near FO6
Nk1p k1 sp vdd vdd pmos_lvt l=20n nfin=12
Nk0n k0 sp vss vss nmos_lvt l=20n nfin=12
Nk0p k0 sp vdd vdd pmos_lvt l=20n nfin=12
* WIRE LOADS
Cw_b1 b1 vss {cw+2*cwl}                    $ latch to root, 2 um
Cw_sp sp vss {cw+32*cwl}                   $ spine along the 32 um row
Cw_k1 k1 vss {cw+16*cwl}                   $ each leaf spans its 16 samplers
Cw_k0 k0 vss {cw+16*cwl}
.ends tdc_ctree

.subckt tdc_saload16 k vdd vss
* The clock load of 16 samplers, for the ref-side leaves: a dummy inverter whose output d falls as
* the leaf rises, as the samplers' tail nodes do, on a node of its own.
Ndn d k vss vss nmos_lvt l=20n nfin=104  $ 8 x 3 + 8 x 10 tail fins
Ndp d k vdd vdd pmos_lvt l=20n nfin=32   $ 16 x 2 precharge devices of 1 fin
Cw_d d vss {cw}
.ends tdc_saload16

.subckt tdc_stload k vdd vss
* The load that ref leaf k0 sees from the line's first stage and sampler 0's input, put on every
* other leaf of both trees so that all four leaves carry the same load.
Xs k d vdd vss tdc_stage                 $ the line's first stage
Ni vdd k x vss nmos_lvt l=20n nfin=3     $ sampler 0's input (2 fins): channel at vdd - Vt as in tdc_tapload
Nf vdd vdd x vss nmos_lvt l=20n nfin=1
Cw_x x vss {cw}
.ends tdc_stload

.subckt tdc_inbuf in a b vdd vss
* Input buffer of ref and of div, a = not in, b = in; a's second branch (ckr on the ref side, a
* dummy inverter on the div side) loads it equally on both.
Nan a in vss vss nmos_lvt l=20n nfin=2     $ 2 fins: a light load on the kit buffer that drives the port
Nap a in vdd vdd pmos_lvt l=20n nfin=2
Nbn b a vss vss nmos_lvt l=20n nfin=3      $ 3 fins: drives a stage-sized gate with a tap-like edge
Nbp b a vdd vdd pmos_lvt l=20n nfin=3
Cw_a a vss {cw}
Cw_b b vss {cw+2*cwl}
.ends tdc_inbuf

.subckt tdc_sinv a y vdd vss
* Slow inverter for the reset delay, about 12 ps with its wire and next gate.
Nn1 y a n1 vss nmos_lvt l=20n nfin=1       $ stacked pairs: a 40 nm channel on a 20 nm kit, half the speed
Nn2 n1 a vss vss nmos_lvt l=20n nfin=1
Np1 y a p1 vdd pmos_lvt l=20n nfin=1
Np2 p1 a vdd vdd pmos_lvt l=20n nfin=1
Cw_n1 n1 vss {cw}
Cw_p1 p1 vss {cw}
Cw_y y vss {cw}
.ends tdc_sinv
