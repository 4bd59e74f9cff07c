# rx_demux8 receive demultiplexer

rx_demux8 turns the 8 Gb/s output of one comparator into eight bits at 1 GHz. Each copy shifts d into an eight-stage shift register on a delayed copy of its own sampling clock. Once a ck1 period, at a falling edge of ck4, it copies all eight stages into a static output register. A lane has two copies on one rx_clkdiv. The even copy gets ck8 = ckd and the odd copy ck8 = ckdb, and both share ck4, ck2 and ck1. The circuit has 220 devices. All figures below are schematic figures at tt_0p70v_25c unless a corner is named.

## Ports

`.subckt rx_demux8 d ck8 ck8b ck4 ck2 ck1 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss`

| port | direction | use |
|---|---|---|
| d | in | comparator output q, one inverter-sized gate load |
| ck8 | in | the copy's own sampling clock (ckd for the even copy, ckdb for the odd copy) |
| ck8b | in | not connected inside |
| ck4, ck2, ck1 | in | rx_clkdiv outputs |
| q7 ... q0 | out | the eight bits, q0 the earliest |
| vdd, vss | supply | |

ck8b is left in the port list so that the lane netlist stays as specified. Because the even copy uses ckd and the odd copy ckdb, each of the two sampling clocks still carries one rx_demux8 pin load.

## Operation

The shift clock sck is ck8 inverted through nine stages. It rises 48 ps after the falling edge of ck8, which is 110 ps after the comparator's clock edge. d first passes six minimum inverters, which delay it by stages of the same kind, so the shift edge stays near the middle of each bit at every corner (see Lane errors at the slow corner after the divider resize). The shift register is made of clocked-inverter (C2MOS) master-slave stages on sck and its complement. Stage 0 holds the newest bit, and each stage output passes through a minimum inverter before it reaches the capture register. The inverter keeps the capture gates off the shift nodes, which float for half a clock period (see Capture gate on a floating shift node).

The capture window is open while ck1 is high and ck2 and ck4 are low. ck2 and ck1 last moved one ckd period before the ck4 edge that opens the window, so the window opens on a falling ck4 edge alone, once per ck1 period. The capture register is a static master-slave register that loads on the opening edge. q changes 43 ps after that ck4 edge and then holds for 1 ns. While rst holds the divider outputs low the window stays closed and q keeps its last word, so the first ck1 rising edge after a release still sees an old word and the second sees the first new one. If rst rises while ck1 is high, q may take one more word as the divider outputs fall.

The odd copy's shift register runs half a ck8 period later than the even copy's, relative to ck4. The capture edge is placed between a shift of the even copy and the next shift of the odd copy. In rx_demux8_tb.sp the capture edge comes 51 ps after the even copy's shift clock and 11 ps before the odd copy's, and the stage outputs reach the capture gates 9 to 16 ps after a shift clock edge plus the buffer delay. The words stay correct for ck4 delays from about 1 to 46 ps after ckd. This covers the 10 to 20 ps that rx_clkdiv is specified for and the 40 to 43 ps of the present rx_clkdiv, the latter with only 3 to 6 ps to spare.

## Word boundary

Take the ckd rising edge m on which the capture window opens. It is the third ckd edge after the one that raised ck1. The capture on that edge loads these bits.

| output | even copy (ck8 = ckd) | odd copy (ck8 = ckdb) |
|---|---|---|
| qi | bit sampled on ckd edge m-8+i | bit sampled on the ckdb edge after ckd edge m-9+i |

The odd copy holds the earlier bit of each pair. The 16 consecutive received bits, first to last, are odd q0, even q0, odd q1, even q1, ..., odd q7, even q7. Seen from the word clock, the word present at the ck1 rising edge raised on ckd edge n holds even qi from ckd edge n-13+i and odd qi from the ckdb edge after ckd edge n-14+i.

## Timing

| figure | with the divider stand-in | with rx_clkdiv |
|---|---|---|
| ck4 after ckd | 16 ps | 41 ps rising, 43 ps falling |
| ck1 rising after ckd | 46 ps | 121 ps |
| q change after ck1 rising | 388 to 389 ps | 340 ps |
| q stable, relative to ck1 rising | -611 to +388 ps | -660 to +340 ps |
| newest bit (even q7), comparator clock edge to q | 185 ps | 210 ps |
| oldest bit (odd q0), comparator clock edge to q | 1122 ps | 1148 ps |
| ck4 falling to the capture edge (load rising) | 20 ps | |
| ck8 falling to sck rising | 48 ps | |

The logic can take the word on the rising edge of ck1 with at least 600 ps of setup and 340 ps of hold. The window moves with the ck1 delay of rx_clkdiv, because q changes a fixed 43 ps after a ck4 edge.

## Loads and energy

Pin capacitance is the charge drawn over one rising edge divided by vdd. The d load stays far below the 2 fF allowed.

| pin | capacitance |
|---|---|
| d | 0.10 fF |
| ck8 | 0.12 fF |
| ck8b | not connected |
| ck4 | 0.12 fF |
| ck2 | 0.25 fF |
| ck1 | 0.12 fF |

The supplies are averaged over eight words of PRBS7.

| supply | power | share of 16 Gb/s |
|---|---|---|
| even rx_demux8 | 38.2 µW | |
| odd rx_demux8 | 41.2 µW | |
| two rx_demux8 | 79.4 µW | 0.0050 pJ/bit |
| two rx_demux8 and rx_clkdiv | 138.5 µW | 0.0087 pJ/bit |

The budget for the two copies and rx_clkdiv is 0.08 pJ/bit (1.3 mW). rx_clkdiv takes 59 µW of the total. Its output stages are sized for 20 fF a clock, while the two copies load each divider clock with at most 0.5 fF.

## Testbenches

Run them from the repository root.

```
.venv/bin/python -m farpel.sim benches/blocks/rx_demux8_tb.sp --corner tt_0p70v_25c --dir build/sim/rx_demux8/block
.venv/bin/python -m farpel.sim benches/blocks/rx_back_tb.sp --corner tt_0p70v_25c --dir build/sim/rx_demux8/back
```

Both drive the two copies as in the lane. ckd and ckdb come from 10 ps source edges through 4-fin inverters, and each d comes from a PWL source through a 1-fin inverter. The bits are PRBS7, and each bit starts 10, 30 or 50 ps after its own clock edge at the pins. Each q output is loaded with 2 fF, a flop input and its route. The check compares all 16 outputs with the bits sent at 500 ps before, at, and 300 ps after every checked ck1 rising edge, and prints every mismatch.

| testbench | clocks | words checked | bit errors | CPU |
|---|---|---|---|---|
| rx_demux8_tb.sp | stand-in ck4, ck2 and ck1 from PWL sources, held low until ckd edge 4, forced low at edge 100 and released again at edge 111 | 21 | 0 | 415 s |
| rx_back_tb.sp | rx_clkdiv with rst high from the start, released 62 ps after ckd edge 5, high again from edge 100 and released after edge 113 | 21 | 0 | 463 s |

rx_demux8_tb.sp also prints the pin capacitances and the internal shift and capture times. Its parameter divshift moves the three stand-in clocks together. Words stayed correct with divshift from -15 to +30 ps and failed at -20 and +35 ps in 10 ns runs. rx_back_tb.sp prints the divider delays and the power of rx_clkdiv. Both start from zero with `uic`, because the operating point of these decks does not converge.

## Corners and limits

rx_back_tb.sp was run at every corner after the slow-corner fix, which delays d by six inverters and puts the capture edge about 5 ps later. It prints the margins from the last input crossing to each clock edge (setup) and from the edge to the next crossing (hold), taken at the input of the shift register and at the capture gates.

| figure (rx_back_tb.sp) | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| ck4 falling after ckd | 23.6 ps | 32.4 ps | 18.5 ps |
| capture edge after ckd | 47.8 ps | 64.4 ps | 38.0 ps |
| even shift register, setup and hold | 31.0, 54.1 ps | 40.1, 44.7 ps | 25.5, 59.8 ps |
| odd shift register, setup and hold | 31.3, 53.8 ps | 40.4, 44.4 ps | 25.8, 59.4 ps |
| even capture, setup and hold | 38.6, 75.6 ps | 21.9, 86.8 ps | 47.9, 69.0 ps |
| odd capture, setup and hold | 100.8, 15.3 ps | 84.4, 26.5 ps | 110.0, 8.5 ps |
| q change after ck1 rising | 377 to 379 ps | 378 to 384 ps | 376 to 378 ps |
| words checked, bit errors | 21, 0 | 21, 0 | 21, 0 |
| two rx_demux8 and rx_clkdiv | 111.1 µW | 103.5 µW | 124.4 µW |
| CPU time | 402 s | 600 s | 626 s |

The d stand-in of the bench switches 8 to 51 ps after its clock, which makes its shift setup pessimistic against the transistor comparator's 10 to 17 ps. The odd capture hold at ff is the smallest margin in this bench, and in the lane the even capture setup at ss is smaller still (see Lane errors at the slow corner after the divider resize).

The tt figures in the sections above were measured before that fix and with the first divider sizing. The dividers were later resized for their real loads, which moved ck4, ck2 and ck1 about 20, 40 and 55 ps earlier (see the note on divider output sizing), and the fix added about 5 ps between the falling ck4 edge and the capture edge. The capture window depends on the sum of the rx_clkdiv and rx_demux8 delays. No mismatch or wire doubling was run.
