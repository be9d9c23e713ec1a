* dco: the tile clock's digitally controlled oscillator (architecture, "DCO").
* A three-stage ring (phases a, b, c) of 32 matrix units in 4 rows x 8 columns, always-on base
* units, an 8-bit binary fine row and one dither unit; ck_div and ck_out are taken from phase a
* through level-restoring taps, with matched dummy taps on b and c.
* Ports (SPICE order, buses msb first):
*   vdd              control and tap supply (0.70 V tt)
*   vdd_dco          ring supply from the header in bias.sp
*   vss              ground
*   row_on3..0       row r fully on (the smart shifter's filled rows)
*   row_sel3..0      row r selected: its units follow col7..0
*   col7..0          column lines of the selected row (thermometer from col0)
*   fine7..0         binary fine word, bit i = 2^i fine LSB units
*   dith             one fine LSB, the modulator's carry
*   ck_div           clock to the divider (vdd swing, inverted phase a)
*   ck_out           clock to the output buffer (vdd swing, inverted phase a)
* Unit (r, c) is on when row_on[r] | (row_sel[r] & col[c]); with all off the base units drive.
* Measured with bias and header in place (bench dco: runs dco_sweep and dco_6g, 3 ps steps):
*   corner  f_low   f_high   K_c mean  K_f near 6 GHz   least overlap  power at 6.0 GHz
*   tt      1.92    10.09    238       2.63 (5.8 GHz)   2.62 (n = 0)   1.08 mW
*   ss      1.41     7.72    185       1.75 (5.8 GHz)   2.44 (n = 0)   0.91 mW
*   ff      2.32    12.10    284       3.27 (6.9 GHz)   2.78 (n = 0)   1.36 mW
*           GHz     GHz      MHz       MHz
* Start: no uic; `.ic v(<instance>.a)=0` (benches/dco.py, ic_lines) holds phase a low for the
* operating point, and the ring runs from its first edge (0.13 ns at tt, run dco_start).
* Devices: 32 units x 26, base 18, fine row 15 groups x 5, taps 2 x 6 and dummies 2 x 4: 945;
* with bias, kit drivers and loads about 1,000: 14 s of one core per ns at 3 ps steps (run dco_start).
.include analog/dco_unit.sp
.include analog/dco_fine.sp
.include analog/dco_tap.sp
.include analog/dco_dummy.sp
.subckt dco vdd vdd_dco vss row_on3 row_on2 row_on1 row_on0 row_sel3 row_sel2 row_sel1 row_sel0
+ col7 col6 col5 col4 col3 col2 col1 col0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ ck_div ck_out
* --- matrix: 4 x 8 units; unit pitch about 1.35 um x 1.1 um (26 devices, four 7.5-track rows)
* row 0: units 0 .. 7 of the smart shifter's order (col0 first)
Xu0_0 vdd vdd_dco vss row_on0 row_sel0 col0 a b c dco_unit
Xu0_1 vdd vdd_dco vss row_on0 row_sel0 col1 a b c dco_unit
Xu0_2 vdd vdd_dco vss row_on0 row_sel0 col2 a b c dco_unit
Xu0_3 vdd vdd_dco vss row_on0 row_sel0 col3 a b c dco_unit
Xu0_4 vdd vdd_dco vss row_on0 row_sel0 col4 a b c dco_unit
Xu0_5 vdd vdd_dco vss row_on0 row_sel0 col5 a b c dco_unit
Xu0_6 vdd vdd_dco vss row_on0 row_sel0 col6 a b c dco_unit
Xu0_7 vdd vdd_dco vss row_on0 row_sel0 col7 a b c dco_unit
* row 1: units 8 .. 15 of the smart shifter's order (col0 first)
Xu1_0 vdd vdd_dco vss row_on1 row_sel1 col0 a b c dco_unit
Xu1_1 vdd vdd_dco vss row_on1 row_sel1 col1 a b c dco_unit
Xu1_2 vdd vdd_dco vss row_on1 row_sel1 col2 a b c dco_unit
Xu1_3 vdd vdd_dco vss row_on1 row_sel1 col3 a b c dco_unit
Xu1_4 vdd vdd_dco vss row_on1 row_sel1 col4 a b c dco_unit
Xu1_5 vdd vdd_dco vss row_on1 row_sel1 col5 a b c dco_unit
Xu1_6 vdd vdd_dco vss row_on1 row_sel1 col6 a b c dco_unit
Xu1_7 vdd vdd_dco vss row_on1 row_sel1 col7 a b c dco_unit
* row 2: units 16 .. 23 of the smart shifter's order (col0 first)
Xu2_0 vdd vdd_dco vss row_on2 row_sel2 col0 a b c dco_unit
Xu2_1 vdd vdd_dco vss row_on2 row_sel2 col1 a b c dco_unit
Xu2_2 vdd vdd_dco vss row_on2 row_sel2 col2 a b c dco_unit
Xu2_3 vdd vdd_dco vss row_on2 row_sel2 col3 a b c dco_unit
Xu2_4 vdd vdd_dco vss row_on2 row_sel2 col4 a b c dco_unit
Xu2_5 vdd vdd_dco vss row_on2 row_sel2 col5 a b c dco_unit
Xu2_6 vdd vdd_dco vss row_on2 row_sel2 col6 a b c dco_unit
Xu2_7 vdd vdd_dco vss row_on2 row_sel2 col7 a b c dco_unit
* row 3: units 24 .. 31 of the smart shifter's order (col0 first)
Xu3_0 vdd vdd_dco vss row_on3 row_sel3 col0 a b c dco_unit
Xu3_1 vdd vdd_dco vss row_on3 row_sel3 col1 a b c dco_unit
Xu3_2 vdd vdd_dco vss row_on3 row_sel3 col2 a b c dco_unit
Xu3_3 vdd vdd_dco vss row_on3 row_sel3 col3 a b c dco_unit
Xu3_4 vdd vdd_dco vss row_on3 row_sel3 col4 a b c dco_unit
Xu3_5 vdd vdd_dco vss row_on3 row_sel3 col5 a b c dco_unit
Xu3_6 vdd vdd_dco vss row_on3 row_sel3 col6 a b c dco_unit
Xu3_7 vdd vdd_dco vss row_on3 row_sel3 col7 a b c dco_unit

* --- base units: 7.2 always-on units in parallel per stage (7.2 : 32 of drive, 1 : 4.4, a drive
* range of 5.4 : 1; a frequency range of 5.3 : 1, the header's drop at the top, 33 mV at tt,
* against the loads that do not scale with the units: 85 um of wire a phase, the fine row, the
* taps): 1.92 to 10.09 GHz at tt, 1.41 to 7.72 at ss, 2.32 to 12.10 at ff (bench dco, run
* dco_sweep; review R6 asks <= 2.2 and >= 9.2 at tt, >= 6.0 at ss, <= 3.0 at ff). The base sets
* the bottom, and a unit's share of it is the coarse step there (K_c 268 MHz at tt).
* The same enable-at-the-rail stack as a unit, with the enables tied on (pmos to vss, nmos to vdd).
Npbe1 qa1 vss vdd_dco vdd_dco pmos_lvt l=20n nfin=36    $ 7.2 x Npe1 (5 fins)
Npbd1 qa2 a   qa1     vdd_dco pmos_lvt l=20n nfin=72    $ 7.2 x Npa1 (10 fins)
Npbo1 b   a   qa2     vdd_dco pmos_lvt l=20n nfin=72    $ 7.2 x Npa2
Nnbo1 b   a   ra2     vss     nmos_lvt l=20n nfin=72    $ 7.2 x Nna2
Nnbd1 ra2 a   ra1     vss     nmos_lvt l=20n nfin=72    $ 7.2 x Nna1
Nnbe1 ra1 vdd vss     vss     nmos_lvt l=20n nfin=36    $ 7.2 x Nne1
Npbe2 qb1 vss vdd_dco vdd_dco pmos_lvt l=20n nfin=36    $ stage B->C, as above
Npbd2 qb2 b   qb1     vdd_dco pmos_lvt l=20n nfin=72
Npbo2 c   b   qb2     vdd_dco pmos_lvt l=20n nfin=72
Nnbo2 c   b   rb2     vss     nmos_lvt l=20n nfin=72
Nnbd2 rb2 b   rb1     vss     nmos_lvt l=20n nfin=72
Nnbe2 rb1 vdd vss     vss     nmos_lvt l=20n nfin=36
Npbe3 qc1 vss vdd_dco vdd_dco pmos_lvt l=20n nfin=36    $ stage C->A, as above
Npbd3 qc2 c   qc1     vdd_dco pmos_lvt l=20n nfin=72
Npbo3 a   c   qc2     vdd_dco pmos_lvt l=20n nfin=72
Nnbo3 a   c   rc2     vss     nmos_lvt l=20n nfin=72
Nnbd3 rc2 c   rc1     vss     nmos_lvt l=20n nfin=72
Nnbe3 rc1 vdd vss     vss     nmos_lvt l=20n nfin=36
* --- fine row: bit i = 2^i LSB units, dither = 1 LSB. The three large bits are spread evenly over
* the falling edges of all three stages, the small ones sit on stage A->B: on one edge alone the
* full span saturated that edge at the bottom of the range (K_f 5.9 MHz over the first 32 codes,
* 2.4 over all 255: doc/failures/dco-fine-span-bottom.md); spread, K_f is flat along the range.
Xf7a vss fine7 a b dco_fine w=43
Xf7b vss fine7 b c dco_fine w=43
Xf7c vss fine7 c a dco_fine w=42
Xf6a vss fine6 a b dco_fine w=22
Xf6b vss fine6 b c dco_fine w=21
Xf6c vss fine6 c a dco_fine w=21
Xf5a vss fine5 a b dco_fine w=10
Xf5b vss fine5 b c dco_fine w=11
Xf5c vss fine5 c a dco_fine w=11
Xf4  vss fine4 a b dco_fine w=16
Xf3  vss fine3 a b dco_fine w=8
Xf2  vss fine2 a b dco_fine w=4
Xf1  vss fine1 a b dco_fine w=2
Xf0  vss fine0 a b dco_fine w=1
Xfd  vss dith  a b dco_fine w=1
* --- taps: two on phase a (divider, output buffer), a matched dummy pair on b and on c
Xtdiv vdd vdd_dco vss a ck_div dco_tap
Xtout vdd vdd_dco vss a ck_out dco_tap
Xdb   vdd vdd_dco vss b dco_dummy
Xdc   vdd vdd_dco vss c dco_dummy
* --- wire loads. Ring phases: each runs along 6 rows of about 11 um (4 matrix rows of 8 units x
* 1.35 um, one row of base units, one fine row) plus a 6.5 um spine and the branches to the taps
* and dummies: about 85 um. Row lines span a row (13 um with the gates' own wiring), column lines
* the 4 matrix rows (4.4 um, taken as 5); fine7..5 reach all three stages along the fine row
* (13 um), fine4..0 and dith stage A's part of it (6 um).
Cw_a a vss {cw + 85*cwl}
Cw_b b vss {cw + 85*cwl}
Cw_c c vss {cw + 85*cwl}
Cw_row_on3  row_on3  vss {cw + 13*cwl}
Cw_row_sel3 row_sel3 vss {cw + 13*cwl}
Cw_row_on2  row_on2  vss {cw + 13*cwl}
Cw_row_sel2 row_sel2 vss {cw + 13*cwl}
Cw_row_on1  row_on1  vss {cw + 13*cwl}
Cw_row_sel1 row_sel1 vss {cw + 13*cwl}
Cw_row_on0  row_on0  vss {cw + 13*cwl}
Cw_row_sel0 row_sel0 vss {cw + 13*cwl}
Cw_col7 col7 vss {cw + 5*cwl}
Cw_col6 col6 vss {cw + 5*cwl}
Cw_col5 col5 vss {cw + 5*cwl}
Cw_col4 col4 vss {cw + 5*cwl}
Cw_col3 col3 vss {cw + 5*cwl}
Cw_col2 col2 vss {cw + 5*cwl}
Cw_col1 col1 vss {cw + 5*cwl}
Cw_col0 col0 vss {cw + 5*cwl}
Cw_fine7 fine7 vss {cw + 13*cwl}
Cw_fine6 fine6 vss {cw + 13*cwl}
Cw_fine5 fine5 vss {cw + 13*cwl}
Cw_fine4 fine4 vss {cw + 6*cwl}
Cw_fine3 fine3 vss {cw + 6*cwl}
Cw_fine2 fine2 vss {cw + 6*cwl}
Cw_fine1 fine1 vss {cw + 6*cwl}
Cw_fine0 fine0 vss {cw + 6*cwl}
Cw_dith  dith  vss {cw + 6*cwl}
* base units' stack nodes: the local wires of about 7 units each
Cw_qa1 qa1 vss {7*cw}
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
