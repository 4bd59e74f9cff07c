# tx_mux2 half-rate mux

tx_mux2 interleaves the even and odd streams from tx_ser16 into the 16 Gb/s line signal and puts the complement at the start of every UI. It retimes both streams with TSPC latches on the replica clock ckr of tx_pwm, and it drives outp and outn as full-swing complements into the tx_driver inputs. The complement is not a pulse anywhere inside the mux. It exists only as the overlap of two clocks, ckr and the delayed clock ckc, in the stacks that drive the outputs.

```
.subckt tx_mux2 even odd ckr ckrb ckc ckcb outp outn vdd vss
```

## Output function

ckc lags ckr by c(code), so after every ckr edge there is a window of c in which the two clocks differ.

| ckr | ckc | outp |
|---|---|---|
| high | low | NOT o2, the complement of the odd bit sent before this UI |
| high | high | e1, the even bit of this UI |
| low | high | NOT e2, the complement of the even bit sent before this UI |
| low | low | o1, the odd bit of this UI |

outn is always the complement of outp. At a ckr edge the output moves to the complement of the bit before, whether the next bit repeats or toggles, and at the ckc edge it moves to the next bit, which for a toggling bit is the level it already has. At code 0 tx_pwm drives ckc from the replica line, the two clocks switch together, and the output is plain NRZ that switches on the ckr edges.

## Output stage

The four clock ports go through one 24-fin inverter each (early from ckr, late from ckc, and their complements). Each output has two halves, one for each level of early. A half has a 40-fin switch on early next to the output, shared by its two states, and below it one 20-fin switch on late and one 20-fin data transistor for each state, in both the pull-down and the pull-up network. The early switch is twice as wide as a late switch because each late phase drives twice as many gates, which gives all four clock nets the same load and keeps the lag between them equal to c.

A short window therefore moves charge onto the driver input through one stack instead of passing through a chain of gates, so the equivalent width at the driver input grows from code 0 without a threshold. A toggle and the start of a complement are made by the same early switch, which keeps Δ small. The data transistors sit at the rails and are static while a state lasts.

Each clock port also drives a 4-fin inverter: the latch clock buffers on ckr and ckrb and matching dummies on ckc and ckcb, so tx_pwm sees four equal loads.

## Retiming

Both streams are captured when ckr falls, that is d(0) after the ck8 falling edge that follows the ck8 rising edge on which tx_ser16 changed them. The captured even bit is sent in the ckr-high half that starts 62.5 ps later (after the complement of the odd bit before it), and the captured odd bit in the ckr-low half after that.

| latch | transparent while | output | used |
|---|---|---|---|
| he1 | ckr high | he1q | captures even on the falling ckr edge |
| le1 | ckr low | e1 | even bit while ckr is high |
| he2 | ckr high | e2 | complement window after the falling ckr edge |
| ho1 | ckr high | ho1q | captures odd on the falling ckr edge |
| lo1 | ckr low | lo1q | half-period delay |
| ho2 | ckr high | o1 | odd bit while ckr is low |
| lo2 | ckr low | o2 | complement window after the rising ckr edge |

even and odd must be stable from 8 ps before to 1 ps after the falling ckr edge, and may change at any other time. With the present tx_pwm, whose ckr follows ck8 by 67 ps at tt and 89 ps at ss (table below), that allows them to change from 5 to 121 ps after the ck8 rising edge at tt and from 28 to 144 ps at ss. This window was found by moving the launch parameter of the tx_mux2 bench: the streams pass without error with their edges 9.3 ps before or 0.7 ps after a falling ckr edge, and fail with edges 6.3 ps or 2.3 ps before it.

## Results

The figures of the output stage come from the pwm bench, which runs tx_pwm, tx_mux2 and the tx_driver on the route for every code (schematic, `python -m farpel.pwm --corner CORNER`). The pulse-width figures themselves are in the results of that bench.

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| ck8 crossing to ckr crossing, d(0) | 67.0 ps | 89.0 ps | 54.7 ps |
| ck8 crossing to data edge at the driver input, code 0 | 79.0 ps | 104.5 ps | 64.8 ps |
| data-edge delay over codes 0 to 31 | 77.2 to 81.3 ps | 102.2 to 107.4 ps | 63.1 to 66.5 ps |
| Δ, complement start less data edge, largest over the full-swing codes | 1.27 ps | 1.50 ps | 1.06 ps |
| driver-input edges, 20 to 80%, median over the run | 12.0 to 12.3 ps | 15.7 to 16.0 ps | 11.1 to 11.2 ps |

The tx_mux2 bench at tt (code 20, the tx_driver as load) gives these figures.

| figure | value |
|---|---|
| input capacitance of ckr, ckrb, ckc and ckcb (charge of one edge) | 3.21 to 3.24 fF each |
| input capacitance of even | 0.20 fF |
| load on outp from the tx_driver input | 2.29 fF |
| energy at code 20, including the tx_driver inputs | 14.5 fJ a bit |
| energy at code 0 | 12.2 fJ a bit |
| tx_pwm energy at code 20 | 21.6 fJ a bit |

The data edge moves with the code because the late switch changes state while a toggle is still under way when c is shorter than an edge. Its delay is longest near code 5 and shortest at code 31, and the model reads it for every code.

## Netlist

circuits/tx_mux2.sp is written by hand, and you edit it directly. Its repeated cells are subcircuits defined above tx_mux2, and every cell name starts with tx_mux2_. Copies that differ only in fins are separate cells.

| cell | contents | copies |
|---|---|---|
| tx_mux2_clockinv | 24-fin inverter driving early, earlyb, late or lateb | 4 |
| tx_mux2_loadinv | 4-fin inverter, latch clock buffer (lk, lkb) or dummy load | 4 |
| tx_mux2_latch | 2-fin TSPC latch (he1, ho1, lo1) | 3 |
| tx_mux2_stacklatch | 4-fin TSPC latch into the output stacks (le1, he2, ho2, lo2) | 4 |
| tx_mux2_datainv | 6-fin inverter driving e1n, e2n, o1n or o2n | 4 |
| tx_mux2_state | 20-fin late switch and data transistor of one state, pull-down and pull-up | 8 |
| tx_mux2_output | two 40-fin early switch pairs and four states of one output | 2 |

The clock buffer outputs, the latch outputs and the complemented bits stay nets of tx_mux2 itself. Flattened, the netlist has the same 106 transistors and 64 wire capacitors on the same nets as the generated netlist it replaced.

Wire loads on outp and outn were added later, which brings the count to 66 wire capacitors. The Results figures above are from the netlist without them, and doc/notes/tx_mux2-output-wire-loads.md gives the figures with them.

tx_mux2_tb.sp at tt_0p70v_25c, with the other leaves unchanged, printed the same figures as before to the last digit. Both copies had 0 bit errors in 62 bits, Δ was −0.108, −0.016, −0.098 and 0.531 ps for the four kinds of edge, the complement width 26.0989 ps, the energy 14.5 fJ a bit and the clock port loads 3.21 to 3.24 fF. tx_path_tb.sp at tt_0p70v_25c, with tx_ser16 also rewritten, gave 0 bit errors in 80 bits, a complement width of 26.0971 ps and a latency of 1017.18 ps, as before, and its Δ and delay spread figures moved by 0.02 fs at most.

## Running the bench

```
.venv/bin/python -m farpel.sim benches/blocks/tx_mux2_tb.sp --corner tt_0p70v_25c --dir $PWD/build/sim/<tag>/<run>
```

Give --dir as an absolute path. The bench starts from zero (uic) because tx_pwm has no operating point that converges. A second copy of the mux runs at code 0 with ckr on both clock pairs, through taps that load all four tx_pwm outputs alike. The bench prints the tx_pwm timing, the input capacitances, Δ for each kind of edge, the delays, the complement width, the crossing skew and the bit errors of both copies.

Its edge analysis first looked for the output crossing from 12 ps after the ckr crossing on, which suited the 34 ps delay of the first output stage. The present stage answers 8 to 14 ps after ckr, so the search now runs from the ckr crossing to the ckc crossing, and the code-0 copy has data of its own launched after its later clocks (doc/notes/crossed-corners.md). tx_path_tb.sp now uses the same search and tx_pwm's present output names (doc/notes/tx_mux2-path-bench.md).
