.include analog/div_sff.sp
.include analog/div_dff.sp
.include analog/div_cell1.sp
.include analog/div_cell.sp

.subckt divider vdd vss ck ref restart p4 p3 p2 p1 p0 div
* Give the held state by .ic in a deck that holds the divider, and run .tran without uic: the
* held state is dynamic (single-phase flops).

* RESTART RETIMING
* The release is taken by the first ck edge of either polarity after it (a: rising, b: falling),
* so the first div edge's window is T_dco/2 wide. hold follows b at the next rising edge, and sel
* is frozen as hold falls: sel = 0 when a rising edge took the release (div retimed on the falling
* edge, T_dco/2 after dv), 1 when a falling edge did (div retimed on the rising edge, T_dco after dv).
* Both flops take the release through a stage-1 device that no clock gates (a: x falls with r0b,
* b: x rises as r0 falls), so their apertures differ by r0b's inverter only.
* Either way the first div edge comes N - 1/2 ck periods after the edge that took the release.
* One decision: whichever rising edge R clears hold, sel must say whether a had already taken the
* release before R (a rising edge one period earlier did) or not (the falling edge between did).
* c holds a as it stood at the falling edge before R, half a period clear of R on either side, and
* the latch freezes c as hold falls; so a b that resolves late and sets hold a period late also
* finds a = 1 and picks the rising-edge retiming (doc/failures/divider-restart-fall-late.md).
XR0  vdd vss ref restart r0 div_sff                 $ static flop on ref itself: no delay ahead of it
Npr0 r0b  r0   vdd  vdd pmos_lvt l=20n nfin=1       $ r0b: a's stage 1 only
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnr0 r0b  r0   vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Xh1  vdd vss ck r0b h1q h1qb div_dff                $ a: r0b on the rising edge, 1 once released; its qb feeds c only
* b: r0 on the falling edge, the complement of div_dff (x = not r0 while ck is high, y discharged while
* ck is high and evaluated as ck falls, qb = not y while ck is low)
Nnb1 b_n1 r0   vss  vss nmos_lvt l=20n nfin=1       $ 1 fin: r0 comes from a slow flop
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Nnb2 b_x  ck   b_n1 vss nmos_lvt l=20n nfin=1       $ clock device at the output: x can only rise while ck is low
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Npb1 b_x  r0   vdd  vdd pmos_lvt l=20n nfin=1       $ the release: x rises with r0 at any time
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnb3 b_y  ck   vss  vss nmos_lvt l=20n nfin=1       $ discharge, a whole high phase to do it
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npb2 b_y  b_x  b_n2 vdd pmos_lvt l=20n nfin=2       $ twice the stage-3 head: y rises before qb moves far
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Npb3 b_n2 ck   vdd  vdd pmos_lvt l=20n nfin=2       $ evaluate head, matches Npb2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nnk1 b_y  b_qb b_n4 vss nmos_lvt l=20n nfin=1       $ keeper: x rising in the evaluation leaves y part-way, qb
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnk2 b_n4 b_x  vss  vss nmos_lvt l=20n nfin=1       $ part-way up; qb pulls y down, so b resolves (released
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
* only: x low cuts it, and y rises freely when b holds again)
Nnb4 b_qb b_y  vss  vss nmos_lvt l=20n nfin=1       $ pulls qb low when y has risen
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npb4 b_qb b_y  b_n3 vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Npb5 b_n3 ck   vdd  vdd pmos_lvt l=20n nfin=1       $ weaker head than stage 2's
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npb6 b_q  b_qb vdd  vdd pmos_lvt l=20n nfin=2       $ b: h2's stage 1; 2 fins, a late b reaches h2 fast
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnb6 b_q  b_qb vss  vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Xh2  vdd vss ck b_q hold h2qb div_dff               $ hold follows b half a ck period later
Nph1 hold_b hold vdd vdd pmos_lvt l=20n nfin=2      $ hold_b: 3 stage-1 gates, 6 load devices, the latch's 2: about FO4
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnh1 hold_b hold vss vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
* c: not a on the falling edge, b's circuit on h1qb (c_q = not a as it stood at the last falling
* edge); released, x stays high and y low, so c does not toggle while the divider counts
Nnc1 c_n1 h1qb vss  vss nmos_lvt l=20n nfin=1       $ 1 fin: a settles half a period before it is taken
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Nnc2 c_x  ck   c_n1 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Npc1 c_x  h1qb vdd  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnc3 c_y  ck   vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npc2 c_y  c_x  c_n2 vdd pmos_lvt l=20n nfin=2       $ as b's: y rises before qb moves far
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Npc3 c_n2 ck   vdd  vdd pmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nnc4 c_qb c_y  vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npc4 c_qb c_y  c_n3 vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Npc5 c_n3 ck   vdd  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npc6 c_q  c_qb vdd  vdd pmos_lvt l=20n nfin=1       $ static drive for the latch's input gate
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnc6 c_q  c_qb vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
* sel latch: transparent while hold is high (held), closed as hold falls; static, holds for a whole
* count. s_m = c_q, selb = not s_m, sel = not selb.
Nns1 s_m  hold   c_q  vss nmos_lvt l=20n nfin=1     $ input gate: c settled half a ck period before hold falls
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nps1 s_m  hold_b c_q  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nps2 selb s_m  vdd  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nns2 selb s_m  vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nps3 sel  selb vdd  vdd pmos_lvt l=20n nfin=1       $ sel and selb are static inputs of the retiming flops
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nns3 sel  selb vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nns4 s_m  hold_b sel  vss nmos_lvt l=20n nfin=1     $ keeper gate: closed while hold is low
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nps4 s_m  hold   sel  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n

* OUTPUT RETIMING
* dv, launched by a rising ck edge, is retimed by the flop that sel picks; the other holds 0.
* r: rising edge, qb = not (dv and sel); f: falling edge, the complement form, qb = not (dv and selb).
Npr1 r_n1 dv   vdd  vdd pmos_lvt l=20n nfin=1       $ parallel pull-ups: one conducts at a time
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npr2 r_n1 sel  vdd  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npr3 r_x  ck   r_n1 vdd pmos_lvt l=20n nfin=2       $ clock device at the output
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnr1 r_x  dv   r_n2 vss nmos_lvt l=20n nfin=2       $ dv has half a ck period to pull x down
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnr2 r_n2 sel  vss  vss nmos_lvt l=20n nfin=2       $ static sel at the rail
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npr4 r_y  ck   vdd  vdd pmos_lvt l=20n nfin=1       $ precharge
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnr3 r_y  r_x  r_n3 vss nmos_lvt l=20n nfin=2       $ stage 2 evaluate: 2 fins, faster than stage 3's foot
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnr4 r_n3 ck   vss  vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Npr5 r_qb r_y  vdd  vdd pmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Nnr5 r_qb r_y  r_n4 vss nmos_lvt l=20n nfin=1       $ qb falls through this stack: the div path
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnr6 r_n4 ck   vss  vss nmos_lvt l=20n nfin=1       $ 1-fin foot: qb dips little while y falls
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npf1 f_x  dv   vdd  vdd pmos_lvt l=20n nfin=1       $ parallel pull-ups, unclocked: x can only rise while ck is low
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npf2 f_x  selb vdd  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnf1 f_x  ck   f_n1 vss nmos_lvt l=20n nfin=2       $ clock device at the output; 3-stack at 2 fins
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnf2 f_n1 dv   f_n2 vss nmos_lvt l=20n nfin=2       $ dv rises in the high phase it must be sampled in
+ asej=9.18e-16 adej=9.18e-16 psej=88n pdej=88n
Nnf3 f_n2 selb vss  vss nmos_lvt l=20n nfin=2       $ static selb at the rail
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nnf4 f_y  ck   vss  vss nmos_lvt l=20n nfin=1       $ discharge
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npf3 f_y  f_x  f_n3 vdd pmos_lvt l=20n nfin=2       $ stage 2 evaluate at ck's fall
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Npf4 f_n3 ck   vdd  vdd pmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n
Nnf5 f_qb f_y  vss  vss nmos_lvt l=20n nfin=2       $ qb falls when y has risen: the div path
+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n
Npf5 f_qb f_y  f_n4 vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Npf6 f_n4 ck   vdd  vdd pmos_lvt l=20n nfin=1       $ weaker head than stage 2's
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
* div = r or f: one pull-up device from either flop's qb, as the 3-fin inverter it replaces
Npq1 div  r_qb vdd  vdd pmos_lvt l=20n nfin=3       $ div: the TDC's input and the counter's clock buffer
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Npq2 div  f_qb vdd  vdd pmos_lvt l=20n nfin=3
+ asej=2.025e-15 adej=2.025e-15 psej=212n pdej=212n
Nnq1 div  r_qb n_o  vss nmos_lvt l=20n nfin=2       $ the falling edge sets the width only
+ asej=9.18e-16 adej=1.35e-15 psej=88n pdej=158n
Nnq2 n_o  f_qb vss  vss nmos_lvt l=20n nfin=2
+ asej=1.35e-15 adej=9.18e-16 psej=158n pdej=88n

* RESTART LOAD
* Under hold cell 1 loads q1 = 0, q2 = p0, dv = 0 at each ck edge and cells 2 to 4 are forced
* with N - 2 in their pending-swallow bits, so dv's first pulse comes N - 2 ck edges after the edge
* that clears hold and every later one N edges after it. The load is valid for N = 10..25.
* values from p, static while held: x2 = p2 xor p1, o3 = p3 or p2 or p1
Npi1 p1b p1 vdd vdd pmos_lvt l=20n nfin=1           $ static logic: one fin, minimum load on p
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nni1 p1b p1 vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npi2 p2b p2 vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nni2 p2b p2 vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npx1 nx1 p2  vdd vdd pmos_lvt l=20n nfin=1          $ x2 = aoi22(p2 p1, p2b p1b)
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npx2 nx1 p1  vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npx3 x2  p2b nx1 vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npx4 x2  p1b nx1 vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnx1 x2  p2  nx2 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnx2 nx2 p1  vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Nnx3 x2  p2b nx3 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnx4 nx3 p1b vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npo1 no1 p3  vdd vdd pmos_lvt l=20n nfin=1          $ u = nor(p3, p2, p1), o3 = not u
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npo2 no2 p2  no1 vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=4.59e-16 psej=61n pdej=61n
Npo3 u   p1  no2 vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nno1 u   p3  vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nno2 u   p2  vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nno3 u   p1  vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npo4 o3  u   vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nno4 o3  u   vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
* load gates, one fin each: *_s = hold and L forces 1, *_rb = not (hold and not L) forces 0
* cell 2 q2 = not p1
Npl1 nl1   hold_b vdd  vdd pmos_lvt l=20n nfin=1    $ b_s2 = nor(hold_b, p1)
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npl2 b_s2  p1     nl1  vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnl1 b_s2  hold_b vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnl2 b_s2  p1     vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Cw_nl1 nl1 vss {cw}
Npl3 b_rb2 hold   vdd  vdd pmos_lvt l=20n nfin=1    $ b_rb2 = nand(hold, p1)
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npl4 b_rb2 p1     vdd  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnl3 b_rb2 hold   nl2  vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnl4 nl2   p1     vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
* cell 3 q2 = not x2 = p2 xnor p1
Npl5 nl3   hold_b vdd  vdd pmos_lvt l=20n nfin=1    $ b_s3 = nor(hold_b, x2)
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npl6 b_s3  x2     nl3  vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnl5 b_s3  hold_b vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnl6 b_s3  x2     vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npl7 b_rb3 hold   vdd  vdd pmos_lvt l=20n nfin=1    $ b_rb3 = nand(hold, x2)
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npl8 b_rb3 x2     vdd  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnl7 b_rb3 hold   nl4  vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnl8 nl4   x2     vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
* cell 4 q1 = u = not o3
Npl9 nl5   hold_b vdd  vdd pmos_lvt l=20n nfin=1    $ a_s4 = nor(hold_b, o3)
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n
Npla a_s4  o3     nl5  vdd pmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnl9 a_s4  hold_b vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnla a_s4  o3     vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nplb a_rb4 hold   vdd  vdd pmos_lvt l=20n nfin=1    $ a_rb4 = nand(hold, o3)
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nplc a_rb4 o3     vdd  vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnlb a_rb4 hold   nl6  vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnlc nl6   o3     vss  vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n

* EXTENDED RANGE
* p4 = 0 (N = 12..15) forces cell 3's modin high and drops the last cell: mi3 = nand(m4b, p4)
Npm1 mi3 m4b vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Npm2 mi3 p4  vdd vdd pmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=6.75e-16 psej=104n pdej=104n
Nnm1 mi3 m4b nm1 vss nmos_lvt l=20n nfin=1
+ asej=4.59e-16 adej=6.75e-16 psej=61n pdej=104n
Nnm2 nm1 p4  vss vss nmos_lvt l=20n nfin=1
+ asej=6.75e-16 adej=4.59e-16 psej=104n pdej=61n

* CHAIN
X1 vdd vss ck m2 p0 hold hold_b o1 dv div_cell1                                     $ at f_out
X2 vdd vss o1 m3  p1 hold_b vss  b_rb2 b_s2 hold_b o2 m2 m2b div_cell           $ at f_out / 2
X3 vdd vss o2 mi3 p2 hold_b vss  b_rb3 b_s3 hold_b o3c m3 m3b div_cell          $ at f_out / 4
X4 vdd vss o3c vdd p3 a_rb4 a_s4 hold_b vss hold_b o4 m4 m4b div_cell           $ last cell, modin = 1

* WIRE LOADS
Cw_ck      ck      vss {cw + 4*cwl}   $ spans the divider, about 4 um
Cw_ref     ref     vss {cw + 2*cwl}   $ about 2 um
Cw_restart restart vss {cw}
Cw_p4 p4 vss {cw}
Cw_p3 p3 vss {cw}
Cw_p2 p2 vss {cw}
Cw_p1 p1 vss {cw}
Cw_p0 p0 vss {cw}
Cw_r0  r0  vss {cw}
Cw_r0b r0b vss {cw}
Cw_h1q h1q vss {cw}
Cw_b_n1 b_n1 vss {cw}
Cw_b_x  b_x  vss {cw}
Cw_b_y  b_y  vss {cw}
Cw_b_n2 b_n2 vss {cw}
Cw_b_qb b_qb vss {cw}
Cw_b_n3 b_n3 vss {cw}
Cw_b_n4 b_n4 vss {cw}
Cw_b_q  b_q  vss {cw}
Cw_c_n1 c_n1 vss {cw}
Cw_c_x  c_x  vss {cw}
Cw_c_y  c_y  vss {cw}
Cw_c_n2 c_n2 vss {cw}
Cw_c_qb c_qb vss {cw}
Cw_c_n3 c_n3 vss {cw}
Cw_c_q  c_q  vss {cw}
Cw_s_m  s_m  vss {cw}
Cw_selb selb vss {cw}
Cw_sel  sel  vss {cw}
Cw_dv   dv   vss {cw + cwl}     $ dv runs from cell 1 to the retiming flops, about 1 um
Cw_r_n1 r_n1 vss {cw}
Cw_r_x  r_x  vss {cw}
Cw_r_n2 r_n2 vss {cw}
Cw_r_y  r_y  vss {cw}
Cw_r_n3 r_n3 vss {cw}
Cw_r_qb r_qb vss {cw}
Cw_r_n4 r_n4 vss {cw}
Cw_f_x  f_x  vss {cw}
Cw_f_n1 f_n1 vss {cw}
Cw_f_n2 f_n2 vss {cw}
Cw_f_y  f_y  vss {cw}
Cw_f_n3 f_n3 vss {cw}
Cw_f_qb f_qb vss {cw}
Cw_f_n4 f_n4 vss {cw}
Cw_n_o  n_o  vss {cw}
Cw_div  div  vss {cw}
Cw_hold   hold   vss {cw + 4*cwl}   $ hold and hold_b run along the four cells, about 4 um
Cw_hold_b hold_b vss {cw + 4*cwl}
Cw_p1b p1b vss {cw}
Cw_p2b p2b vss {cw}
Cw_nx1 nx1 vss {cw}
Cw_nx2 nx2 vss {cw}
Cw_nx3 nx3 vss {cw}
Cw_x2  x2  vss {cw}
Cw_no1 no1 vss {cw}
Cw_no2 no2 vss {cw}
Cw_u   u   vss {cw}
Cw_o3  o3  vss {cw}
Cw_b_s2  b_s2  vss {cw}
Cw_b_rb2 b_rb2 vss {cw}
Cw_nl2   nl2   vss {cw}
Cw_b_s3  b_s3  vss {cw}
Cw_b_rb3 b_rb3 vss {cw}
Cw_nl3   nl3   vss {cw}
Cw_nl4   nl4   vss {cw}
Cw_a_s4  a_s4  vss {cw}
Cw_a_rb4 a_rb4 vss {cw}
Cw_nl5   nl5   vss {cw}
Cw_nl6   nl6   vss {cw}
Cw_mi3 mi3 vss {cw}
Cw_nm1 nm1 vss {cw}
.ends divider
