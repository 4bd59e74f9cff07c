# Scan starts before the held PRBS arrived and during a scan

The margin scan could be started too early, and its start could be lost or misreported (design review DR32 and DR33).

## Cause

With the hold bit written in done, wake_seq enabled the bit and error counters on the next clock and margin_scan took a start at once. The PRBS reaches the checkers only a sideband latency and a lane pipeline later, so every lane counted errors on the user words still in flight. A scan started at once judged its first points on those words, so its starting phase could fail and the scan come back empty.

margin_scan looked at the start only when idle, while regs took the lane and comparator of every SCAN write and read them back. A start during a scan was dropped without a flag, yet SCAN then named its lane next to the running scan's results. A start refused when idle cleared the rows and flags of the last scan.

## Fix

wake_seq counts the clocks since the sideband began to command the selected PRBS. It enables the counters, and raises the ready bit of SCAN_STATUS that margin_scan needs for a start, once that count reaches the sideband settle count. The settle count already covers the same path for the pulse-width codes in training, so it follows any change of the sideband latency. A change of the pattern with the hold bit set starts the count again for the same reason.

A start is now taken only when the scan is idle and ready, and any other start sets the refused bit and changes nothing else. regs keeps the lane and comparator only from a write with the start bit, and SCAN reads back those that margin_scan holds.

## Runs

The logic bench cases scan_hold_in_done and scan_start_busy hold both faults. Both runs below are `.venv/bin/python -m farpel.logic_bench --case scan_hold_in_done,scan_start_busy --jobs 1` on model lanes at tt (no transistor-level lanes).

| logic | scan_hold_in_done | scan_start_busy |
|---|---|---|
| rtl/ of b6e593a, with a net `prbs_ready` added to farpel_logic as `done && prbs_hold` so that the bench can read it, bench of b1823a5 | miss, 15 checks | miss, 8 checks |
| b1823a5 | pass | pass |

On the old logic every lane counted 12 to 21 errors after the hold, the last user word was flagged 50 clocks after the start of the CTRL write, and the second start was neither refused nor kept off SCAN. A refused start cleared all 25 rows of the finished scan. On b1823a5 ready rose 61 clocks and the counters started 62 clocks after the start of the CTRL write, at the default sideband settle count of 56, and no error count moved. After a change to PRBS15 the last flag came 49 clocks after the write and ready rose again at 61.

The whole logic bench on 2d196af (`.venv/bin/python -m farpel.logic_bench --jobs 1`, 34 cases, model and stand-in lanes) gave 0 failures, 0 listed misses and no unknown output after reset, in 715 CPU seconds. Its margin_scan case read the run 12 to 34 of lane 1 even, with a width error of 0.0 % and a height error of 6.6 % against the model's own eye.
