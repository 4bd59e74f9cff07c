# farpel

farpel is a 16 Gb/s die-to-die lane for chiplets on an organic package. Each lane sends
one bit stream as a differential pair over a fine-line substrate route of about 14 dB loss
at 8 GHz, which behaves as an RC line. The lane equalises with pulse-width pre-emphasis:
within every UI the driver sends the bit and then, for the last part of the UI, its
complement, which drains the charge left on the line. A feedback-inverter termination
flattens the line's response, and two StrongARM comparators sample on opposite edges of a
forwarded half-rate clock that eight lanes share. The design is at transistor level on the
ASAP7 low-threshold FinFET models (nmos_lvt, pmos_lvt) at 0.7 V ±5% and 0 to 105 °C.

The technique follows "A 3Gb/s/ch Transceiver for RC-limited On-Chip Interconnects"
(Schinkel et al., ISSCC 2005), sections on pulse-width pre-emphasis and the
feedback-inverter termination, carried here to a package route at 16 Gb/s.

## Block diagram

```
 TX die                                                                 RX die
 word[15:0] 1 GHz -> tx_ser16 -> even/odd 8 Gb/s -> tx_mux2 -> tx_driver ==route==> rx_term -> rx_cmp (ckd)  -> rx_demux8 -> 8 bits
                        ^                            ^    ^                  |          \-> rx_cmp (ckdb) -> rx_demux8 -> 8 bits
 ck8 -+-> tx_clkdiv ----/                      ckr, p   |                   |                 ^        ^          ^
      +-> tx_pwm (pulse-width code) ---------------------/                   |                 ckd     ckdb    rx_clkdiv
      +-> tx_driver ==================== clock route =====> rx_term -> clk_rx_amp -> spine -> rx_sdelay (phase code), one a lane
```

The route model of the victim pair, its neighbouring aggressor pair, and the 150 fF pad
and ESD capacitance at every line end is in channel/route.sp. The forwarded clock uses an
uncoupled copy of it.

## Results

Every figure is from a schematic simulation on ngspice unless it says model. No layout
exists, so no figure is from an extracted netlist.

The lane figures below come from `signoff run signoff/farpel.toml`, run by .ci/run on a
clean clone with an empty HOME on an 8-core machine, the three corners in parallel (the
lane bench, 13 words, 192 bits checked a corner, pulse-width code 20, phase code 17, trims
at 32). Every figure is from the schematic. CPU time varies by a few percent from run to
run with the load on the machine.

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|
| PRBS7 bits checked | 192 | 192 | 192 | at least 127 |
| bit errors | 0 | 20 (open, see below) | 0 | 0 |
| aggressor edges during the checked bits | 76 | 77 | 77 | at least 50 |
| eye height at the comparator input | 678 mV | 456 mV | 756 mV | at least 50 mV at ss |
| eye width at the comparator input | 0.90 UI | 0.82 UI | 0.89 UI | at least 0.5 UI at ss |
| energy, TX | 0.247 pJ/bit | 0.173 pJ/bit | 0.329 pJ/bit | |
| energy, RX | 0.117 pJ/bit | 0.091 pJ/bit | 0.175 pJ/bit | |
| energy, forwarded clock path divided by 8 | 0.039 pJ/bit | 0.028 pJ/bit | 0.054 pJ/bit | |
| energy per bit | 0.403 pJ/bit | 0.292 pJ/bit | 0.558 pJ/bit | at most 1.2 at tt |
| complement skew Delta at the tx_driver input | 0.19 ps | 0.15 ps | 0.19 ps | within 2 ps |
| lane bench CPU time | 1407 s | 1368 s | 1456 s | |

The channel bench gives 14.26 dB of differential loss at 8 GHz (100 ohm reference, pads
excluded), -39.0 dB of far-end crosstalk, and 0.39% of peak between the transient pulse
and the inverse FFT of the route's S21 (schematic, same sign-off run).

At the slow corner the eye is open, but the even demultiplexer's bits show 20 errors. The
same lane with the first divider sizing had none there, so the receive word timing is not
yet right for the slow corner. This row stays on the pending list, and
doc/notes/lane-slow-corner-demux.md has the details.

The lane was also run once from random divider start states (`make lane-start`, seed 7,
tt, schematic): 192 bits, 0 errors, eye 678 mV and 0.90 UI. Every divider stage is reset
while its clock runs, so the lane locks and checks whatever state the dividers power up in.

![eye](doc/img/eye_tt.png)

![channel](doc/img/channel_loss.png)

## Training

The lane trains itself. On every wake-up the logic in rtl/ first writes the transmitting
die's output enable off over the sideband, releases the receive dividers, trims the 16
comparators of eight lanes with the calibration short on, enables the drivers, searches
the pulse-width code and the sampling phase of every lane at once, aligns each lane's
words on a 16-bit marker and checks PRBS7. doc/logic.md has the sequence, its time-outs
and cause codes, the sideband fields and the register map.

The bit-by-bit model in farpel/model.py takes every figure from block benches run at the
same corner (farpel/tables.py): the step and crosstalk responses of driver and route at
the termination input, rx_term as a measured nonlinear stage, the complement widths c(code)
and Delta from the pwm measurement, d(code) from the sdelay measurement, the forwarded
clock latency, and the comparator's threshold table, resolution and aperture. Lane 0 is
the twin of the transistor lane. Lanes 1 to 7 get fixed-seed skews within 0.5 UI either
way, divider start states, and comparator and termination offsets with a sigma derived
from the specification's mismatch rule for the actual fins (4.33 mV a comparator, 1.8 to
2.4 mV a termination), because the offset bench that will measure it is not built yet.

The model and lane benches share one script, farpel/bench.py. The model bench measures
the blocks as parallel ngspice workers, runs the logic's wake-up on the model in Icarus
through cocotb (farpel/wakeup.py) and prints the training time, the lanes trained and the
estimated timing margin. The lane bench does the same and then runs the whole transistor
lane at lane 0's trained codes, and compares the model's eye on the same bits with the
transistor eye.

## Using it

You need the ASAP7 models under `$PDK_ROOT/asap7`, ngspice with OSDI, Icarus Verilog,
Python 3.11 and `signoff`, the project's sign-off tool. `make test` is the test command:
it builds the Python environment, runs the pytest tests and the whole sign-off,
`signoff run signoff/farpel.toml`.

| command | what it does |
|---|---|
| `make test` | pytest, then the whole sign-off |
| `make lane` | block tables, training on the model and the transistor lane at `CORNER` (default tt_0p70v_25c) |
| `make model` | block tables and training on the model at `CORNER` |
| `make logic` | the logic bench, cocotb on Icarus |
| `make pwm`, `make sdelay`, `make clock`, `make channel` | one block bench at `CORNER` through signoff |
| `make lane-start` | the transistor lane from random divider start states at `PW` and `PHASE` |
| `make tables` | regenerates the corner tables in tests/cases/tables that the logic bench reads |
| `make model-fit` | transistor lanes at pulse-width codes 16 and 22 at tt, and the fit plot |
| `make crossed-corners` | every block bench at the crossed corners, outside CI |

Block testbenches are in benches/blocks/ and run with
`.venv/bin/python -m farpel.sim benches/blocks/NAME_tb.sp --corner tt_0p70v_25c`.

`signoff` judges the lane against the rows of the specification that signoff/farpel.toml
includes. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which also lists every
part of the specification not built yet. CI (`.ci/run`) installs what it needs and calls
`make test`.

## Faults

Three planted faults run in sign-off, each a patch in tests/faults/ that signoff applies
to a copy of the project:

| fault | slip | row it must fail |
|---|---|---|
| term_outputs_swapped | rx_term's outputs named the wrong way round, so the received data is inverted | lanes_trained, on the model |
| pwm_code_bits_swapped | the two upper code bits of tx_pwm in the wrong order on its subcircuit line | pw_reversals |
| phase_step_down | the phase stepper limits only upward moves of the sampling code | logic_failures |

The specification also asks for a fault in the layout where there is one. Nothing analog
is drawn on ASAP7 in this project, so that fault has nothing to be planted in and is not
built.

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one leaf block a file as a transistor subcircuit, hand-written or written by its generator in scripts/gen/, and tx.sp, rx.sp, clock.sp, lane.sp that only connect leaves |
| channel/ | the route model |
| rtl/ | the logic in SystemVerilog, one module a file |
| benches/ | the channel deck, the logic bench (benches/logic/), block testbenches, and behavioural stand-ins used only to debug the lane bench |
| farpel/ | the model and lane benches, the model and its block tables, the pwm, sdelay and clock benches, the transistor lane, the wake-up runner, the ngspice runner and the measurement code |
| scripts/ | the generators of the regular netlists and their testbenches (`make generate`), the synthesis check of the logic, the crossed-corner runs and the plots |
| tests/ | pytest tests; tests/cases/ holds the corner tables and other test inputs, tests/faults/ the planted faults |
| doc/ | the design review table, the logic's user guide, design notes of every failure met, and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

doc/img/channel_loss.png is generated by scripts/plot_channel.py from the channel bench run, doc/img/eye_tt.png by scripts/plot_eye.py from a lane run at tt, and doc/img/model_fit_tt.png by scripts/plot_model_fit.py from the two `make model-fit` lane runs.
