# Transmit path bench

benches/blocks/tx_path_tb.sp runs tx_clkdiv, tx_ser16, tx_pwm, tx_mux2 and tx_driver together and checks that the line carries d0, d1, ..., d15 of consecutive words, each UI opening with the complement of the bit before it. It is written by scripts/gen/path_tb.py, so you change the generator and run it from the repository root.

## Set-up

ck8 comes from a pulse source with 10 ps edges through an 8-fin inverter and rises at 200 ps plus whole periods. rst is high from time zero and falls 32 ps after the third ck8 rising edge, through a 2-fin inverter. Each word is launched by a ck1 rising edge and changes 265 ps after the ck8 rising edge that raises ck1, through a 2-fin inverter per bit. The two stimulus parameters behind that figure (ck1delay 115 ps and launch 150 ps) date from the first divider sizing. ck1 now follows ck8 by 48 to 80 ps, so the words change 185 to 217 ps after ck1, well inside the word window of tx_ser16.

The words are 0x3040, 0x4F14, 0x5734 and 0x70BE (the first 64 bits of PRBS7, x^7 + x^6 + 1 from the all-ones seed, bit 0 first) and 0x5555. tx_pwm runs at code 20 behind 1 kΩ per code pin and drives ckr, ckrb, ckc and ckcb of tx_mux2 directly. The tx_driver pads sit on 150 fF and 50 Ω to mid-rail. Each block has its own supply.

After reset the bench measures d(0) on the first ckr edges and the lag of ckc behind ckr, averaged over one rising and one falling edge. For every UI from d0 of the first word to d15 of the last, it finds the ckr crossing and then the first outp−outn crossing between the ckr crossing and the ckc crossing. It checks the complement halfway into the lag and the bit 55 ps after the crossing, and sorts the edge delays into the four kinds of edge, each split into repeated and toggling bits. The search must end at ckc because a repeated bit crosses back there, and the crossing search counts samples. The same analysis runs in the tx_mux2 bench (scripts/gen/common.py).

The latency is timed from the ck1 rising edge that launches the first word to the output crossing that opens the UI of its d0, found in the same way. Energy is the charge of each supply over 4 ns (64 bits), starting 0.5 ns after that ck1 edge.

## Results

Every figure in this section is a schematic result of one run per corner of the bench from scripts/gen/path_tb.py (tx_path_tb.sp blob 85beb7336ffb), on 951fe83 with the transmitter of 0391a9f, started from the repository root.

| corner | command | CPU seconds | bits checked | bit errors |
|---|---|---|---|---|
| tt_0p70v_25c | `.venv/bin/python -m farpel.sim benches/blocks/tx_path_tb.sp --corner tt_0p70v_25c --dir $PWD/build/blocks/tx_path` | 403 | 80 | 0 |
| ss_0p665v_105c | `.venv/bin/python -m farpel.sim benches/blocks/tx_path_tb.sp --corner ss_0p665v_105c --dir $PWD/build/blocks/tx_path_ss_0p665v_105c` | 441 | 80 | 0 |
| ff_0p735v_0c | `.venv/bin/python -m farpel.sim benches/blocks/tx_path_tb.sp --corner ff_0p735v_0c --dir $PWD/build/blocks/tx_path_ff_0p735v_0c` | 444 | 80 | 0 |

Each of the 80 UIs carried its bit and, before it, the complement of the bit before it. The 80 edges split as 44 toggles and 36 repeated bits.

| figure (schematic) | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| Δ, rising ckr, outp rising | 0.23 ps | 0.12 ps | 0.12 ps |
| Δ, rising ckr, outp falling | −0.16 ps | −0.36 ps | −0.06 ps |
| Δ, falling ckr, outp rising | −0.06 ps | −0.37 ps | −0.05 ps |
| Δ, falling ckr, outp falling | 0.67 ps | 0.51 ps | 0.31 ps |
| ckr to outp−outn crossing, rising and falling ckr | 22.94, 22.77 ps | 28.98, 28.40 ps | 18.98, 19.00 ps |
| largest spread of the delay within one kind | 1.71 ps | 2.00 ps | 1.23 ps |
| ckc after ckr, rising and falling | 22.27, 22.21 ps | 31.21, 31.09 ps | 17.62, 17.62 ps |
| complement width at outp−outn | 25.3 ps | 36.3 ps | 20.3 ps |
| outp and outn crossing skew, worst edge | 2.44 ps | 3.13 ps | 1.90 ps |
| ck8 rising edge to ck1 rising edge | 59.5 ps | 80.2 ps | 47.6 ps |
| d(0), ck8 to ckr, rising and falling | 61.7, 62.3 ps | 81.8, 83.2 ps | 50.5, 50.7 ps |
| ck1 rising edge to the output edge that opens the UI of d0 | 1025.2 ps | 1029.7 ps | 1021.9 ps |

Δ is the delay of a repeated bit less that of a toggle for the same ckr edge and outp direction. The latency is eight ck8 periods plus d(0) and the tx_mux2 delay, less the ck8 to ck1 delay, so it moves by 7.8 ps over the three corners.

| energy a bit (schematic) | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| tx_clkdiv | 1.34 fJ | 1.20 fJ | 1.59 fJ |
| tx_ser16 | 0.42 fJ | 0.42 fJ | 0.44 fJ |
| tx_pwm | 28.3 fJ | 24.3 fJ | 34.9 fJ |
| tx_mux2 | 202.0 fJ | 164.1 fJ | 258.6 fJ |
| the four together, against the 150 fJ budget | 232.1 fJ | 190.0 fJ | 295.5 fJ |
| tx_driver into 50 Ω to mid-rail | 159 fJ | 104 fJ | 219 fJ |

The four blocks are over their 150 fJ share of the energy budget at every corner, because tx_mux2 now charges the gates of the output devices, which the removed pre-driver of tx_driver charged before. The budget gave the driver and its pre-driver 350 fJ together. The tx_driver figure holds only for this load and is not the lane figure. The lane bench's energy row, which holds the whole lane, is 0.559 pJ a bit at tt (transmit side 0.401 pJ) in the CI run of 1134ac4, against the specification's 1.2.

Not run: the bench at the crossings of the crossed-corners pass (ss_0p665v_0c, ff_0p665v_105c, ss_0p665v_105c_rc0p8 and ff_0p735v_0c_rc1p2) and at any tx_pwm code other than 20.

## Running the bench

```
.venv/bin/python scripts/gen/path_tb.py
.venv/bin/python -m farpel.sim benches/blocks/tx_path_tb.sp --corner tt_0p70v_25c --dir build/path_tb/tt
```

Run both from the repository root. The bench starts from zero (uic) because tx_pwm has no operating point that converges. One run takes 400 to 440 CPU seconds on one thread. The bench prints the clock timing, the energies, the edge counts and delays of each kind, Δ, the complement width, the crossing skew, the bit errors and the latency, and you read the pass from bits_checked = 80 and bit_errors = 0.
