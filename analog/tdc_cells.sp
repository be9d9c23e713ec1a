.subckt tdc_stage a y vdd vss
* One inverting stage of the line and of the replica; its output is a tap.
Nn y a vss vss nmos_lvt l=20n nfin=2   $ 2 fins: with the tap's load, sets the step
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Np y a vdd vdd pmos_lvt l=20n nfin=2   $ as Nn
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Cw_y y vss {cw+2*cwl}                  $ tap net: stage to its two samplers, about 2 um
.ends tdc_stage

.subckt tdc_tapload t vdd vss
* Load a replica tap as two sampler inputs in precharge: their source and drain sit near vdd - Vt,
* so their gate load is mostly overlap; a grounded dummy gate would load as an evaluating sampler.
* Drive both channel ends at every bias: a floating end, or source, drain and bulk on one node,
* leaves the operating point without a solution.
Nd vdd t x vss nmos_lvt l=20n nfin=6    $ two sampler inputs (2 x 2 fins) + 2 fins: trims the zero to 16
+ asej=2.754e-15 adej=4.05e-15 psej=196n pdej=374n
Nf vdd vdd x vss nmos_lvt l=20n nfin=1  $ holds x at vdd - Vt, as a latch nmos holds a sampler's x node
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Cw_x x vss {cw}
.ends tdc_tapload

.subckt tdc_tapload1 t vdd vss
* One sampler input, on the last line tap (l32), which feeds sampler 31 alone.
Nd vdd t x vss nmos_lvt l=20n nfin=3    $ one sampler input (2 fins) + 1 fin as in tdc_tapload
+ asej=1.377e-15 adej=2.025e-15 psej=115n pdej=212n
Nf vdd vdd x vss nmos_lvt l=20n nfin=1  $ as in tdc_tapload
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Cw_x x vss {cw}
.ends tdc_tapload1

.subckt tdc_sa clk inp inn q vdd vss
* StrongARM sampler of the even taps: evaluates while clk is high and holds until clk falls; q = 1
* when inp > inn. Size the pair for the taps' load, not for offset: the taps cross at about
* 100 mV/ps, so 25 mV of offset is 0.25 ps.
Ntl tail clk vss vss nmos_lvt l=20n nfin=3  $ 3 fins: regenerates in time at ss
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Nip xp inp tail vss nmos_lvt l=20n nfin=2   $ 2 fins: the tap load that sets the step (with the stage)
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nin xn inn tail vss nmos_lvt l=20n nfin=2   $ matched to Nip
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nlp op q xp vss nmos_lvt l=20n nfin=2       $ latch nmos as the pair, so the pair's current sets the decision
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nln q op xn vss nmos_lvt l=20n nfin=2
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nplp op q vdd vdd pmos_lvt l=20n nfin=1      $ 1 fin: restores the high side; the nmos latch wins the fight
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npln q op vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nppp op clk vdd vdd pmos_lvt l=20n nfin=1    $ precharge: 1 fin resets op and q soon after clk falls
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nppn q clk vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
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
+ asej=6.75e-15 adej=6.75e-15 psej=590n pdej=590n
Nip xp inp tail vss nmos_lvt l=20n nfin=2   $ 2 fins: the tap load that sets the step (with the stage)
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nin xn inn tail vss nmos_lvt l=20n nfin=2   $ matched to Nip
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nlp op q xp vss nmos_lvt l=20n nfin=2       $ latch nmos as the pair, so the pair's current sets the decision
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nln q op xn vss nmos_lvt l=20n nfin=2
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nplp op q vdd vdd pmos_lvt l=20n nfin=1      $ 1 fin: restores the high side; the nmos latch wins the fight
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npln q op vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nppp op clk vdd vdd pmos_lvt l=20n nfin=1    $ precharge: 1 fin resets op and q soon after clk falls
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nppn q clk vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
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
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npa2 y qq m1 vdd pmos_lvt l=20n nfin=2    $ series pmos of the NOR: only the reset edge uses it
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Na1 y s vss vss nmos_lvt l=20n nfin=2    $ the set edge: pulls y down in one stage delay
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Na2 y qq vss vss nmos_lvt l=20n nfin=1   $ holds y low after s falls
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npb1 m2 r vdd vdd pmos_lvt l=20n nfin=1   $ second NOR: holding side, minimum size
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npb2 qq y m2 vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nb1 qq r vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nb2 qq y vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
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
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Nb1p b1 y vdd vdd pmos_lvt l=20n nfin=3
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Nrn sp b1 vss vss nmos_lvt l=20n nfin=8    $ 8 fins: 2 leaf gates and the spine, about FO4; fast stages keep the trees' mismatch down
+ asej=5.4e-15 adej=5.4e-15 psej=482n pdej=482n
Nrp sp b1 vdd vdd pmos_lvt l=20n nfin=8
+ asej=5.4e-15 adej=5.4e-15 psej=482n pdej=482n
Nk1n k1 sp vss vss nmos_lvt l=20n nfin=12  $ 12 fins a leaf: 16 sampler clocks and 16 um, about 15 fF, near FO6
+ asej=8.1e-15 adej=8.1e-15 psej=698n pdej=698n
Nk1p k1 sp vdd vdd pmos_lvt l=20n nfin=12
+ asej=8.1e-15 adej=8.1e-15 psej=698n pdej=698n
Nk0n k0 sp vss vss nmos_lvt l=20n nfin=12
+ asej=8.1e-15 adej=8.1e-15 psej=698n pdej=698n
Nk0p k0 sp vdd vdd pmos_lvt l=20n nfin=12
+ asej=8.1e-15 adej=8.1e-15 psej=698n pdej=698n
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
+ asej=7.02e-14 adej=7.02e-14 psej=5666n pdej=5666n
Ndp d k vdd vdd pmos_lvt l=20n nfin=32   $ 16 x 2 precharge devices of 1 fin
+ asej=2.16e-14 adej=2.16e-14 psej=1778n pdej=1778n
Cw_d d vss {cw}
.ends tdc_saload16

.subckt tdc_stload k vdd vss
* The load that ref leaf k0 sees from the line's first stage and sampler 0's input, put on every
* other leaf of both trees so that all four leaves carry the same load.
Xs k d vdd vss tdc_stage                 $ the line's first stage
Ni vdd k x vss nmos_lvt l=20n nfin=3     $ sampler 0's input (2 fins): channel at vdd - Vt as in tdc_tapload
+ asej=1.377e-15 adej=2.025e-15 psej=115n pdej=212n
Nf vdd vdd x vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Cw_x x vss {cw}
.ends tdc_stload

.subckt tdc_inbuf in a b vdd vss
* Input buffer of ref and of div, a = not in, b = in; a's second branch (ckr on the ref side, a
* dummy inverter on the div side) loads it equally on both.
Nan a in vss vss nmos_lvt l=20n nfin=2     $ 2 fins: a light load on the kit buffer that drives the port
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nap a in vdd vdd pmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nbn b a vss vss nmos_lvt l=20n nfin=3      $ 3 fins: drives a stage-sized gate with a tap-like edge
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Nbp b a vdd vdd pmos_lvt l=20n nfin=3
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Cw_a a vss {cw}
Cw_b b vss {cw+2*cwl}
.ends tdc_inbuf

.subckt tdc_sinv a y vdd vss
* Slow inverter for the reset delay, about 12 ps with its wire and next gate.
Nn1 y a n1 vss nmos_lvt l=20n nfin=1       $ stacked pairs: a 40 nm channel on a 20 nm kit, half the speed
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nn2 n1 a vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Np1 y a p1 vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Np2 p1 a vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Cw_n1 n1 vss {cw}
Cw_p1 p1 vss {cw}
Cw_y y vss {cw}
.ends tdc_sinv
