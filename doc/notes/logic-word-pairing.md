# Demultiplexer words paired the wrong way round

The even comparator samples on the rising edge of ckd and the odd one on the falling edge, and each has its own rx_demux8. The odd copy captures its shift register half a ckd period before the even copy, so as its bit k it holds the sample taken one UI before even bit k (see rx_demux8 receive demultiplexer, Word boundary).

## Failure

retime interleaved the two words as `word[2k] = even[k]`, `word[2k+1] = odd[k]`, which takes odd bit k as the sample one UI after even bit k. Every pair of adjacent bits then reached the checkers swapped. No whole-bit shift undoes that, so word alignment could not, and no sampling phase changes it, because the pairing follows from which ckd edge each copy captures on.

Nothing showed it. The lane bench compared the received bits in both the even-first and the odd-first order and kept the better one, so it passed the transistor lane in the odd-first order, which the logic never used. The model paired each even decision with the odd decision after it, and the stand-in lanes of the logic bench put the even sample first, so training, the model bench and the logic bench never met the order that the transistors give.

With the lane bench reading the words at each rising edge of rxck1 and passing them through rtl/retime.sv and rtl/prbs_chk.sv, the tree before the fix (5eb7b5a, `signoff sim signoff/farpel.toml lane --corner CORNER`, schematic) gave 31 bit errors in 128 checked bits and 65 errors counted by prbs_chk at each of tt_0p70v_25c, ss_0p665v_105c and ff_0p735v_0c. The comparators' own decisions matched the sent bits in the odd-first order with 0 errors at all three corners.

## Fix

The order is mended in the logic, so that the transistor blocks keep their timing and every row that they hold.

- retime interleaves `word[2k] = odd[k]`, `word[2k+1] = even[k]`.
- offset_cal reads the even comparator's decisions from the odd bits of the retimed word.
- The model pairs each even decision with the odd decision half a ckd period before it, and the stand-in lanes put the odd comparator's sample first in each pair.
- The lane bench judges bit_errors and bits_checked on the words that rtl/retime.sv delivers, and the rows prbs7_logic_checker_errors and prbs7_logic_checker_bits hold the errors that rtl/prbs_chk.sv counts on them. The better of the two comparator orders is only printed, as a diagnosis, and places the checked bits on the line for the eye.

After the fix (f57e432) the lane bench gave 0 bit errors in 128 bits and 0 checker errors at the three corners, with the eye, energy and model agreement as before. The model bench gave the same training times, lanes trained, timing margins and margin-scan errors as the sign-off run of 8790088, because the model's received stream only moves by one bit, which word alignment takes out. The logic bench passed all 39 cases.
