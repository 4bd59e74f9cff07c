# Trim carry under mismatch

The offset bench (farpel/offset.py) runs offset_cal's search and bracket test on 20 mismatched copies of rx_term and the two rx_cmp at every corner. The residual meets the 12 mV limit, but at its first runs the bracket test flagged 2, 4 and 2 of the 40 comparators at tt, ss and ff as out of range, and the largest residuals were two to four trim steps, not one.

## Cause

Every flagged comparator ended its search at code 32 with the decision at code 31 the same as at 33 and 34, so the threshold of code 31 lay above that of code 32. The largest residuals came from the opposite case, a carry from 31 to 32 several steps wide. The trim sinks are nmos devices of 1 to 32 fins biased at a low overdrive, so one fin's current is estimated to vary by about 15% (the 15 mV threshold sigma times the sink's gm/Id) under the specification's mismatch. The 31 to 32 carry moves all twelve sinks between the two sides at once, and its spread reaches about two steps. Offsets are small, so most searches end close to code 32 and meet this carry.

A separate run of the comparator alone (20 seeds, thresholds at codes 31 and 32 by successive approximation, tt) gave a carry of 2.58 mV on average against a 2.32 mV step, with a sigma of 4.2 mV, from -3.6 to +11.5 mV.

| corner | worst residual | flagged by the test at k - 1 and k + 2 | trims |
|---|---|---|---|
| tt_0p70v_25c | 9.08 mV | 2 of 40 | 25 to 36 |
| ss_0p665v_105c | 10.94 mV | 4 of 40 | 26 to 34 |
| ff_0p735v_0c | 8.00 mV | 2 of 40 | 24 to 37 |

These are the first runs of the bench (`python -m farpel.offset`, four decisions a trial and a 14-step threshold search). The bench now counts two decisions a trial and takes 11 steps; at tt it gave 9.02 mV, the same trims and the same two flags.

## Fix

offset_cal's last two trials now test codes 0 and 63 instead of k - 1 and k + 2. An input inside the trim range is above the threshold of code 0 and below that of code 63 whatever the order of the codes near k, so a comparator is flagged only when its offset lies beyond the range or its decision never changes. The offset bench runs the same search, and the logic bench's cases still pass (doc/logic.md, Calibration).

## Still open

The DAC itself is not changed, so the carry still sets the worst residual, about 1 mV inside the limit at ss. The model has no mismatch inside the DAC.

Runs of the comparator alone at tt, 8 seeds each, narrowed the cause. With mismatch on the sinks only, the carry sigma is 4.06 mV, and with mismatch on every device except the sinks it is 0.18 mV. The integration nodes fall to about 0.05 V within 10 ps of the clock edge and the latch splits about 20 ps later, so the sinks trim while they are barely on, where a 15 mV threshold shift moves their current by about 34%.

Three changes were tried on the comparator alone and none is built:

- Stacks of three or four sinks in series. A stack needs its inner nodes parked when off, or the operating point fails, and a pmos park feeds current into the integration node during evaluation. The best three-device stack cut the carry sigma at tt to 3.05 mV, made the decision about 30% slower and the energy about 75% higher, and moved code 32 off centre at ss and ff.
- Resistors in the sink sources. Each new node carries its 0.15 fF wire load, so a resistor large enough to set the current settles in 8 to 11 ps, as long as the window in which the trim acts. The carry sigma stayed at 3.4 mV.
- A larger decoupling capacitor on the bias node changed little.

The carry sigma grows with the square root of the number of units that change at a carry, at about 0.16 of a step per unit. A carry well below one step therefore needs a mostly thermometer-coded DAC with its decoder, or about five times better matching per unit, with the comparator's threshold table, the offset bench and the lane run again at every corner after it.
