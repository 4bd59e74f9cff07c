# Forwarded clock at the three corners

The clock bench (`python -m farpel.clock` with SIGNOFF_CORNER set, schematic) drives ck8 as the lane bench does, from a 25 ohm source with 10 ps edges, through the clock tx_driver, route_clock, rx_term, clk_rx_amp and the spine of clock.sp. The other seven taps carry copies of the delay-line input stage, and the last tap feeds this lane's rx.sp at phase code 32, so ckd carries both comparators, rx_clkdiv and both demultiplexers. The latency is followed stage by stage (driver output, route output, rx_term output, last tap), so it is read without counting periods. The duty error is the larger of two means over the last 0.9 ns: the ckd high time less half a period, and the ckd to ckdb rising spacing less half a period, which is what the odd comparator loses.

| corner | swing at the last tap | duty error | ckd high time error | ckd to ckdb spacing error | latency | CPU |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 102.2% | 0.05 ps | 0.02 ps | 0.05 ps | 97.6 ps | 209 s |
| ss_0p665v_105c | 97.5% | 1.40 ps | -1.40 ps | 0.05 ps | 125.4 ps | 151 s |
| ff_0p735v_0c | 103.1% | 0.18 ps | 0.18 ps | 0.06 ps | 78.4 ps | 173 s |

These runs used the first cut of rx_sdelay, before its segments were split (see the note on the delay line at the three corners). The swing and the latency end at the delay-line input, whose input stage the split kept, so they hold for the split line. The clock bench at ss_0p665v_105c on the split line gave the same swing (97.5%) and latency (125.4 ps), a duty error of 0.24 ps (ckd high time -0.24 ps, spacing 0.03 ps) and 189 CPU seconds, because the halves of each split segment sit on opposite edges. The duty error at tt_0p70v_25c and ff_0p735v_0c has not been measured on the split line yet.

The swing is the peak-to-peak voltage of the last tap, so the edges' overshoot past the rails counts and the figure can exceed 100%.

The operating point of the whole path from the tx_driver to the comparators did not converge (every node went to NaN at the first time point), so the bench starts from zero with the supplies up, as the lane bench does, and measures after 2 ns.
