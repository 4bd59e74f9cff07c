# Lane codes at the typical corner

Before training on the model set the lane's codes, they were chosen with the transistor
lane at tt_0p70v_25c (`python -m farpel.lane --pw N --phase M`, then with 13 words a run
and 176 bits checked), trims at mid-scale (32). The eye is the differential comparator
input over the checked bits. These runs used the first divider sizing, which moves only
the word clocks, not the data or sampling path. The lane bench now takes all four codes
on its command line (`--pw`, `--phase`, `--trim-even`, `--trim-odd`) or from training.

## Sampling phase

The first run at pulse-width code 20 and phase code 28 gave 15 bit errors with a
680 mV, 0.86 UI eye. The ckd edges fell 55.9 ps into the UI, while the eye was widest
33.2 ps into it. The delay line moves about 2.1 ps a code at tt, so the phase code was
lowered by 11 to 17. At code 17 the even and odd sampling edges fall 34.5 and 34.9 ps into
the UI, against an eye centre at 34.2 ps, and the lane ran with no error.

## Pulse width

At phase code 17:

| pulse-width code | complement | bit errors | eye height | eye width | energy |
|---|---|---|---|---|---|
| 14 | 17.0 ps (27% of the UI) | 0 | 345 mV | 0.52 UI | 0.361 pJ/bit |
| 20 | 24.0 ps (38%) | 0 | 678 mV | 0.90 UI | 0.407 pJ/bit |
| 26 | 30.3 ps (48%) | 0 | 195 mV | 0.39 UI | 0.412 pJ/bit |

Code 20 opens the eye most, so the lane runs at pulse-width code 20 and phase code 17. The
complement widths are the tx_pwm block bench's crossing figures. Only these three codes
were run, so the optimum may lie one or two codes either side of 20. The slow and fast
corners used the same codes until training set them. The phase sweep at the slow corner
is in the note Lane errors at the slow corner after the divider resize.
