* dco: the tile clock's digitally controlled oscillator (architecture, "DCO").
* A three-stage ring (phases a, b, c) of 128 matrix units in 8 rows x 16 columns, 28 always-on
* base units, a 7-bit binary fine row and one dither unit; ck_div and ck_out are taken from phase
* a through level-restoring taps, with matched dummy taps on b and c.
* Ports (SPICE order, buses msb first):
*   vdd              control and tap supply (0.70 V tt)
*   vdd_dco          ring supply from the header in bias.sp
*   vss              ground
*   row_on7..0       row r fully on (the smart shifter's filled rows)
*   row_sel7..0      row r selected: its units follow col15..0
*   col15..0         column lines of the selected row (thermometer from col0)
*   fine6..0         binary fine word, bit i = 2^i fine LSB units
*   dith             one fine LSB, the modulator's carry
*   ck_div           clock to the divider (vdd swing, inverted phase a)
*   ck_out           clock to the output buffer (vdd swing, inverted phase a)
* Unit (r, c) is on when row_on[r] | (row_sel[r] & col[c]); with all off the base units drive.
* Measured with bias and header in place (bench dco, run dco_sweep; 1 ps steps):
*   corner  f_low   f_high   K_c mean  K_f near 6 GHz  least overlap  power at 6.0 GHz
*   tt      2.18    10.14    60.7      1.91 (6.6 GHz)  3.15 (n = 0)   1.49 mW (run dco_6g)
*   ss      1.57     7.74    47.1      1.45 (5.0 GHz)  2.97 (n = 0)   1.28 mW
*   ff      2.65    12.23    72.9      2.53 (4.1 GHz)  3.36 (n = 0)   1.85 mW
*           GHz     GHz      MHz       MHz
* About 3,450 BSIM-CMG devices (128 x 26 in the matrix): 140 s of one core per ns of transient
* at 1 ps steps, with its bias block and kit control buffers.
.include analog/dco_unit.sp
.include analog/dco_fine.sp
.include analog/dco_tap.sp
.subckt dco vdd vdd_dco vss row_on7 row_on6 row_on5 row_on4 row_on3 row_on2 row_on1 row_on0
+ row_sel7 row_sel6 row_sel5 row_sel4 row_sel3 row_sel2 row_sel1 row_sel0 col15 col14 col13
+ col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 fine6 fine5 fine4 fine3
+ fine2 fine1 fine0 dith ck_div ck_out
* --- matrix: 8 x 16 units; unit pitch about 0.8 um x 0.54 um (26 devices, two 7.5-track rows)
* row 0: units 0 .. 15 of the smart shifter's order (col0 first)
Xu0_0  vdd vdd_dco vss row_on0 row_sel0 col0  a b c dco_unit
Xu0_1  vdd vdd_dco vss row_on0 row_sel0 col1  a b c dco_unit
Xu0_2  vdd vdd_dco vss row_on0 row_sel0 col2  a b c dco_unit
Xu0_3  vdd vdd_dco vss row_on0 row_sel0 col3  a b c dco_unit
Xu0_4  vdd vdd_dco vss row_on0 row_sel0 col4  a b c dco_unit
Xu0_5  vdd vdd_dco vss row_on0 row_sel0 col5  a b c dco_unit
Xu0_6  vdd vdd_dco vss row_on0 row_sel0 col6  a b c dco_unit
Xu0_7  vdd vdd_dco vss row_on0 row_sel0 col7  a b c dco_unit
Xu0_8  vdd vdd_dco vss row_on0 row_sel0 col8  a b c dco_unit
Xu0_9  vdd vdd_dco vss row_on0 row_sel0 col9  a b c dco_unit
Xu0_10 vdd vdd_dco vss row_on0 row_sel0 col10 a b c dco_unit
Xu0_11 vdd vdd_dco vss row_on0 row_sel0 col11 a b c dco_unit
Xu0_12 vdd vdd_dco vss row_on0 row_sel0 col12 a b c dco_unit
Xu0_13 vdd vdd_dco vss row_on0 row_sel0 col13 a b c dco_unit
Xu0_14 vdd vdd_dco vss row_on0 row_sel0 col14 a b c dco_unit
Xu0_15 vdd vdd_dco vss row_on0 row_sel0 col15 a b c dco_unit
* row 1: units 16 .. 31 of the smart shifter's order (col0 first)
Xu1_0  vdd vdd_dco vss row_on1 row_sel1 col0  a b c dco_unit
Xu1_1  vdd vdd_dco vss row_on1 row_sel1 col1  a b c dco_unit
Xu1_2  vdd vdd_dco vss row_on1 row_sel1 col2  a b c dco_unit
Xu1_3  vdd vdd_dco vss row_on1 row_sel1 col3  a b c dco_unit
Xu1_4  vdd vdd_dco vss row_on1 row_sel1 col4  a b c dco_unit
Xu1_5  vdd vdd_dco vss row_on1 row_sel1 col5  a b c dco_unit
Xu1_6  vdd vdd_dco vss row_on1 row_sel1 col6  a b c dco_unit
Xu1_7  vdd vdd_dco vss row_on1 row_sel1 col7  a b c dco_unit
Xu1_8  vdd vdd_dco vss row_on1 row_sel1 col8  a b c dco_unit
Xu1_9  vdd vdd_dco vss row_on1 row_sel1 col9  a b c dco_unit
Xu1_10 vdd vdd_dco vss row_on1 row_sel1 col10 a b c dco_unit
Xu1_11 vdd vdd_dco vss row_on1 row_sel1 col11 a b c dco_unit
Xu1_12 vdd vdd_dco vss row_on1 row_sel1 col12 a b c dco_unit
Xu1_13 vdd vdd_dco vss row_on1 row_sel1 col13 a b c dco_unit
Xu1_14 vdd vdd_dco vss row_on1 row_sel1 col14 a b c dco_unit
Xu1_15 vdd vdd_dco vss row_on1 row_sel1 col15 a b c dco_unit
* row 2: units 32 .. 47 of the smart shifter's order (col0 first)
Xu2_0  vdd vdd_dco vss row_on2 row_sel2 col0  a b c dco_unit
Xu2_1  vdd vdd_dco vss row_on2 row_sel2 col1  a b c dco_unit
Xu2_2  vdd vdd_dco vss row_on2 row_sel2 col2  a b c dco_unit
Xu2_3  vdd vdd_dco vss row_on2 row_sel2 col3  a b c dco_unit
Xu2_4  vdd vdd_dco vss row_on2 row_sel2 col4  a b c dco_unit
Xu2_5  vdd vdd_dco vss row_on2 row_sel2 col5  a b c dco_unit
Xu2_6  vdd vdd_dco vss row_on2 row_sel2 col6  a b c dco_unit
Xu2_7  vdd vdd_dco vss row_on2 row_sel2 col7  a b c dco_unit
Xu2_8  vdd vdd_dco vss row_on2 row_sel2 col8  a b c dco_unit
Xu2_9  vdd vdd_dco vss row_on2 row_sel2 col9  a b c dco_unit
Xu2_10 vdd vdd_dco vss row_on2 row_sel2 col10 a b c dco_unit
Xu2_11 vdd vdd_dco vss row_on2 row_sel2 col11 a b c dco_unit
Xu2_12 vdd vdd_dco vss row_on2 row_sel2 col12 a b c dco_unit
Xu2_13 vdd vdd_dco vss row_on2 row_sel2 col13 a b c dco_unit
Xu2_14 vdd vdd_dco vss row_on2 row_sel2 col14 a b c dco_unit
Xu2_15 vdd vdd_dco vss row_on2 row_sel2 col15 a b c dco_unit
* row 3: units 48 .. 63 of the smart shifter's order (col0 first)
Xu3_0  vdd vdd_dco vss row_on3 row_sel3 col0  a b c dco_unit
Xu3_1  vdd vdd_dco vss row_on3 row_sel3 col1  a b c dco_unit
Xu3_2  vdd vdd_dco vss row_on3 row_sel3 col2  a b c dco_unit
Xu3_3  vdd vdd_dco vss row_on3 row_sel3 col3  a b c dco_unit
Xu3_4  vdd vdd_dco vss row_on3 row_sel3 col4  a b c dco_unit
Xu3_5  vdd vdd_dco vss row_on3 row_sel3 col5  a b c dco_unit
Xu3_6  vdd vdd_dco vss row_on3 row_sel3 col6  a b c dco_unit
Xu3_7  vdd vdd_dco vss row_on3 row_sel3 col7  a b c dco_unit
Xu3_8  vdd vdd_dco vss row_on3 row_sel3 col8  a b c dco_unit
Xu3_9  vdd vdd_dco vss row_on3 row_sel3 col9  a b c dco_unit
Xu3_10 vdd vdd_dco vss row_on3 row_sel3 col10 a b c dco_unit
Xu3_11 vdd vdd_dco vss row_on3 row_sel3 col11 a b c dco_unit
Xu3_12 vdd vdd_dco vss row_on3 row_sel3 col12 a b c dco_unit
Xu3_13 vdd vdd_dco vss row_on3 row_sel3 col13 a b c dco_unit
Xu3_14 vdd vdd_dco vss row_on3 row_sel3 col14 a b c dco_unit
Xu3_15 vdd vdd_dco vss row_on3 row_sel3 col15 a b c dco_unit
* row 4: units 64 .. 79 of the smart shifter's order (col0 first)
Xu4_0  vdd vdd_dco vss row_on4 row_sel4 col0  a b c dco_unit
Xu4_1  vdd vdd_dco vss row_on4 row_sel4 col1  a b c dco_unit
Xu4_2  vdd vdd_dco vss row_on4 row_sel4 col2  a b c dco_unit
Xu4_3  vdd vdd_dco vss row_on4 row_sel4 col3  a b c dco_unit
Xu4_4  vdd vdd_dco vss row_on4 row_sel4 col4  a b c dco_unit
Xu4_5  vdd vdd_dco vss row_on4 row_sel4 col5  a b c dco_unit
Xu4_6  vdd vdd_dco vss row_on4 row_sel4 col6  a b c dco_unit
Xu4_7  vdd vdd_dco vss row_on4 row_sel4 col7  a b c dco_unit
Xu4_8  vdd vdd_dco vss row_on4 row_sel4 col8  a b c dco_unit
Xu4_9  vdd vdd_dco vss row_on4 row_sel4 col9  a b c dco_unit
Xu4_10 vdd vdd_dco vss row_on4 row_sel4 col10 a b c dco_unit
Xu4_11 vdd vdd_dco vss row_on4 row_sel4 col11 a b c dco_unit
Xu4_12 vdd vdd_dco vss row_on4 row_sel4 col12 a b c dco_unit
Xu4_13 vdd vdd_dco vss row_on4 row_sel4 col13 a b c dco_unit
Xu4_14 vdd vdd_dco vss row_on4 row_sel4 col14 a b c dco_unit
Xu4_15 vdd vdd_dco vss row_on4 row_sel4 col15 a b c dco_unit
* row 5: units 80 .. 95 of the smart shifter's order (col0 first)
Xu5_0  vdd vdd_dco vss row_on5 row_sel5 col0  a b c dco_unit
Xu5_1  vdd vdd_dco vss row_on5 row_sel5 col1  a b c dco_unit
Xu5_2  vdd vdd_dco vss row_on5 row_sel5 col2  a b c dco_unit
Xu5_3  vdd vdd_dco vss row_on5 row_sel5 col3  a b c dco_unit
Xu5_4  vdd vdd_dco vss row_on5 row_sel5 col4  a b c dco_unit
Xu5_5  vdd vdd_dco vss row_on5 row_sel5 col5  a b c dco_unit
Xu5_6  vdd vdd_dco vss row_on5 row_sel5 col6  a b c dco_unit
Xu5_7  vdd vdd_dco vss row_on5 row_sel5 col7  a b c dco_unit
Xu5_8  vdd vdd_dco vss row_on5 row_sel5 col8  a b c dco_unit
Xu5_9  vdd vdd_dco vss row_on5 row_sel5 col9  a b c dco_unit
Xu5_10 vdd vdd_dco vss row_on5 row_sel5 col10 a b c dco_unit
Xu5_11 vdd vdd_dco vss row_on5 row_sel5 col11 a b c dco_unit
Xu5_12 vdd vdd_dco vss row_on5 row_sel5 col12 a b c dco_unit
Xu5_13 vdd vdd_dco vss row_on5 row_sel5 col13 a b c dco_unit
Xu5_14 vdd vdd_dco vss row_on5 row_sel5 col14 a b c dco_unit
Xu5_15 vdd vdd_dco vss row_on5 row_sel5 col15 a b c dco_unit
* row 6: units 96 .. 111 of the smart shifter's order (col0 first)
Xu6_0  vdd vdd_dco vss row_on6 row_sel6 col0  a b c dco_unit
Xu6_1  vdd vdd_dco vss row_on6 row_sel6 col1  a b c dco_unit
Xu6_2  vdd vdd_dco vss row_on6 row_sel6 col2  a b c dco_unit
Xu6_3  vdd vdd_dco vss row_on6 row_sel6 col3  a b c dco_unit
Xu6_4  vdd vdd_dco vss row_on6 row_sel6 col4  a b c dco_unit
Xu6_5  vdd vdd_dco vss row_on6 row_sel6 col5  a b c dco_unit
Xu6_6  vdd vdd_dco vss row_on6 row_sel6 col6  a b c dco_unit
Xu6_7  vdd vdd_dco vss row_on6 row_sel6 col7  a b c dco_unit
Xu6_8  vdd vdd_dco vss row_on6 row_sel6 col8  a b c dco_unit
Xu6_9  vdd vdd_dco vss row_on6 row_sel6 col9  a b c dco_unit
Xu6_10 vdd vdd_dco vss row_on6 row_sel6 col10 a b c dco_unit
Xu6_11 vdd vdd_dco vss row_on6 row_sel6 col11 a b c dco_unit
Xu6_12 vdd vdd_dco vss row_on6 row_sel6 col12 a b c dco_unit
Xu6_13 vdd vdd_dco vss row_on6 row_sel6 col13 a b c dco_unit
Xu6_14 vdd vdd_dco vss row_on6 row_sel6 col14 a b c dco_unit
Xu6_15 vdd vdd_dco vss row_on6 row_sel6 col15 a b c dco_unit
* row 7: units 112 .. 127 of the smart shifter's order (col0 first)
Xu7_0  vdd vdd_dco vss row_on7 row_sel7 col0  a b c dco_unit
Xu7_1  vdd vdd_dco vss row_on7 row_sel7 col1  a b c dco_unit
Xu7_2  vdd vdd_dco vss row_on7 row_sel7 col2  a b c dco_unit
Xu7_3  vdd vdd_dco vss row_on7 row_sel7 col3  a b c dco_unit
Xu7_4  vdd vdd_dco vss row_on7 row_sel7 col4  a b c dco_unit
Xu7_5  vdd vdd_dco vss row_on7 row_sel7 col5  a b c dco_unit
Xu7_6  vdd vdd_dco vss row_on7 row_sel7 col6  a b c dco_unit
Xu7_7  vdd vdd_dco vss row_on7 row_sel7 col7  a b c dco_unit
Xu7_8  vdd vdd_dco vss row_on7 row_sel7 col8  a b c dco_unit
Xu7_9  vdd vdd_dco vss row_on7 row_sel7 col9  a b c dco_unit
Xu7_10 vdd vdd_dco vss row_on7 row_sel7 col10 a b c dco_unit
Xu7_11 vdd vdd_dco vss row_on7 row_sel7 col11 a b c dco_unit
Xu7_12 vdd vdd_dco vss row_on7 row_sel7 col12 a b c dco_unit
Xu7_13 vdd vdd_dco vss row_on7 row_sel7 col13 a b c dco_unit
Xu7_14 vdd vdd_dco vss row_on7 row_sel7 col14 a b c dco_unit
Xu7_15 vdd vdd_dco vss row_on7 row_sel7 col15 a b c dco_unit

* --- base units: 28 always-on units in parallel per stage (28 : 128 of drive). The fixed loads
* (wires, fine row, taps) and the header's drop at the top compress the 5.6 : 1 of drive to 4.7 : 1
* in frequency: 2.18 GHz at the lowest code and 10.1 GHz at the highest at tt, 1.57 to 7.74 GHz
* at ss (bench dco, run dco_sweep; review R6 asks <= 2.2 and >= 9.2 at tt, >= 6.1 at ss).
* The same enable-at-the-rail stack as a unit, with the enables tied on (pmos to vss, nmos to vdd).
Npbe1 qa1 vss vdd_dco vdd_dco pmos_lvt l=20n nfin=56    $ 28 x Npe1 (2 fins)
Npbd1 qa2 a   qa1     vdd_dco pmos_lvt l=20n nfin=112   $ 28 x Npa1 (4 fins)
Npbo1 b   a   qa2     vdd_dco pmos_lvt l=20n nfin=112   $ 28 x Npa2
Nnbo1 b   a   ra2     vss     nmos_lvt l=20n nfin=112   $ 28 x Nna2
Nnbd1 ra2 a   ra1     vss     nmos_lvt l=20n nfin=112   $ 28 x Nna1
Nnbe1 ra1 vdd vss     vss     nmos_lvt l=20n nfin=56    $ 28 x Nne1
Npbe2 qb1 vss vdd_dco vdd_dco pmos_lvt l=20n nfin=56    $ stage B->C, as above
Npbd2 qb2 b   qb1     vdd_dco pmos_lvt l=20n nfin=112
Npbo2 c   b   qb2     vdd_dco pmos_lvt l=20n nfin=112
Nnbo2 c   b   rb2     vss     nmos_lvt l=20n nfin=112
Nnbd2 rb2 b   rb1     vss     nmos_lvt l=20n nfin=112
Nnbe2 rb1 vdd vss     vss     nmos_lvt l=20n nfin=56
Npbe3 qc1 vss vdd_dco vdd_dco pmos_lvt l=20n nfin=56    $ stage C->A, as above
Npbd3 qc2 c   qc1     vdd_dco pmos_lvt l=20n nfin=112
Npbo3 a   c   qc2     vdd_dco pmos_lvt l=20n nfin=112
Nnbo3 a   c   rc2     vss     nmos_lvt l=20n nfin=112
Nnbd3 rc2 c   rc1     vss     nmos_lvt l=20n nfin=112
Nnbe3 rc1 vdd vss     vss     nmos_lvt l=20n nfin=56
* --- fine row on stage A->B (falling edge of b): bit i = 2^i weak LSB units; dither = 1 LSB
Xf6 vss fine6 a b dco_fine w=64
Xf5 vss fine5 a b dco_fine w=32
Xf4 vss fine4 a b dco_fine w=16
Xf3 vss fine3 a b dco_fine w=8
Xf2 vss fine2 a b dco_fine w=4
Xf1 vss fine1 a b dco_fine w=2
Xf0 vss fine0 a b dco_fine w=1
Xfd vss dith  a b dco_fine w=1
* --- taps: two on phase a (divider, output buffer), matched dummies on b and c
Xtdiv vdd vdd_dco vss a ck_div  dco_tap
Xtout vdd vdd_dco vss a ck_out  dco_tap
Xtb1  vdd vdd_dco vss b tapb1   dco_tap
Xtb2  vdd vdd_dco vss b tapb2   dco_tap
Xtc1  vdd vdd_dco vss c tapc1   dco_tap
Xtc2  vdd vdd_dco vss c tapc2   dco_tap
* --- wire loads. Ring phases: each runs along 12 rows (8 matrix, 3 base, 1 fine) of 12.8 um
* (16 units x 0.8 um) plus a 6.5 um spine: about 160 um. Row lines span a row (13 um), column
* lines the 8 matrix rows (4.3 um, taken as 5), fine bits about half the fine row (6 um).
Cw_a a vss {cw + 160*cwl}
Cw_b b vss {cw + 160*cwl}
Cw_c c vss {cw + 160*cwl}
Cw_row_on7  row_on7  vss {cw + 13*cwl}
Cw_row_sel7 row_sel7 vss {cw + 13*cwl}
Cw_row_on6  row_on6  vss {cw + 13*cwl}
Cw_row_sel6 row_sel6 vss {cw + 13*cwl}
Cw_row_on5  row_on5  vss {cw + 13*cwl}
Cw_row_sel5 row_sel5 vss {cw + 13*cwl}
Cw_row_on4  row_on4  vss {cw + 13*cwl}
Cw_row_sel4 row_sel4 vss {cw + 13*cwl}
Cw_row_on3  row_on3  vss {cw + 13*cwl}
Cw_row_sel3 row_sel3 vss {cw + 13*cwl}
Cw_row_on2  row_on2  vss {cw + 13*cwl}
Cw_row_sel2 row_sel2 vss {cw + 13*cwl}
Cw_row_on1  row_on1  vss {cw + 13*cwl}
Cw_row_sel1 row_sel1 vss {cw + 13*cwl}
Cw_row_on0  row_on0  vss {cw + 13*cwl}
Cw_row_sel0 row_sel0 vss {cw + 13*cwl}
Cw_col15 col15 vss {cw + 5*cwl}
Cw_col14 col14 vss {cw + 5*cwl}
Cw_col13 col13 vss {cw + 5*cwl}
Cw_col12 col12 vss {cw + 5*cwl}
Cw_col11 col11 vss {cw + 5*cwl}
Cw_col10 col10 vss {cw + 5*cwl}
Cw_col9  col9  vss {cw + 5*cwl}
Cw_col8  col8  vss {cw + 5*cwl}
Cw_col7  col7  vss {cw + 5*cwl}
Cw_col6  col6  vss {cw + 5*cwl}
Cw_col5  col5  vss {cw + 5*cwl}
Cw_col4  col4  vss {cw + 5*cwl}
Cw_col3  col3  vss {cw + 5*cwl}
Cw_col2  col2  vss {cw + 5*cwl}
Cw_col1  col1  vss {cw + 5*cwl}
Cw_col0  col0  vss {cw + 5*cwl}
Cw_fine6 fine6 vss {cw + 6*cwl}
Cw_fine5 fine5 vss {cw + 6*cwl}
Cw_fine4 fine4 vss {cw + 6*cwl}
Cw_fine3 fine3 vss {cw + 6*cwl}
Cw_fine2 fine2 vss {cw + 6*cwl}
Cw_fine1 fine1 vss {cw + 6*cwl}
Cw_fine0 fine0 vss {cw + 6*cwl}
Cw_dith dith vss {cw + 6*cwl}
* base units' stack nodes: 28 units' local wires each
Cw_qa1 qa1 vss {28*cw}
Cw_qa2 qa2 vss {28*cw}
Cw_ra1 ra1 vss {28*cw}
Cw_ra2 ra2 vss {28*cw}
Cw_qb1 qb1 vss {28*cw}
Cw_qb2 qb2 vss {28*cw}
Cw_rb1 rb1 vss {28*cw}
Cw_rb2 rb2 vss {28*cw}
Cw_qc1 qc1 vss {28*cw}
Cw_qc2 qc2 vss {28*cw}
Cw_rc1 rc1 vss {28*cw}
Cw_rc2 rc2 vss {28*cw}
Cw_ck_div ck_div vss {cw}
Cw_ck_out ck_out vss {cw}
Cw_tapb1 tapb1 vss {cw}
Cw_tapb2 tapb2 vss {cw}
Cw_tapc1 tapc1 vss {cw}
Cw_tapc2 tapc2 vss {cw}
Cw_vdd_dco vdd_dco vss {cw}
Cw_vdd vdd vss {cw}
.ends dco
