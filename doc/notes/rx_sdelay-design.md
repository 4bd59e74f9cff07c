# rx_sdelay sampling delay line

rx_sdelay delays the forwarded 8 GHz clock pair by a 6-bit phase code and drives the comparator clocks. ck enters one line of inverting stages that ends in ckd, and ckb enters an identical line that ends in ckdb. The code switches gate loads onto the stage nodes of both lines in the same way, so ckd and ckdb move together. code5 to code2 switch fifteen equal thermometer segments of four code steps each, and code1 and code0 switch binary loads of two steps and one step. The circuit has 636 transistors and 211 wire capacitors. All figures below are schematic figures at tt_0p70v_25c.

## Ports

`.subckt rx_sdelay ck ckb code5 code4 code3 code2 code1 code0 ckd ckdb vdd vss`

| port | direction | use |
|---|---|---|
| ck, ckb | in | clock pair from the spine tap, 0.29 fF on ck |
| code5 ... code0 | in | phase code, static between changes |
| ckd, ckdb | out | clocks of the even and odd rx_cmp, also rx_clkdiv and the rx_demux8 clock pins |
| vdd, vss | supply | |

## How the netlist is built

circuits/rx_sdelay.sp is written by hand. The repeated cells are subcircuits defined once above rx_sdelay, and every cell name starts with rx_sdelay_ so that it cannot clash with another leaf in the lane netlist. The size reason of each device is given beside it in its cell.

| cell | contents | used for |
|---|---|---|
| rx_sdelay_inv | 1-fin inverter | code inverters, count outputs, segment controls |
| rx_sdelay_nor2, rx_sdelay_nand2, rx_sdelay_aoi21 | 1-fin static gates, with the wire loads of their inner nodes | count and thermometer decode |
| rx_sdelay_stage | inverter of 2 nmos and 3 pmos fins | input stage and unloaded stages |
| rx_sdelay_bit0 | stage, 1-fin transmission gate, 5-fin nmos and pmos gate loads, hold-down nmos | code0 load |
| rx_sdelay_bit1 | as bit0 with 4-fin loads | each half of the code1 load |
| rx_sdelay_segment | as bit0 with a 2-fin gate and 6-fin loads | each half of a thermometer segment |
| rx_sdelay_dummy | as segment with the gate tied on and no hold-down | each half of the dummy segment |
| rx_sdelay_buffer | 3/4-fin taper and 5/5-fin output inverter | ckd and ckdb |
| rx_sdelay_couple | pair of cross-coupled 1-fin inverters | s0 to sb0 and ckd to ckdb |

Take hi as the value of code5..code4 and mid as the value of code3..code2. The decode makes hi1 and hi3 (hi of at least 1 and 3) and mid1 and mid3 in the same way, and segment K is on when 4*hi + mid >= K. Its control pair is tK and tKb, except that segments 4, 8 and 12 use hi1, code5 and hi3 with their complements directly.

Each line is placed stage by stage at the top level. The table gives the a line (ck to ckd), and the b line is the same with sb in place of s.

| stage node | load |
|---|---|
| s0 | input stage, coupled to sb0 |
| s1 | code0 |
| s3, s4 | code1, one half each |
| s6, s7 | dummy segment |
| s(6 + 2m), s(7 + 2m) | segment m, for m = 1 to 15 (s8 to s37) |
| s2, s5, s38, s39 | none |
| ckd | buffer from s39, coupled to ckdb |

The stage nodes and decode outputs carry their 0.15 fF wire loads at the top level, and the load nodes and gate inner nodes carry them inside their cells. farpel/sdelay.py and farpel/clock.py probe s3, s5, s9, s13, s17, s21, s25, s29, s33 and s39 and the same sb nodes as xdly.s3 and so on, so these must stay nets of rx_sdelay itself. If you probe another node, keep it at the top level too.

The earlier netlist was a flat device list. Flattened, the hand-written netlist holds the same devices on the same nets, and two runs at tt_0p70v_25c gave the same figures on both netlists. rx_sdelay_tb.sp gave the figures in the table below, and only the last printed digit moved in two places, the ckd to ckdb skew at code 0 (0.4189 ps before, 0.4188 ps now) and the energy at three held codes (by 0.0001 fJ). The probe run of the sdelay bench (code 63 held) put the ck falling edge 89.28 ps into each period and gave 314.83 ps through the b line, and every probed crossing agreed within 0.001 ps.

## Figures

From rx_sdelay_tb.sp. The delay d is from the ck rising edge to the ckd rising edge.

| figure | value |
|---|---|
| d(0), d(32), d(63) | 171.69, 243.27, 311.96 ps |
| range | 140.27 ps |
| step, mean, smallest, largest | 2.23, 1.83, 2.86 ps |
| reversals | 0 |
| ckd rising to ckdb falling, largest skew | 0.77 ps |
| ckd duty error at codes 31 to 63 | 0.50 to 0.65 ps |
| narrowest ckd half period under 4-code steps, high and low | 54.83, 53.02 ps |
| energy a period at codes 31 and 63 | 45.1, 58.9 fJ |

## Running the benches

```
.venv/bin/python -m farpel.sim benches/blocks/rx_sdelay_tb.sp --corner tt_0p70v_25c --dir $PWD/build/sim/<tag>/<run>
```

The bench steps codes 0 to 63 and then 63 down to 31 in steps of 4, and prints every d and step, the held-code figures and the summary above. It takes about 1,770 CPU seconds. The sdelay bench (`python -m farpel.sdelay`) measures the line fed from clk_rx_amp with the lane's loads on its outputs. Its full sweep takes about 950 CPU seconds a corner.

## Design history

These notes record what was tried and why the line looks as it does:

- One-transistor load switch delays only one edge
- Rise and fall balance of the delay stages
- Segment delay depends on its loaded neighbours
- Output buffer tuned on a linear load
- Delay line at the three corners
- Testbench run time and code windows
