* tdc_cells: the unit cells of the TDC (analog/tdc.sp): delay stage, samplers, hold latch,
* clock tree, and the dummies that make the ref and div paths identical.
* Every net carries {cw}; tap nets and clock-tree nets add {cwl} per um of their span.
* Floor plan behind the spans: 32 samplers on a 1 um pitch in one row (32 um), the line and
* the replica beside it at the same pitch, the two clock trees mirrored about the row.
* Every dummy is a well-posed device: a dummy inverter whose output is a node of its own with its
* {cw}, or a gate over a channel from vdd to a node held at vdd - Vt (both channel ends driven;
* never source, drain and bulk on one node: doc/failures/tdc-dummy-op.md).

* tdc_stage: one inverting stage of the 32-stage line and of the replica.
* Its output is a tap: loaded by the next stage, two sampler inputs (2 fins each) and 2 um of wire.
.subckt tdc_stage a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2   $ 2 fins (sizing tables, inverter delay, 2 fins FO2 at 0.70 V, tt: 5.2 ps) plus the tap load
Np y a vdd vdd pmos_lvt l=20n nfin=2   $ sampler inputs and wire: about 7.3 ps a stage in the line at tt (tdc_transfer)
Cw_y y vss {cw+2*cwl}                  $ tap net: stage to its two samplers, about 2 um
.ends tdc_stage

* tdc_tapload: the two sampler inputs that load each line tap, as gate load on a replica tap.
* Before the sampling instant a sampler is in precharge: its input devices sit with source and
* drain near vdd - Vt (charged through the latch nmos), so their gate load is mostly overlap; a
* grounded dummy gate loads like an evaluating sampler instead (doc/failures/tdc-replica-load.md).
* Here the dummy's channel runs from vdd to x, held at vdd - Vt by a one-fin follower: both ends
* are driven nodes at every bias (a channel end left floating while the tap is low, or source,
* drain and bulk on one node, leaves the operating point without a solution:
* doc/failures/tdc-dummy-op.md).
.subckt tdc_tapload t vdd vss
Nd vdd t x vss nmos_lvt l=20n nfin=6    $ two sampler inputs (2 x 2 fins) + 2 fins: trims the replica so that zero delay reads 16 (tdc bench, tdc_zero_code)
Nf vdd vdd x vss nmos_lvt l=20n nfin=1  $ holds x at vdd - Vt, as a latch nmos holds a sampler's x node
Cw_x x vss {cw}
.ends tdc_tapload

* tdc_tapload1: one sampler input, on the last line tap (l32), which feeds sampler 31 alone.
.subckt tdc_tapload1 t vdd vss
Nd vdd t x vss nmos_lvt l=20n nfin=3    $ one sampler input (2 fins) + 1 fin as in tdc_tapload
Nf vdd vdd x vss nmos_lvt l=20n nfin=1  $ as in tdc_tapload
Cw_x x vss {cw}
.ends tdc_tapload1

* tdc_sa: sense-amplifier sampler (StrongARM). Evaluates while clk is high and holds its decision
* until clk falls; q is the output on the inn side: 1 when inp > inn at the sampling instant.
* Tap crossings are rail-to-rail (about 100 mV/ps of difference), so 25 mV of input offset is
* 0.25 ps: the pair is sized for load on the taps, not for offset.
* Used for the even samplers, whose tap on inp rises first: the pair's common mode at the
* crossing is high (about 3/4 vdd).
.subckt tdc_sa clk inp inn q vdd vss
Ntl tail clk vss vss nmos_lvt l=20n nfin=3  $ 3 fins: regenerates within 15 ps at ss
Nip xp inp tail vss nmos_lvt l=20n nfin=2   $ 2 fins: the tap load that sets the step (with the stage)
Nin xn inn tail vss nmos_lvt l=20n nfin=2   $ matched to Nip
Nlp op q xp vss nmos_lvt l=20n nfin=2       $ latch nmos as the pair, so the pair's current sets the decision
Nln q op xn vss nmos_lvt l=20n nfin=2
Nplp op q vdd vdd pmos_lvt l=20n nfin=1      $ 1 fin: restores the high side; the nmos latch wins the fight
Npln q op vdd vdd pmos_lvt l=20n nfin=1
Nppp op clk vdd vdd pmos_lvt l=20n nfin=1    $ precharge: 1 fin resets op and q within 20 ps of clk falling
Nppn q clk vdd vdd pmos_lvt l=20n nfin=1
Cw_tail tail vss {cw}
Cw_xp xp vss {cw}
Cw_xn xn vss {cw}
Cw_op op vss {cw}
Cw_q q vss {cw+2*cwl}                       $ q leaves the row towards the logic: 2 um inside the block
.ends tdc_sa

* tdc_sao: the odd samplers' StrongARM. The tap on inn falls first, so the pair's common mode at
* the crossing is low (about vdd/4) and the same pair decides later than an even sampler's
* (doc/failures/tdc-odd-even-aperture.md); sized so that both polarities decide at one instant.
.subckt tdc_sao clk inp inn q vdd vss
Ntl tail clk vss vss nmos_lvt l=20n nfin=10  $ 10 fins: pulls the tail down faster, so the low-common-mode pair decides with the even samplers (aperture runs, tt, odd minus even: 8.0 / 3.9 / 0.85 / -0.16 ps with 3 / 5 / 8 / 10 fins)
Nip xp inp tail vss nmos_lvt l=20n nfin=2   $ 2 fins: the tap load that sets the step (with the stage)
Nin xn inn tail vss nmos_lvt l=20n nfin=2   $ matched to Nip
Nlp op q xp vss nmos_lvt l=20n nfin=2       $ latch nmos as the pair, so the pair's current sets the decision
Nln q op xn vss nmos_lvt l=20n nfin=2
Nplp op q vdd vdd pmos_lvt l=20n nfin=1      $ 1 fin: restores the high side; the nmos latch wins the fight
Npln q op vdd vdd pmos_lvt l=20n nfin=1
Nppp op clk vdd vdd pmos_lvt l=20n nfin=1    $ precharge: 1 fin resets op and q within 20 ps of clk falling
Nppn q clk vdd vdd pmos_lvt l=20n nfin=1
Cw_tail tail vss {cw}
Cw_xp xp vss {cw}
Cw_xn xn vss {cw}
Cw_op op vss {cw}
Cw_q q vss {cw+2*cwl}                       $ q leaves the row towards the logic: 2 um inside the block
.ends tdc_sao

* tdc_hold: set-reset latch (two NOR2) that holds the sampling clock from the edge on s until r.
* y falls one gate after s rises, whatever r does (s dominates y), and rises one gate after r
* once s is low. The s input presents the load of a line stage (2n + 2p fins) to the replica's
* last tap, so that tap is loaded as a line tap is.
.subckt tdc_hold s r y vdd vss
Npa1 m1 s vdd vdd pmos_lvt l=20n nfin=2   $ s gate 2p + 2n: the load of a line stage on the replica's last tap
Npa2 y qq m1 vdd pmos_lvt l=20n nfin=2    $ series pmos of the NOR: only the reset edge uses it
Na1 y s vss vss nmos_lvt l=20n nfin=2    $ the set edge: pulls y down in one stage delay
Na2 y qq vss vss nmos_lvt l=20n nfin=1   $ holds y low after s falls
Npb1 m2 r vdd vdd pmos_lvt l=20n nfin=1   $ second NOR: holding side, minimum size
Npb2 qq y m2 vdd pmos_lvt l=20n nfin=1
Nb1 qq r vss vss nmos_lvt l=20n nfin=1
Nb2 qq y vss vss nmos_lvt l=20n nfin=1
Cw_m1 m1 vss {cw}
Cw_m2 m2 vss {cw}
Cw_y y vss {cw}
Cw_qq qq vss {cw}
.ends tdc_hold

* tdc_ctree: hold latch and clock tree: y (falling) -> b1 -> root spine -> two leaves (rising).
* Used twice, identically: div side into the 32 samplers, ref side into the dummy load and the line.
* About 50 ps from s to the leaves at tt; R5: equal in both paths, so it cancels at the zero.
.subckt tdc_ctree s r k1 k0 vdd vss
Xh s r y vdd vss tdc_hold
Nb1n b1 y vss vss nmos_lvt l=20n nfin=3    $ 3 fins: drives the 16-fin root gate at about FO3 (sizing tables, inverter delay, 3 fins FO4 at 0.70 V, tt: 8.4 ps)
Nb1p b1 y vdd vdd pmos_lvt l=20n nfin=3
Nrn sp b1 vss vss nmos_lvt l=20n nfin=8    $ 8 fins: 2 leaf gates (48 fins) + the 32 um spine, about FO4; fast stages keep the trees' mismatch share down (doc/failures/tdc-mismatch-trees.md)
Nrp sp b1 vdd vdd pmos_lvt l=20n nfin=8
Nk1n k1 sp vss vss nmos_lvt l=20n nfin=12  $ 12 fins a leaf: 16 sampler clocks (136 fins) + 16 um, about 15 fF, near FO6 (3 fins FO8 at 0.70 V, tt: 15.8 ps)
Nk1p k1 sp vdd vdd pmos_lvt l=20n nfin=12
Nk0n k0 sp vss vss nmos_lvt l=20n nfin=12
Nk0p k0 sp vdd vdd pmos_lvt l=20n nfin=12
Cw_b1 b1 vss {cw+2*cwl}                    $ latch to root, 2 um
Cw_sp sp vss {cw+32*cwl}                   $ spine along the 32 um row
Cw_k1 k1 vss {cw+16*cwl}                   $ each leaf spans its 16 samplers
Cw_k0 k0 vss {cw+16*cwl}
.ends tdc_ctree

* tdc_saload16: the clock load of 16 samplers (8 even tails of 3 fins, 8 odd tails of 10 fins,
* 16 x 2 precharge fins) for the ref-side leaves (R5: identical dummy load). A dummy inverter: its
* output d falls as the leaf rises, as the samplers' tail nodes do, and is a node of its own.
.subckt tdc_saload16 k vdd vss
Ndn d k vss vss nmos_lvt l=20n nfin=104  $ 8 x 3 + 8 x 10 tail fins
Ndp d k vdd vdd pmos_lvt l=20n nfin=32   $ 16 x 2 precharge devices of 1 fin
Cw_d d vss {cw}
.ends tdc_saload16

* tdc_stload: the load that the ref leaf k0 sees from the line's first stage (2n + 2p) and sampler
* 0's input (2n, in precharge), put on every other leaf of both trees so that all four leaves
* carry the same load. A dummy stage whose output carries a tap's wire, and an input-like gate.
.subckt tdc_stload k vdd vss
Xs k d vdd vss tdc_stage                 $ the line's first stage
Ni vdd k x vss nmos_lvt l=20n nfin=3     $ sampler 0's input (2 fins): channel at vdd - Vt as in tdc_tapload
Nf vdd vdd x vss nmos_lvt l=20n nfin=1
Cw_x x vss {cw}
.ends tdc_stload

* tdc_inbuf: input buffer of ref and of div (same cell on both). a = not in, b = in.
* The second output branch (ckr on the ref side, a dummy inverter on the div side) loads a equally.
.subckt tdc_inbuf in a b vdd vss
Nan a in vss vss nmos_lvt l=20n nfin=2     $ 2 fins: a light load on the kit buffer that drives the port
Nap a in vdd vdd pmos_lvt l=20n nfin=2
Nbn b a vss vss nmos_lvt l=20n nfin=3      $ 3 fins: drives a stage-sized gate with a tap-like edge
Nbp b a vdd vdd pmos_lvt l=20n nfin=3
Cw_a a vss {cw}
Cw_b b vss {cw+2*cwl}
.ends tdc_inbuf

* tdc_sinv: slow inverter (two fins in series each side) for the reset delay: sizing tables,
* inverter delay, two-high stacked, 1 fin FO1 at 0.70 V, tt: 8.1 ps; its wire and next gate make it about 12 ps.
.subckt tdc_sinv a y vdd vss
Nn1 y a n1 vss nmos_lvt l=20n nfin=1       $ stacked pairs: a 40 nm channel on a 20 nm kit, half the speed
Nn2 n1 a vss vss nmos_lvt l=20n nfin=1
Np1 y a p1 vdd pmos_lvt l=20n nfin=1
Np2 p1 a vdd vdd pmos_lvt l=20n nfin=1
Cw_n1 n1 vss {cw}
Cw_p1 p1 vss {cw}
Cw_y y vss {cw}
.ends tdc_sinv
