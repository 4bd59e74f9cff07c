# tx_mux2 half-rate mux

tx_mux2 interleaves the even and odd streams from tx_ser16 into the 16 Gb/s line signal on the replica clock ckr of tx_pwm, and inserts the complement window p at the start of every UI. It retimes both streams with TSPC latches on ckr, selects one of four gates with the pair (ckr, p), and drives outp and outn as full-swing complements into the tx_driver inputs.

```
.subckt tx_mux2 even odd ckr ckrb p pb outp outn vdd vss
```

## Output function

| ckr | p | outp |
|---|---|---|
| high | low | e1, the even bit of this UI |
| high | high | NOT o2, the complement of the odd bit sent before this UI |
| low | low | o1, the odd bit of this UI |
| low | high | NOT e2, the complement of the even bit sent before this UI |

outn is always the complement of outp. p opens at every ckr edge, so at a ckr edge the output moves from the gate of one bit to the complement gate of the same bit, whether the next bit repeats or toggles. When p closes, the output moves to the next bit, which for a toggling bit is the level it already has. With code 0, p stays low and the output is plain NRZ that switches on the ckr edges.

Each state has one NAND3 a side, fed by the buffered selects and the retimed bit or its complement. A NAND2 pair and a NOR2 merge the four states into x and xb, a 3-fin cross-coupled pair aligns x with xb, and 12-fin inverters drive outp and outn. The selects pass through one 4-fin inverter each, and every select port also drives a second 4-fin inverter (the latch clock buffers on ckr and ckrb, matching dummies on p and pb), so tx_pwm sees four equal loads.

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

even and odd must be stable from 8 ps before to 1 ps after the falling ckr edge, and may change at any other time. With the present tx_pwm (d(0) of 46 to 48 ps), that allows them to change from 13 ps before to 102 ps after the ck8 rising edge. This window was found by moving the launch parameter of the tx_mux2 bench: the streams pass without error with their edges 9.3 ps before or 0.7 ps after a falling ckr edge, and fail with edges 6.3 ps or 2.3 ps before it.

## Results

Schematic results at tt_0p70v_25c from benches/blocks/tx_mux2_tb.sp, with tx_pwm at code 20 (p 23.9 ps wide, d(0) 46.3 ps, p 0.2 to 0.3 ps after ckr) and the tx_driver as load, its pads on 150 fF and 50 Ω to mid-rail. The stream is 64 bits of PRBS7.

| figure | value |
|---|---|
| Δ, repeated minus toggling bit, rising ckr, rising outp | 0.29 ps |
| Δ, rising ckr, falling outp | 0.27 ps |
| Δ, falling ckr, rising outp | 0.29 ps |
| Δ, falling ckr, falling outp | 0.22 ps |
| spread of the edge delay within one kind | 0.13 ps |
| delay from the rising ckr crossing to the outp−outn crossing | 34.1 ps |
| delay from the falling ckr crossing | 35.0 ps |
| complement width at outp−outn | 23.7 ps |
| outp and outn mid-rail crossing skew, worst edge | 0.96 ps |
| bit and complement errors, code 20 and code 0 | 0 and 0 (62 UIs each) |
| energy at code 20, including the tx_driver inputs | 11.0 fJ a bit |
| energy at code 0 | 4.5 fJ a bit |

Δ follows the alignment of p with ckr at the ports. With stand-in ckr and p sources shifted against each other, Δ stayed within ±1 ps for p rising from 4 ps before to 2 ps after ckr, and reached −3.4 ps with p 5.9 ps early.

| input | capacitance (charge of one edge) |
|---|---|
| ckr, ckrb, p, pb | 0.91 fF each |
| even, odd | 0.20 fF |
| load on outp from the tx_driver input | 2.6 fF |

## Running the bench

```
.venv/bin/python -m farpel.sim benches/blocks/tx_mux2_tb.sp --corner tt_0p70v_25c --dir $PWD/build/sim/<tag>/<run>
```

Give --dir as an absolute path. The bench starts from zero (uic) because tx_pwm has no operating point that converges. A second copy of the mux runs at code 0 on the same ckr, through taps that load all four tx_pwm outputs alike. The bench prints the tx_pwm timing, the input capacitances, Δ for each kind of edge, the delays, the complement width, the crossing skew and the bit errors of both copies. It takes about 210 CPU seconds.
