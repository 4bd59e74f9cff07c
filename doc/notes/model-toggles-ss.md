# Model underestimates toggles at ss

At ss_0p665v_105c and pulse-width code 16 the model eye is 253 mV and 0.558 UI where the
transistor lane gives 419 mV and 0.861 UI (doc/notes/model-fit-tt.md). Sampled at the
transistor eye's centre, the worst model bits are single bits after a run (0111010,
1000101), where the model sits at 110 to 130 mV and the transistors at 220 to 260 mV.

## Runs

The pads of a toggling pattern with one repeated bit in six (the complement run's pattern)
were simulated through tx_driver, the route and rx_term from an ideal source with 12 ps
edges, and set against the model's pads for the same bits at code 0:

| termination | corner | pads peak to peak, schematic | model | rms difference |
|---|---|---|---|---|
| rx_term | ss_0p665v_105c | 350 mV | 321 mV | 13.6 mV |
| rx_term (code 0 slot of the complement run, tx_mux2 driving) | ss_0p665v_105c | 236 mV | 207 mV | 13.7 mV |
| rx_term (the same) | tt_0p70v_25c | 264 mV | 247 mV | 8.9 mV |
| 47 ohm resistors a side, plain superposition of the step | ss_0p665v_105c | 226 mV | 220 mV | 5.7 mV |

These were one-off runs from the step deck of farpel/tables.py with its victim source
replaced by the pattern, and from the complement run's own pads; no make target repeats
them. Single toggles between repeats come out 20 to 30 % low at ss. With resistors in place of
rx_term the step superposes to within 6 mV, so the driver is linear enough, and the error
lies in how the model loads the line with rx_term: a static DC current curve behind the
far-end impedance.

## What was tried

Three attempts have been recorded against the slow corner's agreement: the first trained
run on the overlap-complement transmitter, the complement responses measured through the
transmitter (doc/notes/model-fit-tt.md), and the search below.

- A pole on rx_term's input current (2 to 20 ps) lowered the rms difference of the toggle
  run only from 13.6 to 11.4 mV, and the toggles grew smaller, not larger.
- A high-frequency boost of the open-circuit step (40 % of its part above a 20 ps pole)
  matched the toggles at ss (7.9 mV rms) and lifted the ss eye height to within 17 %,
  but the width stayed 33 % low, and at tt the heights went 21 to 23 % high. It was not
  kept.
- A slower data edge at the driver input (as tx_mux2 gives at ss, 16.6 ps from 20 to
  80 %) shrinks the model eye further, so the edge is not the cause.
- The termination itself holds. In the ss toggle run, with a zero-volt source in each pad
  lead, rx_term's current follows its DC curve within 0.021 mA rms of 0.42 mA, with no lag
  (any delay of the curve makes it worse), and 7 fF more takes the rest to 0.013 mA.
- The source does not. The open-circuit step measured with nothing at the far pads is
  up to 13 % slower in its first 150 ps than the step that the model derives from the
  terminated one. Superposing that measured open step for the toggle pattern and taking
  the measured rx_term current through the far-end impedance (measured with the driver
  holding a one) misses the pads by 31 mV rms. A far-end impedance fitted to that run
  instead (5 ohm after 2 ps and 23 ohm after 10 ps, against 18 and 57 ohm measured)
  still misses by 15 mV rms. The driver with its route does not behave as one linear
  source behind a fixed impedance while it switches into rx_term.

## Fix

The model now shapes the line's open-circuit step (Blocks.fit_shaping in farpel/model.py).
Six weights add the step's own part above poles of 3 to 100 ps, and a Gauss-Newton fit
sets them at every corner so that the model gives both the measured terminated step and
the code-0 toggles of the complement run, the two windows of the reference slot. With
the tables in tests/cases/tables the fit takes the rms miss from 10.6 to 8.1 mV at ss and
from 7.4 to 6.3 mV at tt. Against the lane runs of doc/notes/model-fit-tt.md:

| corner | code | height error before | after | width error before | after |
|---|---|---|---|---|---|
| tt_0p70v_25c | 16 | 0.0 % | 4.7 % | -3.8 % | -1.9 % |
| tt_0p70v_25c | 23 | -12.3 % | -2.3 % | -10.8 % | -2.0 % |
| ss_0p665v_105c | 16 | -39.6 % | -14.8 % | -35.2 % | -25.0 % |

The slow corner's width is still 25 % short. The model's crossings spread wider than
the transistors', and the transistor comparator input never goes beyond about 290 mV
where the model's transitions reach 350 mV.

At code 11, where the logic first trained the slow corner, the error runs the other way.
The transistor lane at ss, code 11, phase 12 (`python -m farpel.lane --corner
ss_0p665v_105c --pw 11 --phase 12 --trim-even 31 --trim-odd 31`, 1,582 CPU seconds) has a
closed eye (-193 mV) and 7 errors in 128 bits, where the shaped model gives 288 mV and
0.586 UI. Both follow the same levels of about ±500 mV in long runs, but a single bit after
a long run reaches only 30 to 100 mV on transistors and 150 mV in the model. rx_term's
outputs then come out of saturation near the supply (their common mode is 0.415 V in the
lane, below), and the model's fixed 2.5 ps output pole, fitted to a 20 mV step, does not
describe that recovery.

## Common mode in the lane

The lane at ss runs at another common mode than the block decks. In the ss lane run at
code 16 the driver pads sit at 0.275 V on average and rx_term's outputs at 0.415 V,
against 0.324 V and 0.323 V in the step deck of the tables (schematic, both runs above).
The switching of the driver and its complements pulls the pad common mode down, and the
inverting termination lifts its outputs. A DC sweep of rx_term with its pads at that
common mode (source at 0.26 V instead of vdd/2) gives an output common mode of 0.42 V but
almost the same differential limit (533 against 536 mV at 0.5 V on the pads), and with
it the model's ss eye at code 16 moves to -20.9 % in height and -19.4 % in width. The
model has no common mode, which is the next thing to add, and the comparators' offset
bench should be run at the output common mode the lane gives.

## Status

model_eye_height_agreement and model_eye_width_agreement keep the slow corner as their open
part after three recorded attempts (the first trained run on the overlap-complement
transmitter, the complements measured through the transmitter, and the search and step
shaping above). These runs were made with one-off scripts (a zero-volt source in each
rx_term lead of the toggle deck, the open-circuit step deck with nothing at the far pads,
the rx_term DC sweep at another common mode); no make target repeats them.
