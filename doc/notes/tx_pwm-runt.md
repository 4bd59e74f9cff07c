# Complement lost below code 13

The pwm bench takes the complement from the tx_driver input, as the line driver receives it. With the first tx_pwm and tx_mux2, the equivalent width there stayed below 0.1 ps up to code 11, reached 0.3 ps at code 12 and 4.0 ps at code 13, and then jumped by 6.2 ps to code 14 (schematic, `python -m farpel.pwm --corner tt_0p70v_25c --jobs 2`, an early version of the bench that took the area against the rails). The delay difference between the two lines grew evenly (largest step 1.49 ps, no reversal, tx_pwm block bench at tt), so the window was lost on its way to the driver.

## Cause

tx_pwm formed the window p as a pulse and sent it through its window gate and output inverter, and tx_mux2 passed it through a select inverter, a NAND3, a NAND2, a NOR2 and the output inverter. Each of these gates needs its input to stay past its own switching threshold for about one edge time. A window shorter than that leaves a runt that the next gate does not pass, so the short windows died a few gates before the driver, and the width jumped once the window outlasted the slowest gate.

## Fix

tx_pwm now sends two full-swing clocks instead of a pulse: the replica clock ckr and the delayed clock ckc, which lags ckr by c(code). At code 0 both come from the replica line, so no window opens whatever the mismatch between the lines. tx_mux2 buffers both pairs and forms the complement only in the stacks that drive its outputs. Each output has a switch on the early clock next to the output, shared by the two states of its half period, and below it one switch on the late clock and one data transistor a state. While the early clock has switched and the late one has not, the complement stack conducts, so a short overlap moves a small charge onto the driver input instead of dying in a gate. A toggle and the start of a complement are the same edge of the same switch, which keeps Δ small.

The delay line was changed as well, because its bit 4 load scaled with the corner unlike the others. The single 16-fin load slowed by a factor of only 1.14 from tt to ss, while the small loads slowed by 1.3 to 1.5, so c(16) fell 3 ps below c(15) at ss. Bit 4 is now two loads like the bit 3 load on two weak stages, the clock input has its own buffer, and every unselected load is parked at vss instead of floating. A floating load keeps whatever voltage it had when its switch opened, which would make c depend on the code before.

The line now has ten stages in each of its four copies (delayed and replica, both clock phases), cross-coupled stage by stage as before.

| stage | driver | switched load |
|---|---|---|
| 1 | 4 fins | none, buffers the clock input |
| 2 | 2 fins | first half of bit 4 (7-fin switch, 7 and 8 fins of gate) |
| 3 | 3 fins | none |
| 4 | 5 fins | bit 1 (4, 4 and 4) and bit 0 (2, 2 and 2) |
| 5 | 3 fins | none, keeps the bit 3 stage off the bit 0/1 node |
| 6 | 2 fins | bit 3 (7, 7 and 8) |
| 7 | 3 fins | bit 2 (4, 4 and 4) |
| 8 | 2 fins | second half of bit 4 (7, 7 and 7) |
| 9 | 3 fins | none |
| 10 | 12 fins | none, drives the ckr and ckc selectors |

## Attempts

Each row gives the change, the figures from the schematic and the run. c is the equivalent width of a complement before a repeated bit, c before a toggle that of a complement before a toggling bit, and the window is the ckc−ckr crossing delay of the tx_pwm block bench. Subset runs cover codes 0, 1, 2, 3, 4, 8, 15, 16, 24 and 31.

| attempt | change | figures | run |
|---|---|---|---|
| 0 | first tx_pwm and tx_mux2 | tt: c below 0.1 ps up to code 11, largest step 6.2 ps (code 13 to 14), c(31) 39.7 ps, Δ 0.28 ps, 535 CPU s. ss and ff not run. | pwm bench, early version, full sweep at tt |
| 1 | tx_pwm sends ckc instead of p, with the code-0 select, and the window is formed in shared 3-high stacks (24-fin early switch, 12-fin late switch and data) | tt: c 0.22, 0.59 and 1.33 ps at codes 1 to 3, c(31) 38.6 ps, before a toggle 42.3 ps. ss: c(16) 0.7 ps below c(15), window 23.7 ps at code 15 and 20.6 ps at code 16. Driver-input edges 15.4 ps (tt) and 20.5 ps (ss), 20 to 80%. ff not run. | pwm bench, subset runs at tt and ss |
| 2 | one stack a state, the switch that starts the state next to the output | tt: c −0.18 and −0.17 ps at codes 1 and 2, c(3) 0.00 ps, so the low codes were lost again. Dropped. | pwm bench, subset runs at tt and ss |
| 3 | attempt 1 with a 32/16/16-fin output stage, 20-fin clock buffers, a clock input buffer and parked loads in tx_pwm | edges 13.3 ps (tt) and 17.6 ps (ss). ss: window 24.0 ps at code 15 and 21.3 ps at code 16. The bit 4 load slowed by 1.14 from tt to ss, the bit 3 load by 1.31. | pwm bench, subset runs at tt and ss |
| 4 | bit 4 as two loads like bit 3, loads retuned, 40/20/20-fin output stage, 24-fin clock buffers | window (tt): c(31) 38.1 ps, steps 0.61 to 1.59 ps. ss: no reversal, largest step 3.43 ps (code 10 to 11, where the complement first reaches full swing), c(31) 48.1 ps, before a toggle 60.0 ps, Δ 1.54 ps, 599 CPU s. | tx_pwm block bench at tt and ss, pwm bench full sweep at ss |
| 5 | a buffer between the bit 0/1 node and the bit 3 stage, a smaller bit 2 load | window (ss): steps 0.71 to 2.35 ps. ss: no reversal, largest step 3.17 ps (code 15 to 16, before a toggle), c(31) 47.0 ps, before a toggle 58.8 ps, Δ 1.50 ps, 682 CPU s. | tx_pwm block bench at ss, pwm bench full sweep at ss |
| 6 | the second bit 4 load one fin smaller (present circuit) | tt: no reversal, largest step 2.16 ps, c(1) 0.19 ps, c(31) 38.4 ps, before a toggle 39.7 ps, Δ 1.27 ps, 603 CPU s. ss: no reversal, largest step 2.75 ps, c(31) 46.7 ps, before a toggle 58.2 ps, Δ 1.50 ps, 576 CPU s. ff: no reversal, largest step 1.94 ps, c(31) 32.2 ps (48.8% width), Δ 1.06 ps, 644 CPU s. No complement at the pad with code 0 at any corner. | pwm bench, full sweep at tt, ss and ff |

## Result

The pulse-width rows are met at the three corners with the present circuit (attempt 6). The largest step at ss, 2.75 ps from code 10 to 11, stays 0.25 ps under the limit. There the complement first reaches full swing and its equivalent width grows about 1.3 times as fast as the window, so a larger window step at ss would break the row again.

Two limits remain. The pad shows a complement only from code 10 on at tt and ss (code 9 at ff), because the tx_driver pre-driver is itself a chain of gates that does not pass the partial complements of the lower codes. At ss a complement before a toggling bit lasts 58.2 ps at code 31, longer than the 54 ps budget, because its slow return is cut off by the next data edge.

The first of these limits is removed in doc/notes/tx_driver-complement-at-pad.md, where tx_driver lost its pre-driver and the pulse width came to be judged at the pad.
