# Pulse-width bench

The pwm bench measures the complement as the line driver receives it. For every code it runs tx_pwm into tx_mux2 into a tx_driver on the route, and it takes the complement's equivalent width (area over swing) at the driver input. The pulse-width rows, the model's c(code), the window skew Δ and the data-path latency all come from this one measurement. farpel/pwm.py writes the decks, runs them and reads the results.

## Running it

```
.venv/bin/python -m farpel.pwm --corner tt_0p70v_25c
```

Under signoff the same command reads SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST. It prints one line a code and then the figures below, writes them all to pwm.json in its folder, and exits with status 1 when a simulation or a measurement fails. `--jobs` sets how many ngspice runs share the sweep (1 to 3, one thread each, default 3). The model reads the same figures through `farpel.pwm.measure(corner, workdir)`.

| printed figure | meaning |
|---|---|
| reversals | code steps where the width c does not grow, over both kinds of complement |
| max_step_ps | largest change of c between neighbouring codes, code 0 included |
| min_width_pct | (UI − c(31)) / UI with the smaller of the two c(31) |
| code0_complements | moves against a repeated bit at the pad with code 0 |
| delta_ps | Δ, complement start less data edge, of the code where it is largest |
| c31_ps | c(31) of a complement before a repeated bit |
| cpu_seconds | ngspice and analysis CPU time of the whole sweep |

## Deck

| part | set-up |
|---|---|
| ck8, ck8b | pulse sources, 10 ps edges, through 25 Ω, loaded by a running tx_clkdiv |
| even, odd | PWL sources through 200 Ω with 15 ps edges, changing 40 ps after each ck8 rising edge, as tx_ser16 launches them |
| code[4:0] | PWL sources through 1 kΩ, a new code 40 ps after the first ck8 edge of each slot |
| tx_pwm, tx_mux2, tx_driver | the leaf netlists, output enable on |
| load | route_clock from channel/route.sp with its 150 fF pads, far ends on 47 Ω to vdd/2 |

The far end stands in for rx_term, whose input is about 47 Ω a side (see the note on the rx_term feedback size). The pre-driver isolates the driver input from the pads, so the figures at the driver input do not depend on this choice. The pad waveform serves only to count complements at code 0.

The sweep steps the code inside one transient, one slot of ten UIs a code, from code 0 up to 31 and back to 0. The line bits of a slot are 0 1 1 1 0 0 0 1 0 1. UIs 0 and 1 carry toggles while the delay-line loads switch. UIs 2 and 5 carry a complement before a repeated bit, UIs 3 and 6 a complement before a toggling bit, and UIs 8 and 9 toggles after a toggle. Every kind falls on both ck8 edges, and the complements come in both polarities. The sweep is split into up to three runs that each open with a code-0 slot, and each run starts from zero (uic), because the delay lines have no DC operating point.

## Measurement

The code-0 slot of the same run is the reference. It carries the same bits from the same clock edges, so the difference between a slot and the reference is the complement alone. The reference is moved by the change of the data-edge delay, measured on UIs 8 and 9, because that delay shifts by a few picoseconds with the code. A complement's equivalent width is the area between the driver-input differential and the moved reference, over 2 vdd:

- A complement after a toggle is integrated from 0.35 UI ahead of its edge.
- Two complements in a row are split where the waveform comes closest to the reference between them.
- A complement before a toggle is integrated to 0.5 UI past that toggle, so that a return cut short by the toggle still counts.

c_s is the mean over UIs 2 and 5, c_toggle_s the mean over UIs 3 and 6. The rows take the worst of the two series. Δ compares the zero crossings of the complements in UIs 2 and 5 with those of the toggles in UIs 8 and 9, for every code whose complements reach within 10% of the other level. The latency is the delay from the ck8 crossing that opens a UI to the zero crossing of its data edge, over the six toggles of the first code-0 slot of each run. A complement at the pad is a move of the pad differential against a repeated bit of more than 10 mV within one UI. The code-0 slots stay below 0.2 mV. Note that the pad shows a complement only from code 10 on at tt and ss, because the pre-driver of the tx_driver does not pass the partial complements of the lower codes, although they reach its input.

## Results

Schematic results from `.venv/bin/python -m farpel.pwm --corner CORNER`, with `--jobs 1` at tt and ss and `--jobs 2` at ff. CPU time was taken on a machine running other simulations and varies with the load.

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|
| reversals | 0 | 0 | 0 | 0 |
| max_step_ps | 2.155 | 2.750 | 1.936 | at most 3 |
| min_width_pct | 38.63 | 25.24 | 48.75 | at most 55 |
| code0_complements | 0 | 0 | 0 | 0 |
| c(1), before a repeated bit | 0.19 ps | 0.34 ps | 0.12 ps | |
| c(31), before a repeated bit | 38.35 ps | 46.73 ps | 32.24 ps | |
| c(31), before a toggling bit | 39.73 ps | 58.24 ps | 32.03 ps | |
| Δ, largest | 1.27 ps | 1.50 ps | 1.06 ps | within 2 ps |
| latency | 79.0 ps | 104.5 ps | 64.8 ps | |
| first code with a complement at the pad | 10 | 10 | 9 | |
| CPU time | 603 s | 576 s | 644 s | |

At ss a complement before a toggling bit at code 31 outlasts the 54 ps budget, because its return is still under way when the next data edge starts and the bench counts that rest as complement. The one before a repeated bit stays at 46.7 ps.
