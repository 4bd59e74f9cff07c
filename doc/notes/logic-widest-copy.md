# Training on a narrower copy of the eye

At ss rx_sdelay spans about three UI, so the open phases of each lane at one pulse-width code form three runs one UI (about 21 phase codes) apart. The copies of one eye are 13 to 15 codes wide, and their widths differ only by the quantisation of the phase code. A copy of 14 codes can hold four coarse points 4 codes apart while a copy of 15 codes holds three. train_search kept one coarse run a code, the one with the most points, and the fine pass measured only that run. On other link seeds than the logic bench's, training at ss therefore ended on some lanes at the centre of a copy one code narrower than the widest, one UI away from it, and the centring check of train_ss failed there (seed 103 below).

The case widest_copy of the logic bench gives lane 3 a stand-in eye at code 15 with 21 phase codes a UI and the copies 4 to 17, 25 to 39 and 46 to 59, so the first copy holds four coarse points and the second, one code wider, holds three. The bit slips at phases 21 and 42 lie in the closed bands. On the RTL of b6e593a, with the case added (a copy of that commit with logic_cases.py and logic_bench.py of this change, `.venv/bin/python -m farpel.logic_bench --case widest_copy,train_tt,train_ss,train_ff --jobs 2`), the case missed with lane 3 at phase 10, 22 codes from the centre 32 of the run 25 to 39.

## Fix

train_search now lists every coarse run within one point of the lane's best, each copy of every code on its own, and the fine pass measures the ends of every listed run. A run with one point fewer than the best can be wider by up to two codes, and a run with two points fewer can't be wider, so no copy that could win is left out while the list has room. The list holds eight runs, and when it is full a run at the best key displaces one a point below it. A coarse point at phase 63 was added so that a copy ending at 60 to 62 counts as interior, as the bench's sweep counts it. widest_copy then trains lane 3 at code 15, phase 32, on the centre of the run 25 to 39.

The same search on the seeds of `make logic-seeds`, with the sweep sending each lane's own seed, gives the train_ss results below. Before is the RTL of b6e593a in a copy of that commit with the bench files of 47654e4 (`.venv/bin/python -m farpel.logic_bench --case train_ss --link-seed N`), and after is `make logic-seeds` on 47654e4. Both are from the model.

| link seed | before | after |
|---|---|---|
| 101 | pass | pass |
| 102 | lane 4 at phase 44, 21 codes from the centre of the run 16 to 30 | the same miss |
| 103 | lanes 3, 4 and 7 each 22 codes from the centre of a copy one UI away | pass |
| 104 | pass | pass |

The miss on seed 102 has another cause (see the note on the sweep's lane seeds) and is not mended.

The first run of the listed version failed train_tt on lane 1 (phase 51 against the sweep's run 12 to 34), and later seeds failed train_ss on lanes whose copies training measured equal while the sweep found one a code wider. The cause was the sweep's stimulus, not the search (see the note on the sweep's lane seeds).

## Cost

The fine pass now runs as many slots as the longest list. The figures below are the clocks from the start of the fine pass to the end of training and the whole wake-up, from the model (not the schematic), on link seed 1.

| case | fine pass before | fine pass after | wake-up before | wake-up after |
|---|---|---|---|---|
| train_tt | 1,309 | 2,002 | 6,386 | 7,312 |
| train_ss | 561 | 1,457 | 5,638 | 6,767 |
| train_ff | 1,290 | 1,539 | 6,367 | 6,849 |

Before is the RTL of b6e593a, run in that copy. After is `.venv/bin/python -m farpel.logic_bench --jobs 2` on 47654e4. The coarse pass adds 8 points, about 256 clocks, and the rest is the fine pass. In train_tt three lanes had 10 to 12 runs within one point of their best (counted by a monitor added to the bench for that run only), so their lists were full and dropped runs one point below the best. A dropped run can be wider only when no listed run at the best key extends more than two codes beyond its coarse points, both ends together. The wake-up stays below the limit of 10 µs with about 2.7 µs to spare at tt. The training step's own time-out, TIMEOUT_TRAIN (8192 clocks), has less to spare, since training takes about 6,700 clocks of the 7,312 at tt (estimated from the step lengths in the logic document).
