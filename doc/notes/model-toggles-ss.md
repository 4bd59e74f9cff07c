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

- A pole on rx_term's input current (2 to 20 ps) lowered the rms difference of the toggle
  run only from 13.6 to 11.4 mV, and the toggles grew smaller, not larger.
- A high-frequency boost of the open-circuit step (40 % of its part above a 20 ps pole)
  matched the toggles at ss (7.9 mV rms) and lifted the ss eye height to within 17 %,
  but the width stayed 33 % low, and at tt the heights went 21 to 23 % high. It was not
  kept.
- A slower data edge at the driver input (as tx_mux2 gives at ss, 16.6 ps from 20 to
  80 %) shrinks the model eye further, so the edge is not the cause.

## Status

model_eye_height_agreement and model_eye_width_agreement stay on the pending list with the
slow corner as their open part. The fix still to make is a termination model with the
dynamics of the feedback inverters (the output nodes carry 400 fins of drain and the
comparator inputs, and the feedback device sets the input current from the difference of
pad and output), measured at the corner and checked on this toggle run.
