# Phase sweep with one stream on every lane

The logic bench checks each model lane's trained phase against the widest interior run of an open-loop sweep of the model (benches/logic/phase_sweep.py). The sweep sent the same PRBS7 stream, from seed 7F, on all eight lanes, while the logic trains with each lane's own seed. The model couples each lane's neighbour onto it, so in the sweep every victim saw crosstalk in step with its own bits. That moved the eye's edges by one phase code at some phases against the trained link. At ss the copies of one eye differ by one code, so the sweep could name as widest a copy that training, in the link as it runs, had measured no wider than another, and the centring check then failed by a whole UI.

Two of the misses, with the lanes at their trained codes, from the model (not the schematic):

| run | lane | sweep, one stream | sweep, own seeds | training's measurement |
|---|---|---|---|---|
| seed 103, train_tt | 4 | 8 to 30, 36 to 59 | 8 to 30, 36 to 58 | 8 to 30, 36 to 58 |
| seed 102, train_ss | 2 | 8 to 22, 30 to 43 | 8 to 21, 29 to 42 | 8 to 21, 29 to 42 |

The one-stream sweeps and training's ends come from `.venv/bin/python -m farpel.logic_bench --case train_tt,train_ss,train_ff --link-seed N` on the listed RTL of 312d12e with a tie rule since dropped. Training's ends were read from train_search's score registers by a monitor added to the bench for those runs only, which is not committed. The own-seed sweeps come from `make logic-seeds` on 47654e4, which trained both lanes at the same codes and trims.

## Fix

The sweep now sends PRBS7 from each lane's own seed, which it reads from lane_seed in farpel_pkg, all lanes starting from their seeds on the same word as they do after reset. The tolerance of two codes is unchanged. On 47654e4 the corner cases then end within 0.5 codes of the sweep's centre on every lane at seed 1.

## What is left

On link seed 102, train_ss still misses on lane 4. The sweep with each lane's own seed finds the copies 16 to 30 (15 codes) and 38 to 51 (14 codes) at code 15, but the coarse pass found phase 16 closed on that lane (not a bit slip), and the fine pass measured both copies as 17 to 30 and 38 to 51. The tie went to the copy measured first, 38 to 51, and the check failed by 21 codes. Repeating the fine pass of each lane's copies with every lane at its winning code did not change the outcome and cost 460 to 670 clocks at tt and ss, so it was not kept.

Phase 16 of that lane is marginal in the model. With the sweep's divider hold of 2 words it is open, with 24 or 40 words (the line running longer before the 16 words are checked) it is closed, and with 64 words it is open again, while every other lane's runs stay the same. Those sweeps were run by hand with RESET_WORDS changed and are not committed. Whether a marginal phase passes therefore depends on where the 16 checked words fall, so copies that differ by one code can swap order between the sweep and training. This miss is not mended.

On c53e77e, with the sideband 2 or 3 clocks longer and the scan starts repaired, `make logic-seeds SEED_JOBS=2` passed all 12 runs, seed 102's train_ss included (lane 4 trained at phase 23, the centre of the sweep's run 16 to 30). Those clocks move the words that are checked at each phase, which is the likely reason that the marginal phase fell the other way, but no run separated it. The cause above is unchanged, and another seed or latency can show the same miss again.
