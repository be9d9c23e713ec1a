.subckt dco_noise_cell vdd vddl s_row_on3 s_row_on2 s_row_on1 s_row_on0 s_row_sel3 s_row_sel2 s_row_sel1 s_row_sel0 s_col7 s_col6 s_col5 s_col4 s_col3 s_col2 s_col1 s_col0 s_fine7 s_fine6 s_fine5 s_fine4 s_fine3 s_fine2 s_fine1 s_fine0 s_dith
* The DCO with its bias block and header, as the DCO bench drives and loads it: each control
* line from a kit INVx2 fed through 100 ohm, ck_div into a kit INVx1, ck_out into a kit BUFx4
* and the tile's 20 fF. The control levels come in on s_*, inverted by the drivers.

* BLOCKS
Xbias vdd 0 vdd_dco bias
Xdco vdd vdd_dco 0 row_on3 row_on2 row_on1 row_on0 row_sel3 row_sel2 row_sel1 row_sel0 col7 col6 col5 col4 col3 col2 col1 col0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith ck_div ck_out dco

* CONTROL DRIVERS
Rs_row_on3 s_row_on3 d_row_on3 100    $ the logic's output resistance
Xb_row_on3 d_row_on3 vddl 0 row_on3 INVx2_ASAP7_75t_L_cdl
Cw_d_row_on3 d_row_on3 0 {cw}
Rs_row_on2 s_row_on2 d_row_on2 100
Xb_row_on2 d_row_on2 vddl 0 row_on2 INVx2_ASAP7_75t_L_cdl
Cw_d_row_on2 d_row_on2 0 {cw}
Rs_row_on1 s_row_on1 d_row_on1 100
Xb_row_on1 d_row_on1 vddl 0 row_on1 INVx2_ASAP7_75t_L_cdl
Cw_d_row_on1 d_row_on1 0 {cw}
Rs_row_on0 s_row_on0 d_row_on0 100
Xb_row_on0 d_row_on0 vddl 0 row_on0 INVx2_ASAP7_75t_L_cdl
Cw_d_row_on0 d_row_on0 0 {cw}
Rs_row_sel3 s_row_sel3 d_row_sel3 100
Xb_row_sel3 d_row_sel3 vddl 0 row_sel3 INVx2_ASAP7_75t_L_cdl
Cw_d_row_sel3 d_row_sel3 0 {cw}
Rs_row_sel2 s_row_sel2 d_row_sel2 100
Xb_row_sel2 d_row_sel2 vddl 0 row_sel2 INVx2_ASAP7_75t_L_cdl
Cw_d_row_sel2 d_row_sel2 0 {cw}
Rs_row_sel1 s_row_sel1 d_row_sel1 100
Xb_row_sel1 d_row_sel1 vddl 0 row_sel1 INVx2_ASAP7_75t_L_cdl
Cw_d_row_sel1 d_row_sel1 0 {cw}
Rs_row_sel0 s_row_sel0 d_row_sel0 100
Xb_row_sel0 d_row_sel0 vddl 0 row_sel0 INVx2_ASAP7_75t_L_cdl
Cw_d_row_sel0 d_row_sel0 0 {cw}
Rs_col7 s_col7 d_col7 100
Xb_col7 d_col7 vddl 0 col7 INVx2_ASAP7_75t_L_cdl
Cw_d_col7 d_col7 0 {cw}
Rs_col6 s_col6 d_col6 100
Xb_col6 d_col6 vddl 0 col6 INVx2_ASAP7_75t_L_cdl
Cw_d_col6 d_col6 0 {cw}
Rs_col5 s_col5 d_col5 100
Xb_col5 d_col5 vddl 0 col5 INVx2_ASAP7_75t_L_cdl
Cw_d_col5 d_col5 0 {cw}
Rs_col4 s_col4 d_col4 100
Xb_col4 d_col4 vddl 0 col4 INVx2_ASAP7_75t_L_cdl
Cw_d_col4 d_col4 0 {cw}
Rs_col3 s_col3 d_col3 100
Xb_col3 d_col3 vddl 0 col3 INVx2_ASAP7_75t_L_cdl
Cw_d_col3 d_col3 0 {cw}
Rs_col2 s_col2 d_col2 100
Xb_col2 d_col2 vddl 0 col2 INVx2_ASAP7_75t_L_cdl
Cw_d_col2 d_col2 0 {cw}
Rs_col1 s_col1 d_col1 100
Xb_col1 d_col1 vddl 0 col1 INVx2_ASAP7_75t_L_cdl
Cw_d_col1 d_col1 0 {cw}
Rs_col0 s_col0 d_col0 100
Xb_col0 d_col0 vddl 0 col0 INVx2_ASAP7_75t_L_cdl
Cw_d_col0 d_col0 0 {cw}
Rs_fine7 s_fine7 d_fine7 100
Xb_fine7 d_fine7 vddl 0 fine7 INVx2_ASAP7_75t_L_cdl
Cw_d_fine7 d_fine7 0 {cw}
Rs_fine6 s_fine6 d_fine6 100
Xb_fine6 d_fine6 vddl 0 fine6 INVx2_ASAP7_75t_L_cdl
Cw_d_fine6 d_fine6 0 {cw}
Rs_fine5 s_fine5 d_fine5 100
Xb_fine5 d_fine5 vddl 0 fine5 INVx2_ASAP7_75t_L_cdl
Cw_d_fine5 d_fine5 0 {cw}
Rs_fine4 s_fine4 d_fine4 100
Xb_fine4 d_fine4 vddl 0 fine4 INVx2_ASAP7_75t_L_cdl
Cw_d_fine4 d_fine4 0 {cw}
Rs_fine3 s_fine3 d_fine3 100
Xb_fine3 d_fine3 vddl 0 fine3 INVx2_ASAP7_75t_L_cdl
Cw_d_fine3 d_fine3 0 {cw}
Rs_fine2 s_fine2 d_fine2 100
Xb_fine2 d_fine2 vddl 0 fine2 INVx2_ASAP7_75t_L_cdl
Cw_d_fine2 d_fine2 0 {cw}
Rs_fine1 s_fine1 d_fine1 100
Xb_fine1 d_fine1 vddl 0 fine1 INVx2_ASAP7_75t_L_cdl
Cw_d_fine1 d_fine1 0 {cw}
Rs_fine0 s_fine0 d_fine0 100
Xb_fine0 d_fine0 vddl 0 fine0 INVx2_ASAP7_75t_L_cdl
Cw_d_fine0 d_fine0 0 {cw}
Rs_dith s_dith d_dith 100
Xb_dith d_dith vddl 0 dith INVx2_ASAP7_75t_L_cdl
Cw_d_dith d_dith 0 {cw}

* TAP LOADS
Xldiv ck_div vddl 0 ldiv INVx1_ASAP7_75t_L_cdl   $ the divider's first cell stands in
Cldiv ldiv 0 1f
Xlout ck_out vddl 0 lout BUFx4_ASAP7_75t_L_cdl   $ the output buffer stands in
Clout lout 0 20f                               $ the tile's clock load
.ends dco_noise_cell
