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

Figures marked schematic are ngspice runs on the transistor netlists, figures marked model
come from the bit-by-bit model on tables measured at the same corner. No layout exists,
so no figure is from an extracted netlist. Each table names the runs that made it.

### Training and the transistor lane

The lane bench measures the blocks, trains eight lanes with the logic on the model, and
runs the whole transistor lane with PRBS7 and the aggressor switching at lane 0's codes.
It reads the demultiplexer words at each rising edge of rxck1 and passes them through the
logic's own rtl/retime.sv and rtl/prbs_chk.sv in Icarus, so the bits are judged in the order
in which the logic takes them. The odd word's bit k is the sample taken one UI before the
even word's bit k, and retime puts it first. The model bench measures the same blocks in its own folder, runs the same wake-up and then
the margin scan. The figures below are those that the lane and model benches printed in the
sign-off run of b42269f (`.ci/run` on a clean clone); the CI runs of 1134ac4 and fb22276,
the second described under CPU time below, gave the same figures.

| figure | source | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|---|
| lanes trained | model | 8 | 8 | 8 | 8 |
| training time | model | 7.378 us | 6.826 us | 7.108 us | at most 10 us |
| timing margin at 1e-12, an estimate with 1 mV rms noise and 1 ps rms jitter | model | 0.68 UI | 0.312 UI | 0.732 UI | at least 0.3 UI (stretch) |
| lane 0 pulse-width / phase code | model | 19 / 45 | 15 / 34 | 23 / 41 | |
| lane 0 trims, even / odd | model | 31 / 31 | 31 / 31 | 31 / 31 | |
| PRBS7 bits checked | schematic | 128 | 128 | 128 | at least 127 |
| bit errors | schematic | 0 | 0 | 0 | 0 |
| bit errors counted by the logic's PRBS7 checker | schematic | 0 | 0 | 0 | 0 |
| aggressor edges during the checked bits | schematic | 72 | 73 | 73 | at least 50 |
| eye height at the comparator input | schematic | 616.52 mV | 414.09 mV | 727.42 mV | at least 50 mV at ss |
| eye width at the comparator input | schematic | 0.869 UI | 0.825 UI | 0.912 UI | at least 0.5 UI at ss, 0.6 at tt (stretch) |
| eye height, model on the same bits | model | 653.2 mV | 339.04 mV | 723.87 mV | |
| eye width, model on the same bits | model | 0.857 UI | 0.681 UI | 0.908 UI | |
| height error of the model | both | 5.95 % | 18.12 % | 0.49 % | at most 20 % |
| width error of the model | both | 1.38 % | 17.45 % | 0.44 % | at most 20 % |
| energy per bit | schematic | 0.5591 pJ | 0.4166 pJ | 0.7677 pJ | at most 1.2 pJ at tt |
| complement skew Delta at the tx_driver input | schematic | 0.012 ps | 0.037 ps | -0.047 ps | |

The line driver has no gain stage since 0391a9f, and tx_mux2 drives the gates of its output
devices (doc/notes/tx_driver-complement-at-pad.md). Against the sign-off run of 8790088 the
eyes opened (ss 382.82 to 414.09 mV, 0.785 to 0.825 UI) and the energy a bit at tt grew from
0.4083 to 0.5591 pJ, most of it in tx_mux2's larger stacks and clock tapers (TX 0.2404 to
0.4011 pJ). The gates of the forwarded clock's driver are now charged from ck8, which the
lane bench drives from a bench source and does not count, about 2 × 15 fF at 8 GHz, under
0.002 pJ a bit for a lane's eighth. At ss the model's eye is 18 % smaller than the
transistors', the largest disagreement of the three corners; the model's victim step is
taken through tx_driver from a 100 ohm source with 12 ps edges, slower than tx_mux2 drives
the same gates in the lane.

The training time grew by about 0.5 to 1.1 us against the run of be85dd6, because the fine
pass now measures the ends of every copy of the eye that training might pick (see
Training on other link seeds below). The transistor lane runs trapezoidal integration at a
1.5 ps maximum step, which lay within a quarter of every row's margin of gear and
trapezoidal references at 0.25 ps, on the transmitter before 0391a9f; the references were
not run again on the present one. `make solver-lane` on ea8afb1 ran those references on
the whole lane at ss and ff on the ngspice that CI runs, at the codes of the sign-off run
of be85dd6, and the sign-off's figures lay within the quarters there too, the eye height
at ss 6.65 mV below the gear reference against a quarter margin of 84.6 mV
(doc/notes/bench-solver-and-run-length.md). Against gear at 1 ps in the sign-off run of
a20981b, the eye heights moved by +2.08, +3.88 and -1.65 mV at tt, ss and ff, and the
width at ff from 0.932 to 0.928 UI. The eye width is now the largest over the fold
alignments of the eye search, which took the disagreement of the two references at ff away.
The model's fit against lane runs at fixed codes is in doc/notes/model-fit-tt.md, and the
slow corner's remaining disagreement at other codes in doc/notes/model-toggles-ss.md.

### Training on other link seeds

The logic bench's corner cases train eight model lanes whose skews and offsets come from
link seed 1. At ss the error-free phases of a lane form three copies one UI apart whose
widths differ by a code, and training takes the widest copy of the winning pulse-width
code after its fine pass has measured the ends of every copy it might pick
(doc/notes/logic-widest-copy.md). `make logic-seeds SEED_JOBS=2` on c53e77e ran the
corner cases on link seeds 101 to 104 (model):

| seed | train_tt | train_ss | train_ff | training time tt / ss / ff | worst distance from the sweep's centre |
|---|---|---|---|---|---|
| 101 | pass | pass | pass | 7.372 / 7.027 / 6.866 us | 0.5 codes |
| 102 | pass | pass | pass | 7.327 / 6.775 / 6.864 us | 0.5 codes |
| 103 | pass | pass | pass | 7.334 / 7.028 / 6.871 us | 1 code |
| 104 | pass | pass | pass | 7.362 / 6.783 / 6.864 us | 0.5 codes |

On the training logic alone (47654e4, before the sideband's longer latency), seed 102's
train_ss missed on lane 4, whose phase 16 passes or fails with the words that happen to be
checked there, so its two copies of 14 and 15 codes swap order between the sweep and
training (doc/notes/logic-sweep-lane-seeds.md). The miss can come back on another seed.

### Margin scan

After its wake-up the model bench sets the PRBS hold and scans the even and then the odd
comparator of lane 1, whose offsets the bench fixes at 8 and -8 trim steps. It holds each
scan against its own side of the model's eye, taken on the words that every lane sent
during the scans, and judges the height on the signed offset of each row's band ends in
codes against 5 codes (farpel/scan.py). The datasheet gives the definition. From the model
bench of the sign-off run of b42269f (model):

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|
| trained phase, trims even / odd | 26, 23 / 38 | 41, 23 / 39 | 19, 23 / 38 | |
| run of phases at the trained trims, even | 15 to 38 | 35 to 48 | 4 to 35 | |
| compared band ends, even / odd | 6 / 6 | 17 / 18 | 7 / 7 | |
| clocks of the scans, even / odd | 2942 / 2974 | 4976 / 5236 | 3204 / 3108 | |
| band height, scan against model, even | 64.26 / 64.72 mV | 90.03 / 88.93 mV | 45.80 / 45.28 mV | |
| band height, scan against model, odd | 65.21 / 66.02 mV | 87.58 / 88.24 mV | 39.81 / 39.78 mV | |
| width error, worse comparator | 0.0 % | 0.0 % | 0.0 % | at most 20 % |
| height error, even / odd | 3.35 / 3.53 % | 5.39 / 5.23 % | 6.80 / 3.69 % | |
| height error, worse comparator | 3.53 % (odd) | 5.39 % (even) | 6.80 % (even) | at most 20 % |

tests/test_scan.py holds the comparison's known answers on the committed tables at the
three corners: scans with every lower end at 0, every upper end at 63, the trim axis
shifted by two codes and the axis reversed read 38 to 289 %, and correct scans with random
sub-code end positions at most 7.1 % (doc/notes/scan-height-comparison.md).

### Offset over mismatch

The offset bench (farpel/offset.py) puts 20 fixed seeds of rx_term and its two rx_cmp into
four decks of five seeds, every transistor with its own delvtrand drawn at 15 mV over the
square root of its fin count. Each seed is trimmed on the transistors by offset_cal's
search and range test, a run a trial, in the calibration state (calibration gate on, no
driver). The residual is then measured in the data state, with each pad driven from a
source behind the 183 ohm of driver and route at DC: a successive approximation of the
source finds where each comparator flips, and the residual is rx_term's output difference
there less its output difference with no input, so it is the offset that the data meets
at the comparator input. The threshold sigma of one fin is measured too: the bench takes
seed 1's drawn devices as written, sweeps each against its matched twin at 100 nA a fin
and divides each threshold shift by its standard draw over the root of its fins
(doc/notes/offset-sigma-measured.md). The worst residuals and trims below are from the
offset bench of the sign-off run of 8790088, which gave the same figures as the runs of
be85dd6, a20981b, aa368b7, 07f2975 and 5cdf55d, with no comparator flagged by the range test and no search
saturated. The model's sigmas come
from the short mismatch run of its own tables (`python -m farpel.mismatch`, 20 seeds at
codes 31 and 32).

| figure | source | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|---|
| seeds | schematic | 20 | 20 | 20 | at least 20 |
| threshold sigma of one fin, measured on 96 drawn devices | schematic | 15.0 mV | 15.0 mV | 15.0 mV | 15 mV |
| worst residual after trim | schematic | 9.019 mV | 10.943 mV | 7.995 mV | at most 12 mV |
| final trims | schematic | 25 to 36 | 26 to 34 | 24 to 37 | |
| comparator offset sigma at code 31 (the model's) | schematic | 5.87 mV | 6.41 mV | 5.41 mV | |
| carry error sigma from code 31 to 32 (the model's) | schematic | 4.20 mV | 5.27 mV | 3.22 mV | |
| termination offset sigma (the model's) | schematic | 2.16 mV | 2.45 mV | 1.89 mV | |
| trim step, matched | schematic | 2.32 mV | 3.62 mV | 1.54 mV | |

The worst residuals come from rx_cmp's trim carry from code 31 to 32, whose sigma under
mismatch is about two trim steps (doc/notes/rx_cmp-trim-carry-mismatch.md). That carry also
made the first range test, at codes k - 1 and k + 2, flag 2 to 4 healthy comparators of
40, so offset_cal now tests codes 0 and 63. The DAC is on the pending list.

`make offset-short` calibrates seed 12 at tt twice: in the calibration state, and with a
1 ohm bench short added across the pads, so that the short alone sets what each side
sees. With the calibration gate the search sees -5.47 mV of rx_term offset against
-4.87 mV in the data state, trims to 31 and 27, and leaves -9.02 and -3.09 mV. With the
hard short it sees -15.15 mV, trims to 30 and 24, and leaves -14.10 and -15.11 mV, beyond
the limit (schematic, 52 CPU seconds).

### Doubled wire loads

No analog block is drawn on ASAP7, so the wire-load check stands in for layout. The wire2x
bench (`make wire2x`) sets `wirescale=2`, which doubles the 0.15 fF load of every net of
rx_term and rx_cmp, and runs at ss_0p665v_105c both the transistor lane at the codes that
the logic trains on the model there and the 20 offset seeds. Its transistor lane runs
trapezoidal integration at a 1.5 ps maximum step, as the lane bench's does
(doc/notes/bench-solver-and-run-length.md).
The figures are from the lane, offset and wire2x benches of the sign-off run of b42269f
(schematic), whose training on the model put lane 0 at pulse-width code 15 and phase code 34 at ss.

| figure at ss_0p665v_105c | single wire loads | doubled wire loads | limit |
|---|---|---|---|
| bit errors in 128 PRBS7 bits | 0 | 0 | 0 |
| eye height at the comparator input | 414.09 mV | 415.12 mV | at least 50 mV (stretch for wire2x) |
| eye width at the comparator input | 0.825 UI | 0.825 UI | at least 0.5 UI (stretch for wire2x) |
| worst offset residual after trim, 20 seeds | 10.943 mV | 11.956 mV | at most 12 mV (stretch for wire2x) |
| final trims | 26 to 34 | 26 to 34 | |

With trapezoidal integration for both, doubling the loads moved the eye height by +1.0 mV
and left the width unchanged, so the eye margins hardly move. In the sign-off run of
8790088, on the transmitter before 0391a9f, doubling took 2.4 mV from the height, and with
gear at 1 ps for both, in the sign-off run of aa368b7, 2.2 mV. The offset margin does move: for the 20 seeds that were run, the worst residual grows by
1.0 mV and comes within 0.05 mV of the limit. The error at the carry from code 31 to 32 grows
with the wire loads, and with doubled loads at ss_0p665v_105c a comparator whose calibration
input falls inside its carry gap is left with more than the 12 mV limit. In the earlier runs of 07f2975, whose figures were the
same, the worst seed was the same in both (seed 12, even comparator, trim 31, the carry
case above), its threshold at code 31 moving from -16.6 to -17.6 mV with the doubled loads
while rx_term's offset stayed at -5.67 mV.

### Block benches

The pulse width is taken at the pad, into the route and rx_term as the lane connects them,
where the complement is the one that the line receives, and also at the driver input, the
nets that drive the gates of the line driver's output devices (benches/pwm/README.md): the
pwmpad bench takes the first and the pwm bench the second. The pulse-width rows are from
`signoff sim signoff/farpel.toml pwm --corner CORNER` on 0391a9f, when one pwm bench took
both (the pwmpad bench with its sweeps in two parts gave the same pad widths at tt within
0.001 ps in `signoff sim` on 1870817, schematic),
and the clock rows from `signoff sim signoff/farpel.toml clock --corner CORNER` with the
tx_driver of 0391a9f, whose output gates the forwarded clock now reaches without a gain stage.
The sdelay rows are from the sign-off run of 787307e
and the runs named below; rx_sdelay has not changed since.

| figure | source | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c | limit |
|---|---|---|---|---|---|
| pulse-width reversals at the pad | schematic | 0 | 1 (codes 1 and 2 alike, pending) | 0 | 0 |
| largest pulse-width step at the pad | schematic | 2.033 ps | 3.469 ps (pending) | 1.461 ps | at most 3 ps |
| narrowest pulse width at the pad (code 31) | schematic | 32.58 % | 2.06 % | 52.44 % | at most 55 % |
| UIs without a bit part at the pad | schematic | 0 | 0 | 0 | 0 |
| pulse-width reversals at the driver input | schematic | 0 | 0 | 0 | 0 |
| largest pulse-width step at the driver input | schematic | 1.875 ps | 2.721 ps | 1.485 ps | at most 3 ps |
| narrowest pulse width at the driver input (code 31) | schematic | 41.38 % | 24.06 % | 54.13 % | at most 55 % |
| complements at the pad with code 0 | schematic | 0 | 0 | 0 | 0 |
| Delta, largest | schematic | 1.12 ps | 1.28 ps | 0.94 ps | within 2 ps |
| sampling delay reversals | schematic | 0 | 0 | 0 | 0 |
| sampling delay range | schematic | 139.4 ps | 186.0 ps | 114.0 ps (1.82 UI) | at least 62.5 ps |
| largest sampling delay step | schematic | 2.99 ps | 3.50 ps | 2.67 ps | at most 4 ps |
| clock swing at the rx_sdelay input | schematic | 102.2 % | 97.52 % | 103 % | at least 90 % |
| ckd duty error | schematic | 0.6786 ps | 0.2632 ps | 0.9347 ps | at most 3 ps (stretch) |
| clock swing at the last tap in the calibration state | schematic | 102.2 % | 97.52 % | 103 % | |
| ckd periods a word clock in the calibration state | schematic | 8 | 8 | 8 | |
| comparator evaluations decided in the calibration state, even and odd | schematic | 6 of 6, 7 of 7 | 6 of 6, 7 of 7 | 7 of 7, 6 of 6 | |

The calibration state has the data driver off, the calibration short of the data rx_term on
and the forwarded clock on ck_oe. Before the clock had its own enable, a run of the clock
path in that state, made when the trained lane was reviewed, gave 66 nV of swing at the
last spine tap, because the clock driver took the data enable. The clock's rx_term also
took the lane's cal, so its calibration short sat across the clock pads during
calibration. It is now tied off in the clock receiver. The effect of that short alone was
not simulated.

The sdelay figures at tt and ss are from `python -m farpel.sdelay` runs of the full
64-code sweep on the circuits of this tree (1,114 and 1,125 CPU seconds); the sign-off run's sdelay bench
had run past its time-out there. The channel bench gives 14.26 dB of differential loss at
8 GHz, -39.0 dB of far-end crosstalk and 0.39 % of peak between the transient pulse and
the inverse FFT of the route's S21 (schematic).

The logic bench (cocotb on Icarus, 39 cases against the model and stand-in lanes on the
corner tables in tests/cases/tables) gives 0 failures, 0 listed misses and 0 unknown
outputs after reset (the logic bench of the sign-off run of 8790088, 1,176 CPU seconds,
732 s on four workers, model). Every training case checks that the trained phase lies at
the centre of its eye, and widest_copy checks that training takes the wider of two copies
one code apart. A case reaches each cause code, and six cases cover the other die's late
release, its reset or lost sideband after done, and a stopped lane clock. The sideband runs
34 or 35 clocks long at a fixed-seed phase to `clk`, and four cases cover the sideband at
phases inside the metastable window, a lane clock jittered around a `clk` edge with drawn
synchroniser outcomes, and lane clocks 1,000 ppm slow or fast, which end with cause 13. The
margin_scan case scans both comparators of lane 1 after done and holds each scan against
its own side of the model's eye, and two more cases start a scan before the held PRBS has
reached the checkers and during a running scan. Its cases are listed in
benches/logic/README.md. A case that misses and cannot be mended at once is listed in
signoff/pending as `logic_case:NAME` with its reason, and the bench then counts it in
`listed_misses` instead of `failures`.

### CPU time

Every bench measures what it needs in its own run folder: no bench reads a table, an
offset result or a clock measurement that another bench or an earlier run wrote. The CPU
seconds below are those that each bench printed in the CI run of fb22276 (`.ci/run` on a
clean clone with an empty HOME, 8 cores, nothing else running), as tt / ss / ff. Every
bench ran beside about seven others, which raises the CPU seconds of the same deck by up to
about a third against a lighter load (pwmpad at tt: 1,748 here, 1,386 in a `signoff sim`
run beside `make tables` and a run of the flow).

| bench | CPU seconds a corner | budget a corner |
|---|---|---|
| flow, once, 8 threads | 9,864 (detailed routing 8,791), 4,945 s of wall time | 3,500 |
| lane: tables, wake-up on the model and the transistor lane of 11 words | 2,621 / 2,513 / 2,718 | 1,700 |
| of which the tables | 1,818 / 1,722 / 1,894 | |
| of which the two parts of the pad sweep | 955 / 893 / 1,004 | |
| of which the wake-up on the model | 39 / 37 / 31 | 70 |
| of which the transistor lane, trapezoidal at 1.5 ps | 762 / 752 / 792 | 880 |
| model: tables, wake-up and the scans of both comparators | 1,887 / 1,796 / 1,961 | 900 |
| of which the wake-up and the scans | 71 / 82 / 70 | 100 |
| offset, 20 seeds trimmed on transistors and the one-fin sigma | 469 / 528 / 549 | 550 |
| pwm, at the driver input | 675 / 648 / 750 | |
| pwmpad, at the pad, a one and a zero | 1,748 / 1,617 / 1,781 | |
| sdelay, 64 codes | 552 / 538 / 536 | |
| clock, data and calibration states | 157 / 147 / 180 | |
| wire2x at ss: tables, wake-up, lane and 20 offset seeds with doubled wire loads | 2,989 (tables 1,713, lane 718 trapezoidal at 1.5 ps, offset seeds 524) | 2,200 |
| logic, once (39 cases on four Icarus workers) | 1,304 | 950 |

The stepped sweep at the pad, which gives the model its c(code), doubled the cost of every
set of tables, and pwm, pwmpad, sdelay and clock together took 3,132 / 2,950 / 3,247 CPU
seconds a corner against a budget of 1,050 with the channel (942 / 890 / 909 in the
sign-off run of 8790088, before the pad was measured). The lane, model, wire2x and logic
benches are over their budgets too, and the offset bench and the transistor lane are
within theirs. The flow's budget is 3,500
CPU seconds now that the logic resets only its control state, and the flow is 6,364 over
it; resetting less did not make detailed routing cheaper (doc/notes/logic-flow.md).

The specification check took 4,945 s of wall time and the five planted faults 1,442 s, and
`.ci/run` took 107.2 minutes (6,430 s) for about 46,600 CPU seconds (user time), inside
the 7,200 s that CI allows but against the 60 minutes of the CPU budget and the
specification's 30 (signoff/pending, ci_time). The CI run of 1134ac4 took 112.8 minutes,
with the faults at 1,820 s, and the run of b42269f took 135.6 minutes and did not fit CI's
7,200 s: its tables ran the whole pad sweep as one run, its pwm fault ran the pad sweeps
too, and its flow took 13,542 CPU seconds (doc/notes/ci-time-pad-sweeps.md). In the run of
fb22276 the specification check kept all 8 cores busy, and the flow, which starts first,
ended last, 115 s after the last pwmpad corner. The faults ran the three model runs of
term_outputs_swapped one after another (680, 359 and 393 s of wall time), and the last two
ran nearly alone.

Every figure in this README comes from the ngspice on PATH, which CI runs.

The sign-off run of 8790088 ended `SIGNOFF PASS farpel: 2 passed; not applicable: lock,
logic, liberty, arcs, reference, rebuilt, goals`, exit 0. The clean clone had no locked
limits beside it to compare, so the lock was not applicable there, and `signoff lock` in
the working tree gave LOCK PASS on the same files. The specification check passed 43 of 43
items, the flow's twelve rows among them. All five planted faults were caught:
term_outputs_swapped (lanes_trained 0 at tt and ss), pwm_code_bits_swapped (one
pulse-width reversal at every corner), phase_step_down (32 logic bench failures),
scan_trim_reversed and scan_trim_reversed_odd (the margin_scan case missed on the even and
on the odd height, 1 failure each). SIGNOFF PASS here covers the rows that the
specification check holds, and signoff/pending then listed what it did not: the trim
carry, the CI time, the flow's CPU and the term fault at ff, of which the last no longer
stands (see below).

`signoff run signoff/farpel.toml --release` ran once on a clean clone of 8790088 beside the
locked limits, with nothing else on the machine, and ended `SIGNOFF PASS farpel: 3
passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` after 68.5
minutes: the lock 2 of 2, the specification 43 of 43 in 3,042 s and the faults 5 of 5 in
1,068 s. The release bars of signoff cover its own items only, so the rows of
signoff/pending above stand beside that verdict as open.

Up to the sign-off run of 8790088 the model with rx_term's outputs swapped still trained 8
lanes at ff: in the run of a20981b every lane trained at pulse-width code 31 with 0 PRBS
errors and 0.072 UI of timing margin, because the model's eye of PRBS7 on those tables was
open at code 31 (0.247 UI at ff). With the transmitter of 0391a9f the fault leaves 0 lanes
trained at every corner (model; CI runs of b42269f, 1134ac4 and fb22276; the wake-up ends in error with
lane 0 at pulse-width code 31), so it is caught at all three. Why code 31 no longer trains
the inverted lane at ff was not traced, and no check of the data's polarity or of a
trained lane's margin is built.

## Training

The lane trains itself. On every wake-up the logic in rtl/ first writes the transmitting
die's output enable off over the sideband, waits for the other die to be out of reset,
resets the receive dividers while its forwarded clock runs and releases them, trims the 16
comparators of eight lanes with the calibration short on, enables the drivers, searches
the pulse-width code and the sampling phase of every lane at once, aligns each lane's
words on a 16-bit marker and checks PRBS7. doc/logic.md has the sequence, its time-outs
and cause codes, the sideband fields and the register map.

The bit-by-bit model in farpel/model.py takes every figure from block benches run at the
same corner (farpel/tables.py): the step and crosstalk responses of driver and route at
the termination input, the far-end impedance of driver and route, rx_term as a measured
nonlinear stage, the pad response of the complement at nine pulse-width codes through
tx_pwm, tx_mux2, tx_driver, the route and rx_term (farpel/complement.py), c(code) as the
equivalent width at the pad from the pwmpad bench's stepped sweep of a one, d(code) from
the sdelay measurement at ten codes with the rest fitted to the line's structure, the
forwarded clock latency, and the comparator's threshold table, resolution and aperture.
The line is a source behind its far-end impedance, loaded by rx_term's DC current. The
source's step is shaped so that it also gives the code-0 toggles of the complement run,
because tx_driver does not act as one linear source while it switches into rx_term
(doc/notes/model-toggles-ss.md), and the complements are added at the pads. Lane 0 is
the twin of the transistor lane. Lanes 1 to 7 get fixed-seed skews within 0.5 UI either
way, divider start states, and comparator offsets, trim carry errors and termination
offsets drawn from a short mismatch run in the tables (farpel/mismatch.py): 20 fixed seeds
of rx_term and rx_cmp as copies in one deck, with each comparator's threshold found at
codes 31 and 32 by a search inside one transient, against a matched copy in the same deck
(doc/notes/model-offsets-short-run.md). The offset bench's trim search on transistors
stays the source of the offset rows.

The model and lane benches share one script, farpel/bench.py. The model bench measures
the blocks as parallel ngspice workers in its own run folder, runs the logic's wake-up on
the model in Icarus through cocotb (farpel/wakeup.py) and prints the training time, the
lanes trained and the estimated timing margin. The lane bench does the same and then runs
the whole transistor lane at lane 0's trained codes, and compares the model's eye on the
same bits with the transistor eye. The wire2x bench measures the same tables at the slow
corner and then its own doubled-load runs. No bench reads a result that another bench or
an earlier run wrote: each measures its tables, offsets and clock path itself and prints
the CPU seconds of every part (tables_NAME_cpu_seconds for each worker, then the wake-up
and the transistor lane).

## Using it

You need the ASAP7 models under `$PDK_ROOT/asap7`, ngspice with OSDI, Icarus Verilog,
Python 3.11 and `signoff`, the project's sign-off tool. `make test` is the test command:
it builds the Python environment, runs the pytest tests and the whole sign-off,
`signoff run signoff/farpel.toml`. `make flow` also needs OpenROAD-flow-scripts with the
asap7 platform in `$FLOW_HOME` (default /opt/orfs/flow).

| command | what it does |
|---|---|
| `make test` | pytest, then the whole sign-off |
| `make lane` | block tables, training on the model and the transistor lane at `CORNER` (default tt_0p70v_25c) |
| `make model` | block tables and training on the model at `CORNER` |
| `make logic` | the logic bench, cocotb on Icarus |
| `make flow` | the logic through the stock OpenROAD flow for asap7 to a routed design, timed at its slow and fast corners, failing if a corner has an unclocked register pin, an unconstrained endpoint or fewer than the 9 clocks on `clk` and `lane_ck1[0]` to `[7]` (doc/notes/logic-flow.md) |
| `make logic-seeds` | train_tt, train_ss and train_ff of the logic bench on the link seeds 101 to 104, with a table of the results (`LINK_SEEDS`, `SEED_JOBS`) |
| `make solver-lane` | the whole transistor lane at ss and ff with gear and trapezoidal integration at 0.25 ps, four runs at once, against the sign-off's trapezoidal 1.5 ps figures (doc/notes/bench-solver-and-run-length.md) |
| `make pwm`, `make sdelay`, `make clock`, `make offset`, `make channel` | one block bench at `CORNER` through signoff |
| `make offset-short` | one seed (`SEED`, default 12) calibrated in the calibration state and with a hard short across the pads, each residual measured in the data state |
| `make wire2x` | the wire2x bench at ss_0p665v_105c through signoff |
| `make lane-start` | the transistor lane from random divider start states at `PW` and `PHASE` |
| `make tables` | regenerates the corner tables in tests/cases/tables that the logic bench reads |
| `make model-fit` | transistor lanes at pulse-width codes 16 and 23 at tt, and the fit plot |
| `make crossed-corners` | every block bench at the crossed corners, outside CI |

Block testbenches are in benches/blocks/ and run with
`.venv/bin/python -m farpel.sim benches/blocks/NAME_tb.sp --corner tt_0p70v_25c`.

`signoff` judges the lane against the rows of the specification that signoff/farpel.toml
includes. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which also lists every
part of the specification not built yet. CI (`.ci/run`) installs what it needs and calls
`make test`.

## Faults

Five planted faults run in sign-off, each a patch in tests/faults/ that signoff applies
to a copy of the project:

| fault | slip | row it must fail |
|---|---|---|
| term_outputs_swapped | rx_term's outputs named the wrong way round, so the received data is inverted | lanes_trained, on the model |
| pwm_code_bits_swapped | the two upper code bits of tx_pwm in the wrong order on its subcircuit line | pw_reversals |
| phase_step_down | the phase stepper limits only upward moves of the sampling code | logic_failures |
| scan_trim_reversed | the margin scan drives the even comparator's trim with its code axis reversed | logic_failures (the margin_scan case's height against the model) |
| scan_trim_reversed_odd | the margin scan drives the odd comparator's trim with its code axis reversed | logic_failures (the margin_scan case's odd height against the model) |

The specification also asks for a fault in the layout where there is one. Nothing analog
is drawn on ASAP7 in this project, so that fault has nothing to be planted in and is not
built.

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one leaf block a file as a hand-written transistor subcircuit, and tx.sp, rx.sp, clock.sp, lane.sp that only connect leaves |
| channel/ | the route model |
| rtl/ | the logic in SystemVerilog, one module a file |
| benches/ | the channel deck, the logic bench (benches/logic/), block testbenches, and behavioural stand-ins used only to debug the lane bench |
| farpel/ | the model, lane and wire2x benches, the model and its block tables, the pwm, sdelay, clock and offset benches, the transistor lane, the wake-up runner, the ngspice runner and the measurement code |
| scripts/ | the generators of the regular block testbenches (`make generate`), the synthesis check of the logic, the crossed-corner runs and the plots |
| tests/ | pytest tests; tests/cases/ holds the corner tables and other test inputs, tests/faults/ the planted faults |
| doc/ | the design review table, the logic's user guide, design notes of every failure met, and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

## Datasheet and plots

doc/datasheet.md is the integrator's guide: pins, registers, operating conditions, the
wake-up and its causes, the margin scan and every figure with its corner, source and run.
Its plots are generated, each by its own script in scripts/:

| plot | generator | made from |
|---|---|---|
| doc/img/channel_loss.png | plot_channel.py | the channel bench run (schematic) |
| doc/img/eyes.png | plot_eye.py | three `python -m farpel.lane` runs on 951fe83 at lane 0's codes from the lane bench of the CI run of 1134ac4 (pulse width 19, 15 and 23, phase 45, 34 and 41, trims 31), one a corner, gear at 1 ps (schematic) |
| doc/img/bathtub.png | plot_bathtub.py | the committed corner tables (model, an estimate) |
| doc/img/training.png | plot_training.py | the trace.json of the wake-up that scripts/record_scans.py ran on the committed tt tables of 9a578fe (model) |
| doc/img/margin_scan.png | plot_scan.py | the wakeup.json of the wake-up and scans that scripts/record_scans.py ran on the committed tt tables of 9a578fe (model) |
| doc/img/model_fit_tt.png | plot_model_fit.py | the two `make model-fit` lane runs on 951fe83, against the committed tt tables (schematic against model) |
