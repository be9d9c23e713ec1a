# Crossings of the specification's ranges

Each analog block's shortest bench, once, at the crossings of the specification's ranges that the three locked corners leave out (slow and cold; fast and hot at the low supply; passives against transistors), with the locked corners tt, ss and ff from the same run beside them. Every figure is from the schematic (pre-layout transistor netlists with estimated wire loads); none is from the model.

- Run: 2026-12-21 03:12 UTC, `make crossings` (each bench as `signoff sim tools/crossings.toml BENCH --corner C`, two at a time), at commit 061bba09be88.
- Configuration: tools/crossings.toml, the project's configuration whole with these corners added; not in signoff/, so CI does not run it.

## Corners

| corner | kind | process | vdd (V) | temp (C) | res_scale | cap_scale | divider top clock, apertures (rise, fall) |
|---|---|---|---|---|---|---|---|
| tt | locked | tt | 0.7 | 25 | 1.0 | 1.0 | the divider bench's table |
| ss | locked | ss | 0.665 | 105 | 1.2 | 1.2 | the divider bench's table |
| ff | locked | ff | 0.735 | 0 | 0.8 | 0.8 | the divider bench's table |
| ss_cold | crossing | ss | 0.665 | 0 | 1.2 | 1.2 | 8.6 GHz, 37.5 ps, 31.5 ps |
| ff_hot_low | crossing | ff | 0.665 | 105 | 0.8 | 0.8 | 10.0 GHz, 29.5 ps, 26.5 ps |
| ff_rc_slow | crossing | ff | 0.735 | 0 | 1.2 | 1.2 | 11.9 GHz, 24.5 ps, 22.5 ps |
| ss_rc_fast | crossing | ss | 0.665 | 105 | 0.8 | 0.8 | 7.8 GHz, 39.5 ps, 32.5 ps |

## Rows

Each row of these benches with its limit; the figure at each corner and signoff's verdict (met, missed, or not measured when the bench stopped).

| row | figure | limit | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_slow | ss_rc_fast |
|---|---|---|---|---|---|---|---|---|---|
| f_low | dco.f_low_ghz | <= 3 GHz | 1.916 met | 1.414 met | 2.321 met | 1.634 met | 1.817 met | 2.308 met | 1.416 met |
| f_high | dco.f_high_ghz | >= 6 GHz | 10.09 met | 7.721 met | 12.1 met | 8.508 met | 9.936 met | 11.81 met | 7.777 met |
| band_overlap | dco.overlap_ratio | >= 1 | 2.615 met | 2.44 met | 2.784 met | 2.523 met | 2.604 met | 2.753 met | 2.431 met |
| outbuf_duty | outbuf.outbuf_duty_pct | >= 45 and <= 55 % | 49.57 met | 48.75 met | 49.87 met | 49.3 met | 49.49 met | 50.01 met | 48.68 met |
| tdc_zero | tdc.tdc_zero_code | >= 15.5 and <= 16.5 | 16.15 met | 16.22 met | 15.96 met | 16.37 met | 16.02 met | 16.27 met | 16 met |
| div_count | divider.div_count_ok | >= 1 | 1 met | 1 met | 1 met | 1 met | 1 met | 1 met | 1 met |
| div_restart | divider.restart_err_frac | >= -0.5 and <= 0.5 | -0.363 met | -0.3262 met | -0.3852 met | -0.3368 met | -0.3617 met | -0.3798 met | -0.3297 met |
| div_count_alone | divcount.div_count_ok | >= 1 |  |  |  | 1 met | 1 met | 1 met | 1 met |

## Figures of bench dco

| figure | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_slow | ss_rc_fast |
|---|---|---|---|---|---|---|---|
| bias_iref_ua | 22.91 | 19.56 | 29.06 | 16.69 | 30.64 | 15.59 | 25.5 |
| bias_start_ns | 21.28 | 40.74 | 10.34 | 28.64 | 18.23 | 12.09 | 23.01 |
| sec_sweep | 73.64 | 81.64 | 100.3 | 91.73 | 131 | 160 | 99.62 |
| f_low_ghz | 1.916 | 1.414 | 2.321 | 1.634 | 1.817 | 2.308 | 1.416 |
| f_high_ghz | 10.09 | 7.721 | 12.1 | 8.508 | 9.936 | 11.81 | 7.777 |
| kc_mhz | 238.2 | 184.6 | 284.3 | 200.6 | 237 | 276.7 | 186.1 |
| overlap_ratio | 2.615 | 2.44 | 2.784 | 2.523 | 2.604 | 2.753 | 2.431 |
| overlap_n0 | 2.615 | 2.44 | 2.784 | 2.523 | 2.604 | 2.753 | 2.431 |
| kc_n0_mhz | 268 | 199.8 | 316.8 | 227.1 | 256.4 | 319.6 | 200.5 |
| kf_n0_mhz | 2.749 | 1.911 | 3.459 | 2.247 | 2.618 | 3.45 | 1.912 |
| overlap_n7 | 2.783 | 2.596 | 2.907 | 2.711 | 2.722 | 2.909 | 2.585 |
| kc_n7_mhz | 256.7 | 196.8 | 307.4 | 217 | 253.2 | 302.5 | 198.4 |
| kf_n7_mhz | 2.802 | 2.003 | 3.504 | 2.307 | 2.703 | 3.45 | 2.012 |
| overlap_n15 | 2.788 | 2.607 | 2.903 | 2.748 | 2.709 | 2.918 | 2.588 |
| kc_n15_mhz | 240.8 | 186.3 | 287 | 201.4 | 239.6 | 279.1 | 188.6 |
| kf_n15_mhz | 2.632 | 1.904 | 3.267 | 2.17 | 2.545 | 3.193 | 1.913 |
| overlap_n23 | 2.749 | 2.592 | 2.831 | 2.748 | 2.655 | 2.909 | 2.55 |
| kc_n23_mhz | 223.8 | 172.4 | 269.4 | 184.6 | 223.7 | 253.7 | 176.1 |
| kf_n23_mhz | 2.413 | 1.753 | 2.99 | 1.989 | 2.329 | 2.895 | 1.761 |
| overlap_n31 | 2.725 | 2.54 | 2.833 | 2.691 | 2.61 | 2.933 | 2.514 |
| kc_n31_mhz | 203.6 | 160.3 | 241.3 | 172.7 | 205.9 | 224.9 | 162.9 |
| kf_n31_mhz | 2.175 | 1.597 | 2.681 | 1.823 | 2.107 | 2.587 | 1.606 |
| kf_mhz | 2.632 | 1.753 | 3.267 | 1.989 | 2.545 | 3.193 | 1.761 |
| header_drop_top_mv | 32.8 | 30.01 | 36.07 | 29.2 | 30.21 | 52.31 | 26.1 |
| header_drop_low_mv | 6.315 | 5.932 | 6.843 | 5.638 | 5.858 | 9.487 | 5.118 |
| f_n0_ghz | 1.916 | 1.414 | 2.321 | 1.634 | 1.817 | 2.308 | 1.416 |
| f_n1_ghz | 2.184 | 1.614 | 2.638 | 1.862 | 2.073 | 2.628 | 1.617 |
| f_n7_ghz | 3.767 | 2.819 | 4.534 | 3.201 | 3.616 | 4.502 | 2.826 |
| f_n8_ghz | 4.023 | 3.015 | 4.842 | 3.418 | 3.869 | 4.805 | 3.024 |
| f_n15_ghz | 5.769 | 4.365 | 6.924 | 4.889 | 5.6 | 6.845 | 4.383 |
| f_n16_ghz | 6.01 | 4.551 | 7.211 | 5.091 | 5.84 | 7.124 | 4.572 |
| f_n23_ghz | 7.624 | 5.816 | 9.136 | 6.449 | 7.463 | 8.988 | 5.848 |
| f_n24_ghz | 7.848 | 5.989 | 9.405 | 6.633 | 7.687 | 9.241 | 6.024 |
| f_n31_ghz | 9.336 | 7.162 | 11.18 | 7.882 | 9.195 | 10.94 | 7.21 |
| f_n32_ghz | 9.539 | 7.322 | 11.42 | 8.055 | 9.401 | 11.16 | 7.373 |
| fit_f0_ghz | 1.937 | 1.422 | 2.35 | 1.65 | 1.833 | 2.345 | 1.424 |
| fit_k1_mhz | 271.9 | 205.6 | 325 | 231.1 | 262.6 | 322.5 | 206.2 |
| fit_k2_khz | -989.3 | -503.3 | -1216 | -947.7 | -605.3 | -1371 | -469.5 |
| fit_k3_hz | -4015 | -5938 | -4429 | -1787 | -7945 | -5045 | -6132 |
| fit_kf_mhz | 2.515 | 1.808 | 3.128 | 2.074 | 2.426 | 3.056 | 1.816 |
| fit_rms_mhz | 30.79 | 19.8 | 41.07 | 24.46 | 28.73 | 44.76 | 19.32 |
| fit_max_mhz | 50.11 | 33.71 | 66.16 | 40.59 | 47.69 | 70.47 | 33.43 |
| preset_n | 15 | 23 | 10 | 19 | 15 | 11 | 23 |
| preset_fine | 89 | 105 | 161 | 152 | 158 | 91 | 86 |
| f_preset_ghz | 6.014 | 6.007 | 6.03 | 6.017 | 6.016 | 6.016 | 6.005 |
| preset_error_mhz | 13.92 | 6.76 | 29.6 | 17.31 | 15.65 | 15.74 | 4.937 |
| fit_error_6g_mhz | 11.47 | 5.001 | 52.09 | 15.8 | 23.09 | 17.92 | 4.435 |
| power_mw | 1.083 | 0.9097 | 1.357 | 0.8544 | 1.147 | 1.328 | 0.9187 |
| vdd_dco_6g_v | 0.6808 | 0.6417 | 0.7177 | 0.6449 | 0.6467 | 0.7106 | 0.6448 |
| sec_6g | 10.01 | 11.71 | 27.59 | 14.45 | 12.33 | 37.12 | 10.12 |
| sec_per_ns_6g | 8.342 | 9.758 | 22.99 | 12.04 | 10.28 | 30.93 | 8.433 |

## Figures of bench tdc

| figure | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_slow | ss_rc_fast |
|---|---|---|---|---|---|---|---|
| tdc_step_ps | 7.309 | 10.08 | 5.599 | 9.259 | 6.748 | 5.595 | 10.05 |
| tdc_zero_code | 16.15 | 16.22 | 15.96 | 16.37 | 16.02 | 16.27 | 16 |
| tdc_offset_ps | 1.067 | 2.228 | -0.2383 | 3.417 | 0.1286 | 1.51 | -0.0294 |
| tdc_range_ps | 226.6 | 312.6 | 173.6 | 287 | 209.2 | 173.4 | 311.6 |
| tdc_dnl_max | 0.1711 | 0.14 | 0.1753 | 0.3543 | 0.2677 | 0.1957 | 0.2415 |
| tdc_code_zero | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| tdc_hold_ps | 154.3 | 216.2 | 118.5 | 197.3 | 146.5 | 118.9 | 215.4 |
| tdc_aperture_even_ps | 16.43 | 23.55 | 11.29 | 23.84 | 13.84 | 13.31 | 20.49 |
| tdc_aperture_odd_ps | 17.2 | 24.06 | 11.97 | 26.41 | 15.14 | 14.12 | 21.98 |
| tdc_slice_err_ps | -0.5862 | -0.8297 | -0.4193 | -1.091 | -0.5987 | -0.5906 | -0.6206 |
| tdc_mm_3sigma_ps | 7.428 | 10.76 | 5.188 | 11.05 | 7.061 | 5.189 | 10.76 |
| tdc_power_mw | 0.02177 | 0.01975 | 0.02601 | 0.01789 | 0.02319 | 0.02611 | 0.01966 |

## Figures of bench divider

| figure | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_slow | ss_rc_fast |
|---|---|---|---|---|---|---|---|
| div_count_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div_fmax_ghz | 10.2 | 7.8 | 12.2 | 8.6 | 10 | 11.9 | 7.8 |
| restart_err_ps | -121 | -108.7 | -128.4 | -112.3 | -120.6 | -126.6 | -109.9 |
| restart_err_frac | -0.363 | -0.3262 | -0.3852 | -0.3368 | -0.3617 | -0.3798 | -0.3297 |
| restart_err_frac_min | -0.363 | -0.3262 | -0.3852 | -0.3368 | -0.3617 | -0.3798 | -0.3297 |
| restart_err_frac_max | 0.213 | 0.2926 | 0.1629 | 0.2668 | 0.1986 | 0.1563 | 0.2867 |
| div_delay_ps | 17.07 | 22.24 | 13.87 | 19.61 | 16.64 | 13.88 | 22.26 |
| div_width_ps | 211.9 | 263 | 168.1 | 238.1 | 215.6 | 172.2 | 263 |
| power_mw | 0.02083 | 0.01977 | 0.02457 | 0.01688 | 0.02274 | 0.02457 | 0.01976 |

## Figures of bench outbuf

| figure | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_slow | ss_rc_fast |
|---|---|---|---|---|---|---|---|
| outbuf_duty_pct | 49.57 | 48.75 | 49.87 | 49.3 | 49.49 | 50.01 | 48.68 |
| outbuf_power_mw | 0.08475 | 0.08602 | 0.08385 | 0.08462 | 0.06985 | 0.1099 | 0.06494 |
| outbuf_rise_ps | 17.01 | 28.33 | 11.14 | 24.04 | 14.23 | 14.52 | 21.47 |
| outbuf_fall_ps | 16.97 | 26.98 | 11.36 | 23.79 | 14.03 | 14.97 | 20.54 |
| outbuf_delay_ps | 34.03 | 46.93 | 26.21 | 43.24 | 31.17 | 28.33 | 43.19 |
| outbuf_duty_in_pct | 50.45 | 50.38 | 50.48 | 50.44 | 50.39 | 50.48 | 50.38 |

## Figures of bench divcount

| figure | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_slow | ss_rc_fast |
|---|---|---|---|---|---|---|---|
| div_count_ok |  |  |  | 1 | 1 | 1 | 1 |
| div_fmax_ghz |  |  |  | 8.6 | 10 | 11.9 | 7.8 |
| div_delay_ps |  |  |  | 19.61 | 16.64 | 13.88 | 22.26 |
| div_width_ps |  |  |  | 238.1 | 215.6 | 172.2 | 263 |

## Runs

CPU seconds of each run: signoff, the bench script and its ngspice processes together. `signoff sim` exits 1 when its bench failed and also when a row was missed.

| bench | corner | exit | CPU s | wall s | failure |
|---|---|---|---|---|---|
| dco | tt | 0 | 89.0 | 88.7 |  |
| tdc | tt | 0 | 51.8 | 26.8 |  |
| divider | tt | 0 | 83.5 | 83.7 |  |
| outbuf | tt | 0 | 2.6 | 2.8 |  |
| dco | ss | 0 | 96.5 | 96.5 |  |
| tdc | ss | 0 | 90.4 | 47.0 |  |
| divider | ss | 0 | 128.6 | 129.2 |  |
| outbuf | ss | 0 | 4.2 | 4.3 |  |
| dco | ff | 0 | 132.4 | 132.4 |  |
| tdc | ff | 0 | 89.3 | 45.4 |  |
| divider | ff | 0 | 85.9 | 86.2 |  |
| outbuf | ff | 0 | 3.1 | 3.4 |  |
| dco | ss_cold | 0 | 109.9 | 109.9 |  |
| tdc | ss_cold | 0 | 114.1 | 58.2 |  |
| divider | ss_cold | 0 | 143.6 | 144.0 |  |
| outbuf | ss_cold | 0 | 5.3 | 5.3 |  |
| divcount | ss_cold | 0 | 40.9 | 40.9 |  |
| dco | ff_hot_low | 0 | 148.7 | 148.7 |  |
| tdc | ff_hot_low | 0 | 80.3 | 40.8 |  |
| divider | ff_hot_low | 0 | 111.3 | 111.5 |  |
| outbuf | ff_hot_low | 0 | 5.1 | 4.9 |  |
| divcount | ff_hot_low | 0 | 29.4 | 29.0 |  |
| dco | ff_rc_slow | 0 | 202.2 | 203.7 |  |
| tdc | ff_rc_slow | 0 | 116.1 | 59.2 |  |
| divider | ff_rc_slow | 0 | 119.6 | 120.2 |  |
| outbuf | ff_rc_slow | 0 | 5.1 | 5.3 |  |
| divcount | ff_rc_slow | 0 | 37.3 | 37.6 |  |
| dco | ss_rc_fast | 0 | 115.1 | 114.9 |  |
| tdc | ss_rc_fast | 0 | 71.4 | 36.4 |  |
| divider | ss_rc_fast | 0 | 101.5 | 101.0 |  |
| outbuf | ss_rc_fast | 0 | 3.2 | 3.0 |  |
| divcount | ss_rc_fast | 0 | 27.7 | 27.2 |  |

CPU seconds in all: 2445.

## What the run shows

Written from the run named at the top of this page (schematic figures; the loop and model benches
were not run at the crossings, so no loop row is judged there). The divider is the third attempt
(the note "divider: first div edge after restart up to 0.66 T_dco early", Fix (third attempt)):
the release is taken by the first ck edge of either polarity, and the bench releases 8 ps either
side of two apertures, one at a ck rise and one at a ck fall.

- **Every row is met at every corner of the run**, the divider's div_restart included; no bench
  stopped. 2,445 CPU s in all, two benches at a time (the TDC bench alone).
- **The locked corners:** the divider bench gives at tt, ss and ff each release's first div edge
  as the third attempt's table in that note, to the digit (restart_err_frac -0.363 / -0.326 /
  -0.385). Its restart deck now has 1 Gohm from every node (`rshunt=1e9`), which moves tt's worst
  from -0.36293 to -0.36299 and the divider's power from 20.62 to 20.83 uW (divider bench at tt
  without and with the option, 21 December 2026). The DCO, TDC and output buffer figures are those
  of this page's earlier runs (2026-12-21 01:57 UTC at 97e5ed972efc, the first divider; 02:44 UTC
  at d8957f1069a0) to every digit printed, apart from the DCO bench's own run times (sec_*).
- **Divider at the crossings:** it counts N = 23 and 12 right at each crossing's DCO top (8.6,
  10.0, 11.9, 7.8 GHz), in the divider bench and in its count deck alone (bench divcount).
  div_restart is met everywhere: earliest first div edge -0.337 T_dco (ss_cold), -0.362
  (ff_hot_low), -0.380 (ff_rc_slow), -0.330 (ss_rc_fast); latest +0.267, +0.199, +0.156, +0.287;
  the extremes of all seven corners are -0.385 (ff) and +0.293 (ss). The restart deck finds its
  operating point at ss_cold; a scratch copy of the bench without the shunts also converges there
  and gives -0.33668 against -0.33676 with them (power 16.71 against 16.88 uW), so the third
  attempt's restart deck does not need the option at ss_cold (the note "divider: no operating
  point for the restart deck at ss, 0 C").
- **The restart apertures at the crossings** (release-phase sweeps at N = 24 in 3 ps steps,
  scratch decks with the bench's drivers and options, 21 December 2026, ps before the ck source's
  step): rising 36 to 39 (ss_cold), 28 to 31 (ff_hot_low), 23 to 26 (ff_rc_slow), 38 to 41
  (ss_rc_fast); falling 30 to 33, 24.5 to 25.5, 21 to 24, 31 to 34. The bench used the middle of
  each bracket (tools/crossings.toml).
- **A release within a picosecond of the falling aperture is taken a whole ck period late.** At
  ff_hot_low, N = 24, a release 25.0 ps before the ck source's rising step was taken neither by
  that ck fall nor by the next ck rise but by the ck fall one period later: first div edge +0.720
  T_dco, outside R3's 0.5. 24.5 ps gave +0.224 (the next rise took it), 25.5 ps -0.277 (the fall
  took it). The bench's releases sit 8 ps either side of each aperture and do not see it (the note
  "divider: a release at the falling aperture taken one ck period late").
- **The divider bench's count clocks against the DCO's tops:** 10.2 (tt), 7.8 (ss) and 12.2 GHz
  (ff), at or above the DCO's tops there, 10.09, 7.72 and 12.10 GHz; the divider counts right at
  all three. They were 9.5, 6.5 and 12.0 GHz, under those tops, before this run.
- **DCO with bias and header:** f_low, f_high and band_overlap met at every crossing. The top of
  the range is least at ss_rc_fast, 7.78 GHz (ss 7.72), and the least overlap is there too, 2.43
  (ss 2.44). Slow and cold runs faster than slow and hot (8.51 against 7.72 GHz at the top);
  fast and hot at the low supply runs near tt (9.94 against 10.09 GHz).
- **Bias:** the reference current follows the resistor: 15.6 uA at ff_rc_slow (29.1 at ff), 25.5
  at ss_rc_fast (19.6 at ss). With the smaller current the header drops 52 mV at the top code at
  ff_rc_slow (36 at ff); the DCO's rows still hold there. Start-up 12 to 29 ns at the crossings
  (41 at ss). These figures have no row of their own.
- **TDC:** tdc_zero met everywhere, 15.96 to 16.37; ss_cold comes closest to the limit (0.13 code
  inside 16.5), with the largest DNL of any corner (0.35; 0.14 to 0.18 at the locked corners) and
  a 3-sigma mismatch offset of 11.05 ps, above ss's 10.76. The static phase row adds that offset to
  the loop's settled error. The step, 5.60 to 10.08 ps, keeps M at 6 GHz (166.7 ps over the step)
  between 16.5 and 29.8, inside the normalisation's accepted 12 to 31.
- **Output buffer:** duty 48.68 to 50.01 % at the crossings, least at ss_rc_fast.
- No circuit was changed.
