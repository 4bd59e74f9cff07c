# Trained phase centring in the logic bench

The logic bench checks where training puts the sampling phase, not only that the lanes end trained. A stand-in lane must end within one code of the centre of the open run that its eye defines and that training should pick. A model lane must end within two codes of the centre of the widest interior run of an open-loop phase sweep (benches/logic/phase_sweep.py). The sweep runs a fresh `farpel.model.Link` with the case's lane parameters at every phase code 0 to 63, at the lane's trained pulse-width code and trims and with no logic in the loop. It holds the divider for 2 words, lets 12 words pass and then requires 16 words (256 bits) of clean PRBS7, as training requires at a point. A run is interior when it touches neither phase 0 nor phase 63. Eight lanes take about 12 CPU seconds.

## Trained phases against the sweep

The table below is from the full run of `.venv/bin/python -m farpel.logic_bench` on the regenerated tables (26 cases, all passing). Every figure comes from the model, not from the schematic. Each entry gives the trained pulse-width code, the trained phase and its distance from the centre of the nearest widest interior run, in codes.

| lane | train_tt | train_ss | train_ff |
|---|---|---|---|
| 0 | 15, 41, -0.5 | 15, 10, -0.5 | 23, 35, -1.5 |
| 1 | 15, 23, 0 | 15, 18, -0.5 | 11, 16, -1 |
| 2 | 15, 28, -1 | 15, 22, -0.5 | 15, 22, -0.5 |
| 3 | 15, 43, -0.5 | 15, 33, -0.5 | 19, 39, -0.5 |
| 4 | 15, 32, 0 | 15, 45, -1 | 19, 25, -1 |
| 5 | 15, 40, 0 | 15, 30, -0.5 | 15, 36, 0 |
| 6 | 15, 26, -1 | 15, 41, -0.5 | 19, 18, -1.5 |
| 7 | 15, 40, 0 | 15, 31, 0.5 | 15, 36, -0.5 |

The interior runs hold 23 to 24 open codes at tt, 14 to 15 at ss and 29 to 33 at ff. Two copies of the eye can be equally wide (lane 3 at tt has interior runs 4 to 27 and 32 to 55), and the check then takes the copy nearest to the trained phase.

## Tie of the coarse counts

In tie_wider_eye, lane 6 is a stand-in with 24 phase codes a UI, so its bit offset slips at phases 24 and 48. Code 11 is open at phases 3 to 12, 27 to 36 and 51 to 60 (10 codes, 0.42 UI), and code 19 at 1 to 13, 25 to 37 and 49 to 61 (13 codes, 0.54 UI). Both slips fall inside the closed bands. The coarse phases are 0, 4 ... 60, and both codes are open at exactly the same ones:

| code | coarse runs | interior runs |
|---|---|---|
| 11 | 4 8 12, 28 32 36, 52 56 60 | two of 3 points |
| 19 | 4 8 12, 28 32 36, 52 56 60 | two of 3 points |

The coarse scores therefore tie, and only the fine pass separates the codes. It measures the first run of code 11 as 3 to 12 and that of code 19 as 1 to 13, so code 19 wins with phase 7, the centre of its run.

## Edge-phase run

To show that the bench fails on an off-centre phase, a copy of the repository was made in /tmp/h5/edge (without .venv and build), and one line of its rtl/train_search.sv was changed so that training sets the left end of the winning run instead of its centre:

```
-              target[l] <= 6'((win_left[l] + win_right[l]) >> 1);
+              target[l] <= win_left[l][5:0];
```

The bench was then run from inside the copy with

```
/work/main/.venv/bin/python -m farpel.logic_bench --case eye_two_copies,tie_wider_eye,train_ss
```

and ended with `failures = 3` for 3 cases. Every other check of the three cases still passed, so each miss came from the centring check alone:

| case | miss |
|---|---|
| eye_two_copies | lane 3 phase 34 is 9 codes from the centre 43 of the run 34 to 52 |
| tie_wider_eye | lane 6 phase 1 is 6 codes from the centre 7 of the run 1 to 13 |
| train_ss | all eight lanes 6.5 to 7 codes from the centre, for example lane 0 phase 4 against the run 4 to 17 (centre 10.5) and lane 4 phase 39 against the run 39 to 53 (centre 46) |
