# Crossed corners

The three locked corners pair slow devices with the hot end and the low supply, and fast devices with the cold end and the high supply. The specification's ranges (0.7 V ±5%, 0 to 105 °C, resistors and capacitors ±20%) also allow corners that cross those pairings. Each leaf block's shortest testbench is run at four such crossings, outside CI, to find any block that works only at the pairings that sign-off checks. Every figure in this note is from a schematic (transistor) simulation on ngspice, and the run that made it is named beside it.

## Crossings

| crossing | models | vdd | temperature | rspread and cspread |
|---|---|---|---|---|
| ss_0p665v_0c | ss | 0.665 V | 0 °C | 1.2 |
| ff_0p665v_105c | ff | 0.665 V | 105 °C | 0.8 |
| ss_0p665v_105c_rc0p8 | ss | 0.665 V | 105 °C | 0.8 |
| ff_0p735v_0c_rc1p2 | ff | 0.735 V | 0 °C | 1.2 |

The first two keep the passive spread of the locked corner with the same models, so only the temperature (and for ff the supply) moves. The last two keep the supply and temperature of ss_0p665v_105c and ff_0p735v_0c and put the passives at the opposite end. The locked corners in signoff/farpel.limits.toml are not changed by any of this.

Note that the slow cold crossing is not the milder slow case for every path. The shift clock of rx_demux8, a chain of nine one-fin inverters, comes 66.1 ps after ck8 falls at ss_0p665v_0c and 60.4 ps at ss_0p665v_105c_rc0p8 (the rx_demux8 runs in the results table).

## Running the crossings

Run every block at every crossing from the repository root:

```
.venv/bin/python scripts/crossed_corners.py --jobs 2
```

| option | use |
|---|---|
| `--blocks NAME ...` | run only these leaf blocks |
| `--crossings NAME ...` | run only these crossings |
| `--jobs N` | ngspice runs at once (default 2) |
| `--table` | print the table of the stored runs again, without running anything |

Each run has its own folder, build/crossed/CROSSING/BLOCK/, with the deck header, the deck, the ngspice log and result.json. Every ngspice run uses one thread. A deck is read when its run starts, and result.json records the blob of the bench and of every circuit it includes, and whether each matches HEAD. A run fails when ngspice fails, when a measure fails, when a figure that a check needs is missing, or when a check misses. The script prints the CPU seconds of every run, failed runs included, and exits with 1 when any run fails. A full pass takes about two hours at two jobs, and more than half of its CPU time goes to the four rx_sdelay runs.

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

### Bench set-up at the crossings

The divider and tx_mux2 benches are written by scripts/gen/clkdiv_tb.py and scripts/gen/mux2_tb.py, and the tx_mux2 edge analysis by scripts/gen/common.py, so you change them there and run only those two generators. The points below keep the benches valid at the crossings. None of them changes a check in scripts/crossed_corners.py or a circuit.

- The divider benches start the transient with `uic`. The three random-start copies are set by `.ic` to states at 0 V and at the supply, and every other node starts from 0 V with the supplies up. With those states pinned, the DC operating point does not converge at 0.665 V, and the transient then stops with "trouble with node ck8".
- The tx_mux2 bench searches for each output edge between the ckr crossing and the ckc crossing, using the lag of ckc measured at the start of the run. The output answers 8.2 to 10.6 ps after ckr at ff_0p735v_0c_rc1p2 and 11.4 to 13.9 ps after it at ss_0p665v_0c. A search that starts later takes the edge at the end of the complement for the data edge and then samples the complement and the bit at the wrong times. A window that runs past ckc holds the second crossing of a repeated bit, which the crossing search cannot tell apart, because it counts samples.
- The code 0 copy of tx_mux2 gets its own data, launched 70 ps after ck8 (launch0) instead of the 30 ps of the main copy. Its clocks come through the bench taps 20.7 ps (ff_0p735v_0c_rc1p2) to 28.1 ps (ss_0p665v_0c) after ckr, and with the main copy's data its capture edge falls after the next pair has arrived at the slow crossings, so it sends every pair one pair early. In the transmitter tx_pwm drives ckc from the replica at code 0 and nothing delays the clocks.
- rx_sdelay_tb.sp holds every ramp code and every held code for five clock periods (625 ps). The measured edge enters the line about 150 ps after the code changes, so the next change reaches the line after the edge has left it as long as d(code) stays below about 460 ps.

The edge timings and the one-pair shift above were read from waveforms of the unchanged tx_mux2 bench at the two crossings, saved in build/crossed/diagnosis/mux2.CROSSING/ (schematic, 175 and 178 CPU seconds at ss_0p665v_0c and ff_0p735v_0c_rc1p2). In those waveforms the code 20 copy sent every bit and every complement correctly at both crossings, so the 68 errors that bench reported at ff_0p735v_0c_rc1p2 came from the edge search, and the 53 code 0 errors at ss_0p665v_0c from the late clocks of the copy.

The changed benches run at tt_0p70v_25c with `.venv/bin/python -m farpel.sim benches/blocks/NAME_tb.sp --corner tt_0p70v_25c`. Both dividers pass every check (25.5 and 27.9 CPU seconds for tx_clkdiv and rx_clkdiv), and tx_mux2 has no bit errors in either copy, with Δ within 0.6 ps (217 CPU seconds).

## Results

The table holds the 44 runs of one pass of `.venv/bin/python scripts/crossed_corners.py --jobs 2` from the repository root (schematic). The command column gives the options that repeat one run on its own. The three benches changed above ran as regenerated (tx_clkdiv_tb.sp blob c791843d7d12, rx_clkdiv_tb.sp cc8c97b28477 and tx_mux2_tb.sp 0df747bfc903), and every other bench and every circuit matched HEAD. Figures are printed as the bench names them, and a value with a p suffix is in picoseconds. The four rx_demux8 rows are from a later pass of that block alone (`--blocks rx_demux8 --jobs 4`, 2,116 CPU seconds), after its capture was retimed (below).

| block | crossing | command | key figures | result | CPU s |
|---|---|---|---|---|---|
| tx_clkdiv | ss_0p665v_0c | `--blocks tx_clkdiv --crossings ss_0p665v_0c` | ck4_rise_ps 25.35, ck1_rise_ps 79.49, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0 | pass | 22 |
| tx_clkdiv | ff_0p665v_105c | `--blocks tx_clkdiv --crossings ff_0p665v_105c` | ck4_rise_ps 19.16, ck1_rise_ps 59.16, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0.001 | pass | 22 |
| tx_clkdiv | ss_0p665v_105c_rc0p8 | `--blocks tx_clkdiv --crossings ss_0p665v_105c_rc0p8` | ck4_rise_ps 25.54, ck1_rise_ps 79.87, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0 | pass | 26 |
| tx_clkdiv | ff_0p735v_0c_rc1p2 | `--blocks tx_clkdiv --crossings ff_0p735v_0c_rc1p2` | ck4_rise_ps 17.12, ck1_rise_ps 52.78, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0.005 | pass | 21 |
| rx_clkdiv | ss_0p665v_0c | `--blocks rx_clkdiv --crossings ss_0p665v_0c` | ck4_rise_ps 23.85, ck1_rise_ps 71.76, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0.001 | pass | 27 |
| rx_clkdiv | ff_0p665v_105c | `--blocks rx_clkdiv --crossings ff_0p665v_105c` | ck4_rise_ps 18.07, ck1_rise_ps 53.65, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0.002 | pass | 23 |
| rx_clkdiv | ss_0p665v_105c_rc0p8 | `--blocks rx_clkdiv --crossings ss_0p665v_105c_rc0p8` | ck4_rise_ps 24.01, ck1_rise_ps 71.79, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0.001 | pass | 31 |
| rx_clkdiv | ff_0p735v_0c_rc1p2 | `--blocks rx_clkdiv --crossings ff_0p735v_0c_rc1p2` | ck4_rise_ps 16.15, ck1_rise_ps 48.03, ck4_period_ps 250.2, random_copies_max_edge_offset_ps 0.007 | pass | 28 |
| tx_ser16 | ss_0p665v_0c | `--blocks tx_ser16 --crossings ss_0p665v_0c` | bits_checked 96, bit_errors 0, output_edge_after_ck8_max_ps 50.9 | pass | 165 |
| tx_ser16 | ff_0p665v_105c | `--blocks tx_ser16 --crossings ff_0p665v_105c` | bits_checked 96, bit_errors 0, output_edge_after_ck8_max_ps 36.67 | pass | 161 |
| tx_ser16 | ss_0p665v_105c_rc0p8 | `--blocks tx_ser16 --crossings ss_0p665v_105c_rc0p8` | bits_checked 96, bit_errors 0, output_edge_after_ck8_max_ps 49.73 | pass | 171 |
| tx_ser16 | ff_0p735v_0c_rc1p2 | `--blocks tx_ser16 --crossings ff_0p735v_0c_rc1p2` | bits_checked 96, bit_errors 0, output_edge_after_ck8_max_ps 33.27 | pass | 176 |
| tx_driver | ss_0p665v_0c | `--blocks tx_driver --crossings ss_0p665v_0c` | vpad_high 0.5226, vpad_low -0.5226, vfar_high 0.1445, tpd_rise 30.89p, tpd_fall 31.22p, rout_up_ohm 79.06 | pass | 25 |
| tx_driver | ff_0p665v_105c | `--blocks tx_driver --crossings ff_0p665v_105c` | vpad_high 0.5502, vpad_low -0.5502, vfar_high 0.1521, tpd_rise 25.93p, tpd_fall 25.99p, rout_up_ohm 54.36 | pass | 28 |
| tx_driver | ss_0p665v_105c_rc0p8 | `--blocks tx_driver --crossings ss_0p665v_105c_rc0p8` | vpad_high 0.5017, vpad_low -0.5016, vfar_high 0.1387, tpd_rise 32.70p, tpd_fall 33.14p, rout_up_ohm 90.72 | pass | 29 |
| tx_driver | ff_0p735v_0c_rc1p2 | `--blocks tx_driver --crossings ff_0p735v_0c_rc1p2` | vpad_high 0.6296, vpad_low -0.6296, vfar_high 0.1741, tpd_rise 22.24p, tpd_fall 22.27p, rout_up_ohm 44.02 | pass | 31 |
| rx_term | ss_0p665v_0c | `--blocks rx_term --crossings ss_0p665v_0c` | zin_low_ohm 134, zin_8g_ohm 134.8, zin_off_8g_ohm 781.3, ztrans_low_ohm 709.5, short_ohm 489.7 | pass | 6 |
| rx_term | ff_0p665v_105c | `--blocks rx_term --crossings ff_0p665v_105c` | zin_low_ohm 91, zin_8g_ohm 91.13, zin_off_8g_ohm 663.4, ztrans_low_ohm 402.3, short_ohm 287.4 | pass | 7 |
| rx_term | ss_0p665v_105c_rc0p8 | `--blocks rx_term --crossings ss_0p665v_105c_rc0p8` | zin_low_ohm 145.6, zin_8g_ohm 146.2, zin_off_8g_ohm 886, ztrans_low_ohm 663.7, short_ohm 469.8 | pass | 4 |
| rx_term | ff_0p735v_0c_rc1p2 | `--blocks rx_term --crossings ff_0p735v_0c_rc1p2` | zin_low_ohm 65.58, zin_8g_ohm 65.67, zin_off_8g_ohm 514, ztrans_low_ohm 319.3, short_ohm 224.1 | pass | 7 |
| rx_cmp | ss_0p665v_0c | `--blocks rx_cmp --crossings ss_0p665v_0c` | thr_c0_mv -57.5, thr_c32_mv 0.5352, thr_c63_mv 57, mean_step_mv 1.818, tq_rise_d5 27.05p, tq_fall_d5 29.48p | pass | 321 |
| rx_cmp | ff_0p665v_105c | `--blocks rx_cmp --crossings ff_0p665v_105c` | thr_c0_mv -69, thr_c32_mv 0.668, thr_c63_mv 66.67, mean_step_mv 2.154, tq_rise_d5 19.05p, tq_fall_d5 21.10p | pass | 275 |
| rx_cmp | ss_0p665v_105c_rc0p8 | `--blocks rx_cmp --crossings ss_0p665v_105c_rc0p8` | thr_c0_mv -86.19, thr_c32_mv 0.668, thr_c63_mv 85, mean_step_mv 2.717, tq_rise_d5 26.35p, tq_fall_d5 28.69p | pass | 266 |
| rx_cmp | ff_0p735v_0c_rc1p2 | `--blocks rx_cmp --crossings ff_0p735v_0c_rc1p2` | thr_c0_mv -82.03, thr_c32_mv 0.08984, thr_c63_mv 80.32, mean_step_mv 2.577, tq_rise_d5 17.27p, tq_fall_d5 19.51p | pass | 330 |
| rx_demux8 | ss_0p665v_0c | `--blocks rx_demux8 --crossings ss_0p665v_0c` | words_checked 21, bit_errors 0, latency_min_ps 232.9, latency_max_ps 1109 | pass | 529 |
| rx_demux8 | ff_0p665v_105c | `--blocks rx_demux8 --crossings ff_0p665v_105c` | words_checked 21, bit_errors 0, latency_min_ps 196.5, latency_max_ps 1072 | pass | 539 |
| rx_demux8 | ss_0p665v_105c_rc0p8 | `--blocks rx_demux8 --crossings ss_0p665v_105c_rc0p8` | words_checked 21, bit_errors 0, latency_min_ps 226.1, latency_max_ps 1103 | pass | 512 |
| rx_demux8 | ff_0p735v_0c_rc1p2 | `--blocks rx_demux8 --crossings ff_0p735v_0c_rc1p2` | words_checked 21, bit_errors 0, latency_min_ps 191.8, latency_max_ps 1068 | pass | 535 |
| clk_rx_amp | ss_0p665v_0c | `--blocks clk_rx_amp --crossings ss_0p665v_0c` | swing_pct 100.2, low_swing_pct 100.1, duty_tap8_ps 0.118, duty_ckd_ps 0.576, p_amp_mw 0.2865 | pass | 166 |
| clk_rx_amp | ff_0p665v_105c | `--blocks clk_rx_amp --crossings ff_0p665v_105c` | swing_pct 102.9, low_swing_pct 102.9, duty_tap8_ps 0.174, duty_ckd_ps 0.517, p_amp_mw 0.2576 | pass | 176 |
| clk_rx_amp | ss_0p665v_105c_rc0p8 | `--blocks clk_rx_amp --crossings ss_0p665v_105c_rc0p8` | swing_pct 102, low_swing_pct 102, duty_tap8_ps -0.22, duty_ckd_ps -0.322, p_amp_mw 0.227 | pass | 156 |
| clk_rx_amp | ff_0p735v_0c_rc1p2 | `--blocks clk_rx_amp --crossings ff_0p735v_0c_rc1p2` | swing_pct 102.1, low_swing_pct 102.2, duty_tap8_ps 0.513, duty_ckd_ps 1.046, p_amp_mw 0.3988 | pass | 180 |
| tx_pwm | ss_0p665v_0c | `--blocks tx_pwm --crossings ss_0p665v_0c` | c31_ps 43.24, max_step_ps 1.825, min_step_ps 0.6058, reversals 0 | pass | 180 |
| tx_pwm | ff_0p665v_105c | `--blocks tx_pwm --crossings ff_0p665v_105c` | c31_ps 36.35, max_step_ps 1.821, min_step_ps 0.633, reversals 0 | pass | 180 |
| tx_pwm | ss_0p665v_105c_rc0p8 | `--blocks tx_pwm --crossings ss_0p665v_105c_rc0p8` | c31_ps 45.59, max_step_ps 2.237, min_step_ps 0.7398, reversals 0 | pass | 183 |
| tx_pwm | ff_0p735v_0c_rc1p2 | `--blocks tx_pwm --crossings ff_0p735v_0c_rc1p2` | c31_ps 32.17, max_step_ps 1.57, min_step_ps 0.5008, reversals 0 | pass | 194 |
| tx_mux2 | ss_0p665v_0c | `--blocks tx_mux2 --crossings ss_0p665v_0c` | bits_checked 62, bit_errors 0, bit_errors_code0 0, complement_width_ps 31.02, crossing_skew_max_ps 3.26 | pass | 222 |
| tx_mux2 | ff_0p665v_105c | `--blocks tx_mux2 --crossings ff_0p665v_105c` | bits_checked 62, bit_errors 0, bit_errors_code0 0, complement_width_ps 25.59, crossing_skew_max_ps 3.456 | pass | 220 |
| tx_mux2 | ss_0p665v_105c_rc0p8 | `--blocks tx_mux2 --crossings ss_0p665v_105c_rc0p8` | bits_checked 62, bit_errors 0, bit_errors_code0 0, complement_width_ps 32.94, crossing_skew_max_ps 3.505 | pass | 188 |
| tx_mux2 | ff_0p735v_0c_rc1p2 | `--blocks tx_mux2 --crossings ff_0p735v_0c_rc1p2` | bits_checked 62, bit_errors 0, bit_errors_code0 0, complement_width_ps 22.69, crossing_skew_max_ps 3.119 | pass | 218 |
| rx_sdelay | ss_0p665v_0c | `--blocks rx_sdelay --crossings ss_0p665v_0c` | range_ps 169.9, max_step_ps 3.199, min_step_ps 2.287, reversals 0, skew_max_ps 0.716 | pass | 1887 |
| rx_sdelay | ff_0p665v_105c | `--blocks rx_sdelay --crossings ff_0p665v_105c` | range_ps 137.7, max_step_ps 2.903, min_step_ps 1.787, reversals 0, skew_max_ps 0.657 | pass | 2063 |
| rx_sdelay | ss_0p665v_105c_rc0p8 | `--blocks rx_sdelay --crossings ss_0p665v_105c_rc0p8` | range_ps 173.3, max_step_ps 3.31, min_step_ps 2.41, reversals 0, skew_max_ps 0.72 | pass | 1965 |
| rx_sdelay | ff_0p735v_0c_rc1p2 | `--blocks rx_sdelay --crossings ff_0p735v_0c_rc1p2` | range_ps 122.1, max_step_ps 2.628, min_step_ps 1.482, reversals 0, skew_max_ps 1.221 | pass | 2031 |

Every run passes. The first pass took 14,087 CPU seconds, failed runs included, and about two hours of wall time, and in it rx_demux8 failed at ss_0p665v_0c. The four clk_rx_amp rows are from a second pass of that block alone (`--blocks clk_rx_amp --jobs 4`, 678 CPU seconds) after its bench was mended (below).

tx_mux2 and rx_sdelay pass with margin. tx_mux2 has Δ within 0.6 ps for every kind of edge and a complement width of 22.7 to 32.9 ps at code 20. The rx_sdelay ramp agrees with the held codes within 0.01 ps at every crossing, d(63) is at most 389.0 ps (ss_0p665v_0c), and the held codes show a ckd duty error of −0.6 to 1.1 ps.

## Failures and their causes

tx_clkdiv, rx_clkdiv, tx_ser16, tx_driver, rx_term, rx_cmp, tx_pwm, tx_mux2 and rx_sdelay work at every crossing. clk_rx_amp works at every crossing once its bench starts from zero. The one failure of the first pass was in a block, rx_demux8 at ss_0p665v_0c, and rx_demux8 was changed for it.

### rx_demux8 at ss_0p665v_0c

In the first pass the even copy loaded wrong bits at ss_0p665v_0c. There were 126 mismatches in 21 words, which are 42 bits each wrong at all three strobes, and the odd copy had none. Every wrong bit is a one that follows a zero and is read as zero, so the capture register took the even shift register before a rising stage output had settled. The failed measures of the q change time (tq) come from the same bits, which never change where the bench expects them to. This was a fault of the block. The capture register of rx_demux8.sp blob 7fc193c7d90a, which ran here, is already the one with the delayed capture.

The shift clock comes from ck8 through nine inverters and slows with the devices, while the divider stand-in puts ck4, which opens the capture window, a fixed 15 ps after the ckd source edge. The gap from the even copy's shift to the capture edge therefore shrank at a slow corner, as the four rx_demux8 runs of the first pass showed.

| crossing | ck8 falling to sck rising | even shift to capture edge | capture edge to odd shift | bit errors |
|---|---|---|---|---|
| ss_0p665v_0c | 64.4 ps | 45.2 ps | 17.7 ps | 126 |
| ss_0p665v_105c_rc0p8 | 58.5 ps | 50.8 ps | 12.1 ps | 0 |
| ff_0p665v_105c | 41.7 ps | 60.0 ps | 2.9 ps | 0 |
| ff_0p735v_0c_rc1p2 | 40.5 ps | 58.7 ps | 4.2 ps | 0 |

The even copy needed more than 45.2 ps from its shift to the capture edge at this crossing. The fast crossings pulled the other way and left the odd copy only 2.9 to 4.2 ps between the capture edge and its next shift, which passed but was a thin hold margin.

The stand-in ck4 comes 16.4 ps after ckd, inside the 10 to 20 ps that rx_clkdiv is specified for. rx_clkdiv itself is slower at this crossing and puts ck4 23.5 to 23.9 ps after ck8 (the rx_clkdiv run at ss_0p665v_0c). A copy of the rx_demux8 deck with the stand-in moved to match (`divshift=7p`, ck4 23.4 ps after ckd), run with the crossing's header in build/crossed/diagnosis/rx_demux8.divshift7.ss_0p665v_0c/, checks all 21 words without an error. It gives 51.7 ps from the even shift to the capture edge and 11.1 ps from the capture edge to the odd shift (schematic, 473 CPU seconds). The block therefore passes with ck4 where rx_clkdiv puts it at this crossing, but not at the middle of the range that rx_clkdiv is specified for.

The fix times each copy's capture from its own shift clock, half a ckd period after its shift, and leaves the divider only the choice of which shift is captured (doc/notes/rx_demux8-capture-per-copy.md). The divider delay now moves the window against the flop edges that take it, and the four rx_demux8 runs of the results table print that margin.

| crossing | ck8 falling to sck rising | shift to capture edge, even and odd | window edge to the nearest flop edge, even and odd | bit errors |
|---|---|---|---|---|
| ss_0p665v_0c | 66.1 ps | 73.7, 73.7 ps | 6.7, 51.1 ps | 0 |
| ss_0p665v_105c_rc0p8 | 60.4 ps | 74.5, 73.9 ps | 12.1, 44.1 ps | 0 |
| ff_0p665v_105c | 43.1 ps | 71.0, 70.4 ps | 30.5, 28.3 ps | 0 |
| ff_0p735v_0c_rc1p2 | 41.6 ps | 69.3, 68.8 ps | 32.4, 27.3 ps | 0 |

The 6.7 ps at ss_0p665v_0c comes from the stand-in, whose ck4 stays 16 ps after ckd while the shift clock slows. rx_back_tb.sp, which has rx_clkdiv in place of the stand-in, was run with the crossing's deck header at the two crossings without a passive spread (schematic, the same bench with the header of build/crossed/CROSSING/rx_demux8 in place of {HEADER}). There ck4 falls 30.0 ps after ckd at ss_0p665v_0c and 22.3 ps at ff_0p665v_105c. Both check 21 words without an error, with 20.5 ps (even copy) and 25.4 ps (odd copy) from a window edge to the nearest flop edge and 25.4 and 13.1 ps from the end of a capture pulse to the first new bit at a slave input (554 and 579 CPU seconds).

### clk_rx_amp bench

The first pass of clk_rx_amp stopped before the transient at all four crossings. Gmin and source stepping failed, and the transient operating point ended with "timestep too small, initial timepoint: trouble with node txin" (xamp.bp at ff_0p665v_105c). The bench failed the same way at tt_0p70v_25c (trouble with node vdly), so the fault did not come from the crossings. The bench asked for the DC operating point of the whole path from the clock tx_driver to the comparators, which does not converge, and the clock bench starts from zero for that reason (see Forwarded clock at the three corners).

clk_rx_amp_tb.sp now starts its transient from zero with `uic`. It runs at tt_0p70v_25c (`.venv/bin/python -m farpel.sim benches/blocks/clk_rx_amp_tb.sp --corner tt_0p70v_25c`, 167 CPU seconds), and the second pass at the four crossings passes every check, with the figures in the table above.
