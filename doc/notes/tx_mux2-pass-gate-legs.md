# Pass-gate legs too slow for the complement

The first cut of the output stage steered the four retimed signals onto x and xb through four legs of two series transmission gates, one switched by ckr and one by p, each leg fed by a 2-fin inverter. The x node then drove an inverter chain to the outputs.

With the tx_driver input as load, x rose over about 25 ps. A 24 ps complement window reached the outputs as a runt that never crossed, and a toggling bit came out up to 8 ps later than a repeated one, so Δ reached 6 ps. Larger switches (4 fins) and drivers did not close the gap, because the resistance of the driver and two switches in series still sets the edge.

The fix replaces the legs with static gates. Each state of (ckr, p) has a NAND3 on each side that takes the two selects and the retimed bit, and a NAND2 and NOR2 merge the four states into x and xb. The edges at x now take about 10 ps, and the complement reaches full swing.
