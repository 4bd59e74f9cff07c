# Step reversal between codes 15 and 16

In an early line the bit 4 load sat on the first stage and the bit 3 load on the second. With each bit tuned to its binary weight on its own, c(16) came out 2.3 ps below c(15). A fit of c(code) over all 32 codes, on the same line with every stage cross-coupled, showed why: the slow edge of one loaded node lengthens the delay of the next loaded stage, and the fit gave an interaction term of 2.0 ps between bits 3 and 4 and 0.8 ps between bits 2 and 3. Moving bits 0 and 1 next to bit 4 only moved the largest term to bits 1 and 4 (1.0 ps).

The fix puts an unloaded 3-fin stage after the bit 4 node and orders the loads bit 4, buffer, bits 0 and 1, bit 3, bit 2. The largest interaction term is now 0.54 ps (bits 3 and 4), and the load sizes are trimmed against the fitted terms rather than the single-bit delays.

The line was reordered again when bit 4 was split into two loads and a buffer was put ahead of the bit 3 stage. The note "Complement lost below code 13" gives the present order and the reasons.
