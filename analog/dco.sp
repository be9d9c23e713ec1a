.include analog/dco_unit.sp
.include analog/dco_fine.sp
.include analog/dco_fine_tri.sp
.include analog/dco_tap.sp
.include analog/dco_dummy.sp
.subckt dco vdd vdd_dco vss row_on3 row_on2 row_on1 row_on0 row_sel3 row_sel2 row_sel1 row_sel0
+ col7 col6 col5 col4 col3 col2 col1 col0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ ck_div ck_out
* ck_div and ck_out are phase a inverted, at vdd levels.
* Start without uic: .ic v(<instance>.a)=0 holds phase a low for the operating point, and the
* ring runs from its first edge.

* MATRIX
* Unit (r, c) is on when row_on[r] | (row_sel[r] & col[c]); with all off the base units drive.
* row 0: units 0..7 of the shifter's order, col0 first; pitch 1.35 x 1.1 um
Xu0_0 vdd vdd_dco vss row_on0 row_sel0 col0 a b c dco_unit
Xu0_1 vdd vdd_dco vss row_on0 row_sel0 col1 a b c dco_unit
Xu0_2 vdd vdd_dco vss row_on0 row_sel0 col2 a b c dco_unit
Xu0_3 vdd vdd_dco vss row_on0 row_sel0 col3 a b c dco_unit
Xu0_4 vdd vdd_dco vss row_on0 row_sel0 col4 a b c dco_unit
Xu0_5 vdd vdd_dco vss row_on0 row_sel0 col5 a b c dco_unit
Xu0_6 vdd vdd_dco vss row_on0 row_sel0 col6 a b c dco_unit
Xu0_7 vdd vdd_dco vss row_on0 row_sel0 col7 a b c dco_unit
* row 1: units 8..15
Xu1_0 vdd vdd_dco vss row_on1 row_sel1 col0 a b c dco_unit
Xu1_1 vdd vdd_dco vss row_on1 row_sel1 col1 a b c dco_unit
Xu1_2 vdd vdd_dco vss row_on1 row_sel1 col2 a b c dco_unit
Xu1_3 vdd vdd_dco vss row_on1 row_sel1 col3 a b c dco_unit
Xu1_4 vdd vdd_dco vss row_on1 row_sel1 col4 a b c dco_unit
Xu1_5 vdd vdd_dco vss row_on1 row_sel1 col5 a b c dco_unit
Xu1_6 vdd vdd_dco vss row_on1 row_sel1 col6 a b c dco_unit
Xu1_7 vdd vdd_dco vss row_on1 row_sel1 col7 a b c dco_unit
* row 2: units 16..23
Xu2_0 vdd vdd_dco vss row_on2 row_sel2 col0 a b c dco_unit
Xu2_1 vdd vdd_dco vss row_on2 row_sel2 col1 a b c dco_unit
Xu2_2 vdd vdd_dco vss row_on2 row_sel2 col2 a b c dco_unit
Xu2_3 vdd vdd_dco vss row_on2 row_sel2 col3 a b c dco_unit
Xu2_4 vdd vdd_dco vss row_on2 row_sel2 col4 a b c dco_unit
Xu2_5 vdd vdd_dco vss row_on2 row_sel2 col5 a b c dco_unit
Xu2_6 vdd vdd_dco vss row_on2 row_sel2 col6 a b c dco_unit
Xu2_7 vdd vdd_dco vss row_on2 row_sel2 col7 a b c dco_unit
* row 3: units 24..31
Xu3_0 vdd vdd_dco vss row_on3 row_sel3 col0 a b c dco_unit
Xu3_1 vdd vdd_dco vss row_on3 row_sel3 col1 a b c dco_unit
Xu3_2 vdd vdd_dco vss row_on3 row_sel3 col2 a b c dco_unit
Xu3_3 vdd vdd_dco vss row_on3 row_sel3 col3 a b c dco_unit
Xu3_4 vdd vdd_dco vss row_on3 row_sel3 col4 a b c dco_unit
Xu3_5 vdd vdd_dco vss row_on3 row_sel3 col5 a b c dco_unit
Xu3_6 vdd vdd_dco vss row_on3 row_sel3 col6 a b c dco_unit
Xu3_7 vdd vdd_dco vss row_on3 row_sel3 col7 a b c dco_unit

* BASE UNITS
* 7.2 always-on units a stage against 32 switched: the base sets the bottom of the range, and a
* unit's share of it the coarse step there. A unit's stack with the enables tied on, the enables
* 8.8 units wide: with junction areas, 7.2 left f_high at ss 9 % over 6 GHz (6.54 GHz).
Npbe1 qa1 vss vdd_dco vdd_dco pmos_lvt l=20n nfin=44    $ 8.8 x Npe1 (5 fins): f_high at ss 10 % over 6 GHz with junction areas
+ asej=2.97e-14 adej=2.0196e-14 psej=2426n pdej=1222n
Npbd1 qa2 a   qa1     vdd_dco pmos_lvt l=20n nfin=72    $ 7.2 x Npa1 (10 fins)
+ asej=3.3048e-14 adej=3.3048e-14 psej=1978n pdej=1978n
Npbo1 b   a   qa2     vdd_dco pmos_lvt l=20n nfin=72    $ 7.2 x Npa2
+ asej=3.3048e-14 adej=4.86e-14 psej=1978n pdej=3938n
Nnbo1 b   a   ra2     vss     nmos_lvt l=20n nfin=72    $ 7.2 x Nna2
+ asej=3.3048e-14 adej=4.86e-14 psej=1978n pdej=3938n
Nnbd1 ra2 a   ra1     vss     nmos_lvt l=20n nfin=72    $ 7.2 x Nna1
+ asej=3.3048e-14 adej=3.3048e-14 psej=1978n pdej=1978n
Nnbe1 ra1 vdd vss     vss     nmos_lvt l=20n nfin=44    $ 8.8 x Nne1
+ asej=2.97e-14 adej=2.0196e-14 psej=2426n pdej=1222n
Npbe2 qb1 vss vdd_dco vdd_dco pmos_lvt l=20n nfin=44    $ stage B->C, as above
+ asej=2.97e-14 adej=2.0196e-14 psej=2426n pdej=1222n
Npbd2 qb2 b   qb1     vdd_dco pmos_lvt l=20n nfin=72
+ asej=3.3048e-14 adej=3.3048e-14 psej=1978n pdej=1978n
Npbo2 c   b   qb2     vdd_dco pmos_lvt l=20n nfin=72
+ asej=3.3048e-14 adej=4.86e-14 psej=1978n pdej=3938n
Nnbo2 c   b   rb2     vss     nmos_lvt l=20n nfin=72
+ asej=3.3048e-14 adej=4.86e-14 psej=1978n pdej=3938n
Nnbd2 rb2 b   rb1     vss     nmos_lvt l=20n nfin=72
+ asej=3.3048e-14 adej=3.3048e-14 psej=1978n pdej=1978n
Nnbe2 rb1 vdd vss     vss     nmos_lvt l=20n nfin=44
+ asej=2.97e-14 adej=2.0196e-14 psej=2426n pdej=1222n
Npbe3 qc1 vss vdd_dco vdd_dco pmos_lvt l=20n nfin=44    $ stage C->A, as above
+ asej=2.97e-14 adej=2.0196e-14 psej=2426n pdej=1222n
Npbd3 qc2 c   qc1     vdd_dco pmos_lvt l=20n nfin=72
+ asej=3.3048e-14 adej=3.3048e-14 psej=1978n pdej=1978n
Npbo3 a   c   qc2     vdd_dco pmos_lvt l=20n nfin=72
+ asej=3.3048e-14 adej=4.86e-14 psej=1978n pdej=3938n
Nnbo3 a   c   rc2     vss     nmos_lvt l=20n nfin=72
+ asej=3.3048e-14 adej=4.86e-14 psej=1978n pdej=3938n
Nnbd3 rc2 c   rc1     vss     nmos_lvt l=20n nfin=72
+ asej=3.3048e-14 adej=3.3048e-14 psej=1978n pdej=1978n
Nnbe3 rc1 vdd vss     vss     nmos_lvt l=20n nfin=44
+ asej=2.97e-14 adej=2.0196e-14 psej=2426n pdej=1222n

* FINE ROW
* fine7 .. fine1: tristate units of two LSB each (dco_fine_tri), spread over the three stages.
* fine0 and dith: the pull-down half of that unit (dco_fine), one LSB, on one stage.
Xt7a vdd vdd_dco vss fine7 a b dco_fine_tri w=22
Xt7b vdd vdd_dco vss fine7 b c dco_fine_tri w=21
Xt7c vdd vdd_dco vss fine7 c a dco_fine_tri w=21
Xt6a vdd vdd_dco vss fine6 a b dco_fine_tri w=10
Xt6b vdd vdd_dco vss fine6 b c dco_fine_tri w=11
Xt6c vdd vdd_dco vss fine6 c a dco_fine_tri w=11
Xt5a vdd vdd_dco vss fine5 a b dco_fine_tri w=5
Xt5b vdd vdd_dco vss fine5 b c dco_fine_tri w=5
Xt5c vdd vdd_dco vss fine5 c a dco_fine_tri w=6
Xt4a vdd vdd_dco vss fine4 a b dco_fine_tri w=3
Xt4b vdd vdd_dco vss fine4 b c dco_fine_tri w=3
Xt4c vdd vdd_dco vss fine4 c a dco_fine_tri w=2
Xt3a vdd vdd_dco vss fine3 a b dco_fine_tri w=1
Xt3b vdd vdd_dco vss fine3 b c dco_fine_tri w=2
Xt3c vdd vdd_dco vss fine3 c a dco_fine_tri w=1
Xt2a vdd vdd_dco vss fine2 a b dco_fine_tri w=1
Xt2b vdd vdd_dco vss fine2 b c dco_fine_tri w=1
Xt1  vdd vdd_dco vss fine1 b c dco_fine_tri w=1
Xf0  vss fine0 a b dco_fine w=1
Xfd  vss dith  a b dco_fine w=1               $ fine0's cell on fine0's stage

* TAPS
Xtdiv vdd vdd_dco vss a ck_div dco_tap          $ to the divider
Xtout vdd vdd_dco vss a ck_out dco_tap          $ to the output buffer
Xdb   vdd vdd_dco vss b dco_dummy               $ keeps the phases 120 degrees apart
Xdc   vdd vdd_dco vss c dco_dummy

* WIRE LOADS
Cw_a a vss {cw + 85*cwl}                 $ 6 rows of 11 um, a 6.5 um spine, tap branches
Cw_b b vss {cw + 85*cwl}
Cw_c c vss {cw + 85*cwl}
Cw_row_on3  row_on3  vss {cw + 13*cwl}  $ a row, with the gates' own wiring
Cw_row_sel3 row_sel3 vss {cw + 13*cwl}
Cw_row_on2  row_on2  vss {cw + 13*cwl}
Cw_row_sel2 row_sel2 vss {cw + 13*cwl}
Cw_row_on1  row_on1  vss {cw + 13*cwl}
Cw_row_sel1 row_sel1 vss {cw + 13*cwl}
Cw_row_on0  row_on0  vss {cw + 13*cwl}
Cw_row_sel0 row_sel0 vss {cw + 13*cwl}
Cw_col7 col7 vss {cw + 5*cwl}           $ the 4 matrix rows, 4.4 um
Cw_col6 col6 vss {cw + 5*cwl}
Cw_col5 col5 vss {cw + 5*cwl}
Cw_col4 col4 vss {cw + 5*cwl}
Cw_col3 col3 vss {cw + 5*cwl}
Cw_col2 col2 vss {cw + 5*cwl}
Cw_col1 col1 vss {cw + 5*cwl}
Cw_col0 col0 vss {cw + 5*cwl}
Cw_fine7 fine7 vss {cw + 13*cwl}        $ all three stages along the fine row
Cw_fine6 fine6 vss {cw + 13*cwl}
Cw_fine5 fine5 vss {cw + 13*cwl}
Cw_fine4 fine4 vss {cw + 13*cwl}
Cw_fine3 fine3 vss {cw + 13*cwl}
Cw_fine2 fine2 vss {cw + 9*cwl}         $ two stages
Cw_fine1 fine1 vss {cw + 6*cwl}         $ one stage's part of the fine row
Cw_fine0 fine0 vss {cw + 6*cwl}
Cw_dith  dith  vss {cw + 6*cwl}
Cw_qa1 qa1 vss {7*cw}                   $ base stack nodes: the local wires of 7 units
Cw_qa2 qa2 vss {7*cw}
Cw_ra1 ra1 vss {7*cw}
Cw_ra2 ra2 vss {7*cw}
Cw_qb1 qb1 vss {7*cw}
Cw_qb2 qb2 vss {7*cw}
Cw_rb1 rb1 vss {7*cw}
Cw_rb2 rb2 vss {7*cw}
Cw_qc1 qc1 vss {7*cw}
Cw_qc2 qc2 vss {7*cw}
Cw_rc1 rc1 vss {7*cw}
Cw_rc2 rc2 vss {7*cw}
Cw_ck_div ck_div vss {cw}
Cw_ck_out ck_out vss {cw}
Cw_vdd_dco vdd_dco vss {cw}
Cw_vdd vdd vss {cw}
.ends dco
