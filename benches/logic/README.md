# Logic bench

The logic bench runs `farpel_logic` in Icarus under cocotb and closes every loop of the wake-up around the lane model (`farpel.model.Link`). The harness `logic_harness` wraps the logic with the package sideband, a pipeline from `sb_out` to `sb_in` that starts at zero and ignores `rst_n`. Its length is SB_LATENCY (32) plus two or three clocks, and `sb_in` changes at a phase to `clk` that stands for the other die's clock phase, both drawn from a seed fixed by the case's name. A change within 10 ps of a `clk` edge is taken at that edge or the next, a fixed-seed draw for the valid bit and another for the toggle and the payload. Its input `partner_reset` feeds zeros into the pipeline instead of `sb_out`, as the other die would while in reset. cocotb drives `clk` at 1 GHz and `rst_n`, and at every rising edge of `clk` it hands the transmit side (`tx_word`, `tx_pw_code`, `tx_oe`) and the receive side (`phase_code`, the trims, `cal`, `term_en`, `rx_rst`) to `Link.clock`, together with the forwarded clock's enable. That enable is the other die's `ck_oe`. The logic is looped back as its own partner, so the harness takes its own `ck_oe` and holds it low while `Harness.hold_partner` holds the other die in reset, which also drives `partner_reset`. Model and stand-in lanes then return no word clock event, so their write pointers stop, and `rx_rst` reaches a model divider only on a word with the clock running. Each event that the model returns is scheduled in the harness with a 1 ps time step. The lane's `lane_even` and `lane_odd` change 40 ps before the event (at once when the event is nearer than that), `lane_ck1` rises at the event and falls half a word clock later, so every lane keeps its own word clock phase. An APB driver reads STATUS, CODE, ERRORS, BITS and ALIGN after each wake-up.

`Harness.scan(lane, side, limit)` runs the margin scan of one comparator (side 0 even, 1 odd). It writes the start bit of SCAN, polls SCAN_STATUS until busy falls and ends the case as a logic fault when the scan is still busy after `limit` clocks. It then selects each of the 64 rows in turn through the row field of SCAN and reads SCAN_BAND, SCAN_LOW and SCAN_HIGH. The scan comes back as a dictionary with the entries below.

| entry | contents |
|---|---|
| `lane`, `side` | the comparator scanned |
| `phase`, `trim` | the phase target and the trim of that comparator when the scan started (P0 and T0) |
| `run_first`, `run_last` | the ends of the run of passing phases around P0 at T0 |
| `refused`, `empty`, `done` | the flags of SCAN_STATUS |
| `rows` | `kind`, `low` and `high` (the lowest and highest passing code) of every row of kind 1 to 3, by phase |
| `bitmap` | the 64-bit bitmap of every row, bit c set when code c passed |
| `clocks` | clocks from the start write to the poll that found the scan idle |

A monitor compares every lane's `phase_code` on consecutive word clocks while `rst_n` is high, and any step of more than 4 codes fails the case. A reset moves the codes to their reset value in one step, but `rx_rst` holds the dividers at the same time, so the monitor starts again at each release. A second monitor fails the case when train_search evaluates a point less than 12 clocks (the default phase settle count) after any lane's `phase_code` last moved. A third one counts, at every release of `rx_rst`, the clocks of `rx_rst` just before it with the forwarded clock running, and the partner cases require at least RX_RESET_CLOCKS (8) of them. On model lanes they also require `Link.reset_clocked` for every lane, which says that the divider has been reset while clocked since its clock last stopped.

## Running it

```
.venv/bin/python -m farpel.logic_bench
```

The command compiles rtl/*.sv and the harness once with Icarus into build/logic/icarus. It then shares the cases out over four workers (`--jobs N` sets the count), and each worker runs its cases one after another in its own run folder (build/logic/run0, run1 and so on), every case in a fresh Icarus simulation. The share depends only on the case names and the worker count. Cases are placed longest first on the least loaded worker, by the CPU seconds that `CASE_SECONDS` in farpel/logic_bench.py lists for each case run alone, and each worker keeps the order of logic_cases.py. Because no case starts from the state that another case left, a case gives the same figures whatever the worker count. Each worker writes its own records file, which the bench merges before it prints one line a case with pass or miss on stderr. The last five lines on stdout are the figures `failures`, `listed_misses`, `cases`, `reset_unknown_outputs` and `cpu_seconds`, the last one counting the bench together with every worker and Icarus run. The model reads the committed corner tables in tests/cases/tables, which their generator wrote, so the bench runs no ngspice. `--case NAME,NAME` runs a subset while you debug. `--link-seed N` gives train_tt, train_ss and train_ff the lane draws of link seed N instead of 1. `make logic-seeds` runs those three cases on the seeds 101 to 104 with two workers (scripts/link_seeds.py), each seed in its own folder under build/logic-seeds, and prints one row a case and seed with its result, training time, fine-pass clocks and worst distance from the sweep's centre. It exits with 1 when a case misses and with 2 when a seed's bench can't run or its summary does not read.

A case that misses is a figure and not a crash. A miss that is known and can't be fixed yet is listed in signoff/pending on a line of its own, `logic_case:NAME`, two spaces and the reason. The bench still runs a listed case and prints its miss, but counts it in `listed_misses` instead of `failures`. A listed case that passes counts in `failures`, because its listing is stale, and so does a listed name that is not a case. A `logic_case` line in any other form, or a missing signoff/pending, stops the bench with exit code 2. The command exits with 2 only when it can't run, for example when Icarus, a table or an RTL file is missing, the build fails, a worker fails or a case crashes in the bench's own code. A case that ran in no worker, ran twice or wrote two records is counted as a crash. A fault of the logic (an APB error, an unknown read) or of the model (an exception, an event outside 0 to 2 ns) ends that case as a miss and names the clock and the inputs.

## Cases

Every case that trains checks the phase as well as the flags. A stand-in lane must end within one code of the centre of the open run that training should pick, the run that its own eye defines. A model lane must end within two codes of the centre of the widest interior run (one that touches neither phase 0 nor phase 63) of an open-loop sweep of the model at the lane's trained pulse-width code and trims. The sweep (phase_sweep.py) runs a fresh `Link` with the case's lane parameters at each phase code 0 to 63, holds the divider for 2 words, lets 12 words pass and then requires 16 words (256 bits) of clean PRBS7, as training does at a point. Each lane sends PRBS7 from its own lane seed in farpel_pkg, as it does while the logic trains, because one stream on every lane puts each lane's crosstalk in step with its own bits and moves the eye's edges by a phase code (doc/notes/logic-sweep-lane-seeds.md). It takes about 12 CPU seconds for eight lanes.

| case | set-up | what must hold |
|---|---|---|
| train_tt, train_ss, train_ff | eight model lanes at the corner's tables, lanes 1 to 7 with the seed 1 skews, offsets and divider states, or those of the seed that `--link-seed N` gives | done without error, every lane trained with no PRBS error and a non-zero bit count, training below 10 µs, every trim within one code of the balance that the model's offsets give, every phase centred in the sweep |
| clock_off | the model's forwarded clock held off | error, cause 1, every lane's error bit |
| beyond_trim_high, beyond_trim_low | at tt, one comparator offset past the measured end of the trim range by three times the offset bench's sigma plus the largest termination offset and carry error, each sign | error, the calibration error bit of STATUS, a calibration cause, the error within POWER_CLOCKS + TIMEOUT_CAL, that lane's error bit and no other |
| beyond_trim_high_ff, beyond_trim_low_ff | the same at ff, where the trim range is narrowest | the same |
| eye_split | lane 3 is an `EyeLane` stand-in open at phases 0 to 9 and 52 to 63 at every code | done, lane 3 within one code of 57.5 |
| eye_two_copies | lane 3 open at phases 6 to 18 and 34 to 52 | done, lane 3 within one code of 43 |
| eye_two_copies_narrow | lane 3 open at phases 3 to 28 and 32 to 58, so the closed band falls between two coarse phases | done, lane 3 within one code of 45 |
| word_offsets | all lanes at divider states 0 to 7, once at skew -0.5 UI and once at +0.5 UI | every bit offset 0 to 15 measured on the raw demultiplexer words, seeded user words on `tx_data` come out on `rx_data` intact, at one latency on all lanes, every phase centred in the sweep |
| skew_lead_lag | the same sixteen lanes at the slow corner, giving a word clock every 62.5 ps around `clk` | a lane whose `lane_ck1` leads `clk` by 400 to 470 ps and one that lags it by as much, user words intact, every phase centred in the sweep |
| tie_wider_eye | lane 6 is a stand-in with 24 phase codes a UI, open at code 11 over 10 codes (0.42 UI) and at code 19 over 13 codes (0.54 UI), each eye repeated every UI with the bit slips at phases 24 and 48 inside the closed bands | both codes give three interior coarse runs of three points, lane 6 trains at code 19 within one code of the centre of a copy of the wider eye |
| widest_copy | at ss, lane 3 is a stand-in open at code 15 only, at phases 4 to 17, 25 to 39 and 46 to 59, with 21 phase codes a UI and the bit slips in the closed bands, so the first copy holds four coarse points and the second, one code wider, holds three | the coarse runs hold 4, 3 and 3 points, lane 3 trains at code 15 within one code of 32 |
| cause_cal_timeout | eight stand-ins, TIMEOUT_CAL written to 100 during power-up | error, cause 3, the calibration error bit, every lane flagged, no code moves after the error |
| cause_no_eye | eight stand-ins, lane 4 never open | cause 4, only lane 4 flagged, no code moves after the error, every other lane trained at the centre of its run |
| train_timeout_retry | eight stand-ins, TIMEOUT_TRAIN written to 2000, then the default and a CTRL restart | cause 5 with every lane flagged and no code moving after it, then the retry trains every lane within one code of its run's centre |
| cause_align_timeout | eight stand-ins, TIMEOUT_ALIGN written to 60 | cause 6, every lane flagged, no code moves after the error, every lane trained at the centre of its run |
| cause_check_timeout | eight stand-ins, TIMEOUT_CHECK written to 20 | cause 7, every lane flagged, no code moves after the error, every lane trained at the centre of its run |
| cause_lane_order | eight stand-ins with the routes of lanes 2 and 3 crossed | cause 8, lanes 2 and 3 flagged, no code moves after the error, every lane trained at the centre of its run |
| cause_check_errors | eight stand-ins, lane 5 flips one bit every four words once its checker has seen the first PRBS word | cause 9, only lane 5 flagged, no code moves after the error, every lane trained at the centre of its run |
| skip_after_wakeup | eight stand-ins, a completed wake-up, then a restart with both skip bits and lane 0's phase overridden one code up | the first wake-up centred, the second done in fewer than 688 clocks, every code kept from the first wake-up except lane 0's phase, which takes the override |
| partner_reset | eight stand-ins, a completed wake-up, then the other die held in reset for 200 clocks (zeros into the sideband and the forwarded clock off) and released | the first wake-up centred, `done` falls within 40 clocks, the logic stays in power-up while the other die is in reset, then wakes up again with every lane at the centre of its run and 8 clocked clocks of `rx_rst` |
| partner_late | eight model lanes at tt, the other die held in reset until 200 clocks after this die's release | done with every lane trained, trims at the model's balance, user words intact at one latency, 8 clocked clocks of `rx_rst` before its release and every model divider reset while clocked |
| partner_reset_pulse | eight model lanes at tt, a completed wake-up with user words checked, then the other die's reset pulsed for 20 clocks, shorter than the sideband latency | `done` falls within 12 clocks, STATUS shows cause 12 with a lane flagged and neither done nor error while power-up waits, then done again with trims at the model's balance, user words intact, 8 clocked clocks of `rx_rst` and every model divider reset while clocked |
| cause_partner_timeout | eight stand-ins, the other die in reset from the start, TIMEOUT_PARTNER written to 100, the other die released 300 clocks after this die | error with cause 10, no lane flagged, within 108 clocks, error held while the other die stays in reset, then a wake-up that starts by itself and trains every lane at the centre of its run |
| cause_lane_stopped | eight stand-ins, a completed wake-up, then lane 2's word clock stopped alone for 60 clocks | `done` falls within 12 clocks, STATUS shows cause 12 with only lane 2 flagged while power-up waits, then done again with every lane at the centre of its run |
| cause_partner_lost | eight stand-ins, a completed wake-up, then zeros into the sideband for 100 clocks with the forwarded clock running | `done` falls within 40 clocks, STATUS shows cause 11 with no lane flagged while power-up waits, then done again with every lane at the centre of its run |
| reset_after_wakeup | a completed wake-up, then `rst_n` and a second wake-up | second wake-up done, `tx_oe` low on every clock with `cal` high, trims within one code of the first wake-up and of the model's offsets, every phase centred in the sweep |
| restart_after_wakeup | the same with the CTRL restart bit instead of `rst_n` | the same, and every lane's deskew delay and marker lock cleared four clocks after the restart |
| margin_scan | eight model lanes at tt, lane 1's even comparator offset by 8 trim steps at code 32 (`blocks.threshold[33] - blocks.threshold[32]`) and its odd comparator by -8 steps, the PRBS held after done | a scan started during the wake-up is refused and leaves no row. After done, lane 1's even and then its odd comparator are scanned, and each scan is neither refused nor empty, reports its own side, starts at the trained phase and at that comparator's trained trim, has a run that holds P0 with a failed row at T0 next to each end inside the scan, every band holds T0, every bitmap agrees with its row's kind and ends, at least one band is unclipped at an end, every code of every lane returns to its value before the scan, no bit or error count moves on any clock of the scan and the scan takes fewer than 20,000 clocks. When farpel/scan.py is there with `model_eye` and `compare`, each scan's width and height errors against its own side of the model's eye, on the words that every lane sent during the scans, must each be present and at most 20 % |
| scan_hold_in_done | eight model lanes at tt with seeded user words, the PRBS hold bit written after done and a scan of lane 1 even started at once, then PRBS15 selected with the hold bit set | the start is refused with neither busy nor done, ready rises after the checkers' last flag on the user words and no later than the counters start, no lane's error count moves from the hold write through the scan, the bit count stays until ready and then runs, a start after ready gives a scan of lane 1 even at its trained phase and trim whose run holds that phase, with a band searched row and every bitmap agreeing with its row, and the change to PRBS15 clears ready and moves no error count until 64 clocks after ready rises again |
| scan_start_busy | eight model lanes at tt, the PRBS held from power-up, a scan of lane 1 even and 300 clocks later a start of lane 2 odd | the second start is refused while the first scan stays busy, SCAN reads lane 1 even during and after the scan, which ends done at lane 1's trained phase and even trim and moves no other code, then a start with the hold bit cleared is refused and leaves done, the flags, SCAN and all 64 rows and bitmaps as they were, a start just after the hold bit is set again is refused with done and SCAN kept, and a start after ready gives a scan of lane 2 odd that SCAN then reads back |
| reset_outputs | stand-in lanes, seven clocks in reset and 256 after release | no output bit of `farpel_logic` is x or z at any falling edge |
| sideband_timing | eight stand-ins, four wake-ups after a reset, with the package 34 or 35 clocks long and `sb_in` at 995, 992, 0 and 500 ps to `clk`, the first two inside the metastable window | every wake-up done with every lane at the centre of its run, and `tx_pw_code` and `tx_oe` carry the codes that the sideband sent |
| retime_jitter | eight stand-ins, lane 5's word clock 1 to 20 ps either side of every `clk` edge (`JitterLane`), its first synchroniser flop taking the old or the new pointer by a fixed-seed draw whenever the edges are within 20 ps | done, then 10,000 clocks with done held, no slip and at least 5,000 draws, user words intact |
| retime_slow_lanes, retime_fast_lanes | eight stand-ins whose word clocks run 1,000 ppm slow or fast from reset on (`DriftLane`) | done, then error with cause 13, the slip bit and a lane error bit 1,900 to 3,100 words after the last centring, and every user word delivered while done was high at one latency |

The stand-in in standin.py has the per-lane interface of a model lane. You give it the open phase runs for each pulse-width code, and it returns the transmitted bits inside them and random bits outside. Its comparators see only their own offsets while `cal` is high or `tx_oe` is low. Set `corrupt_every` to N and it flips one bit in every Nth word, and set `stalled` to stop its word clock. `DriftLane` runs its word clock ppm off `clk`, each edge carrying the next word of the stream, so a call returns no edge or two now and then. `JitterLane` puts its edge within a given jitter either side of the next `clk` edge. `Harness.watch_metastable` then sets that lane's first synchroniser flop to the old or the new pointer by a fixed-seed draw, 1 ps after every `clk` edge that has a word clock edge within 20 ps of it. `CrossedLink` swaps the transmit words and pulse-width codes of lane pairs on their way to the lanes, as crossed package routes would.

## Wake-up runner

`farpel.wakeup.run(tables, workdir, seed=1)` builds the same harness in workdir/icarus and runs one wake-up of the logic against `Link(tables, seed=seed)`. It returns the training time from the release of `rst_n` to done, the number of lanes that end with done and no error bit, every lane's final codes and PRBS error count, the status and the cause. It writes workdir/trace.json with the wake-up state, lane 0's pulse-width and phase codes and its checker error flag on every word clock. It raises if the build, the simulation or the record fails.

## Results

The table below is from one run of `.venv/bin/python -m farpel.logic_bench --jobs 2` on the committed tables of all three corners, with the offset sigmas that the offset bench measured in them and offset_cal's range test at codes 0 and 63. Every figure comes from the model or the stand-ins, not from the schematic. The trained phases of the corner cases and their distances from the sweep's run centres are in doc/notes/logic-phase-centring.md. Every wake-up now waits for 40 clocks of the other die's valid bit, so the clock counts are about 75 clocks above those of the logic before that wait after a reset of both dies, and about 40 above after a restart.

| case | result | figure |
|---|---|---|
| train_tt | pass | training 6.386 µs, every phase within 1 code of its sweep centre |
| train_ss | pass | training 5.638 µs, every phase within 1 code |
| train_ff | pass | training 6.367 µs, every phase within 1.5 codes |
| clock_off | pass | cause CAUSE_DIVIDER after 143 clocks, every lane flagged |
| beyond_trim_high, beyond_trim_low | pass | offsets -105.0 mV and +106.0 mV against a trim range of -73.5 to +72.5 mV, cause CAUSE_CAL_RANGE and the calibration error bit after 289 clocks, only the offset lane flagged |
| beyond_trim_high_ff, beyond_trim_low_ff | pass | offsets -75.7 mV and +77.3 mV against -49.3 to +47.7 mV, the same cause, bit and clock count |
| eye_split, eye_two_copies, eye_two_copies_narrow | pass | lane 3 phase 57, 43 and 45, at most 0.5 codes from the run centres |
| word_offsets | pass | all 16 offsets |
| skew_lead_lag | pass | leads by 414 ps and lags by 461 ps |
| tie_wider_eye | pass | equal coarse runs at codes 11 and 19, code 19, phase 7 at the centre of the run 1 to 13 |
| cause_cal_timeout | pass | cause 3 after 244 clocks |
| cause_no_eye | pass | cause 4 after 5,640 clocks, lane 4 flagged |
| train_timeout_retry | pass | cause 5 after 2,347 clocks, then done after 5,848 clocks with every lane at the centre of its run |
| cause_align_timeout, cause_check_timeout | pass | cause 6 after 5,701 clocks and cause 7 after 5,727 clocks |
| cause_lane_order | pass | cause 8, lanes 2 and 3 flagged, no code moves after the error, every lane trained at the centre of its run |
| cause_check_errors | pass | cause 9, lane 5 flagged |
| skip_after_wakeup | pass | done 409 clocks after the restart |
| partner_reset | pass | `done` fell 9 clocks after the other die entered reset, then done again 5,876 clocks after its release with every lane at the centre of its run |
| partner_late | pass | done 6,582 clocks after this die's release, `rx_rst` released at clock 292 after 83 clocked clocks, user words intact at a latency of 10 clocks on every lane |
| partner_reset_pulse | pass | `done` fell 9 clocks after the clock stopped, cause 12 with lane 0 flagged, then done again after 6,384 clocks with 84 clocked clocks of `rx_rst` and user words intact |
| cause_partner_timeout | pass | cause 10 after 106 clocks, then done 5,844 clocks after the wake-up started again by itself |
| cause_lane_stopped | pass | `done` fell 9 clocks after lane 2 stopped, cause 12 with lane 2 flagged, then done again after 5,790 clocks |
| cause_partner_lost | pass | `done` fell 36 clocks after the sideband was zeroed, cause 11, then done again after 5,876 clocks |
| reset_after_wakeup, restart_after_wakeup | pass | six lanes had a deskew delay of 1 before the restart, all cleared after it |
| margin_scan | pass | lane 1 trained at phase 23 with trims 23 (even) and 38 (odd), both runs 12 to 34, 7 rows band searched on each side and 5 of them unclipped at an end, 3,232 and 3,264 clocks, width error 0 % on both sides and height error 2.7 % (even) and 3.7 % (odd) against the model's own eye |
| reset_outputs | pass | no unknown output bit |

The figures were `failures = 0`, `listed_misses = 0`, `cases = 31` and `reset_unknown_outputs = 0`. A later run of the whole bench with four workers gave `failures = 0`, `listed_misses = 0`, `cases = 32` and `reset_unknown_outputs = 0` in 1,033 CPU seconds and 298 s. The run took 1,433 CPU seconds and 717 s on two workers. The open-loop sweeps of the model add about 12 CPU seconds each, nine of them in the whole bench. The margin_scan row comes from `.venv/bin/python -m farpel.logic_bench --case margin_scan --jobs 1` on 7b9335b, which gave `failures = 0` in 48 CPU seconds. A run of the whole bench on one worker on 07a9589, with the same logic and cases, gave `failures = 0`, `listed_misses = 0`, `cases = 32` and `reset_unknown_outputs = 0` in 687 CPU seconds and 665 s.
