# farpel 16 Gb/s die-to-die lane

farpel carries 16 Gb/s a lane between two chiplets on an organic package. A macro holds eight data lanes and one forwarded clock lane, and the same macro sits on both dies. Each lane sends one bit stream as a differential pair over a fine-line substrate route. The transmitter equalises with pulse-width pre-emphasis: in every UI it drives the bit and then, for the last part of the UI, its complement, which drains the charge that the RC-like route would carry into the next bit. The receiver ends the route in a feedback-inverter termination and samples it with two StrongARM comparators on opposite edges of the forwarded half-rate clock. The training logic calibrates the comparator offsets, chooses the pulse-width code and the sampling phase of every lane, aligns the words and checks the link with PRBS7 before it hands the lanes to you.

The analog blocks are transistor-level designs on the ASAP7 low-threshold FinFET models (nmos_lvt, pmos_lvt). No layout is drawn, so every transistor figure below comes from the schematic netlists. Figures marked model come from the bit-by-bit model of eight lanes, whose tables are measured on the same schematics at the same corner.

## Key figures

| figure | value | corner | source | run |
|---|---|---|---|---|
| data rate a lane | 16 Gb/s (UI 62.5 ps) | all | design | |
| lanes a macro | 8 data, 1 forwarded clock | all | design | |
| word interface | 16 bits a lane at 1 GHz | all | design | |
| route loss at 8 GHz | 14.26 dB | tt_0p70v_25c | schematic | channel bench, sign-off run of be85dd6 |
| far-end crosstalk at 8 GHz | -39.0 dB | tt_0p70v_25c | schematic | channel bench, sign-off run of be85dd6 |
| energy per bit (TX, RX and an eighth of the clock path) | 0.5591 pJ | tt_0p70v_25c | schematic | lane bench, CI run of fb22276 |
| eye at the comparator input | 414.09 mV, 0.825 UI | ss_0p665v_105c | schematic | lane bench, CI run of fb22276 |
| training time, eight lanes | 6.826 to 7.378 us | all three | model | model bench, CI run of fb22276 |
| worst offset residual after trim, 20 mismatch seeds | 10.943 mV | ss_0p665v_105c | schematic | offset bench, CI run of fb22276 |

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply (vdd_tx, vdd_rx, vdd_ck) | 0.665 | 0.70 | 0.735 | V |
| junction temperature | 0 | 25 | 105 | °C |
| word clock `clk` | | 1.0 | | GHz |
| frequency offset between the two dies' `clk` | | 0 | | ppm, both from one reference |
| forwarded clock | | 8.0 | | GHz (half rate) |
| route | 14 dB at 8 GHz, RC-like, 150 fF of pad and ESD at each end | | | |

Both dies must take their word clocks from one reference, so that the two `clk` are locked in frequency. Their phases may differ by any amount. The retime buffers hold a lane whose word clock drifts from `clk` by up to two words from the centring at the end of training. Beyond that the logic ends the link with cause 13, which a lane running 1,000 ppm off `clk` reaches 2,000 to 3,000 words after the centring. The logic bench on stand-in lanes gave 2,027 words for slow lanes and 2,208 for fast ones (cases retime_slow_lanes and retime_fast_lanes in the logic bench of the sign-off run of 8790088, model and stand-ins).

Every figure is given at the three corners of the sign-off: tt_0p70v_25c (typical models, 0.70 V, 25 °C), ss_0p665v_105c (slow models, 0.665 V, 105 °C) and ff_0p735v_0c (fast models, 0.735 V, 0 °C).

## Pins

### Analog lane

The lane subcircuit (circuits/lane.sp) connects the transmitter of one die to the receiver of the other over the route and takes its share of the forwarded clock.

| pin | direction | width | function |
|---|---|---|---|
| d15 to d0 | in | 16 | word to send, d0 first on the line; it may change only while txck1 is high (see below) |
| ck8, ck8b | in | 2 | 8 GHz transmit clock, differential |
| rst_tx | in | 1 | transmit divider and serialiser reset |
| pw4 to pw0 | in | 5 | pulse-width code, 0 (no complement) to 31 (longest complement) |
| oe, oeb | in | 2 | data driver output enable |
| ck_oe, ck_oeb | in | 2 | forwarded clock driver output enable |
| rst_rx | in | 1 | rx_clkdiv reset, released while the clock runs |
| term_en, term_enb | in | 2 | rx_term feedback on |
| cal, cal_b | in | 2 | rx_term calibration short |
| sd5 to sd0 | in | 6 | rx_sdelay sampling phase code |
| te5 to te0, to5 to to0 | in | 12 | even and odd comparator trims |
| qe7 to qe0 | out | 8 | even demultiplexer word, the samples of the even comparator on the rising edge of ckd, qe0 the earliest |
| qo7 to qo0 | out | 8 | odd demultiplexer word, the samples of the odd comparator on the falling edge of ckd; qo k is the sample taken one UI before qe k, so the word's 16 bits, first to last, are qo0, qe0, qo1, qe1 to qo7, qe7 |
| txck1, rxck1 | out | 2 | transmit and receive word clocks (1 GHz) |
| vdd_tx, vdd_rx, vdd_ck, vss | supply | 4 | transmitter, receiver, clock path and ground |

tx_ser16 passes d0 to d7 straight through while txck1 is low and latches d8 to d15 as txck1 rises. A word that changes while txck1 is low, or near its rising edge, therefore corrupts bits, so d15 to d0 must change only while txck1 is high. The benches change the word 150 ps (tx_ser16 bench) and 300 ps (lane bench) after the rising edge of txck1. The logic launches `tx_word` on `clk` and does not retime it to txck1, so the word must reach the lane in that window.

### Logic

The logic (rtl/, top module `farpel_logic`) drives the lanes of its own die's receiver and the transmitter of the other die's lanes over the sideband. Its full port list, timing and register fields are in the logic's user guide (doc/logic.md). The ports that you connect are:

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | word clock, 1 GHz |
| rst_n | in | 1 | reset, asserted low |
| psel, penable, pwrite, paddr, pwdata, prdata, pready, pslverr | APB | | register access, 8-bit byte address, 32-bit data |
| tx_data | in | 8 × 16 | user words to send once the link is up |
| rx_data | out | 8 × 16 | received words, aligned and deskewed |
| sb_out, sb_in | out, in | 46 each | package sideband to and from the other die, see Sideband timing below |
| done, error | out | 1 each | wake-up done, wake-up failed |
| rx_rst, term_en, cal, phase_code, trim_even, trim_odd, tx_word, tx_pw_code, tx_oe, ck_oe, lane_ck1, lane_even, lane_odd | | | to and from the analog lanes |

### Sideband timing

`sb_out` is registered on `clk`, and `sb_in` is taken on this die's `clk` whatever the phase of the other die's. The valid bit (bit 4) is a level, set from the first clock after reset, and the receiver synchronises it with two flops. The other fields are a payload that changes only together with a flip of the toggle bit (bit 45), after which the sender holds both for 5 clocks. The sender also flips the toggle and sends the payload again every 16 clocks. The receiver synchronises the toggle with two flops and takes the payload on the clock after the synchronised toggle changes.

| parameter | value |
|---|---|
| delay of every sideband bit from the register that launches it on the other die's `clk` to the receiving flop on this die | at most 1 ns, one period, for the valid bit, the toggle and the payload alike |
| payload held after its toggle | 5 clocks |
| payload sent again | every 16 clocks |
| delay of `sb_out` behind a field change | 1 clock, up to 4 more while a hold runs |
| latency from `sb_in` to the transmitting side's registers | 3 clocks, 4 when the synchroniser resolves late |

The logic bench models the package as 34 or 35 clocks, a fixed-seed draw for each case, at a fixed-seed phase to `clk`, and draws each change within 10 ps of a `clk` edge as taken at that edge or the next.

## Registers

| address | register | function |
|---|---|---|
| 0x00 | CTRL | restart, clear counters, PRBS7 or PRBS15, hold the PRBS after done, skip calibration, skip training |
| 0x04 | STATUS | done, error, calibration error, retime slip, cause code, state, trained lanes, lanes in error |
| 0x08 | WAKE_CLOCKS | clocks of the current or last wake-up |
| 0x0C | POWER_CLOCKS | length of power-up (64) |
| 0x10 to 0x20 | TIMEOUT_CAL, TIMEOUT_TRAIN, TIMEOUT_ALIGN, TIMEOUT_CHECK, CHECK_WORDS | time-outs of the wake-up steps and the words of the check |
| 0x24 | SETTLE | phase, trim and sideband settle clocks (12, 12, 56) |
| 0x28 | OVERRIDE | per-lane enables of the phase, trim and pulse-width overrides |
| 0x2C | BITS | bits checked on each lane |
| 0x30 | ALIGN | bit offset of each lane |
| 0x34 | TIMEOUT_PARTNER | clocks that power-up waits for the other die (2048) |
| 0x38 | SCAN | margin scan command: start, lane, comparator, row to read |
| 0x3C | SCAN_STATUS | margin scan busy, done, refused, empty, ready, the run's first and last phase, the trim of the scanned comparator |
| 0x40 + 4l | CODE_SET | override values of lane l |
| 0x60 + 4l | CODE | codes in use on lane l |
| 0x80 + 4l | ERRORS | bit errors of lane l |
| 0xA0, 0xA4 | SCAN_LOW, SCAN_HIGH | bitmap of the selected scan row, codes 0 to 31 and 32 to 63 |
| 0xA8 | SCAN_BAND | lowest and highest passing code of the selected scan row, and the row's kind |

## Wake-up

The logic brings the link up by itself after `rst_n` is released, and again when you write 1 to the restart bit of CTRL. It first turns the other die's drivers off over the sideband, so that a retry never calibrates on live data. The forwarded clock has its own enable and runs from the release of reset on.

| step | what happens | length or time-out | cause on error |
|---|---|---|---|
| power-up | waits until the other die's sideband has been valid for 43 clocks, holds rx_rst for 8 clocks with the clock running, then checks that every lane's divider runs | TIMEOUT_PARTNER (2048), then POWER_CLOCKS (64) | 10, 1 |
| calibration | calibration short on, binary trim search of all 16 comparators, range test at codes 0 and 63 | TIMEOUT_CAL (1024) | 2, 3 |
| driver enable | short off, drivers on with PRBS7 | sideband settle (56) | |
| training | coarse and fine search of pulse-width code and phase, all lanes at once | TIMEOUT_TRAIN (8192) | 4, 5 |
| alignment | the other die repeats a 16-bit marker and each lane locks to it | TIMEOUT_ALIGN (512) | 6 |
| check | PRBS from each lane's own seed, CHECK_WORDS words counted without error, lanes deskewed | TIMEOUT_CHECK (256), CHECK_WORDS (64) | 7, 8, 9 |
| done | rx_data carries the other die's tx_data | | |

In every state, done included, a loss of the other die's valid bit (cause 11) or a lane whose write pointer stops for 4 clocks (cause 12) ends the wake-up, and it starts again by itself once the other die is valid. From the end of training on, a lane whose retime buffer drifts to within one entry of either end (cause 13) ends the wake-up in error, and it stays there until you restart it, because the two dies' clocks are then not locked in frequency.

| cause | name | meaning |
|---|---|---|
| 1 | CAUSE_DIVIDER | a lane's word clock was not seen at the end of power-up |
| 2 | CAUSE_CAL_RANGE | a comparator offset beyond the trim range, or a decision that never changes |
| 3 | CAUSE_CAL_TIMEOUT | calibration ran past TIMEOUT_CAL |
| 4 | CAUSE_TRAIN_NO_EYE | a lane found no open point |
| 5 | CAUSE_TRAIN_TIMEOUT | training ran past TIMEOUT_TRAIN |
| 6 | CAUSE_ALIGN_TIMEOUT | a lane did not lock to the marker |
| 7 | CAUSE_CHECK_TIMEOUT | a lane saw no PRBS word |
| 8 | CAUSE_CHECK_ORDER | a lane received another lane's PRBS, so lanes are swapped |
| 9 | CAUSE_CHECK_ERRORS | a lane had bit errors in the check |
| 10 | CAUSE_PARTNER_TIMEOUT | the other die did not become valid within TIMEOUT_PARTNER |
| 11 | CAUSE_PARTNER_LOST | the other die's valid bit fell |
| 12 | CAUSE_LANE_STOPPED | a lane's word clock stopped |
| 13 | CAUSE_RETIME_SLIP | a lane's retime buffer drifted to within one entry of either end, so its word clock is off the frequency of `clk` |

The STATUS lane error bits name the lanes behind the cause. The figure below is the trace of lane 0 through a wake-up on the model at tt_0p70v_25c: the serpentine coarse pass over eight pulse-width codes, the fine pass at the ends of the best runs, then alignment and the check.

![Training trace of lane 0](img/training.png)

## Margin scan

The margin scan maps the opening that one comparator of one lane sees, on command, while the link runs. Set the PRBS hold bit of CTRL before the wake-up, wait for done, and write SCAN with the start bit, the lane and the comparator (0 even, 1 odd). The other comparator of that lane stays at its trained trim. If you set the hold bit after done instead, wait for the ready bit of SCAN_STATUS, which rises once the sideband has commanded the PRBS for the sideband settle count, so that the PRBS has reached the checkers. Until then the bit and error counters do not count either. A start outside done, without the hold bit, before ready or while a scan runs is refused. It sets the refused bit and changes nothing else, so the running scan goes on and the last scan's rows stay readable, and SCAN reads back the lane and comparator of that scan. A wake-up that leaves done during a scan ends it as refused. While a scan runs, the bit and error counters do not count.

The scan first steps the lane's phase down and then up from its trained phase, at the trained trim, until a point shows an error. These phases are the run, and its width is the scan's width. It then searches the lowest and the highest trim code that pass at the phases of the run, on two flanks that start at the run's ends and move towards the trained phase. A flank stops after its 16th row, after the row at the trained phase, or after the first row whose band reaches both code 0 and code 63, and the upper flank also stops when it reaches a row that the lower flank has searched. A point passes when the lane's PRBS checker sees no error in 16 words after the phase and trim have settled (about 28 clocks a point). Read each row by writing its phase to the row field of SCAN and reading SCAN_BAND, or the row's bitmap from SCAN_LOW and SCAN_HIGH.

The trims span a band smaller than the eye (about 146 mV at tt, 228 mV at ss and 97 mV at ff, from the matched trim step of the corner tables, against an eye of 382 to 652 mV at the comparator input in the lane bench). Near the centre of the eye every code passes, so a height read there would be the trim range and not the eye. The scan therefore measures the eye only where it lies inside the range, on both flanks.

### Agreement with the model

The model bench and the margin_scan case of the logic bench scan both comparators of lane 1, the even one first and then the odd one. The two scans run one at a time because the checker's error flag covers the whole lane. The bench gives the even comparator an offset of 8 trim steps and the odd one an offset of -8 steps, so their trims train about 8 codes either side of mid-scale and a shifted or reversed trim axis moves their band ends. Each scan is held against its own side of the model's eye, taken at the same phases on the words that every lane sent during the scans. Crosstalk from the neighbouring lane moves the model's band ends by several codes with the data that lane sends alongside, so an eye of other data is not a fair reference.

The width error is the difference between the scan's run and the model's run, in delay, over the model's run.

The height error compares both band ends of every searched row with the model's ends at the same phase, in trim codes on the scanned comparator's own threshold table. The model's end is where that table crosses the edge of the model's opening, between two codes. A scan reports the last error-free code, so a correct scan lands inward of that end by half a code on average and by the comparator's resolution, and both are taken off each end's signed difference. The differences of the two ends of a row are then averaged. Rounding, and a sampling instant slightly off on a steep flank (at ff a flank crosses more than 10 codes a phase step), move the two ends apart or together and cancel in that average, while a shifted or reversed trim axis moves both ends the same way and does not. The height error is the mean, over the compared ends, of the size of their row's average, taken against 5 codes, so one code of common offset reads 20 %. A faultless scan of the model's own eye reads at most half a code, or 10 %.

An end is left out, and counted as clipped, only where the scan's end and the model's end both sit at the same range edge (code 0 or 63). An end at the edge in only one of the two counts its difference from the other, and a searched row where only one of the two has a band counts as a miss, whose difference is that whole band. A row where neither has a band is left out. The model bench prints how many ends each figure rests on. A scan with no compared end gives no height error, and its row then fails.

The band height is reported beside the height error as a figure of its own. It is the mean height of the scan's bands in mV, with one code added back for the rounding at the two ends, over the rows where neither end of the scan sits at a range edge, and the model bench prints the model's opening at the same rows beside it. A band that is wrong by the same amount at both ends, too wide or too narrow, shows in the band height and not in the height error.

The model bench prints, for each scan row, the worse of the two comparators as scan_width_error_pct and scan_height_error_pct, and names it in scan_width_worst_odd and scan_height_worst_odd (0 even, 1 odd). A comparator without a figure counts as the worse one, so the row has no figure and fails. Each comparator's own figures follow under scan_even_ and scan_odd_ names.

## Performance

Every figure names its corner, its source and the run that made it. The sign-off runs of be85dd6 and 8790088 and the CI runs of 1134ac4 and fb22276 are `.ci/run` on a clean clone of that commit, which runs every bench of `signoff run signoff/farpel.toml` at the three corners.

### Transistor lane and model

| figure | source | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|---|
| lanes trained | model | 8 | 8 | 8 | 8 |
| training time | model | 7.378 us | 6.826 us | 7.108 us | at most 10 us |
| timing margin at 1e-12, an estimate | model | 0.68 UI | 0.312 UI | 0.732 UI | at least 0.3 UI (stretch) |
| PRBS7 bits checked | schematic | 128 | 128 | 128 | at least 127 |
| bit errors | schematic | 0 | 0 | 0 | 0 |
| eye height at the comparator input | schematic | 616.52 mV | 414.09 mV | 727.42 mV | at least 50 mV at ss |
| eye width at the comparator input | schematic | 0.869 UI | 0.825 UI | 0.912 UI | at least 0.5 UI at ss |
| height error of the model | model against schematic | 5.95 % | 18.12 % | 0.49 % | at most 20 % |
| width error of the model | model against schematic | 1.43 % | 17.42 % | 0.4 % | at most 20 % |
| energy per bit | schematic | 0.5591 pJ | 0.4166 pJ | 0.7677 pJ | at most 1.2 pJ at tt |
| margin scan width error, worse comparator | model | 0.0 % | 0.0 % | 0.0 % | at most 20 % |
| margin scan height error, worse comparator | model | 3.53 % (odd) | 5.39 % (even) | 6.8 % (even) | at most 20 % |

All figures in this table are from the lane and model benches of the CI run of fb22276, and the CI run of 1134ac4 gave the same.

![Eyes at the three corners](img/eyes.png)

The eyes are from `python -m farpel.lane` runs on 951fe83 at lane 0's trained codes with gear integration at a 1 ps step (schematic), so their heights differ from the table's, which the lane bench takes with trapezoidal integration at 1.5 ps, by up to 5 mV.

The bathtub below is a model estimate for lane 0 at its trained pulse-width code, with 1 mV rms of Gaussian noise and 1 ps rms of random jitter added to the model's PRBS7 eye (scripts/plot_bathtub.py on the committed corner tables). It does not hold the deterministic jitter of the forwarded clock beyond what the model carries, nor supply noise.

![Bathtub estimate](img/bathtub.png)

### Offsets

| figure | source | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|---|
| seeds | schematic | 20 | 20 | 20 | at least 20 |
| threshold sigma of one fin | schematic | 15.0 mV | 15.0 mV | 15.0 mV | 15 mV |
| worst residual after trim | schematic | 9.019 mV | 10.943 mV | 7.995 mV | at most 12 mV |
| trim step, matched | schematic | 2.32 mV | 3.62 mV | 1.54 mV | |

From the offset bench of the CI run of fb22276, which gave the same figures as the sign-off runs of be85dd6 and 8790088, and the trim step from the committed corner tables. The worst residual comes from the trim DAC's carry from code 31 to 32, whose sigma under mismatch is about two trim steps.

### Channel and blocks

![Channel loss and crosstalk](img/channel_loss.png)

| figure | source | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|---|
| route loss at 8 GHz | schematic | 14.26 dB | | | |
| far-end crosstalk at 8 GHz | schematic | -39.0 dB | | | |
| largest pulse-width step at the pad | schematic | 2.033 ps | 3.469 ps (missed) | 1.461 ps | at most 3 ps |
| narrowest pulse width at the pad | schematic | 32.58 % | 2.06 % | 52.44 % | at most 55 % |
| largest pulse-width step at the driver input | schematic | 1.875 ps | 2.721 ps | 1.485 ps | at most 3 ps |
| narrowest pulse width at the driver input | schematic | 41.38 % | 24.06 % | 54.13 % | at most 55 % |
| sampling delay range | schematic | 139.4 ps | 186 ps | 114 ps | at least 62.5 ps |
| largest sampling delay step | schematic | 2.99 ps | 3.5 ps | 2.667 ps | at most 4 ps |
| clock swing at the rx_sdelay input | schematic | 102.2 % | 97.52 % | 103 % | at least 90 % |
| ckd duty error | schematic | 0.6786 ps | 0.2632 ps | 0.9347 ps | at most 3 ps (stretch) |

The pulse width is the equivalent width of the complement at the pad, into the route and rx_term as the lane connects them, with the word held at all ones and at all zeros. It is also taken at the driver input, the nets that drive the gates of the line driver's output devices. At ss the width at the pad grows by up to 3.47 ps a code and codes 1 and 2 give the same width, so the specification's pulse-width row is not met there at the pad. The channel rows are from the channel bench of the sign-off run of be85dd6, the sampling delay rows from the sdelay bench of the same run, and the pulse-width and clock rows from `signoff sim signoff/farpel.toml pwm` and `clock` on 0391a9f, when one pwm bench took the widths at the pad and at the driver input; the pwmpad bench now takes those at the pad, and the CI run of 1134ac4 gave the same figures.

## Logic implementation

The logic goes through the stock OpenROAD flow for ASAP7 (`make flow`, scripts/flow.py), read with the slang front end and timed with a 1 GHz clock on `clk` and on each `lane_ck1`. OpenSTA then times the routed design at the slow and the fast corner, one corner at a time, with a 5 % derate early and late. Detailed placement pads every cell by one site on each side. The logic resets only its control state, and its data registers have no reset. The figures below are from the flow bench of the CI run of fb22276 (`.ci/run` on a clean clone), which took 9,864 CPU seconds and 82 minutes on 8 threads beside every other bench, most of it in detailed routing.

| figure | value |
|---|---|
| detailed routing violations | 0 |
| worst setup slack, slow corner | 0.040 ns |
| worst hold slack, slow corner | 0.050 ns |
| worst setup slack, fast corner | 0.434 ns |
| worst hold slack, fast corner | 0.022 ns |
| unclocked register pins, unconstrained endpoints, clocks | 0, 0, 9 at both corners |
| die area | 15,515 µm² |
| cells, of which registers | 49,703, 6,770 |
| power at the fast corner (FF, 0.77 V, 25 °C), from the flow's final report | 26.5 mW |

## Limitations

No layout is drawn, so no figure is from an extracted netlist. The wire2x bench doubles every wire load of the termination and comparators in its place and keeps 0 errors and the eye at ss. The trim DAC's carry from code 31 to 32 sets the worst residual offset, about 1 mV inside its limit at ss for the 20 mismatch seeds that were run. The error at that carry grows with the wire loads: with doubled wire loads, a comparator whose calibration input falls inside its carry gap fails the 12 mV limit. No check of the data's polarity or of a trained lane's margin is built; with the termination's outputs swapped, a planted fault, no lane trains at any corner with the present transmitter, but up to the transmitter before 0391a9f the lanes trained at ff on the longest complement.
