# rx_demux8 receive demultiplexer

rx_demux8 turns the 8 Gb/s output of one comparator into eight bits at 1 GHz. Each copy shifts d into an eight-stage shift register on a delayed copy of its own sampling clock. Once a ck1 period, half a ckd period after one of its own shifts, it copies all eight stages into a static output register. A lane has two copies on one rx_clkdiv. The even copy gets ck8 = ckd and the odd copy ck8 = ckdb, and both share ck4, ck2 and ck1. The circuit has 238 devices. All figures below are schematic figures at tt_0p70v_25c unless a corner is named.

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

The shift clock sck is ck8 inverted through nine stages. It rises 49 ps after the falling edge of ck8, which is 111 ps after the comparator's clock edge. d first passes six minimum inverters, which delay it by stages of the same kind, so the shift edge stays near the middle of each bit at every corner (see Lane errors at the slow corner after the divider resize). The shift register is made of clocked-inverter (C2MOS) master-slave stages on sck and its complement. Stage 0 holds the newest bit, and each stage output passes through a minimum inverter before it reaches the capture register. The inverter keeps the capture gates off the shift nodes, which float for half a clock period (see Capture gate on a floating shift node).

The window is open while ck1 is high and ck2 and ck4 are low. ck2 and ck1 last moved one ckd period before the ck4 edge that opens the window, so the window opens on a falling ck4 edge alone, once per ck1 period, and lasts one ckd period. It does not time the capture, but picks which shift of the word is captured. A master-slave flop takes the window on each rising edge of fck, the copy's sck delayed by two inverters, and exactly one fck edge of each copy falls inside the window. The capture register, a static master-slave register, loads while the flop holds the window and dl7 is low. dl7 is sck two stages early, so the capture edge comes half a ckd period after the copy's own shift (71 ps after the rising sck edge in rx_demux8_tb.sp) and the pulse ends 7 ps after the next shift edge, before the new stage outputs pass the capture register's master. Each copy thus captures on its own clock, and its setup and hold do not depend on the divider delay or on the other copy (see the note rx_demux8: one capture edge for both copies). q changes 440 to 530 ps after ck1 rises and then holds for 1 ns. While rst holds the divider outputs low the window stays closed and q keeps its last word, so the first ck1 rising edge after a release still sees an old word and the second sees the first new one. If rst rises while ck1 is high, q may take one more word as the divider outputs fall.

The divider delay moves only the window against the flop edges. In rx_back_tb.sp, with rx_clkdiv, the nearest window edge is 30.2 ps from a flop edge at tt, 17.1 ps at ss and 21.4 ps at ff. In rx_demux8_tb.sp at tt, with the stand-in ck4 16 ps after ckd, it is 24.5 ps, and the words stayed correct with the three stand-in clocks moved 25 ps earlier and failed with them 35 ps later.

## Word boundary

The odd copy holds the earlier bit of each pair. The 16 consecutive received bits, first to last, are odd q0, even q0, odd q1, even q1, ..., odd q7, even q7. Seen from the word clock, the word present at the ck1 rising edge raised on ckd edge n holds even qi from ckd edge n-12+i and odd qi from the ckdb edge after ckd edge n-13+i. Both benches check every word against this. The logic's retime interleaves the two words in the same order (`word[2k] = odd[k]`, `word[2k+1] = even[k]`), and the lane bench judges the transistor lane's words through rtl/retime.sv and rtl/prbs_chk.sv.

## Timing

| figure | rx_demux8_tb.sp, divider stand-in | rx_back_tb.sp, rx_clkdiv |
|---|---|---|
| ck4 after ckd | 16 ps | 22.2 ps rising, 23.6 ps falling |
| ck1 rising after ckd | 46 ps | 69.1 ps |
| q change after ck1 rising | 472 to 535 ps | 449 to 512 ps |
| q stable, relative to ck1 rising | -465 to +472 ps | -488 to +449 ps |
| newest bit (even q7), comparator clock edge to q | 205 ps | 206 ps |
| oldest bit (odd q0), comparator clock edge to q | 1081 ps | 1081 ps |
| ck8 falling to sck rising | 49.1 ps | |
| sck rising to the capture edge (load rising), even, odd | 70.9, 70.4 ps | |
| next sck rising to the end of the capture pulse, even, odd | 7.1, 6.5 ps | |
| shift clock to stage output | 8.8 to 16.2 ps | |

The logic can take the word on the rising edge of ck1 with at least 488 ps of setup and 449 ps of hold. The times are from the runs of the benches at tt_0p70v_25c on this circuit (schematic).

## Loads and energy

Pin capacitance is the charge drawn over one rising edge divided by vdd, in rx_demux8_tb.sp at tt. The d load stays far below the 2 fF allowed.

| pin | capacitance |
|---|---|
| d | 0.12 fF |
| ck8 | 0.12 fF |
| ck8b | not connected |
| ck4 | 0.10 fF |
| ck2 | 0.20 fF |
| ck1 | 0.12 fF |

The supplies are averaged over eight words of PRBS7 at tt.

| supply | bench | power | share of 16 Gb/s |
|---|---|---|---|
| even rx_demux8 | rx_demux8_tb.sp | 44.3 µW | |
| odd rx_demux8 | rx_demux8_tb.sp | 47.7 µW | |
| two rx_demux8 | rx_demux8_tb.sp | 92.0 µW | 0.0058 pJ/bit |
| two rx_demux8 and rx_clkdiv | rx_back_tb.sp | 120.3 µW | 0.0075 pJ/bit |

The budget for the two copies and rx_clkdiv is 0.08 pJ/bit (1.3 mW). rx_clkdiv takes 28.1 µW of the total. The window flop and the capture pulse added about 6 µW a copy.

## Testbenches

Run them from the repository root.

```
.venv/bin/python -m farpel.sim benches/blocks/rx_demux8_tb.sp --corner tt_0p70v_25c --dir build/sim/rx_demux8/block
.venv/bin/python -m farpel.sim benches/blocks/rx_back_tb.sp --corner tt_0p70v_25c --dir build/sim/rx_demux8/back
```

Both drive the two copies as in the lane. ckd and ckdb come from 10 ps source edges through 4-fin inverters, and each d comes from a PWL source through a 1-fin inverter. The bits are PRBS7, and each bit starts 10, 30 or 50 ps after its own clock edge at the pins. Each q output is loaded with 2 fF, a flop input and its route. The check compares all 16 outputs with the bits sent at 400 ps before, at, and 300 ps after every checked ck1 rising edge, and prints every mismatch.

| testbench | clocks | words checked | bit errors | CPU at tt |
|---|---|---|---|---|
| rx_demux8_tb.sp | stand-in ck4, ck2 and ck1 from PWL sources, held low until ckd edge 4, forced low at edge 100 and released again at edge 111 | 21 | 0 | 533 s |
| rx_back_tb.sp | rx_clkdiv with rst high from the start, released 62 ps after ckd edge 5, high again from edge 100 and released after edge 113 | 21 | 0 | 596 s |

rx_demux8_tb.sp also prints the pin capacitances and the internal shift, capture and window times. Its parameter divshift moves the three stand-in clocks together. rx_back_tb.sp prints the divider delays, the power of rx_clkdiv and the margins below. Both start from zero with `uic`, because the operating point of these decks does not converge.

## Corners and limits

rx_back_tb.sp prints the margins from the last input crossing to each clock edge (setup) and from the edge to the next crossing (hold), taken at the input of the shift register and at the capture gates. It also prints the time from the end of each capture pulse to the first new bit at the slave input of the capture register, and the time between each window edge and the nearest fck edge. All figures are schematic, from `.venv/bin/python -m farpel.sim benches/blocks/rx_back_tb.sp --corner CORNER` on this circuit.

| figure (rx_back_tb.sp) | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| ck4 falling after ckd | 23.6 ps | 32.4 ps | 18.5 ps |
| even shift register, setup and hold | 32.3, 52.7 ps | 42.0, 42.8 ps | 26.6, 58.7 ps |
| odd shift register, setup and hold | 32.7, 52.4 ps | 42.3, 42.5 ps | 26.9, 58.3 ps |
| even capture, setup and hold | 45.3, 70.0 ps | 41.4, 69.8 ps | 50.4, 66.9 ps |
| odd capture, setup and hold | 44.8, 70.8 ps | 40.9, 70.5 ps | 50.0, 67.6 ps |
| end of the capture pulse to the first new bit at a slave input | 16.8 ps | 27.2 ps | 10.8 ps |
| window edge to the nearest fck edge, even, odd | 32.2, 30.2 ps | 17.1, 45.0 ps | 40.7, 21.4 ps |
| q change after ck1 rising | 449 to 512 ps | 463 to 528 ps | 443 to 507 ps |
| words checked, bit errors | 21, 0 | 21, 0 | 21, 0 |
| two rx_demux8 and rx_clkdiv | 120.3 µW | 111.9 µW | 134.7 µW |
| CPU time | 596 s | 561 s | 651 s |

The d stand-in of the bench switches 8 to 51 ps after its clock, which makes its shift setup pessimistic against the transistor comparator's 10 to 17 ps. The smallest margins are the end of the capture pulse at ff and the window edge at ss. The window margin moves with the divider delay, and the crossings below show it at the slow, cold end. No mismatch or wire doubling was run.

At the four crossings of doc/notes/crossed-corners.md, rx_demux8_tb.sp checks 21 words without an error. Its stand-in ck4 does not slow with the devices, so at ss_0p665v_0c a window edge comes 6.7 ps after the even copy's fck edge. rx_back_tb.sp with the header of that crossing, where rx_clkdiv puts ck4 30.0 ps after ckd, gives 20.5 ps.

## Netlist

circuits/rx_demux8.sp is written by hand. Its repeated cells are subcircuits defined above rx_demux8, and each of their names starts with rx_demux8_ so that they cannot clash with another leaf in the lane netlist. The window gate and the capture pulse gate are single devices at the top level.

| cell | contents | instances in rx_demux8 |
|---|---|---|
| rx_demux8_inv | minimum inverter | 5 (dl7, dl8, k1i, fa, fb), and inside the cells below |
| rx_demux8_clock_driver | 3-fin inverter | 2 (dl9 driving sck, sb driving sckb) |
| rx_demux8_delay | six minimum inverters | 2 (ck8 to dl6, d to dshift) |
| rx_demux8_flop | C2MOS master-slave flop with an output inverter | 9 (shift stages s0 to s7, window flop en) |
| rx_demux8_capture_master | master gate and inverter of one capture bit | 8 |
| rx_demux8_capture_slave | static slave of one capture bit with its q driver | 8 |

The nets that the benches and farpel/lane.py probe (sck, dshift, s0q, s0b to s7b, window, fck, load and o0my to o7my) are nets of rx_demux8 itself. Each wire load sits in the cell that owns its net, or at the top level for a net between cells. Flattened, the netlist has the same 238 transistors and 129 wire loads, connected the same way, as the generated netlist it replaced. rx_demux8_tb.sp and rx_back_tb.sp at tt_0p70v_25c printed every figure as before, to the last digit. For example, rx_demux8_tb.sp gave 21 words checked, 0 bit errors, 70.9 and 70.4 ps from shift to capture and 92.0 µW, and rx_back_tb.sp gave 21 words, 0 bit errors, even shift setup and hold of 32.3 and 52.7 ps and 120.3 µW with rx_clkdiv.
