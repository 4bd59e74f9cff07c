# Bench solver settings and run lengths

Every bench now measures its own block tables, so the solver and the length of each run
set the CI time. This note records which settings the benches use and the runs behind
them.

## KLU on the transient decks

The decks that start from `uic` (lane, pwm and the complement run of the tables, sdelay,
clock) run with `.options method=gear rshunt=1e12 klu` and their 1 ps maximum step. KLU
changes only the linear solver, so the time points and waveforms should stay those of
Sparse. The clock path at tt_0p70v_25c, run once with each solver from the same deck
(schematic, 3 ns, on a loaded machine), gave:

| figure | Sparse | KLU |
|---|---|---|
| swing at the last spine tap | 102.178 % | 102.2 % |
| ckd duty error | 0.7118 ps | 0.7118 ps |
| ckdb spacing error | 0.07035 ps | 0.07035 ps |
| latency | 97.639 ps | 97.64 ps |
| delay at code 32 | 246.390 ps | 246.4 ps |
| CPU seconds | 229.8 | 194.8 |

The KLU figures are the clock bench's printed ones (four digits). The decks that solve an
operating point first (the offset decks, the tables' step, source, rx_term, threshold,
aperture and mismatch decks) keep Sparse, because KLU was not compared on them.

## Trapezoidal integration compared and not adopted

Trapezoidal integration at 1.5 or 2 times a deck's own maximum step was compared with
gear at its 1 ps step, against references of gear and of trapezoidal integration at a
0.25 ps maximum step, at the three corners (schematic, `scripts/solver_study.py`, whose
`--summary` prints the comparisons of the tables and the cut lane from its report, and
whose `--wire2x` and `--mixed` runs print theirs as they end). The comparison covered the
cut transistor lane and every table worker, and through the tables the model bench's
figures and the clock bench's. A setting could be accepted for a bench only where the two
references agree and each figure that the bench's rows read lies within a quarter of the
row's margin of them. Only the wire2x bench's transistor lane, which runs at ss alone,
passed then. A later run, after the eye width was taken over the alignments, accepted it for the lane bench's transistor lane as well (below). Every other bench keeps gear at its written step, with KLU where it had it.

### Tables

Every worker of the tables ran at each setting as its own job, and the model's wake-up
(this tree's logic, seed 1) and timing margin were taken from each set.

| corner | figure | gear 0.25 ps | trap 0.25 ps | gear 1 ps | trap 1.5 ps | trap 2 ps |
|---|---|---|---|---|---|---|
| tt | training time | 6.383 us | 6.383 us | 6.386 us | 6.380 us | 6.386 us |
| tt | timing margin | 0.628 UI | 0.628 UI | 0.620 UI | 0.624 UI | 0.616 UI |
| tt | lane 0 codes (pulse width / phase) | 15 / 41 | 15 / 41 | 15 / 41 | 15 / 41 | 15 / 41 |
| tt | clock swing, duty error | 102.46 %, 0.747 ps | 102.48 %, 0.747 ps | 102.18 %, 0.712 ps | 102.14 %, 0.701 ps | 101.96 %, 0.678 ps |
| tt | CPU seconds of the tables | 2,905 | 2,886 | 972 | 512 | 408 |
| ss | training time | 5.638 us | failed | 5.638 us | 5.638 us | 5.882 us |
| ss | timing margin | 0.468 UI | failed | 0.480 UI | 0.476 UI | 0.480 UI |
| ss | lane 0 codes | 15 / 11 | failed | 15 / 10 | 15 / 10 | 15 / 10 |
| ss | clock swing, duty error | 97.72 %, 0.237 ps | failed | 97.55 %, 0.245 ps | 97.55 %, 0.230 ps | 97.41 %, 0.273 ps |
| ss | CPU seconds of the tables | 2,868 | | 917 | 529 | 432 |
| ff | training time | 6.367 us | 6.367 us | 6.367 us | failed | failed |
| ff | timing margin | 0.732 UI | 0.732 UI | 0.684 UI | failed | failed |
| ff | lane 0 codes | 19 / 37 | 19 / 37 | 23 / 35 | failed | failed |
| ff | clock swing, duty error | 103.42 %, 1.009 ps | 103.46 %, 1.012 ps | 103.08 %, 0.958 ps | failed | failed |
| ff | CPU seconds of the tables | 2,615 | 2,834 | 982 | | |

Every set trained 8 lanes. Three runs failed:

- At ff the sdelay worker's probe run stopped with "timestep too small" on an output of
  rx_sdelay's segment decoder (xdly.hi1b, a NOR output, at 1.5 times the step, and
  xdly.hi3b, a NAND output, at twice it). These nodes drive the enables of the segment
  switches on the line. ngspice cut its step to about 2e-24 s there, and the cause was not
  traced further, so the tables cannot be made with trapezoidal integration as the decks
  stand.
- At ss the trapezoidal reference's mismatch run read one comparator's decision away from
  its rail (seed 11, code 32), so that reference has no tables at ss.

The CPU seconds in this table were taken under unlike loads. The references ran with 7 to
12 runs on 8 cores, gear at 1 ps is the committed tables' own run, and the trapezoidal sets
ran at the end of the study with cores to spare, so the table overstates what trapezoidal
integration saves. Under like loads (gear at 1 ps from the regeneration of the committed
tables, three corners of three workers each, against trapezoidal at 1.5 times the step,
eight workers at once) it took 16 % off the complement run, 10 % off the clock path and the
mismatch run, 9 % off the threshold run, and the aperture run took 19 % more.
Against the gear reference, gear at 1 ps misses the sdelay worker's
delays by up to 2.2 to 2.7 ps, the pulse widths by 0.25 to 0.41 ps and the complement pad
waveforms by up to 5 mV, and trapezoidal at 1.5 times the step misses them by 1.1 to 1.6 ps,
0.11 to 0.31 ps and 4.4 mV. The two references agree within 0.19 ps, 0.024 ps and 0.44 mV.
At ff the gear tables train lane 0 at pulse-width code 23 where both references train it
at 19, and give 0.048 UI less timing margin.

### Tables with the sdelay worker on gear

`scripts/solver_study.py --mixed` ran every table worker but sdelay trapezoidal at 1.5
times its step, eight at a time, and took the sdelay worker's gear result from the committed
tables.

| corner | figure | gear 0.25 ps | trap 0.25 ps | gear 1 ps | mixed |
|---|---|---|---|---|---|
| tt | training time, lanes, timing margin | 6.383 us, 8, 0.628 UI | 6.383 us, 8, 0.628 UI | 6.386 us, 8, 0.620 UI | 6.386 us, 8, 0.624 UI |
| tt | clock swing, duty error | 102.46 %, 0.747 ps | 102.48 %, 0.747 ps | 102.18 %, 0.712 ps | 102.14 %, 0.701 ps |
| tt | CPU seconds of the tables | | | 727 | 681 |
| ss | training time, lanes, timing margin | 5.638 us, 8, 0.468 UI | none | 5.638 us, 8, 0.480 UI | 5.638 us, 8, 0.476 UI |
| ss | clock swing, duty error | 97.72 %, 0.237 ps | none | 97.54 %, 0.245 ps | 97.55 %, 0.230 ps |
| ss | CPU seconds of the tables | | | 704 | 681 |
| ff | training time, lanes, timing margin | 6.367 us, 8, 0.732 UI | 6.367 us, 8, 0.732 UI | 6.367 us, 8, 0.684 UI | 6.366 us, 8, 0.712 UI |
| ff | lane 0 pulse-width / phase code | 19 / 37 | 19 / 37 | 23 / 35 | 15 / 37 |
| ff | clock swing, duty error | 103.42 %, 1.009 ps | 103.46 %, 1.012 ps | 103.08 %, 0.958 ps | 103.07 %, 0.976 ps |
| ff | CPU seconds of the tables | | | 741 | 679 |

The gear 1 ps CPU seconds are those of the regeneration of the committed tables (three
corners of three workers at once). Every figure of the mixed set lies within a quarter of
its row's margin of the references where they exist, but at ss there is no trapezoidal
reference to agree with, and the set saves 3 to 8 % of the tables' CPU. It was not adopted.

### Transistor lane

The lane ran cut to six words, three ahead of three checked words (48 bits), at lane 0's
codes trained on the committed tables. The model error is taken on the same bits with the
committed tables, so that it moves with the transistor eye alone.

| corner | figure | gear 0.25 ps | trap 0.25 ps | gear 1 ps | trap 1.5 ps | trap 2 ps |
|---|---|---|---|---|---|---|
| tt | eye height, width | 571.21 mV, 0.793 UI | 571.71 mV, 0.793 UI | 562.38 mV, 0.785 UI | 564.46 mV, 0.789 UI | 562.16 mV, 0.785 UI |
| tt | energy per bit | 0.4099 pJ | 0.4099 pJ | 0.4096 pJ | 0.4097 pJ | 0.4097 pJ |
| tt | model height, width error | 20.54 %, 9.08 % | 20.44 %, 9.08 % | 22.42 %, 10.19 % | 21.97 %, 9.63 % | 22.47 %, 10.19 % |
| tt | CPU seconds | 1,996 | 1,989 | 762 | 539 | 470 |
| ss | eye height, width | 394.76 mV, 0.797 UI | 395.34 mV, 0.797 UI | 384.63 mV, 0.789 UI | 388.56 mV, 0.793 UI | 383.91 mV, 0.789 UI |
| ss | model height, width error | 1.06 %, 8.03 % | 0.91 %, 8.03 % | 3.65 %, 7.10 % | 2.63 %, 7.57 % | 3.83 %, 7.10 % |
| ss | CPU seconds | 1,946 | 1,874 | 769 | 566 | 484 |
| ff | eye height, width | 651.05 mV, 0.940 UI | 650.34 mV, 0.896 UI | 661.32 mV, 0.936 UI | 660.89 mV, 0.944 UI | 667.71 mV, 0.944 UI |
| ff | model height, width error | 3.97 %, 4.68 % | 4.10 %, 0.00 % | 2.21 %, 4.27 % | 2.27 %, 5.08 % | 1.18 %, 5.08 % |
| ff | CPU seconds | 2,045 | 2,025 | 830 | 624 | 545 |

Every run had 0 errors in 48 bits. At tt and ss trapezoidal integration at 1.5 times the
step lies closer to the references than gear at 1 ps on every figure, for 25 to 29 % less
CPU in runs side by side. At ff the two references disagree by 0.044 UI on the eye width and by 4.7 % on the
model's width error, more than a quarter of that row's margin (3.8 % on the cut). The eye's start moved
between them, as the aggressor edges counted in the checked bits show (25 against 24). The lane
bench's rows read that width at ff, so no setting can be accepted for the lane bench from
these references. On the cut the model's height error at tt is above 20 % at every setting
(9.15 % over the full lane's 128 bits in the sign-off run of aa368b7), so the cut gives no margin for that row there.

### The wire2x lane

The wire2x bench runs at ss alone, so its rows are judged there. The same cut lane with
every wire load of rx_term and rx_cmp doubled (`scripts/solver_study.py --wire2x`, lane 0's
codes 15 / 10 / 31 / 31) gave:

| figure | gear 0.25 ps | trap 0.25 ps | gear 1 ps | trap 1.5 ps | trap 2 ps | quarter margin |
|---|---|---|---|---|---|---|
| eye height | 392.48 mV | 393.08 mV | 382.49 mV | 386.30 mV | 381.94 mV | 81 mV |
| eye width | 0.797 UI | 0.797 UI | 0.789 UI | 0.789 UI | 0.789 UI | 0.071 UI |
| bit errors in 48 bits | 0 | 0 | 0 | 0 | 0 | |
| CPU seconds | 1,811 | 1,803 | 690 | 543 | 446 | |

The references agree within 0.6 mV, and trapezoidal at 1.5 ps lies 6.2 mV and 0.008 UI
from them, inside a quarter of each row's margin (from 375.66 mV and 0.785 UI in the
sign-off run of aa368b7). The wire2x bench's transistor lane therefore runs trapezoidal at
1.5 ps (farpel/lane.py, TRAP). Its tables and offset seeds keep their own settings.

### Eye width over the alignments, and the lane compared again

eye.best_eye took the width at the alignment, searched in 0.5 ps steps, that gave the
largest height. Many alignments give that height to rounding, so the chosen one moved with
rounding, and a fold whose edge lies inside the open part of the eye counts only the part
it holds. The trapezoidal reference's 0.896 UI at ff came from such a fold. The width is now
the largest over the alignments searched, while the height and its alignment are as
before. tests/test_measure.py holds a trapezoidal NRZ eye whose edges all cross zero at one
instant, which now reads the same width from every search start.

The cut lane at the three corners (`scripts/solver_study.py --lane-only`) and the lane
bench's whole lane of 128 checked bits at tt (`--lane-only --full-lane --corners
tt_0p70v_25c`) then ran again at each setting, with lane 0's codes from the committed
tables and the model's error on those tables. The whole lane at tt stands in for the cut
there, because the cut's model height error at tt lies above its limit at every setting.
These runs were not made on the ngspice that CI runs, so their CPU seconds do not compare
with the sign-off's, and the acceptance of the lane's setting now rests on the whole-lane
runs at ss and ff in the next section.

| run | corner | figure | gear 0.25 ps | trap 0.25 ps | gear 1 ps | trap 1.5 ps | trap 2 ps | quarter margin |
|---|---|---|---|---|---|---|---|---|
| whole | tt | eye width | 0.777 UI | 0.777 UI | 0.773 UI | 0.773 UI | 0.769 UI | 0.044 UI |
| whole | tt | energy per bit | 0.4086 pJ | 0.4086 pJ | 0.4081 pJ | 0.4083 pJ | 0.4083 pJ | 0.198 pJ |
| whole | tt | model height error | 7.46 % | 7.37 % | 9.15 % | 8.75 % | 9.19 % | 3.14 % |
| whole | tt | model width error | 4.12 % | 4.12 % | 4.66 % | 4.66 % | 5.20 % | 3.97 % |
| whole | tt | CPU seconds | 587 | 554 | 215 | 159 | 137 | |
| cut | ss | eye height | 394.8 mV | 395.3 mV | 384.6 mV | 388.6 mV | 383.9 mV | 86.2 mV |
| cut | ss | eye width | 0.797 UI | 0.797 UI | 0.789 UI | 0.793 UI | 0.789 UI | 0.074 UI |
| cut | ss | model height error | 1.06 % | 0.91 % | 3.65 % | 2.62 % | 3.83 % | 4.74 % |
| cut | ss | model width error | 8.03 % | 8.03 % | 7.10 % | 7.57 % | 7.10 % | 2.99 % |
| cut | ff | model height error | 3.99 % | 4.12 % | 2.23 % | 2.29 % | 1.20 % | 4.00 % |
| cut | ff | model width error | 4.68 % | 4.27 % | 5.09 % | 5.09 % | 5.09 % | 3.83 % |

Every run had 0 errors. The references now agree within a quarter of every row's margin at
every corner, and trapezoidal integration at 1.5 ps lies within a quarter of each margin of
the gear reference on every row, closer than gear at 1 ps on all but the ff model errors.
It took 26 % less CPU than gear at 1 ps on the whole lane at tt. The lane bench's transistor
lane therefore runs trapezoidal at 1.5 ps, as the wire2x lane does. Trapezoidal at 2 ps also
lay within the quarters, with errors about those of gear at 1 ps, and was not taken.

### The whole lane at ss and ff on the ngspice that CI runs

`make solver-lane` runs the lane bench's whole lane (11 words, 128 checked bits) at ss and ff
with gear and trapezoidal integration at a 0.25 ps maximum step, four ngspice runs at once
on the ngspice on PATH (ngspice-45), at the codes that the sign-off run of be85dd6
recorded for lane 0. It then holds the trapezoidal 1.5 ps figures of that sign-off run
against both references, with the model's errors taken on the committed tables. The run
on ea8afb1 gave the figures below (schematic, and model for the model's eye).

| corner | figure | gear 0.25 ps | trap 0.25 ps | sign-off, trap 1.5 ps | limit | quarter margin | sign-off from gear, trap |
|---|---|---|---|---|---|---|---|
| ss | bits checked / errors | 128 / 0 | 128 / 0 | 128 / 0 | at least 127 / 0 | | 0 |
| ss | aggressor edges | 72 | 72 | 72 | at least 50 | 5.5 | 0 |
| ss | eye height | 388.4 mV | 389.01 mV | 381.75 mV | at least 50 mV | 84.6 mV | 6.65, 7.26 mV |
| ss | eye width | 0.793 UI | 0.793 UI | 0.785 UI | at least 0.5 UI | 0.073 UI | 0.008 UI |
| ss | model height error | 0.78 % | 0.63 % | 2.49 % | at most 20 % | 4.81 % | 1.71, 1.86 % |
| ss | model width error | 11.58 % | 11.58 % | 10.68 % | at most 20 % | 2.11 % | 0.9 % |
| ss | energy per bit | 0.2968 pJ | 0.2968 pJ | 0.2968 pJ | | | 0 |
| ss | CPU seconds | 1,903 | 1,871 | 552 | | | |
| ff | bits checked / errors | 128 / 0 | 128 / 0 | 128 / 0 | at least 127 / 0 | | 0 |
| ff | aggressor edges | 73 | 73 | 73 | at least 50 | 5.75 | 0 |
| ff | eye height | 641.46 mV | 640.65 mV | 652.04 mV | | | 10.6, 11.4 mV |
| ff | eye width | 0.904 UI | 0.900 UI | 0.928 UI | | | 0.024, 0.028 UI |
| ff | model height error | 2.14 % | 2.28 % | 0.45 % | at most 20 % | 4.47 % | 1.69, 1.83 % |
| ff | model width error | 3.92 % | 3.94 % | 6.41 % | at most 20 % | 4.02 % | 2.49, 2.47 % |
| ff | energy per bit | 0.5851 pJ | 0.5850 pJ | 0.5851 pJ | | | 0 |
| ff | CPU seconds | 1,952 | 2,015 | 573 | | | |

The two references agree within 0.61 mV and 0.004 UI, and every row's figure of the
trapezoidal 1.5 ps run lies within a quarter of that row's margin of both, so the lane
bench keeps trapezoidal integration at 1.5 ps. The eye height and width bind at ss only,
and at ff they enter only through the model's errors. The four runs took 1,871 to 2,015
CPU seconds each beside other jobs, about 3.5 times the sign-off's lane.

### What a further attempt needs

The sdelay worker needs its failure at ff traced, or gear kept for that worker alone,
before any table set can run trapezoidal at ff. The tables' own integration error
(up to 2.7 ps on the sdelay delays at gear 1 ps) is larger than the references' spread, so
a finer gear step for the sdelay worker is worth weighing against its cost.

## Clock path run length

The clock worker of the tables and the clock bench used to run 3 ns and measure over
2.0 to 2.9 ns. The figures repeat with the 1 ns period of the receive word clock, so a
window must be compared at the same phase of that period. From one 3 ns run a corner
(schematic, KLU), the window 1.0 to 1.9 ns against 2.0 to 2.9 ns gave:

| corner | duty error | ckdb spacing error | delay at code 32 | latency | swing |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.7118 / 0.7118 ps | 0.0703 / 0.0704 ps | 246.3895 / 246.3898 ps | 97.639 / 97.639 ps | 102.178 / 102.178 % |
| ss_0p665v_105c | 0.2452 / 0.2417 ps | 0.0320 / 0.0312 ps | 337.541 / 337.542 ps | 125.356 / 125.356 ps | 97.545 / 97.545 % |
| ff_0p735v_0c | 0.9583 / 0.9583 ps | 0.0531 / 0.0531 ps | 194.675 / 194.675 ps | 78.369 / 78.369 ps | 103.077 / 103.077 % |

Every figure lies within 0.004 ps or 0.001 % of the longer run. The window 0.5 to 1.4 ns
at tt still differed by 0.06 ps in duty error, and windows shorter than 0.9 ns either
differ by up to 0.1 ps (they cover part of a word clock period) or hold too few edges at
ss and ff. The run now stops at 2.0 ns and measures over 1.0 to 1.9 ns, which takes a
third off its CPU time (about 190 to 200 CPU seconds a corner for the 3 ns run).
