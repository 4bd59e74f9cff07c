# Crossed corners

The three locked corners pair slow devices with the hot end and the low supply, and fast devices with the cold end and the high supply. The specification's ranges (0.7 V ±5%, 0 to 105 °C, resistors and capacitors ±20%) also allow corners that cross those pairings. Each leaf block's shortest testbench was run at four such crossings, outside CI, to find any block that works only at the pairings that sign-off checks. Every figure in this note is from a schematic (transistor) simulation on ngspice, and the run that made it is named beside it.

## Crossings

| crossing | models | vdd | temperature | rspread and cspread |
|---|---|---|---|---|
| ss_0p665v_0c | ss | 0.665 V | 0 °C | 1.2 |
| ff_0p665v_105c | ff | 0.665 V | 105 °C | 0.8 |
| ss_0p665v_105c_rc0p8 | ss | 0.665 V | 105 °C | 0.8 |
| ff_0p735v_0c_rc1p2 | ff | 0.735 V | 0 °C | 1.2 |

The first two keep the passive spread of the locked corner with the same models, so only the temperature (and for ff the supply) moves. The last two keep the supply and temperature of ss_0p665v_105c and ff_0p735v_0c and put the passives at the opposite end. The locked corners in signoff/farpel.limits.toml are not changed by any of this.

Note that the slow cold crossing is not the milder slow case for every path. The shift clock of rx_demux8, a chain of nine one-fin inverters, comes 64.4 ps after ck8 falls at ss_0p665v_0c and 58.5 ps at ss_0p665v_105c_rc0p8 (rx_demux8_tb.sp, schematic).

## Running the crossings

Run every block at every crossing from the repository root:

```
.venv/bin/python scripts/crossed_corners.py
```

| option | use |
|---|---|
| `--blocks NAME ...` | run only these leaf blocks |
| `--crossings NAME ...` | run only these crossings |
| `--jobs N` | ngspice runs at once (default 2) |
| `--table` | print the table of the stored runs again, without running anything |

Each run has its own folder, build/crossed/CROSSING/BLOCK/, with the deck header, the deck, the ngspice log and result.json. Every ngspice run uses one thread. The blocks under redesign (tx_pwm, tx_mux2 and rx_sdelay) are started after the others, and a deck is read when its run starts, so result.json records the blob of the bench and of every circuit it includes, and whether each matches HEAD. A run fails when ngspice fails, when a measure fails, when a figure that a check needs is missing, or when a check misses. The script prints the CPU seconds of every run, failed runs included, and exits with 1 when any run fails.

## Benches and checks

The shortest bench of each leaf is its own block testbench. The benches print figures but most have no pass or fail of their own, so the script holds each one to the checks below, which show that the block does its job. They are functional checks, not the specification's limits.

| block | testbench | the block works when |
|---|---|---|
| tx_clkdiv | tx_clkdiv_tb.sp | ck4 period 250 ±10 ps, ck2 period 500 ±10 ps, ck1 high for 500 ±10 ps, reset holds every output below 0.1 V, the random-start copies follow within 1 ps |
| rx_clkdiv | rx_clkdiv_tb.sp | as tx_clkdiv |
| tx_ser16 | tx_ser16_tb.sp | 96 bits checked, no bit errors |
| tx_driver | tx_driver_tb.sp | pad swing above 0.1 V each way, far end follows, both delays measured and below 62.5 ps |
| rx_term | rx_term_tb.sp | differential input 50 to 200 Ω, disabled input more than twice the enabled one at 8 GHz, calibration short 160 to 640 Ω |
| rx_cmp | rx_cmp_tb.sp | threshold monotonic in the trim code (codes 0, 16, 30 to 34, 48, 63), every decision timed, 5 mV decision within 62.5 ps |
| rx_demux8 | rx_demux8_tb.sp | 21 words checked, no bit errors |
| clk_rx_amp | clk_rx_amp_tb.sp | swing above 90% at spine tap 8 from the clock route and from 60 mV sines, duty error within 5 ps at tap 8 and at ckd |
| tx_pwm | tx_pwm_tb.sp | crossing monotonic in the code (no reversals), complement window open at code 31 |
| tx_mux2 | tx_mux2_tb.sp | 62 bits checked, no bit errors at code 20 or code 0 |
| rx_sdelay | rx_sdelay_tb.sp | delay monotonic in the code (no reversals), ckd high and low for more than 40 ps under 4-code steps |

The ±10 ps on the divider periods leaves room for duty error only, because a missed or extra ck8 edge moves them by 125 ps. The calibration short is found from the pad difference with and without it, since the bench pulls the pads apart from 0.45 V and 0.25 V through 1 kΩ each.

## Results

Every row below is a schematic result of `.venv/bin/python scripts/crossed_corners.py` with the options in the command column, run from the repository root. Figures are printed as the bench names them, and a value with a p suffix is in picoseconds. A figure shown after a failed run can be a value that ngspice set before the analysis failed (the random-start offset of a divider bench that never simulated) or one timed on the wrong edge (the latency of the rx_demux8 run at ss_0p665v_0c). The divider runs at 0.665 V and the rx_demux8 run at ss_0p665v_0c were made twice, because the first pass of the script did not yet record the CPU time of a failed run. Both passes failed the same way, and the table gives the second.

| block | crossing | command | key figures | result | CPU s |
|---|---|---|---|---|---|
| tx_clkdiv | ss_0p665v_0c | `--blocks tx_clkdiv --crossings ss_0p665v_0c` | ck4_rise_ps -, ck1_rise_ps -, ck4_period_ps -, random_copies_max_edge_offset_ps 0 | FAIL: Error: Transient op failed, timestep too small / Error: The operating point could not be simulated successfully.; ck4 period 250 +-10 ps (ck4_period_ps missing) | 30 |
| tx_clkdiv | ff_0p665v_105c | `--blocks tx_clkdiv --crossings ff_0p665v_105c` | ck4_rise_ps -, ck1_rise_ps -, ck4_period_ps -, random_copies_max_edge_offset_ps 0 | FAIL: Error: Transient op failed, timestep too small / Error: The operating point could not be simulated successfully.; ck4 period 250 +-10 ps (ck4_period_ps missing) | 25 |
| tx_clkdiv | ss_0p665v_105c_rc0p8 | `--blocks tx_clkdiv --crossings ss_0p665v_105c_rc0p8` | ck4_rise_ps -, ck1_rise_ps -, ck4_period_ps -, random_copies_max_edge_offset_ps 0 | FAIL: Error: Transient op failed, timestep too small / Error: The operating point could not be simulated successfully.; ck4 period 250 +-10 ps (ck4_period_ps missing) | 24 |
| tx_clkdiv | ff_0p735v_0c_rc1p2 | `--blocks tx_clkdiv --crossings ff_0p735v_0c_rc1p2` | ck4_rise_ps 17.12, ck1_rise_ps 52.78, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0.005 | pass | 47 |
| rx_clkdiv | ss_0p665v_0c | `--blocks rx_clkdiv --crossings ss_0p665v_0c` | ck4_rise_ps -, ck1_rise_ps -, ck4_period_ps -, random_copies_max_edge_offset_ps 0 | FAIL: Error: Transient op failed, timestep too small / Error: The operating point could not be simulated successfully.; ck4 period 250 +-10 ps (ck4_period_ps missing) | 27 |
| rx_clkdiv | ff_0p665v_105c | `--blocks rx_clkdiv --crossings ff_0p665v_105c` | ck4_rise_ps -, ck1_rise_ps -, ck4_period_ps -, random_copies_max_edge_offset_ps 0 | FAIL: Error: Transient op failed, timestep too small / Error: The operating point could not be simulated successfully.; ck4 period 250 +-10 ps (ck4_period_ps missing) | 27 |
| rx_clkdiv | ss_0p665v_105c_rc0p8 | `--blocks rx_clkdiv --crossings ss_0p665v_105c_rc0p8` | ck4_rise_ps -, ck1_rise_ps -, ck4_period_ps -, random_copies_max_edge_offset_ps 0 | FAIL: Error: Transient op failed, timestep too small / Error: The operating point could not be simulated successfully.; ck4 period 250 +-10 ps (ck4_period_ps missing) | 27 |
| rx_clkdiv | ff_0p735v_0c_rc1p2 | `--blocks rx_clkdiv --crossings ff_0p735v_0c_rc1p2` | ck4_rise_ps 16.15, ck1_rise_ps 48.03, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0.007 | pass | 45 |
| tx_ser16 | ss_0p665v_0c | `--blocks tx_ser16 --crossings ss_0p665v_0c` | bits_checked 96, bit_errors 0, output_edge_after_ck8_max_ps 50.9 | pass | 210 |
| tx_ser16 | ff_0p665v_105c | `--blocks tx_ser16 --crossings ff_0p665v_105c` | bits_checked 96, bit_errors 0, output_edge_after_ck8_max_ps 36.67 | pass | 212 |
| tx_ser16 | ss_0p665v_105c_rc0p8 | `--blocks tx_ser16 --crossings ss_0p665v_105c_rc0p8` | bits_checked 96, bit_errors 0, output_edge_after_ck8_max_ps 49.73 | pass | 199 |
| tx_ser16 | ff_0p735v_0c_rc1p2 | `--blocks tx_ser16 --crossings ff_0p735v_0c_rc1p2` | bits_checked 96, bit_errors 0, output_edge_after_ck8_max_ps 33.27 | pass | 219 |
| tx_driver | ss_0p665v_0c | `--blocks tx_driver --crossings ss_0p665v_0c` | vpad_high 0.5226, vpad_low -0.5226, vfar_high 0.1445, tpd_rise 30.89p, tpd_fall 31.22p, rout_up_ohm 79.06 | pass | 40 |
| tx_driver | ff_0p665v_105c | `--blocks tx_driver --crossings ff_0p665v_105c` | vpad_high 0.5502, vpad_low -0.5502, vfar_high 0.1521, tpd_rise 25.93p, tpd_fall 25.99p, rout_up_ohm 54.36 | pass | 40 |
| tx_driver | ss_0p665v_105c_rc0p8 | `--blocks tx_driver --crossings ss_0p665v_105c_rc0p8` | vpad_high 0.5017, vpad_low -0.5016, vfar_high 0.1387, tpd_rise 32.70p, tpd_fall 33.14p, rout_up_ohm 90.72 | pass | 40 |
| tx_driver | ff_0p735v_0c_rc1p2 | `--blocks tx_driver --crossings ff_0p735v_0c_rc1p2` | vpad_high 0.6296, vpad_low -0.6296, vfar_high 0.1741, tpd_rise 22.24p, tpd_fall 22.27p, rout_up_ohm 44.02 | pass | 38 |
| rx_term | ss_0p665v_0c | `--blocks rx_term --crossings ss_0p665v_0c` | zin_low_ohm 134, zin_8g_ohm 134.8, zin_off_8g_ohm 781.3, ztrans_low_ohm 709.5, short_ohm 489.7 | pass | 6 |
| rx_term | ff_0p665v_105c | `--blocks rx_term --crossings ff_0p665v_105c` | zin_low_ohm 91, zin_8g_ohm 91.13, zin_off_8g_ohm 663.4, ztrans_low_ohm 402.3, short_ohm 287.4 | pass | 7 |
| rx_term | ss_0p665v_105c_rc0p8 | `--blocks rx_term --crossings ss_0p665v_105c_rc0p8` | zin_low_ohm 145.6, zin_8g_ohm 146.2, zin_off_8g_ohm 886, ztrans_low_ohm 663.7, short_ohm 469.8 | pass | 8 |
| rx_term | ff_0p735v_0c_rc1p2 | `--blocks rx_term --crossings ff_0p735v_0c_rc1p2` | zin_low_ohm 65.58, zin_8g_ohm 65.67, zin_off_8g_ohm 514, ztrans_low_ohm 319.3, short_ohm 224.1 | pass | 8 |
| rx_cmp | ss_0p665v_0c | `--blocks rx_cmp --crossings ss_0p665v_0c` | thr_c0_mv -57.5, thr_c32_mv 0.5352, thr_c63_mv 57, mean_step_mv 1.818, tq_rise_d5 27.05p, tq_fall_d5 29.48p | pass | 346 |
| rx_cmp | ff_0p665v_105c | `--blocks rx_cmp --crossings ff_0p665v_105c` | thr_c0_mv -69, thr_c32_mv 0.668, thr_c63_mv 66.67, mean_step_mv 2.154, tq_rise_d5 19.05p, tq_fall_d5 21.10p | pass | 288 |
| rx_cmp | ss_0p665v_105c_rc0p8 | `--blocks rx_cmp --crossings ss_0p665v_105c_rc0p8` | thr_c0_mv -86.19, thr_c32_mv 0.668, thr_c63_mv 85, mean_step_mv 2.717, tq_rise_d5 26.35p, tq_fall_d5 28.69p | pass | 290 |
| rx_cmp | ff_0p735v_0c_rc1p2 | `--blocks rx_cmp --crossings ff_0p735v_0c_rc1p2` | thr_c0_mv -82.03, thr_c32_mv 0.08984, thr_c63_mv 80.32, mean_step_mv 2.577, tq_rise_d5 17.27p, tq_fall_d5 19.51p | pass | 353 |
| rx_demux8 | ss_0p665v_0c | `--blocks rx_demux8 --crossings ss_0p665v_0c` | words_checked 21, bit_errors 135, latency_min_ps 197.7, latency_max_ps 1.182e+04 | FAIL: Error: measure  tq  when(WHEN) : out of interval / Error: measure  tq  when(WHEN) : out of interval; no bit errors | 450 |
| rx_demux8 | ff_0p665v_105c | `--blocks rx_demux8 --crossings ff_0p665v_105c` | words_checked 21, bit_errors 0, latency_min_ps 180.8, latency_max_ps 1119 | pass | 468 |
| rx_demux8 | ss_0p665v_105c_rc0p8 | `--blocks rx_demux8 --crossings ss_0p665v_105c_rc0p8` | words_checked 21, bit_errors 0, latency_min_ps 196.1, latency_max_ps 1135 | pass | 482 |
| rx_demux8 | ff_0p735v_0c_rc1p2 | `--blocks rx_demux8 --crossings ff_0p735v_0c_rc1p2` | words_checked 21, bit_errors 0, latency_min_ps 176.7, latency_max_ps 1115 | pass | 488 |
| clk_rx_amp | ss_0p665v_0c | `--blocks clk_rx_amp --crossings ss_0p665v_0c` | swing_pct 100.2, low_swing_pct 100.1, duty_tap8_ps 0.118, duty_ckd_ps -0.585, p_amp_mw 0.2865 | pass | 136 |
| clk_rx_amp | ff_0p665v_105c | `--blocks clk_rx_amp --crossings ff_0p665v_105c` | swing_pct 102.9, low_swing_pct 102.9, duty_tap8_ps 0.174, duty_ckd_ps 0.073, p_amp_mw 0.2576 | pass | 136 |
| clk_rx_amp | ss_0p665v_105c_rc0p8 | `--blocks clk_rx_amp --crossings ss_0p665v_105c_rc0p8` | swing_pct 102, low_swing_pct 102, duty_tap8_ps -0.221, duty_ckd_ps -0.634, p_amp_mw 0.227 | pass | 128 |
| clk_rx_amp | ff_0p735v_0c_rc1p2 | `--blocks clk_rx_amp --crossings ff_0p735v_0c_rc1p2` | swing_pct 102.1, low_swing_pct 102.2, duty_tap8_ps 0.513, duty_ckd_ps 0.164, p_amp_mw 0.3988 | pass | 145 |
| tx_pwm | ss_0p665v_0c | `--blocks tx_pwm --crossings ss_0p665v_0c` | c31_ps 43.24, max_step_ps 1.825, min_step_ps 0.6058, reversals 0 | pass | 117 |
| tx_pwm | ff_0p665v_105c | `--blocks tx_pwm --crossings ff_0p665v_105c` | c31_ps 36.35, max_step_ps 1.821, min_step_ps 0.633, reversals 0 | pass | 115 |
| tx_pwm | ss_0p665v_105c_rc0p8 | `--blocks tx_pwm --crossings ss_0p665v_105c_rc0p8` | c31_ps 45.59, max_step_ps 2.237, min_step_ps 0.7398, reversals 0 | pass | 120 |
| tx_pwm | ff_0p735v_0c_rc1p2 | `--blocks tx_pwm --crossings ff_0p735v_0c_rc1p2` | c31_ps 32.17, max_step_ps 1.57, min_step_ps 0.5008, reversals 0 | pass | 126 |
| tx_mux2 | ss_0p665v_0c | `--blocks tx_mux2 --crossings ss_0p665v_0c` | bits_checked 62, bit_errors 0, bit_errors_code0 53, complement_width_ps 36.56, crossing_skew_max_ps 4.704 | FAIL: no bit errors at code 20 or 0 | 188 |
| tx_mux2 | ff_0p665v_105c | `--blocks tx_mux2 --crossings ff_0p665v_105c` | bits_checked 62, bit_errors 0, bit_errors_code0 0, complement_width_ps 34.2, crossing_skew_max_ps 168.8 | pass | 230 |
| tx_mux2 | ss_0p665v_105c_rc0p8 | `--blocks tx_mux2 --crossings ss_0p665v_105c_rc0p8` | bits_checked 62, bit_errors 0, bit_errors_code0 58, complement_width_ps 34.14, crossing_skew_max_ps 3.424 | FAIL: no bit errors at code 20 or 0 | 154 |
| tx_mux2 | ff_0p735v_0c_rc1p2 | `--blocks tx_mux2 --crossings ff_0p735v_0c_rc1p2` | bits_checked 62, bit_errors 68, bit_errors_code0 15, complement_width_ps -7.752, crossing_skew_max_ps 2.856 | FAIL: no bit errors at code 20 or 0 | 205 |
| rx_sdelay | ss_0p665v_0c | `--blocks rx_sdelay --crossings ss_0p665v_0c` | range_ps 209.7, max_step_ps 15.93, min_step_ps -7.77, reversals 3, skew_max_ps 3.05 | FAIL: Error: measure  tdf  when(WHEN) : out of interval / measures failed: tdf; delay monotonic | 1264 |
| rx_sdelay | ff_0p665v_105c | `--blocks rx_sdelay --crossings ff_0p665v_105c` | range_ps 150.4, max_step_ps 6.1, min_step_ps -0.64, reversals 1, skew_max_ps 2.22 | FAIL: delay monotonic | 1094 |
| rx_sdelay | ss_0p665v_105c_rc0p8 | `--blocks rx_sdelay --crossings ss_0p665v_105c_rc0p8` | range_ps 217.2, max_step_ps 16.48, min_step_ps -7.85, reversals 4, skew_max_ps 1.79 | FAIL: Error: measure  tdf  when(WHEN) : out of interval / measures failed: tdf; delay monotonic | 1309 |
| rx_sdelay | ff_0p735v_0c_rc1p2 | `--blocks rx_sdelay --crossings ff_0p735v_0c_rc1p2` | range_ps 132.6, max_step_ps 3.312, min_step_ps 1.505, reversals 0, skew_max_ps 1.177 | pass | 1290 |

tx_pwm and tx_mux2 were also run first, before the redesigned netlists landed in the working tree. Those runs are kept in build/crossed/superseded/ and are listed below. The tx_pwm runs then paired the new testbench (blob aaa7221b16c1, and 6445d1891d09 at ff_0p665v_105c), which expects the new ckc and ckcb outputs, with the committed tx_pwm.sp (blob f9c846458a5d), whose last two outputs are still p and pb rather than ckc and ckcb. The bench then timed the p pulse as if it were ckc, so those figures say nothing about the block. The three tx_mux2 runs used the committed bench, tx_mux2.sp and tx_pwm.sp (blobs 1520560d8f30, 5e17df956cfa and f9c846458a5d) and are a valid result for the committed pair.

| block | crossing | command | key figures | result | CPU s |
|---|---|---|---|---|---|
| tx_pwm | ss_0p665v_0c | `--blocks tx_pwm --crossings ss_0p665v_0c` | c31_ps -9.443, max_step_ps 1.439, min_step_ps -250.1, reversals 8 | FAIL: crossing monotonic; complement opens at code 31 | 123 |
| tx_pwm | ff_0p665v_105c | `--blocks tx_pwm --crossings ff_0p665v_105c` | c31_ps 19.07, max_step_ps 1.025, min_step_ps -250.1, reversals 7 | FAIL: crossing monotonic | 148 |
| tx_pwm | ss_0p665v_105c_rc0p8 | `--blocks tx_pwm --crossings ss_0p665v_105c_rc0p8` | c31_ps -8.67, max_step_ps 1.426, min_step_ps -250.1, reversals 8 | FAIL: crossing monotonic; complement opens at code 31 | 148 |
| tx_pwm | ff_0p735v_0c_rc1p2 | `--blocks tx_pwm --crossings ff_0p735v_0c_rc1p2` | c31_ps -14.14, max_step_ps 0.8725, min_step_ps -250.1, reversals 8 | FAIL: crossing monotonic; complement opens at code 31 | 146 |
| tx_mux2 | ss_0p665v_0c | `--blocks tx_mux2 --crossings ss_0p665v_0c` | bits_checked 62, bit_errors 0, bit_errors_code0 0, complement_width_ps 26.49, crossing_skew_max_ps 1.097 | pass | 224 |
| tx_mux2 | ss_0p665v_105c_rc0p8 | `--blocks tx_mux2 --crossings ss_0p665v_105c_rc0p8` | bits_checked 62, bit_errors 0, bit_errors_code0 0, complement_width_ps 26.96, crossing_skew_max_ps 0.8356 | pass | 183 |
| tx_mux2 | ff_0p735v_0c_rc1p2 | `--blocks tx_mux2 --crossings ff_0p735v_0c_rc1p2` | bits_checked 62, bit_errors 0, bit_errors_code0 0, complement_width_ps 22.17, crossing_skew_max_ps 1.336 | pass | 237 |

## Blocks under redesign

tx_pwm, tx_mux2 and rx_sdelay were changing in the working tree during these runs, so each was run last on whatever the tree held when its run started. The blobs below are git object names of the files that ran (the first 12 hex digits), and none of these matches HEAD unless the table says so.

| block | crossing | testbench | netlists |
|---|---|---|---|
| tx_pwm | ss_0p665v_0c, ss_0p665v_105c_rc0p8, ff_0p735v_0c_rc1p2 | tx_pwm_tb.sp 6445d1891d09 | tx_pwm.sp 25d3b2e2a830, tx_mux2.sp 31b3915a7724 |
| tx_pwm | ff_0p665v_105c | tx_pwm_tb.sp 6445d1891d09 | tx_pwm.sp deda18029031, tx_mux2.sp 31b3915a7724 |
| tx_mux2 | ff_0p665v_105c | tx_mux2_tb.sp dad229121f36 | tx_mux2.sp 31b3915a7724, tx_pwm.sp 4239b5379332 |
| tx_mux2 | ss_0p665v_0c, ss_0p665v_105c_rc0p8, ff_0p735v_0c_rc1p2 | tx_mux2_tb.sp dad229121f36 | tx_mux2.sp 31b3915a7724, tx_pwm.sp deda18029031 |
| rx_sdelay | ss_0p665v_0c, ss_0p665v_105c_rc0p8 | rx_sdelay_tb.sp 5a6b3a541fd4 | rx_sdelay.sp 3775b782976b, rx_cmp.sp 85e1f6bc9b6e (HEAD) |
| rx_sdelay | ff_0p665v_105c, ff_0p735v_0c_rc1p2 | rx_sdelay_tb.sp 5a6b3a541fd4 | rx_sdelay.sp e9bb88202534, rx_cmp.sp 85e1f6bc9b6e (HEAD) |

The redesigned tx_pwm passes at every crossing. Its complement window at code 31 is 32.2 to 45.6 ps, the largest step 1.6 to 2.2 ps, and at code 0 ckc follows ckr within 0.02 ps. clk_rx_amp_tb.sp also ran from the working tree (blob 0c28025f52d2, clock sources at vdd instead of 0.7 V) with the committed rx_sdelay.sp (d8c8323c1b06). Every other block ran its committed bench and netlist.

## Failures and their causes

Of the 44 runs in the table, 31 pass. tx_ser16, tx_driver, rx_term, rx_cmp, clk_rx_amp and the redesigned tx_pwm work at every crossing. The divider failures come from their testbenches, the rx_sdelay failures from the bench's code window, and the tx_mux2 failures from netlists that were still changing, so only rx_demux8 at ss_0p665v_0c is a fault shown in a committed block. No circuit was changed for this note.

### tx_clkdiv and rx_clkdiv at 0.665 V

Both divider benches stop before the transient starts at every crossing with a 0.665 V supply. Gmin and source stepping fail, and the transient operating point ends with "timestep too small, initial timepoint: trouble with node ck8". Both benches pass at ff_0p735v_0c_rc1p2. The unchanged tx_clkdiv_tb.sp fails the same way at the locked ss_0p665v_105c corner and runs at tt_0p70v_25c (36 CPU seconds), both run with `.venv/bin/python -m farpel.sim benches/blocks/tx_clkdiv_tb.sp --corner CORNER`, so the fault does not come from the crossing.

The fault is in the benches, not the dividers. The three copies that start from random states fix their state with `.ic` on 18 nodes each, and the DC operating point under those constraints does not converge at 0.665 V. Setting the `.ic` values to 0.665 V instead of 0.7 V does not help. A copy of the bench with the `.ic` lines removed, or with `uic` added to `.tran 1p 3000p` so that the `.ic` values become initial conditions, runs and passes every check. The copies with `uic` were run with the crossing's header in build/crossed/diagnosis/BLOCK.CROSSING.uic/ and gave these schematic figures.

| block | crossing | ck4 rise after ck8 | ck4 period | ck2 period | ck1 high | random-start copies | energy per ck8 period | CPU s |
|---|---|---|---|---|---|---|---|---|
| tx_clkdiv | ss_0p665v_0c | 25.3 ps | 250.2 ps | 499.9 ps | 498.7 ps | within 0.001 ps | 2.56 fJ | 40 |
| tx_clkdiv | ff_0p665v_105c | 19.2 ps | 250.2 ps | 499.9 ps | 499.3 ps | within 0.001 ps | 2.87 fJ | 43 |
| tx_clkdiv | ss_0p665v_105c_rc0p8 | 25.5 ps | 250.2 ps | 499.9 ps | 499.6 ps | within 0.001 ps | 2.46 fJ | 40 |
| rx_clkdiv | ss_0p665v_0c | 23.9 ps | 250.2 ps | 500.0 ps | 497.5 ps | within 0.001 ps | 2.23 fJ | 41 |
| rx_clkdiv | ff_0p665v_105c | 18.1 ps | 250.2 ps | 499.9 ps | 498.3 ps | within 0.002 ps | 2.49 fJ | 41 |
| rx_clkdiv | ss_0p665v_105c_rc0p8 | 24.0 ps | 250.2 ps | 499.9 ps | 497.9 ps | within 0.001 ps | 2.10 fJ | 31 |

Reset held every output below 0.2 mV in all six. To mend the benches, add `uic` to the `.tran` line that scripts/gen/clkdiv_tb.py writes, as rx_demux8_tb.sp and tx_pwm_tb.sp already do, and regenerate both benches.

### rx_demux8 at ss_0p665v_0c

The even copy loads wrong bits at ss_0p665v_0c: 135 mismatches in 21 words, which are 45 bits each wrong at all three strobes. The odd copy has none. In every one of the 45 the even output holds the bit before the expected one, so the capture register took the shift register before its last shift had settled. The run also ends with failed measures of the q change time, because some even outputs never change where the bench expects them to.

The shift clock comes from ck8 through nine inverters and slows with the devices, while the stand-in ck4 that opens the capture window is a fixed source. The gap from the even copy's shift to the capture edge therefore shrinks at a slow corner, as the figures printed by the same runs show.

| crossing | ck8 falling to sck rising | even shift to capture edge | capture edge to odd shift | bit errors |
|---|---|---|---|---|
| ss_0p665v_0c | 64.4 ps | 40.0 ps | 22.9 ps | 135 |
| ss_0p665v_105c_rc0p8 | 58.5 ps | 45.9 ps | 16.9 ps | 0 |
| ff_0p665v_105c | 41.7 ps | 56.3 ps | 6.6 ps | 0 |
| ff_0p735v_0c_rc1p2 | 40.5 ps | 55.0 ps | 7.8 ps | 0 |

The note rx_demux8 receive demultiplexer (Timing) gives 48 ps and 51 ps for the first two at tt_0p70v_25c. The capture needs more than 40 ps after the even shift, and 45.9 ps was enough. The fast crossings pull the other way and leave the odd copy only 6.6 ps between the capture edge and its next shift. This is the same fault as the even-copy errors of the lane at the slow corner (see Lane errors at the slow corner after the divider resize). rx_demux8.sp in the working tree is being changed for it (a delay on d and a later capture edge), and these runs used the committed netlist.

### rx_sdelay code ramp

The rx_sdelay that ran is the one under redesign in the working tree, with rx_sdelay_tb.sp blob 5a6b3a541fd4. The slow crossings ran rx_sdelay.sp blob 3775b782976b and the fast ones blob e9bb88202534, neither committed. It passes at ff_0p735v_0c_rc1p2 (range 132.6 ps, steps 1.5 to 3.3 ps). At the other three crossings the code ramp shows reversals at codes that switch a thermometer segment, while the codes held for 500 ps in the step check fall steadily from 63 to 31.

| crossing | reversals at codes | code 59, ramp | code 59, held | code 51, ramp | code 51, held |
|---|---|---|---|---|---|
| ss_0p665v_0c | 52, 56, 60 (−7.8 ps each) | 431.0 ps | 412.1 ps | 404.2 ps | 390.7 ps |
| ss_0p665v_105c_rc0p8 | 44 (−0.6 ps), 52, 56, 60 (−7.8 ps each) | 433.6 ps | 414.2 ps | 405.8 ps | 391.8 ps |
| ff_0p665v_105c | 60 (−0.6 ps) | 304.8 ps | 300.6 ps | 281.3 ps | 281.3 ps |

The ramp reads the code just below a segment switch too high, by up to 19 ps, and the next code then appears to fall. The cause is the bench window, not shown to be the line. A ramp code is held for 375 ps and the measured edge enters the line about 150 ps after the code is set, so at these crossings, where the delay reaches 310 to 434 ps, the next code arrives while the edge is still inside the line. This is the false reversal described in the note on testbench run time and code windows. These runs neither show nor rule out a reversal of the line. To mend the bench, hold each ramp code for longer than the largest delay plus the entry time, and compare the ramp with the held codes at every corner.

At both slow crossings the run also ends with a failed measure (tdf at held code 31), because at this delay the last ckd falling edge of the step check comes after the end of the run, and the duty error printed for code 31 (−486 ps) is a stale value. Extend the run past the last held code. Note also that held codes 59, 55 and 51 show a ckd duty error of −8 to −14 ps at both slow crossings, against under 1.1 ps at the fast ones, which the bench does not judge.

### tx_mux2 in the working tree

The tx_mux2 runs in the table used the redesigned netlists of the working tree. At ff_0p665v_105c, with tx_pwm.sp 4239b5379332, both copies were free of errors, although Δ was −6.4 to −8.8 ps and the crossing skew figure 168.8 ps. The later runs, with tx_pwm.sp deda18029031, fail.

| crossing | bit errors at code 20 | bit errors at code 0 | complement width | Δ, four kinds of edge |
|---|---|---|---|---|
| ss_0p665v_0c | 0 | 53 | 36.6 ps | −4.3 to −6.2 ps |
| ss_0p665v_105c_rc0p8 | 0 | 58 | 34.1 ps | −0.8 to −1.6 ps |
| ff_0p735v_0c_rc1p2 | 68 | 15 | −7.8 ps | 22.5 to 23.6 ps |

Each bench checks 124 points in each copy (62 bits, each in the complement window and after it). The code 0 copy ties its ckc pins to its own ckr pins, so it should send no complement, and at ff_0p735v_0c_rc1p2 the code 20 copy sends a complement of negative width. These runs were made on netlists that were still changing (tx_pwm.sp was rewritten at the start of them), and the cause was not found in the time available. The committed tx_mux2 with the committed tx_pwm passed at ss_0p665v_0c, ss_0p665v_105c_rc0p8 and ff_0p735v_0c_rc1p2 with no errors in either copy (see the runs kept in build/crossed/superseded/). Run the redesigned pair again at every crossing once both netlists are settled.
