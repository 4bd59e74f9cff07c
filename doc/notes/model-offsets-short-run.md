# Model offsets from a short mismatch run

The model's lanes 1 to 7 take their comparator offsets, trim carry errors and termination offsets from a short run of the schematic inside the block tables (farpel/mismatch.py, the tables' `mismatch` worker), in place of the offset bench (farpel/offset.py), which trims every seed on transistors over about 800 CPU seconds a corner and whose linear model trim can't show the carry of the comparator's trim DAC from code 31 to 32 (doc/notes/rx_cmp-trim-carry-mismatch.md). The offset bench stays as it is; the tables no longer run it.

## What the run measures

One deck and one transient at a corner. It holds the 20 fixed seeds of the offset bench (`farpel.offset.seed_cells`: every device of rx_term and rx_cmp with its own delvtrand, 15 mV over the square root of its fins) and one matched copy of each cell:

- Each seed's rx_term and the matched one sit with no input: both pads at vdd/2 from one source behind 183 ohm a side (the driver's and route's DC resistance, LINE_OHMS), 150 fF on each pad, termination on and the calibration short off. The termination offset is the seed's output difference at rest less the matched one's (which is zero to 1e-11 V).
- Each seed's even comparator (rx_cmp_s{seed}e) runs as two copies, at trim codes 31 and 32, and the matched comparator at the same two codes. Each copy is driven through 75 ohm a side, as in the tables' threshold deck, by a source that a behavioural accumulator moves in a 15 ps raised-cosine window of the precharge phase, against the sign of q: 16 mV, 8 mV, ... after each decision.

The run starts from zero with the supplies up. Two clock periods settle it and decide nothing; seven decisions follow. The threshold of a copy is the middle of the bracket between the highest input it decided low and the lowest it decided high. A seed's comparator offset is its threshold at code 31 less the matched threshold at code 31, and its carry error is its step from code 31 to 32 less the matched step. Sigmas are sample deviations over the 20 seeds.

The search tests inputs up to 31.5 mV either way, 1.8 times the largest threshold met (17.2 mV, ss), and ends within 0.25 mV. A copy fails the run if a decision is away from the rails when read, if all its decisions point one way (the threshold at or beyond the reach), if an input decided low lies above one decided high, or if its bracket is wider than 2.5 times the last one's nominal half-width; a termination fails it if its output moves by more than 50 uV at rest.

## Figures

Schematic, from `python -m farpel.mismatch --corner CORNER --dir /tmp/h1/CORNER` at each corner, the three corners run at the same time on one 8-core machine.

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| comparator offset sigma at code 31 | 5.87 mV | 6.41 mV | 5.41 mV |
| same at code 32 (from the same run) | 5.20 mV | 5.69 mV | 4.82 mV |
| carry error sigma | 4.20 mV | 5.27 mV | 3.22 mV |
| carry error sigma in trim steps | 1.81 | 1.46 | 2.09 |
| carry error mean | 0.65 mV | 0.58 mV | 0.68 mV |
| carry errors, lowest to highest | -5.5 to 10.0 mV | -7.5 to 11.5 mV | -4.0 to 7.5 mV |
| comparators whose code 32 lies below code 31 | 7 of 20 | 4 of 20 | 6 of 20 |
| correlation of offset and carry error | -0.51 | -0.54 | -0.47 |
| termination offset sigma | 2.16 mV | 2.45 mV | 1.89 mV |
| matched threshold at codes 31 and 32, this run | -1.25, 0.75 mV | -2.75, 0.75 mV | -1.25, 0.25 mV |
| the same in the committed tables (threshold worker) | -1.67, 0.52 mV | -2.58, 0.67 mV | -1.55, 0.33 mV |
| CPU seconds | 114.7 | 102.0 | 106.5 |

The old tables (offset bench, 40 trimmed comparators a corner) gave comparator offset sigmas of 4.86, 6.28 and 4.16 mV and termination offset sigmas of 2.16, 2.45 and 1.90 mV. The terminations agree to 0.01 mV, as they should: the same seeds at the same DC state. The comparator sigmas differ because the old figure mixed even and odd comparators at their trimmed codes, 24 to 37, about half of them at or above 32, where the offset already holds the carry error. Offset and carry error are anticorrelated, so the sigma at code 32 is about 0.6 mV below that at code 31. The carry error sigma at tt, 4.20 mV, agrees with the 4.2 mV of the comparator-alone runs in doc/notes/rx_cmp-trim-carry-mismatch.md.

The model draws from these lists, not from normals: each comparator of lanes 1 to 7 takes one seed's offset and carry error together, which keeps their correlation and the carry's skew, each termination one seed's offset, and no seed serves two comparators while the seeds last. Its threshold at code k is the matched table's plus its offset, plus its carry error for k from 32 on.

## CPU seconds

About 100 to 115 CPU seconds a corner, against the 150 set for this part and about 800 for the offset bench. In `python -m farpel.tables --corner tt_0p70v_25c --dir /tmp/h1/tables_tt`, beside the other nine workers on 8 cores, the mismatch worker took 113.9 of the run's 1009.4 CPU seconds, and the tables' offset section came out as in the run alone (5.87, 4.20 and 2.16 mV).

With those tables (`FARPEL_TABLES=/tmp/h1/tables_tt/tables.json python -m farpel.logic_bench --case train_tt,beyond_trim_high,beyond_trim_low,reset_after_wakeup --dir /tmp/h1/logic`) the four logic cases passed on the model with the carry errors: every lane trained at tt with trims from 23 to 36, each within one code of a balance of its own thresholds. The committed corner tables in tests/cases/tables still hold the old offset section, which the model refuses, so the logic bench was not run on them.

## Failures met on the way, and fixes

- The first decision after an operating point is wrong. At the operating point the trim bias lies about 35 mV below where the clocked comparator holds it and the tail node about 0.16 V above (tt), and in the first runs the matched comparator at code 31 decided low at its first evaluation though its input lay 1.7 mV above its threshold. The tables' threshold deck throws its first period away for the same reason. Here two periods settle the run.
- The operating point of the full deck cost more than the search. With 42 comparators it took dynamic gmin stepping at tt, and true gmin and source stepping at ss and ff. Guiding the SR latches with nodesets and skipping the first Newton attempt brought ss down to 139 Newton iterations, but tt still took 643 and ff 2385, about 50 and 150 CPU seconds. The run now starts from zero with the supplies up (`uic`): after one period the trim bias is 20 mV low, after two 2.5 mV. With six decisions, the sigmas of runs with and without an operating point agreed to 0.02 mV at all three corners.
- A rectangular input window gave steps up to 4 % off at a 2 ps time step, and at 3 ps a first step 2 % long with the later ones 5 % short, after which the search could not come back to the threshold. The window is now a raised cosine of unit area (steps within about 0.5 % at 2 ps), and the threshold is read from the bracket of the inputs the comparator actually saw, so a step's size no longer matters as long as the search closes, which the run checks.
- The comparators' decisions depend on the time step. Against runs at 0.5 ps (5 seeds, 0.06 mV searches, tt) a 2 ps step moved single thresholds by up to 0.6 mV and 1.5 ps by up to 0.4 mV, most by about 0.1 mV. The run uses 1.5 ps; 1 ps takes about 40 % more time points. The matched thresholds of this run differ from the threshold worker's (0.5 ps, 13 decisions) by up to 0.42 mV, within the search's 0.25 mV and this time-step error.
