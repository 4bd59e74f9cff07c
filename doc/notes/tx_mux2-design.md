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

The outputs drive the gates of the line driver's output devices directly, through tx_driver's enable gates, about 15 fF a side, because a gain stage between would drop the short complements (doc/notes/tx_driver-complement-at-pad.md). The four clock ports go through a three-stage taper each (24, 83 and 288 fins; early from ckr, late from ckc, and their complements). Each output has two halves, one for each level of early. A half has a 480-fin switch on early next to the output, shared by its two states, and below it one 240-fin switch on late and one 240-fin data transistor for each state, in both the pull-down and the pull-up network. The early switch is twice as wide as a late switch because each late phase drives twice as many gates, which gives all four clock nets the same load and keeps the lag between them equal to c.

A short window therefore moves charge onto the gates of the output devices through one stack instead of passing through a chain of gates, so the complement at the pad grows from code 0 without a threshold. A toggle and the start of a complement are made by the same early switch, which keeps Δ small. The data transistors sit at the rails and are static while a state lasts.

The retimed bits reach the stacks through two-stage buffers (16 and 64 fins). The taper delays early and late by two stages more than the latch clocks, and the buffers delay the bits by as much, so a bit still changes only after its state has closed. With the latch outputs on the stacks directly, the transistor lane at ss sent wrong bits in 14 of 126 UIs. With the latches clocked from the tapered clocks instead, the capture of even and odd moved about 20 ps later and the pwm bench's streams, launched 40 ps after ck8, were taken a bit late at ss.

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

The figures of the present output stage come from the pwm bench on 0391a9f (schematic, `signoff sim signoff/farpel.toml pwm --corner CORNER`), whose results table also holds the pulse-width figures.

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| ck8 crossing to data edge at the driver input, code 0 | 87.3 ps | 113.8 ps | 72.5 ps |
| Δ, complement start less data edge, largest over the full-swing codes | 1.12 ps | 1.28 ps | 0.94 ps |

The tx_mux2 bench (benches/blocks/tx_mux2_tb.sp, schematic, tt_0p70v_25c, on 951fe83 with the circuits of 0391a9f) drives the present tx_driver at code 20 and gave:

| figure | value |
|---|---|
| bit errors, code 20 and code 0 copies | 0 and 0 in 62 bits each |
| delay from ckr to the output, rising and falling ckr | 23.07 ps, 22.84 ps |
| largest spread of the delay over the eight kinds of edge | 1.68 ps |
| Δ for the four kinds of edge | −0.139, −0.151, −0.055 and 0.334 ps |
| complement width | 25.30 ps |
| largest crossing skew | 2.34 ps |
| clock port loads (ckr, ckrb, ckc, ckcb) | 3.09 to 3.12 fF |
| load that one output drives, the tx_driver gates | 22.1 fF |
| energy a bit from tx_mux2's own supply, code 20 and code 0 | 202 fJ and 165 fJ |

The energy is about fourteen times that of the earlier stage of 40- and 20-fin stacks (14.5 fJ into the 2.3 fF of the old driver input), because tx_mux2 now charges the gates of the output devices that the old pre-driver drove.

The data edge moves with the code because the late switch changes state while a toggle is still under way when c is shorter than an edge. Its delay is longest near code 5 and shortest at code 31, and the model reads it for every code.

## Netlist

circuits/tx_mux2.sp is written by hand, and you edit it directly. Its repeated cells are subcircuits defined above tx_mux2, and every cell name starts with tx_mux2_. Copies that differ only in fins are separate cells.

| cell | contents | copies |
|---|---|---|
| tx_mux2_clockinv | three-stage taper (24, 83, 288 fins) driving early, earlyb, late or lateb | 4 |
| tx_mux2_loadinv | 4-fin inverter, latch clock buffer (lk, lkb) or dummy load | 4 |
| tx_mux2_databuf | two-stage buffer (16, 64 fins) from a latch into the stacks (e1, e2, o1, o2) | 4 |
| tx_mux2_latch | 2-fin TSPC latch (he1, ho1, lo1) | 3 |
| tx_mux2_stacklatch | 4-fin TSPC latch into a data buffer (le1, he2, ho2, lo2) | 4 |
| tx_mux2_datainv | 72-fin inverter driving e1n, e2n, o1n or o2n | 4 |
| tx_mux2_state | 240-fin late switch and data transistor of one state, pull-down and pull-up | 8 |
| tx_mux2_output | two 480-fin early switch pairs and four states of one output | 2 |

The clock buffer outputs, the latch outputs, the buffered bits and the complemented bits stay nets of tx_mux2 itself.

When the netlist was first rewritten by hand from a generated one, tx_mux2_tb.sp at tt_0p70v_25c printed the same figures as before to the last digit. Both copies had 0 bit errors in 62 bits, Δ was −0.108, −0.016, −0.098 and 0.531 ps for the four kinds of edge, the complement width 26.0989 ps, the energy 14.5 fJ a bit and the clock port loads 3.21 to 3.24 fF. tx_path_tb.sp at tt_0p70v_25c, with tx_ser16 also rewritten, gave 0 bit errors in 80 bits, a complement width of 26.0971 ps and a latency of 1017.18 ps, as before, and its Δ and delay spread figures moved by 0.02 fs at most.

## Running the bench

```
.venv/bin/python -m farpel.sim benches/blocks/tx_mux2_tb.sp --corner tt_0p70v_25c --dir $PWD/build/sim/<tag>/<run>
```

Give --dir as an absolute path. The bench starts from zero (uic) because tx_pwm has no operating point that converges. A second copy of the mux runs at code 0 with ckr on both clock pairs, through taps that load all four tx_pwm outputs alike. The bench prints the tx_pwm timing, the input capacitances, Δ for each kind of edge, the delays, the complement width, the crossing skew and the bit errors of both copies.

Its edge analysis first looked for the output crossing from 12 ps after the ckr crossing on, which suited the 34 ps delay of the first output stage. The present stage answers 8 to 14 ps after ckr, so the search now runs from the ckr crossing to the ckc crossing, and the code-0 copy has data of its own launched after its later clocks (doc/notes/crossed-corners.md). tx_path_tb.sp now uses the same search and tx_pwm's present output names (doc/notes/tx_mux2-path-bench.md).
