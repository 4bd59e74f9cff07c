# Pulse-width benches

Two benches measure the complement for every code: the pwm bench as the line driver receives it, and the pwmpad bench as the driver sends it. Both run tx_pwm into tx_mux2 into a tx_driver. At the driver input, which is the pair of nets that drive the gates of the output devices, the pwm bench takes the complement's equivalent width (area over swing), the window skew Δ and the data-path latency, with the driver on a route. At the pad, into route_lane and rx_term as the lane connects them, the pwmpad bench takes the equivalent width of the complement that the driver sends, which is the pulse width that the model uses. farpel/pwm.py writes the decks, runs them and reads the results.

## Running them

```
.venv/bin/python -m farpel.pwm --corner tt_0p70v_25c
.venv/bin/python -m farpel.pwm --pad --corner tt_0p70v_25c
```

Under signoff the same commands read SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST. Each prints one line a code and then the figures below, writes them all to pwm.json or pwmpad.json in its folder, and exits with status 1 when a simulation or a measurement fails. `--jobs` sets how many ngspice runs share the driver-input sweep (1 to 3, one thread each, default 3). The pad sweeps always run as four ngspice runs at once, two parts for each bit level. The model's tables run the same pad sweep of a one through `farpel.pwm.run_pad`, a worker a part.

| printed figure | meaning |
|---|---|
| reversals | code steps where the width c at the driver input does not grow, over both kinds of complement |
| max_step_ps | largest change of c at the driver input between neighbouring codes, code 0 included |
| min_width_pct | (UI − c(31)) / UI at the driver input with the smaller of the two c(31) |
| code0_complements | moves against a repeated bit at the pad with code 0 |
| delta_ps | Δ, complement start less data edge, of the code where it is largest |
| c31_ps | c(31) of a complement before a repeated bit at the driver input |
| cpu_seconds | ngspice and analysis CPU time of every run of the pwm bench |

| printed figure of pwmpad | meaning |
|---|---|
| pad_reversals | code steps where the width at the pad does not grow, word held at all ones and at all zeros |
| pad_max_step_ps | largest change of the width at the pad between neighbouring codes, code 0 included |
| pad_min_width_pct | (UI − c(31)) / UI at the pad with the larger of the two c(31) |
| pad_swallowed_uis | UIs of the read slots at the pad that show no bit part |
| pad_c31_ps | the larger c(31) at the pad |
| pad_code0_after_31_ps | the larger width at the pad of the code-0 slot that follows code 31 |
| cpu_seconds | ngspice and analysis CPU time of every run of the pwmpad bench |

## Deck

| part | set-up |
|---|---|
| ck8, ck8b | pulse sources, 10 ps edges, through 25 Ω, loaded by a running tx_clkdiv |
| even, odd | PWL sources through 200 Ω with 15 ps edges, changing 40 ps after each ck8 rising edge, as tx_ser16 launches them |
| code[4:0] | PWL sources through 1 kΩ, a new code 40 ps after the first ck8 edge of each slot |
| tx_pwm, tx_mux2, tx_driver | the leaf netlists, output enable on |
| load of the driver-input sweep | route_clock from channel/route.sp with its 150 fF pads, far ends on 47 Ω to vdd/2 |
| load of the pad sweep | route_lane with its 150 fF pads, rx_term at the far end with feedback on and the calibration short off, both comparators on its outputs with their clocks held low, and the neighbouring pair's own tx_driver held still into its own rx_term |

In the driver-input sweep the far end stands in for rx_term, whose input is about 47 Ω a side (see the note on the rx_term feedback size).

The sweep steps the code inside one transient, one slot of ten UIs a code, from code 0 up to 31 and back to 0. The line bits of a slot are 0 1 1 1 0 0 0 1 0 1. UIs 0 and 1 carry toggles while the delay-line loads switch. UIs 2 and 5 carry a complement before a repeated bit, UIs 3 and 6 a complement before a toggling bit, and UIs 8 and 9 toggles after a toggle. Every kind falls on both ck8 edges, and the complements come in both polarities. The sweep is split into up to three runs that each open with a code-0 slot, and each run starts from zero (uic), because the delay lines have no DC operating point.

## Measurement

The code-0 slot of the same run is the reference. It carries the same bits from the same clock edges, so the difference between a slot and the reference is the complement alone. The reference is moved by the change of the data-edge delay, measured on UIs 8 and 9, because that delay shifts by a few picoseconds with the code. A complement's equivalent width is the area between the driver-input differential and the moved reference, over 2 vdd:

- A complement after a toggle is integrated from 0.35 UI ahead of its edge.
- Two complements in a row are split where the waveform comes closest to the reference between them.
- A complement before a toggle is integrated to 0.5 UI past that toggle, so that a return cut short by the toggle still counts.

c_s is the mean over UIs 2 and 5, c_toggle_s the mean over UIs 3 and 6. The rows take the worst of the two series. Δ compares the zero crossings of the complements in UIs 2 and 5 with those of the toggles in UIs 8 and 9, for every code whose complements reach within 10% of the other level. The latency is the delay from the ck8 crossing that opens a UI to the zero crossing of its data edge, over the six toggles of the first code-0 slot of each run. A complement at the pad with code 0 is a move of the pad differential against a repeated bit of more than 10 mV, looked for from a quarter UI ahead of the UI's pad crossing to half a UI after it. The window stops there because the next UI's data edge starts to move the pad about 20 ps ahead of its crossing at ss.

## Pulse width at the pad

The pwmpad bench steps the code from 0 up to 31 and back to 0 with the word held at all ones and at all zeros, one slot of ten UIs a code, so that every UI carries a complement before a repeated bit. Each level's sweep runs in two parts at once: codes 1 to 16, and codes 17 to 31 and then 0. Each part opens with two code-0 slots, the second of which is its reference. The second part repeats code 16 as a lead slot that it does not read, because a code read one slot after a jump from code 0 comes out narrower than one read after the code below it (at ss, 0.9 ps at code 12), so every code that is read follows the code below it, as in one sweep (doc/notes/ci-time-pad-sweeps.md). Each slot is read over its last two clock periods, and the width is the mean drop of the pad differential below the reference level, over twice that level, times the UI. An RC load keeps a pulse's area, so this is the complement that the line receives, whatever the edges at the pad. Both UIs of a clock period must show a bit part, a rise of the pad toward the bit of more than 10 mV, whenever the pad reaches the complement's side of zero. The pad rows take the worse of the two levels, and the model's c(code) is the all-ones width from the same sweep.

## Results

Schematic results from `signoff sim signoff/farpel.toml pwm --corner CORNER` on 0391a9f, when one pwm bench ran the driver-input sweep and both whole pad sweeps. CPU time was taken on a machine running other simulations and varies with the load, and covers both. The pwmpad bench with the sweeps in parts gave every pad width at tt within 0.001 ps of these (doc/notes/ci-time-pad-sweeps.md).

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|
| reversals at the driver input | 0 | 0 | 0 | 0 |
| largest step at the driver input | 1.875 ps | 2.721 ps | 1.485 ps | at most 3 ps |
| narrowest width at the driver input | 41.38 % | 24.06 % | 54.13 % | at most 55 % |
| complements at the pad with code 0 | 0 | 0 | 0 | 0 |
| reversals at the pad | 0 | 1 | 0 | 0 |
| largest step at the pad | 2.033 ps | 3.469 ps | 1.461 ps | at most 3 ps |
| narrowest width at the pad | 32.58 % | 2.06 % | 52.44 % | at most 55 % |
| UIs without a bit part at the pad | 0 | 0 | 0 | 0 |
| c(1) at the pad | 0.013 ps | 0.078 ps | 0.008 ps | |
| c(31) at the pad | 42.14 ps | 61.21 ps | 29.73 ps | |
| c(31) at the driver input, before a repeated and a toggling bit | 36.64, 37.36 ps | 47.46, 58.84 ps | 29.05, 28.67 ps | |
| Δ, largest | 1.12 ps | 1.28 ps | 0.94 ps | within 2 ps |
| latency | 87.3 ps | 113.8 ps | 72.5 ps | |
| CPU time | 1,533 s | 1,443 s | 1,609 s | |

At ss the width at the pad grows by up to 3.47 ps a code (codes 13 to 14), and codes 1 and 2 give the same width, so pw_pad_max_step and pw_pad_reversals stay on the pending list (doc/notes/tx_driver-complement-at-pad.md). The narrowest width at the pad at ss is 2.06 %, a bit part of 1.3 ps in the mean, and the pad still rises toward the bit in every UI.
