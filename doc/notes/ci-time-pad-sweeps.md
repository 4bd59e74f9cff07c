# CI time after the pulse width moved to the pad

## Fault

`.ci/run` on a clean clone of b42269f, with an empty HOME and 8 cores, took 135.6 minutes
(8,136 s), over the 7,200 s that CI allows a run. Other simulations shared the machine for
its first 15 minutes or so. The specification check took 5,417 s and the five planted
faults 2,683 s; the user time was about 55,800 CPU seconds.

| part of that run | CPU seconds |
|---|---|
| flow | 13,542 (detailed routing 10,739) |
| lane, tt / ss / ff | 2,304 / 2,223 / 2,418 |
| model, tt / ss / ff | 1,516 / 1,441 / 1,590 |
| pwm, tt / ss / ff | 2,631 / 2,437 / 2,781 |
| wire2x at ss | 2,865 |
| offset, sdelay, clock, logic | 1,936, 1,842, 558, 1,500 |
| fault pwm_code_bits_swapped, three pwm runs | 6,220 |
| fault term_outputs_swapped, three model runs | 4,464 |
| faults phase_step_down, scan_trim_reversed, scan_trim_reversed_odd, a logic run each | 3,852 |

## Cause

Two parts of that time came with the measurement of the pulse width at the pad.

- Every set of block tables now runs the stepped sweep of a one at the pad, about 740 CPU
  seconds in one ngspice run of 35 slots, half the tables' CPU. The lane, model and wire2x
  benches each measure their own tables (design review DR16), so the spec check ran it seven
  times and the term_outputs_swapped fault three more. Being one run, it also set the
  tables' wall time: about 750 s, against 280 s for the next longest worker.
- The pwm bench ran both pad sweeps, a one and a zero, beside its three driver-input runs.
  The pwm_code_bits_swapped fault, which fails pw_reversals at the driver input, ran the pad
  sweeps too, at every corner.

signoff ran each fault's corners two at a time in that run, so the fault part ended on two
model runs and two pwm runs in turn, with most cores idle for the last 1,400 s.

The flow took 13,542 CPU seconds against 9,804 in the sign-off run of 8790088, on the same
logic but for the word pairing. Its placement took 979 CPU seconds and its pin access 255 s
of wall time.

## Repair

- The pad rows have a bench of their own, pwmpad (`python -m farpel.pwm --pad`), so the
  pwm_code_bits_swapped fault runs only the driver-input sweep that its row reads.
- Every pad sweep runs in two parts, one a worker. Each part opens with its own two code-0
  slots. A code read one slot after a jump from code 0 came out narrower than one read after
  the code below it: at ss, with part 1 starting at code 12, code 12 read 10.59 ps against
  11.48 ps in the whole sweep, and code 13 was within 0.02 ps. The second part therefore
  repeats code 16, the first part's last code, as a lead slot that is not read, so that every
  code that is read follows the code below it. `signoff sim signoff/farpel.toml pwmpad
  --corner tt_0p70v_25c` on the split sweep gave every pad width of both levels within
  0.001 ps of the whole sweeps in the CI run of b42269f, and the same rows (0 reversals,
  2.033 ps, 32.58 %, 0 UIs), in 1,386 CPU seconds. The corner tables made again with the
  split (`make tables`) differ from those of 9a578fe only in c(code): in 12 codes by at
  most 0.0003 ps at tt, in 9 codes by at most 0.014 ps at ss and in one code by 0.0001 ps
  at ff.
- The flow pads every cell by one site on each side in detailed placement, and its OpenMP
  threads sleep rather than spin while they wait (OMP_WAIT_POLICY=PASSIVE). A trial run of
  the flow with both, beside `make tables`, took its pin access from 255 s to 9 s and its
  placement from 979 to 211 CPU seconds. The two changes were run together, so their shares
  are not separated.

## Tried and not kept

- Slots of 6 UIs instead of 10 cut a pad run's CPU by a third, but at ss codes 12 to 21
  read up to 5 ps narrower than with 10 UIs (code 16: 21.51 against 24.84 ps), because the
  width has not settled two UIs after a code change.
- Trapezoidal integration at a 1.5 ps maximum step took 23 % less CPU than gear at 1 ps on
  the same part (ss, codes 12 to 21) and read every width 0.05 to 0.13 ps wider. It is not
  used, because no reference at every corner was run.
- A store of tables shared by the lane, model and wire2x benches of one run would have
  saved four table measurements. That is the store that design review DR16 removed, because
  its rows then read figures that no run of theirs made, and it was taken out again before
  any run.

## Result

`.ci/run` on a clean clone of 1134ac4 with an empty HOME took 112.8 minutes (6,768 s), for
about 49,100 CPU seconds of user time, and ended SIGNOFF OPEN with only the two pad rows at
ss failing, both on the pending list. Every row gave the same figure as in the run of
b42269f but the flow's slacks.

| part | b42269f | 1134ac4 |
|---|---|---|
| specification check, wall | 5,417 s | 4,916 s |
| five faults, wall | 2,683 s | 1,820 s |
| flow, CPU seconds and wall | 13,542, 5,376 s | 10,105, 4,916 s |
| lane tables, tt (pad sweep) | 1,424 (736) | 1,664 (879 in two parts) |
| pwm / pwmpad, tt | 2,631 / none | 724 / 1,983 |
| fault pwm_code_bits_swapped, three runs | 6,220 | 2,222 |
| fault term_outputs_swapped, three runs | 4,464 | 5,085 |

The specification check kept all 8 cores busy, so its wall time follows the CPU seconds of
every bench together: 38,700 in 4,916 s. Other simulations shared the machine for the first 15
minutes of the run of b42269f, and a `signoff sim` run of the clock bench at niceness 10
shared it for about 15 minutes of the specification check of 1134ac4. The term_outputs_swapped fault ran its three model
runs one after another (851, 507 and 452 s), and the last one nearly alone; with its tables
in two parts of the pad sweep, a model run with few other jobs beside it took about 450 to
510 s of wall time. The flow's synthesis and floorplan, single threads, took 12.5 minutes of
wall time beside the other benches against 2.3 in the trial.
