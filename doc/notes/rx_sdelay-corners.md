# Delay line at the three corners

The sdelay bench (`python -m farpel.sdelay` with SIGNOFF_CORNER set, schematic) feeds rx_sdelay from clk_rx_amp through a copy of the clock spine, with copies of the delay-line input stage on the other seven taps. The outputs carry the lane's loads: two rx_cmp clock inputs, rx_clkdiv and the first clock stage of each rx_demux8. Codes 0 to 63 are stepped inside one transient. Each code is held until the edges it measures have passed every load that the next code switches, and each edge is followed through a few stage nodes of the line, so a delay longer than a clock period is read without counting edges.

## First cut

The first cut had fifteen 17-fin segments on fifteen consecutive stages with 2-fin switches.

| corner | reversals | range | largest step | CPU |
|---|---|---|---|---|
| tt_0p70v_25c | 0 | 131.4 ps | 2.49 ps | 885 s |
| ff_0p735v_0c | 0 | 112.2 ps (1.80 UI) | 2.89 ps | 780 s |
| ss_0p665v_105c | no result | | | |

At ss_0p665v_105c the bench stopped because one clock edge never left the line. Code 52 came out 30 ps short of its neighbours, and code 56 lost an edge.

## Pulse lost at the slow corner

The code change from 51 to 52 removes the code 0 and code 1 loads at the head of the line. A high pulse whose leading edge has passed those loads and whose trailing edge has not is shortened by about 8.5 ps. At the slow corner the fifteen loaded stages had 39 ps rise times (10 to 90%) and did not reach the rails within a half period. Each of them then shortened the pulse further: it was 54 ps wide at stage 5, 36 ps at stage 13 and 13 ps at stage 15, and it vanished at stage 16. ckd lost one whole cycle, which in the lane slips rx_clkdiv. The step was a single code, well inside the limit of 4 codes a word clock that the logic keeps to avoid slips. The same happened from 47 to 48.

Each attempt below was run at ss_0p665v_105c from code 51 to 52 on the sdelay bench deck, schematic, and gives the narrowest half period that followed the change.

| attempt | ckd | ckdb | result |
|---|---|---|---|
| 17-fin segments on one stage each, 2-fin switches (first cut) | pulse lost | pulse lost | fails |
| 17-fin segments, 4-fin switches | 31.4 ps, edges lost | 41.5 ps | fails |
| 17-fin segments, 6-fin switches | 26.0 ps, edges lost | 23.5 ps | fails |
| each segment split into two 9-fin halves on adjacent stages, 1-fin switches | 22.7 ps | 14.9 ps | passes the pulse, too narrow |
| 9-fin halves, 2-fin switches | 44.5 ps | 39.7 ps | chosen, loads trimmed below |
| 9-fin halves, 3-fin switches | 46.3 ps | 41.2 ps | no real gain, more switch capacitance |
| 6-fin halves, 2-fin switches (final) | 52.4 ps | 51.5 ps | passes |

A wider switch alone makes the stage see more of its load and slows it further. Splitting halves the load on each node, so every node settles within a half period. In the first cut the load node behind a segment switch followed the stage node about 10 ps late, and the 1-fin switch on 9 fins has the same ratio, so that lag still shortened a short pulse at each stage. With 9-fin halves and 2-fin switches the shortening still grew along the line, from 8.5 ps to 23 ps at ckdb, and with the final 6-fin halves it stays between 8.5 and 11 ps. A 4-code step down at the far end of the line (63 to 59, 9-fin halves) shortened the half period to 49.9 ps at both outputs.

With 9-fin halves the sdelay bench gave 175.2 ps of range and a largest step of 5.38 ps at tt_0p70v_25c, and 6.38 ps at ss_0p665v_105c, all at the steps into codes 4, 8 and so on. A split segment added 11.3 ps at tt, against the 8 ps that four code steps need, because each half now loads its own node. With 7-fin halves the slow corner still gave a largest step of 4.48 ps (range 201 ps, no reversal), again at the steps into codes 4, 8 and so on, where a segment of about 12.6 ps replaces the 8.3 ps of codes 1 to 3. The halves now have 6 fins each.

The split line has 30 loaded stages and 636 devices against 414, so it adds about 16 stage delays to d(0) and about a third to the run time of every bench that contains it. Because adjacent stages carry opposite edges, the two halves of a segment also cancel each other's rise and fall imbalance.

## Split line at the three corners

These figures come from the sdelay bench with 6-fin halves and 2-fin switches (schematic). The odd delay is the ck rising edge to the next ckdb rising edge, and it stays within 0.24 ps of the even delay plus half a period at both corners.

| corner | reversals | range | largest step | d(0), even | d(63), even | CPU |
|---|---|---|---|---|---|---|
| ss_0p665v_105c | 0 | 186.0 ps | 3.50 ps | 243.0 ps | 429.0 ps | 944 s |
| ff_0p735v_0c | 0 | 114.0 ps (1.82 UI) | 2.67 ps | 136.5 ps | 250.4 ps | 946 s |

The largest step at the slow corner is still a step into a multiple of 4 codes (3.39 ps on average there, 2.7 to 3.3 ps elsewhere). The fast corner keeps more than the 1.5 UI that the scan needs for a whole copy of a 0.5 UI eye. The typical corner has not been run on the final line yet, so its row is still open.

The bench needs about 20 to 24 ns of simulated time a corner and took about 950 CPU seconds on a shared machine, three times the intended 300 s. The step of these runs is pinned at the 1 ps limit, so the cost follows the device count and the simulated time.
