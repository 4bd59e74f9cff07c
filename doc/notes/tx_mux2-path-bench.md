# Transmit path bench

benches/blocks/tx_path_tb.sp runs tx_clkdiv, tx_ser16, tx_pwm, tx_mux2 and tx_driver together and checks that the line carries d0, d1, ..., d15 of consecutive words, each UI opening with the complement of the bit before it.

## Set-up

ck8 comes from a pulse source with 10 ps edges through an 8-fin inverter and rises at 200 ps plus whole periods. rst is high from time zero and falls 32 ps after the third ck8 rising edge, through a 2-fin inverter. The first ck1 rising edge follows the next ck8 rising edge by 115 ps, and each word is launched by a ck1 rising edge and changes 150 ps after it, through a 2-fin inverter per bit. The words are 0x3040, 0x4F14, 0x5734 and 0x70BE (the first 64 bits of PRBS7, x^7 + x^6 + 1 from the all-ones seed, bit 0 first) and 0x5555. tx_pwm runs at code 20, and the tx_driver pads sit on 150 fF and 50 Ω to mid-rail. Each block has its own supply.

For every UI from d0 of the first word to d15 of the last, the bench finds the ckr edge and the first outp−outn crossing after it, checks the complement halfway into the window and the bit 55 ps after the crossing, and sorts the edge delays into repeated and toggling bits.

## Results

Schematic results at tt_0p70v_25c.

| figure | value |
|---|---|
| bits checked, with their complements | 80 |
| bit errors | 0 |
| Δ, worst of the four kinds of edge | 0.29 ps |
| ckr to outp−outn crossing, rising and falling ckr | 34.0 and 34.9 ps |
| complement width at outp−outn | 23.7 ps |
| outp and outn crossing skew, worst edge | 0.96 ps |
| ck1 rising edge to the output edge that opens the UI of d0 | 965 ps |
| ck8 rising edge to ck1 rising edge | 115 ps |
| ck8 rising edge to ckr rising edge, d(0) | 46.4 ps |

The latency is eight ck8 periods plus d(0) and the 34 ps of tx_mux2, less the 115 ps from ck8 to ck1. d0 itself follows the complement window, c(code) later.

| supply | energy a bit |
|---|---|
| tx_clkdiv | 3.7 fJ |
| tx_ser16 | 0.4 fJ |
| tx_pwm | 17.8 fJ |
| tx_mux2 | 11.1 fJ |
| the four together, against the 150 fJ budget | 33.0 fJ |
| tx_driver into 50 Ω to mid-rail | 199 fJ |

The tx_driver figure holds only for this load and is not the lane figure.

## Running the bench

```
.venv/bin/python -m farpel.sim benches/blocks/tx_path_tb.sp --corner tt_0p70v_25c --dir $PWD/build/sim/<tag>/<run>
```

Give --dir as an absolute path. The bench starts from zero (uic) because tx_pwm has no operating point that converges. It takes about 390 CPU seconds.

The divider delays and latencies above were measured with the first divider sizing. The dividers were later resized for their real loads, which moved ck4, ck2 and ck1 about 20, 40 and 55 ps earlier (see the note on divider output sizing).
