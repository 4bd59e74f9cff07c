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

## Trapezoidal integration not adopted

Trapezoidal integration at a 1.5 ps maximum step takes fewer Newton iterations than gear
at 1 ps, but it can be accepted for a bench only against a reference of gear and
trapezoidal at 0.25 ps that first agree with each other, at all three corners, with each
row's figure within a quarter of that row's margin. Those references cost about four
times a normal run each (about 5,400 CPU seconds for one transistor lane), and they were
not run. Every bench therefore keeps gear at a 1 ps maximum step.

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
