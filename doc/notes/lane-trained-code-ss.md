# Trained pulse-width code closes the transistor eye at ss

The first sign-off run with training on the model (`.ci/run` on a clean clone, lane bench
at the three corners) gave these trained codes for lane 0 and these transistor lanes:

| corner | trained pw / phase / trims | bit errors in 128 | schematic eye | model eye on the same bits |
|---|---|---|---|---|
| tt_0p70v_25c | 23 / 41 / 31, 31 | 0 | 362 mV, 0.59 UI | 640 mV, 0.92 UI |
| ss_0p665v_105c | 23 / 31 / 31, 31 | 41 | closed (-537 mV) | not printed, the bench stopped |
| ff_0p735v_0c | 23 / 36 / 31, 31 | 0 | 653 mV, 0.90 UI | 740 mV, 0.94 UI |

The model picks code 23 at every corner, and it sees a wide eye there. On transistors
the overlap-complement transmitter makes more of a complement at code 23 than the model
assumes: at tt the eye is about half the model's, and at ss, where the complement of the
same code is about 20 % longer, the eye is closed. The fit of the model was made on the
earlier transmitter (complement from a window pulse), where it agreed within 11 % at codes
16 and 22, so the model's complement (a measured dip of the driver scaled to c(code)) does
not yet describe the new mux, whose complement is a partial charge that grows with the
overlap of two clocks.

The lane bench stopped at ss because the agreement figure had a closed eye as its base.
It now takes the error against the size of the transistor figure, so a closed eye reads as
a large miss and every other lane row is still judged.

Fix to make: measure the complement's response at the pads through the real tx_mux2 and
tx_driver for each code (not a dip from an ideal source scaled by c(code)), refit at two
codes at tt, and rerun the lane at ss. Until then prbs7_errors_every_corner, both slow eye
rows and both agreement rows stay on the pending list.
