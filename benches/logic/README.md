# Logic bench

The logic bench runs `farpel_logic` in Icarus under cocotb and closes every loop of the wake-up around the lane model (`farpel.model.Link`). The harness `logic_harness` wraps the logic with the package sideband, a 32-stage pipeline from `sb_out` to `sb_in` that starts at zero and ignores `rst_n`. cocotb drives `clk` at 1 GHz and `rst_n`, and at every rising edge of `clk` it hands the transmit side (`tx_word`, `tx_pw_code`, `tx_oe`) and the receive side (`phase_code`, the trims, `cal`, `term_en`, `rx_rst`) to `Link.clock`. Each event that the model returns is scheduled in the harness with a 1 ps time step. The lane's `lane_even` and `lane_odd` change 40 ps before the event (at once when the event is nearer than that), `lane_ck1` rises at the event and falls half a word clock later, so every lane keeps its own word clock phase. An APB driver reads STATUS, CODE, ERRORS, BITS and ALIGN after each wake-up.

A monitor compares every lane's `phase_code` on consecutive word clocks while `rst_n` is high, and any step of more than 4 codes fails the case. A reset moves the codes to their reset value in one step, but `rx_rst` holds the dividers at the same time, so the monitor starts again at each release.

## Running it

```
.venv/bin/python -m farpel.logic_bench
```

The command compiles rtl/*.sv and the harness once with Icarus into build/logic/icarus. It then shares the cases out over four workers (`--jobs N` sets the count), and each worker runs its cases one after another in its own run folder (build/logic/run0, run1 and so on), every case in a fresh Icarus simulation. The share depends only on the case names and the worker count. Cases are placed longest first on the least loaded worker, by the CPU seconds that `CASE_SECONDS` in farpel/logic_bench.py lists for each case run alone, and each worker keeps the order of logic_cases.py. Because no case starts from the state that another case left, a case gives the same figures whatever the worker count. Each worker writes its own records file, which the bench merges before it prints one line a case with pass or miss on stderr. The last four lines on stdout are the figures `failures`, `cases`, `reset_unknown_outputs` and `cpu_seconds`, the last one counting the bench together with every worker and Icarus run. The model reads the committed corner tables in tests/cases/tables, which their generator wrote, so the bench runs no ngspice. `--case NAME,NAME` runs a subset while you debug.

A case that misses is a figure and not a crash. The command exits with 2 only when it can't run, for example when Icarus, a table or an RTL file is missing, the build fails, a worker fails or a case crashes in the bench's own code. A case that ran in no worker, ran twice or wrote two records is counted as a crash. A fault of the logic (an APB error, an unknown read) or of the model (an exception, an event outside 0 to 2 ns) ends that case as a miss and names the clock and the inputs.

## Cases

| case | set-up | what must hold |
|---|---|---|
| train_tt, train_ss, train_ff | eight model lanes at the corner's tables, lanes 1 to 7 with the seed 1 skews, offsets and divider states | done without error, every lane trained with no PRBS error and a non-zero bit count, training below 10 µs, every trim within one code of the balance that the model's offsets give |
| beyond_trim_high, beyond_trim_low | one comparator offset past the measured end of the trim range by three times the offset bench's sigma (comparator and termination together), each sign | error, a calibration cause, that lane's error bit and no other |
| eye_split | lane 3 is an `EyeLane` stand-in open at phases 0 to 9 and 52 to 63 at every code | done, lane 3 phase in 52 to 63 |
| eye_two_copies | lane 3 open at phases 6 to 18 and 34 to 52 | done, lane 3 phase in 34 to 52 |
| eye_two_copies_narrow | lane 3 open at phases 3 to 28 and 32 to 58, so the closed band falls between two coarse phases | done, lane 3 phase in 32 to 58 |
| word_offsets | all lanes at divider states 0 to 7, once at skew -0.5 UI and once at +0.5 UI | every bit offset 0 to 15 measured on the raw demultiplexer words, and seeded user words on `tx_data` come out on `rx_data` intact, at one latency on all lanes |
| skew_lead_lag | the same sixteen lanes at the slow corner, giving a word clock every 62.5 ps around `clk` | a lane whose `lane_ck1` leads `clk` by 400 to 470 ps and one that lags it by as much, user words intact |
| tie_wider_eye | lane 6 is a stand-in with 24 phase codes a UI, open at phases 19 to 28 at code 11 (about 0.4 UI) and 18 to 30 at code 19 (about 0.55 UI), three coarse points each | lane 6 trains at code 19 with its phase in 18 to 30 |
| reset_after_wakeup | a completed wake-up, then `rst_n` and a second wake-up | second wake-up done, `tx_oe` low on every clock with `cal` high, trims within one code of the first wake-up and of the model's offsets |
| restart_after_wakeup | the same with the CTRL restart bit instead of `rst_n` | the same |
| reset_outputs | stand-in lanes, seven clocks in reset and 256 after release | no output bit of `farpel_logic` is x or z at any falling edge |

The stand-in in standin.py has the per-lane interface of a model lane. You give it the open phase runs for each pulse-width code, and it returns the transmitted bits inside them and random bits outside. Its comparators see only their own offsets while `cal` is high or `tx_oe` is low.

## Wake-up runner

`farpel.wakeup.run(tables, workdir, seed=1)` builds the same harness in workdir/icarus and runs one wake-up of the logic against `Link(tables, seed=seed)`. It returns the training time from the release of `rst_n` to done, the number of lanes that end with done and no error bit, every lane's final codes and PRBS error count, the status and the cause. It writes workdir/trace.json with the wake-up state, lane 0's pulse-width and phase codes and its checker error flag on every word clock. It raises if the build, the simulation or the record fails.

## Results

The table below is from one run of `.venv/bin/python -m farpel.logic_bench` on the committed tables of all three corners, with the offset sigmas that the offset bench measured in them and offset_cal's range test at codes 0 and 63. Every figure comes from the model, not from the schematic.

| case | result | figure |
|---|---|---|
| train_tt | pass | training 6.290 µs |
| train_ss | pass | training 5.798 µs |
| train_ff | pass | training 6.281 µs |
| beyond_trim_high, beyond_trim_low | pass | offsets -88.5 mV and +89.5 mV, cause CAUSE_CAL_RANGE after 215 clocks, only the offset lane flagged |
| eye_split, eye_two_copies, eye_two_copies_narrow | pass | lane 3 phase 57, 43 and 45 |
| word_offsets | pass | all 16 offsets |
| skew_lead_lag | pass | leads by 417 ps and lags by 461 ps |
| tie_wider_eye | pass | code 19, phase 25 |
| reset_after_wakeup, restart_after_wakeup | pass | |
| reset_outputs | pass | no unknown output bit |

The run took 960 CPU seconds and 247 s on four workers for 14 cases, about 70 CPU seconds a wake-up, most of it in the model and in the Icarus run of the logic.
