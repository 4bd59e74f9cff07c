# tx_ser16 serialiser

tx_ser16 turns the 16-bit TX word into the two 8 Gb/s streams that tx_mux2 interleaves. It is a tree of fourteen TSPC 2:1 stages: eight on ck1 (16:8), four on ck2 (8:4) and two on ck4 (4:2), followed by one inverter on each output.

```
.subckt tx_ser16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ck1 ck1b ck2 ck2b ck4 ck4b ck8 ck8b even odd vdd vss
```

## How a stage works

A stage has a first and a second input and drives a clocked inverter from each onto its output. The first input is driven while the stage clock is low and the second while it is high. The second input passes through a TSPC latch that is transparent while the clock is low and closes on its rising edge, so it holds the bit that was present at that edge while the clock stays high. The first input needs no latch, because the stage before changes only just after a rising edge of this stage's clock (ck1 toggles on ck2 rising edges and ck2 on ck4 rising edges), so it is steady for the whole low phase in which it is used. For the ck1 stage the first input is the word itself, which gives the word window below.

Every stage inverts. The stage-1 outputs (w) and stage-3 outputs (y) carry inverted bits and the output inverters restore the polarity. ck8 and ck8b are not connected, because tx_mux2 retimes even and odd on its own clock.

| stage | clock | first input | second input | output |
|---|---|---|---|---|
| 16:8 | ck1 | d0 to d7 | d8 to d15 | w0 to w7 |
| 8:4 | ck2 | w0 to w3 | w4 to w7 | x0 to x3 |
| 4:2 | ck4 | x0, x1 | x2, x3 | y0 (even), y1 (odd) |

The result is d0, d2, ..., d14 on even and d1, d3, ..., d15 on odd, each bit 125 ps long, d0 and d1 first.

## Timing

All figures are schematic results at tt_0p70v_25c from benches/blocks/tx_ser16_tb.sp, with tx_clkdiv supplying the clocks. That divider puts ck4, ck2 and ck1 37, 74 and 115 ps after the ck8 rising edge that toggles them.

| relation | value |
|---|---|
| even and odd edges after the ck8 rising edge | 51 to 59 ps |
| word may change, from the ck1 rising edge that launches it | −5 to +800 ps |
| word must be stable, from that edge | +805 ps to the next ck1 rising edge −5 ps |
| ck1 rising edge to the outp/outn edge that opens the UI of d0 (tx_path_tb) | 965 ps |

The last row is from tx_path_tb.sp with that divider and the first tx_mux2. With the resized tx_clkdiv and the present tx_mux2 the same bench gives 1017 ps (doc/notes/tx_mux2-path-bench.md).

The word window was found by moving the launch parameter of the bench (the word source changes launch after the ck1 rising edge) in steps of 5 to 50 ps. The word still serialises without error at −5 and 800 ps and fails at −10 and 810 ps. The late end is set by d0 and d1, which reach even and odd through three clocked inverters and must arrive before tx_mux2 captures them on the falling edge of ckr. The bench samples even and odd 105 ps after the ck8 rising edge to stand in for that capture, so the limit moves with the ckr delay of tx_pwm (46 ps here). The early end is set by the stage-1 latches that close on the next ck1 rising edge. A word register clocked by ck1 with any clock-to-output delay between 0 and 800 ps therefore works.

The even and odd edges come 51 to 59 ps after ck8 rises, later than the 15 to 40 ps first planned, because the present tx_clkdiv takes 37 ps from ck8 to ck4. tx_mux2 accepts edges from 13 ps before to 102 ps after the ck8 rising edge, so 43 ps of margin remain on the late side.

## Loads and energy

| input | capacitance (charge of one edge) |
|---|---|
| ck1 | 1.04 fF |
| ck1b | 0.55 fF |
| ck2 | 0.58 fF |
| ck2b | 0.22 fF |
| ck4 | 0.27 fF |
| ck4b | 0.12 fF |
| d0 (every d input is alike) | 0.10 fF |
| ck8, ck8b | not connected |

even and odd each drive one tx_mux2 input of 0.2 fF. The block draws 7.5 µW, or 0.47 fJ a bit, at tt.

## Netlist

circuits/tx_ser16.sp is written by hand, and you edit it directly. The latch, the clocked inverter and the output inverter are subcircuits defined once in that file (tx_ser16_latch, tx_ser16_gate and tx_ser16_driver), and the 2:1 stage (tx_ser16_stage) is one latch and two clocked inverters. The block places fourteen stages and two output inverters. Every transistor except those of the 2-fin output inverters is minimum size, so one cell of each kind serves all three clock rates. w0 to w7, x0 to x3 and y0, y1 stay nets of the block itself. Flattened, the netlist has the same 200 transistors and 128 wire capacitors on the same nets as the generated netlist it replaced.

tx_ser16_tb.sp at tt_0p70v_25c, with the other leaves unchanged, gave the same figures as before: 0 bit errors in 96 bits, output edges 33.0 to 39.5 ps after the ck8 rising edge, 0.468357 fJ a bit and 1.03392 fF on ck1. Only two input capacitances moved, in their sixth digit (ck1b from 0.553663 to 0.553664 fF and ck4b from 0.123106 to 0.123104 fF). A run of the old netlist with its device lines in reverse order moved ck1b, ck2b and the energy by as much, so such changes come from the order in which ngspice takes the devices. tx_path_tb.sp at tt_0p70v_25c, with tx_mux2 also rewritten, gave 0 bit errors in 80 bits and a latency of 1017.18 ps, as before.

## Running the bench

```
.venv/bin/python -m farpel.sim benches/blocks/tx_ser16_tb.sp --corner tt_0p70v_25c --dir $PWD/build/sim/<tag>/<run>
```

Give --dir as an absolute path. The bench resets tx_clkdiv, sends three PRBS7 words and the words 0xFFFF, 0x0000 and 0x5555, and prints the clock delays, the input capacitances, the energy, the output edge range and bit_errors. It takes about 190 CPU seconds.

The divider delays and latencies above were measured with the first divider sizing. The dividers were later resized for their real loads, which moved ck4, ck2 and ck1 about 20, 40 and 55 ps earlier (see the note on divider output sizing).
