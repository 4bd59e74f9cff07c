# Restart, time-out and settle checks of the logic

Four behaviours of a wake-up that starts again, or ends early, were not checked by the logic bench and three of them were wrong in the RTL:

| behaviour | RTL before | RTL now | case that checks it |
|---|---|---|---|
| word_align's deskew delay and marker lock cleared at every wake-up start | cleared only on entering alignment, so a restarted wake-up trained with the old delay | wake_seq pulses `align_clear` on every reset and restart | restart_after_wakeup |
| train_search and offset_cal stop after a time-out | both searches ran on after the error and kept moving the phase, pulse-width code and trims | the error state stops both, and the codes hold until the next restart | cause_cal_timeout, train_timeout_retry and every other cause case |
| a point is evaluated only after the phase has settled | correct at the default settle count, but `phase_ready` lags a new target by one clock, so by reading the RTL a phase settle count of 0 would evaluate a point on the clock the phase arrives (not run) | the clock after every move is not counted | a monitor in every training case |
| the other die's reset ends `done` | power-up did not wait for the other die's sideband valid bit, and a reset of the other die after done left `done` high | a fall of the valid bit restarts the wake-up, and power-up waits for the bit | partner_reset |

To show that the new checks catch the old behaviour, the bench's case files were copied next to the RTL as it was before these changes in /tmp/h5/orig and run there with `/work/main/.venv/bin/python -m farpel.logic_bench --case NAME` on the regenerated tables. For partner_reset the copy held the RTL with every change here except the one for the other die's reset. The model gave the figures for restart_after_wakeup, and stand-ins for the others.

| case | miss on the old RTL |
|---|---|
| cause_cal_timeout | trim_even and trim_odd moved after the error (and STATUS had no calibration error bit) |
| train_timeout_retry | the phase target and the pulse-width code moved after the error |
| restart_after_wakeup | deskew delay and lock still (1, 1) on six lanes and (0, 1) on two, four clocks after the restart |
| partner_reset | `done` never fell, and the logic stayed in the done state while the other die was in reset |

The settle monitor was tried the same way in a copy (/tmp/h5/settle) whose train_search waits only 2 clocks after a coarse move and ignores `phase_ready`. train_timeout_retry then missed with 773 clocks of point evaluation less than 12 clocks after a phase move, the first 2 clocks after it.
