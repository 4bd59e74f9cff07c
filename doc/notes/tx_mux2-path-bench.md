# Transmit path bench

benches/blocks/tx_path_tb.sp runs tx_clkdiv, tx_ser16, tx_pwm, tx_mux2 and tx_driver together and checks that the line carries d0, d1, ..., d15 of consecutive words, each UI opening with the complement of the bit before it. It is written by scripts/gen/path_tb.py, so you change the generator and run it from the repository root.

## Set-up

ck8 comes from a pulse source with 10 ps edges through an 8-fin inverter and rises at 200 ps plus whole periods. rst is high from time zero and falls 32 ps after the third ck8 rising edge, through a 2-fin inverter. Each word is launched by a ck1 rising edge and changes 265 ps after the ck8 rising edge that raises ck1, through a 2-fin inverter per bit. The two stimulus parameters behind that figure (ck1delay 115 ps and launch 150 ps) date from the first divider sizing. ck1 now follows ck8 by 48 to 80 ps, so the words change 185 to 217 ps after ck1, well inside the word window of tx_ser16.

The words are 0x3040, 0x4F14, 0x5734 and 0x70BE (the first 64 bits of PRBS7, x^7 + x^6 + 1 from the all-ones seed, bit 0 first) and 0x5555. tx_pwm runs at code 20 behind 1 kΩ per code pin and drives ckr, ckrb, ckc and ckcb of tx_mux2 directly. The tx_driver pads sit on 150 fF and 50 Ω to mid-rail. Each block has its own supply.

After reset the bench measures d(0) on the first ckr edges and the lag of ckc behind ckr, averaged over one rising and one falling edge. For every UI from d0 of the first word to d15 of the last, it finds the ckr crossing and then the first outp−outn crossing between the ckr crossing and the ckc crossing. It checks the complement halfway into the lag and the bit 55 ps after the crossing, and sorts the edge delays into the four kinds of edge, each split into repeated and toggling bits. The search must end at ckc because a repeated bit crosses back there, and the crossing search counts samples. The same analysis runs in the tx_mux2 bench (scripts/gen/common.py).

The latency is timed from the ck1 rising edge that launches the first word to the output crossing that opens the UI of its d0, found in the same way. Energy is the charge of each supply over 4 ns (64 bits), starting 0.5 ns after that ck1 edge.

## Results

Every figure in this section is a schematic result of one run per corner of the bench from scripts/gen/path_tb.py (tx_path_tb.sp blob 85beb7336ffb), started from the repository root.

| corner | command | CPU seconds | bits checked | bit errors |
|---|---|---|---|---|
| tt_0p70v_25c | `.venv/bin/python -m farpel.sim benches/blocks/tx_path_tb.sp --corner tt_0p70v_25c --dir build/path_tb/tt` | 433 | 80 | 0 |
| ss_0p665v_105c | `.venv/bin/python -m farpel.sim benches/blocks/tx_path_tb.sp --corner ss_0p665v_105c --dir build/path_tb/ss` | 403 | 80 | 0 |
| ff_0p735v_0c | `.venv/bin/python -m farpel.sim benches/blocks/tx_path_tb.sp --corner ff_0p735v_0c --dir build/path_tb/ff` | 439 | 80 | 0 |

Each of the 80 UIs carried its bit and, before it, the complement of the bit before it. The 80 edges split as 44 toggles and 36 repeated bits.

| figure (schematic) | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| Δ, rising ckr, outp rising | 0.33 ps | 0.38 ps | 0.25 ps |
| Δ, rising ckr, outp falling | −0.01 ps | 0.15 ps | −0.03 ps |
| Δ, falling ckr, outp rising | −0.11 ps | −0.37 ps | −0.07 ps |
| Δ, falling ckr, outp falling | 0.89 ps | 0.95 ps | 0.74 ps |
| ckr to outp−outn crossing, rising and falling ckr | 11.07, 11.01 ps | 13.82, 13.40 ps | 9.32, 9.52 ps |
| largest spread of the delay within one kind | 2.22 ps | 1.84 ps | 1.89 ps |
| ckc after ckr, rising and falling | 23.12, 23.07 ps | 30.23, 30.17 ps | 19.41, 19.42 ps |
| complement width at outp−outn | 26.1 ps | 35.0 ps | 21.8 ps |
| outp and outn crossing skew, worst edge | 3.27 ps | 3.48 ps | 3.04 ps |
| ck8 rising edge to ck1 rising edge | 59.6 ps | 80.2 ps | 47.7 ps |
| d(0), ck8 to ckr, rising and falling | 65.7, 66.1 ps | 88.2, 89.3 ps | 53.1, 53.2 ps |
| ck1 rising edge to the output edge that opens the UI of d0 | 1017.2 ps | 1021.3 ps | 1014.8 ps |

Δ is the delay of a repeated bit less that of a toggle for the same ckr edge and outp direction. The latency is eight ck8 periods plus d(0) and the tx_mux2 delay, less the ck8 to ck1 delay, so it moves by 6.5 ps over the three corners.

| energy a bit (schematic) | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| tx_clkdiv | 1.34 fJ | 1.20 fJ | 1.59 fJ |
| tx_ser16 | 0.42 fJ | 0.42 fJ | 0.44 fJ |
| tx_pwm | 21.5 fJ | 18.4 fJ | 26.7 fJ |
| tx_mux2 | 14.5 fJ | 11.8 fJ | 18.3 fJ |
| the four together, against the 150 fJ budget | 37.7 fJ | 31.9 fJ | 47.0 fJ |
| tx_driver into 50 Ω to mid-rail | 190 fJ | 126 fJ | 259 fJ |

The tx_driver figure holds only for this load and is not the lane figure.

Not run: the bench at the crossings of the crossed-corners pass (ss_0p665v_0c, ff_0p665v_105c, ss_0p665v_105c_rc0p8 and ff_0p735v_0c_rc1p2) and at any tx_pwm code other than 20. The figures of earlier versions of this note came from the first tx_mux2 output stage and the old edge search, and none of them carries over.

## Running the bench

```
.venv/bin/python scripts/gen/path_tb.py
.venv/bin/python -m farpel.sim benches/blocks/tx_path_tb.sp --corner tt_0p70v_25c --dir build/path_tb/tt
```

Run both from the repository root. The bench starts from zero (uic) because tx_pwm has no operating point that converges. One run takes 400 to 440 CPU seconds on one thread. The bench prints the clock timing, the energies, the edge counts and delays of each kind, Δ, the complement width, the crossing skew, the bit errors and the latency, and you read the pass from bits_checked = 80 and bit_errors = 0.
