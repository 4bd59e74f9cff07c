# Retime buffer slip

Each lane's words cross from the lane's `lane_ck1` to `clk` through a buffer that is written on the lane clock and read on `clk`. The read pointer is centred after training and then advances one entry a clock, so it holds only while the lane clock runs at the frequency of `clk`.

## Failure

The buffer held four words and had no watch of its pointers. With 100 ppm between the two dies' clocks it slips after about 10^4 words, repeating or dropping a word, and `done` stays set (DR34). A watch of the distance between the pointers on a four-word buffer centred at 2 would fire at a distance within one entry on the synchroniser's one-count wobble, when the lane's write edge sits near a `clk` edge, and before the centring after training the phase sweep of rx_sdelay gives any distance (DR38).

The first watch of the eight-word buffer ended the link on a reset of the other die. The logic bench case partner_reset_pulse pulses the other die's reset after done, which stops the forwarded clock. The stopped write pointer let the distance fall by one a clock, the watch fired 3 clocks after the stop with the new cause 13, and the wake-up stayed in error, where the case expects cause 12 and a wake-up that starts again by itself. The stopped-lane watch needs 4 clocks.

## Fix

- The buffer holds eight words with a 3-bit Gray write pointer. The distance is the synchronised write pointer less the read pointer of two clocks before, so that it is the age of the entry that the next read takes. Centring gives a distance of 4.
- From the last centring of a wake-up on, a distance of 1 or less or of 7 or more ends the wake-up in error with cause 13 (CAUSE_RETIME_SLIP), its lane error bit and bit 3 of STATUS. The synchroniser's wobble moves the distance by one, which stays clear of both limits.
- The distance is checked only on a clock on which the lane's synchronised pointer moved, so a lane whose clock stops is reported as stopped (cause 12). A lane that drifts still moves its pointer on almost every clock.

The cases retime_jitter, retime_slow_lanes and retime_fast_lanes of the logic bench cover the watch. The first puts lane 5's word clock within 20 ps of every `clk` edge for 10,000 clocks after done, with the first synchroniser flop taking the old or the new pointer by a fixed-seed draw, and no slip is reported. The other two run every lane clock 1,000 ppm slow or fast, and the link ends with cause 13 before any user word comes through wrong.
