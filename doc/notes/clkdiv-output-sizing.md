# Divider output sizing

## What failed

rx_demux8 captures its word correctly only while ck4 comes about 1 to 46 ps after ckd. In rx_back_tb.sp, rx_clkdiv put ck4 40.6 ps (rising) and 43.2 ps (falling) after ckd, so the receive path passed with only 3 to 6 ps to spare. tx_clkdiv was just as slow, with ck1 115 ps after ck8 in tx_path_tb.sp.

## Cause

Both dividers were sized for 10 to 22 fF on every clock output, with an isolation inverter, a phase splitter of 8 to 10 fins and output inverters of up to 24 fins after each TSPC stage. The real loads are far smaller. tx_ser16 presents 0.12 to 1.04 fF on each clock pin. Each rx_demux8 presents 0.12 fF on ck4, 0.25 fF on ck2 and 0.12 fF on ck1, and a lane has two copies. The oversized chain cost three stages after the TSPC output q, and the q pull-up, a 3-fin device in series with a 3-fin reset device, added about 4 ps to the rising edge of q.

## Fix

The changes below apply to both dividers.

- The phase splitter now drives the outputs directly. ck is an inverter from w (5 nmos fins and 6 pmos fins, 6 and 7 for the tx ck1), and ckb is a pass gate from w (2 fins on tx_clkdiv, 1 fin on rx_clkdiv, whose ckb outputs are unused outside the block). A 1-fin cross-coupled pair aligns the two. Each output now comes one stage after w instead of two.
- The q pull-up is a single 5-fin device. Under reset, a is held low, so b stays high and the pull-up stays off without a series reset device. Every stage is still reset while its clock runs.
- The q pull-down is 3 fins in the stages clocked by ck4 and ck2. In the stage clocked by ck8 the clocked device stays at 2 fins, so the gates on ck8 are the ones that gave the measured 0.37 fF.
- The 0.15 fF wire capacitor stays on every net.

scripts/gen/clkdiv_tb.py now loads the outputs with the measured pins plus 0.3 fF of route: 0.57, 0.42, 0.88, 0.52, 1.34 and 0.85 fF on ck4, ck4b, ck2, ck2b, ck1 and ck1b of tx_clkdiv, and 0.54, 0.8 and 0.54 fF on ck4, ck2 and ck1 of rx_clkdiv.

Resizing the output stages alone left the rising edge of ck4 27 to 31 ps after the ck8 rising edge in the divider benches, and 29 to 34 ps with the clock drive and loads of rx_back_tb.sp. Removing the series reset device from the q pull-up was needed to reach about 20 ps.

## Figures before and after

All figures are schematic results at tt_0p70v_25c. The divider benches time each edge from the ck8 rising edge that causes it. The first column is the old netlist with the old 10 to 22 fF bench loads, and the second is the old netlist with the new loads.

| divider bench | old, old loads | old, new loads | new |
|---|---|---|---|
| tx ck4 rising and falling | 46.5, 47.3 ps | 38.2, 39.5 ps | 20.3, 20.8 ps |
| tx ck2 rising and falling | 93.3, 97.0 ps | 75.9, 77.8 ps | 41.5, 40.2 ps |
| tx ck1 rising and falling | 146.5, 152.1 ps | 117.1, 121.4 ps | 63.1, 62.2 ps |
| tx worst skew between an output and its complement | 0.8 ps | 2.1 ps | 1.1 ps |
| tx energy per ck8 period | 17.1 fJ | 7.7 fJ | 3.0 fJ |
| rx ck4 rising and falling | 49.5, 49.8 ps | 39.1, 39.9 ps | 19.1, 19.0 ps |
| rx ck2 rising and falling | 99.4, 103.3 ps | 77.3, 78.8 ps | 38.7, 36.8 ps |
| rx ck1 rising and falling | 150.3, 154.6 ps | 115.0, 117.5 ps | 57.1, 55.1 ps |
| rx worst skew between an output and its complement | 3.0 ps | 1.2 ps | 0.9 ps |
| rx energy per ck8 period | 15.2 fJ | 6.7 fJ | 2.6 fJ |

Reset holds every output below 0.2 mV in both dividers, and the copies started from random states follow the main copy within 0.01 ps.

| rx_back_tb.sp | old | new |
|---|---|---|
| words checked, bit errors | 21, 0 | 21, 0 |
| ck4 after ckd, rising and falling | 40.6, 43.2 ps | 22.3, 23.7 ps |
| ck2 rising after ckd | 79.9 ps | 44.1 ps |
| ck1 rising after ckd | 120.6 ps | 69.3 ps |
| q change after ck1 rising | 339.6 to 340.4 ps | 372.9 to 373.7 ps |
| q stable, relative to ck1 rising | −660 to +340 ps | −626 to +373 ps |
| rx_clkdiv power | 59.4 µW | 28.3 µW |
| two rx_demux8 and rx_clkdiv, energy a bit | 8.7 fJ | 6.7 fJ |

ck4 now sits near the middle of the 1 to 46 ps that rx_demux8 accepts, with at least 21 ps to spare on either side. It comes 3 to 5 ps later here than in rx_clkdiv_tb.sp because this bench puts 1 fF on every output and 3 fF on ck1, and its ckd edge is slower.

| tx_path_tb.sp | old | new |
|---|---|---|
| bits checked, bit errors | 80, 0 | 80, 0 |
| Δ, worst of the four kinds of edge | 0.29 ps | 0.29 ps |
| ck1 rising after ck8 rising | 115.3 ps | 59.3 ps |
| ck1 rising edge to the output edge that opens the UI of d0 | 965 ps | 1021 ps |
| tx_clkdiv energy a bit | 3.75 fJ | 1.34 fJ |
| tx_ser16, tx_clkdiv, tx_pwm and tx_mux2, energy a bit | 33.0 fJ | 30.7 fJ |

These tx_path_tb.sp figures came from the bench's first edge search, which looked for the output edge from 12 ps after ckr and wired tx_pwm's ckc and ckcb under older names. They do not hold for the present tx_mux2, and doc/notes/tx_mux2-path-bench.md has the figures of the mended bench.

The stimulus of tx_path_tb.sp was not changed. Its words still change 265 ps after the ck8 edge that raises ck1, which is now about 206 ps after ck1 rather than 150 ps and still inside the word window of tx_ser16. tx_ser16_tb.sp also passes its 96 bits without error. There ck4, ck2 and ck1 come 18.4, 38.4 and 59.1 ps after ck8 (37.0, 74.2 and 115.1 ps before), and even and odd change 33 to 40 ps after the ck8 rising edge (51 to 59 ps before).

The ss and ff corners and the lane bench were not run with the new dividers.

## Hand-written netlists

circuits/tx_clkdiv.sp and circuits/rx_clkdiv.sp are written by hand, and you edit them directly. Each file defines its repeated cells once, as subcircuits whose names start with the block name, and the block places them once a stage. The cells are the three dynamic gates of the TSPC stage (agate, bgate and qgate), the isolation inverter from q to w, the ck inverter and the complement cell, which holds the ckb pass gate and the cross-coupled pair. The stage on ck8 uses its own qgate_ck8 cell for the 2-fin clocked pull-down, and tx_clkdiv uses out_ck1 for the 6-fin and 7-fin ck1 inverter. a, b, q and w of every stage stay nets of the block itself, because the divider benches set and probe them as x3.a4 and so on. Flattened, both netlists have the same 68 transistors and 30 wire capacitors on the same nets as the generated netlists they replace.

tx_clkdiv_tb.sp and rx_clkdiv_tb.sp at tt_0p70v_25c print the same figures as before. ck4, ck2 and ck1 rise 20.3, 41.5 and 63.1 ps after ck8 in tx_clkdiv and 19.1, 38.7 and 57.1 ps after it in rx_clkdiv, the energy per ck8 period is 2.97 and 2.58 fJ, and the copies started from random states follow the main copy within 0.002 ps. Only the reset hold level of ck1 (4.05 and 5.91 µV) moved, by 20 pV at most.

The random start of the lane (`--random-start`) still sets 24 nets in each divider. A net inside a cell is named through its instance (xlane.xtx.xdiv.xa4.m1, for example). The nets are drawn in another order, so a seed no longer gives the start states it gave with the generated netlists. The lane was not run with the new netlists.
