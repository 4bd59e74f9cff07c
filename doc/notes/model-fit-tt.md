# Model fit against the transistor lane

The model builds the comparator input of lane 0 from block tables measured at the
corner. The line is a source behind its own far-end impedance. Its open-circuit response
to a data edge comes from the measured step at the pads, with rx_term's own input current
taken back out, and the pads are then solved against that current. The complements are
added at the pads from their own measured responses. rx_term's DC transfer and its output
pole turn the pad voltage into the comparator input.

## Runs

Four transistor lanes were run with trims at 31, 11 words and 128 bits checked, one
ngspice thread each:

```
python -m farpel.lane --corner tt_0p70v_25c --pw 16 --phase 41 --trim-even 31 --trim-odd 31 --dir build/fit/tt_pw16
python -m farpel.lane --corner tt_0p70v_25c --pw 23 --phase 41 --trim-even 31 --trim-odd 31 --dir build/fit/tt_pw23
python -m farpel.lane --corner ss_0p665v_105c --pw 16 --phase 31 --trim-even 31 --trim-odd 31 --dir build/fit/ss_pw16
python -m farpel.lane --corner ss_0p665v_105c --pw 23 --phase 31 --trim-even 31 --trim-odd 31 --dir build/fit/ss_pw23
```

On 951fe83, with the transmitter of 0391a9f, they took 1,039, 1,034, 1,142 and 1,145 CPU
seconds, four at a time beside other runs. The fit compares their eye at the
comparator input (v(xlane.xrx.tp) - v(xlane.xrx.tn), the lane bench's own eye) with the
model's eye for the same bits, the same aggressor bits and the same aggressor timing
(`make model-fit` for the two typical runs, scripts/plot_model_fit.py with the tables of
the corner for the slow ones).

## Result

| corner | pulse-width code | schematic eye | model eye | height error | width error |
|---|---|---|---|---|---|
| tt_0p70v_25c | 16 | 529 mV, 0.749 UI | 617 mV, 0.829 UI | 16.7 % | 10.6 % |
| tt_0p70v_25c | 23 | 459 mV, 0.813 UI | 456 mV, 0.813 UI | -0.8 % | 0.0 % |
| ss_0p665v_105c | 16 | 474 mV, 0.885 UI | 311 mV, 0.626 UI | -34.4 % | -29.3 % |
| ss_0p665v_105c | 23 | closed (-691 mV), 41 errors | closed (-302 mV) | | |

The schematic eyes are the lane runs above. The model eyes use the corner tables in
tests/cases/tables (`make tables`), measured on the same netlists. The typical corner
agrees within the specification's 20 % at both codes, and the model sees the slow
corner's eye close at code 23 as the transistors do. At ss and code 16, at phase 31, the
model's eye is a third too small, outside 20 %. The lane and model benches compare the two
at the trained codes instead (pulse width 15 and phase 34 at ss), where the CI run of
1134ac4 gave 18.1 % in height and 17.4 % in width (doc/notes/model-toggles-ss.md).

## What the fit needed

1. Plain superposition of the full step at the pads, measured with rx_term connected,
   gave heights 27 % and 25 % too high on the earlier transmitter. The step is taken from
   one rail to the other, so rx_term limits for most of it. The line is therefore a source
   behind its far-end impedance (36 ohm after 5 ps, 206 ohm after 100 ps and 318 ohm at
   DC, differential), with rx_term's input current from its DC sweep taken back out of the
   step and the pads solved against the same current.
2. The complement was first built from the step as two opposite edges, then from dips
   of an ideal source at the driver input, interpolated by the equivalent width c(code).
   That served the earlier transmitter (within 11 % at codes 16 and 22), but not the
   overlap-complement mux: at the trained code 23 it gave 640 mV at tt, against 362 mV on
   transistors, and an open eye at ss, where the transistors were closed.
3. The complement now comes from the transmitter itself. A run through tx_pwm, tx_mux2,
   tx_driver, the route and rx_term (farpel/complement.py) sends, at each of nine codes
   and at code 0, a slot with one complement of a one and one of a zero, each between
   toggles. A slot's pads less those of the code-0 slot are the complement's pad
   response. Codes between the measured ones are interpolated.
4. Taking that response back to the line through rx_term's DC conductance near balance
   multiplied it about fourfold and closed the model eye at code 23 at tt. The measured
   pad response hardly depends on the pad level (the ideal dip of 30 ps at a settled one
   moves the far pads by 167 mV, the transmitter's complement of 28.6 ps between toggles
   by 152 mV), so the model adds it at the pads. That brought tt to 0.0 and -12.3 % in
   height, -3.8 and -10.8 % in width, and left ss at -39.6 % and -35.2 % at code 16.
5. The step taken back through rx_term's DC current gave toggles 20 to 30 % too small at
   ss and 7 % too small at tt, because tx_driver does not act as one linear source while it
   switches into rx_term. The model now shapes the step so that it gives the code-0
   toggles of the complement run as well as the terminated step
   (doc/notes/model-toggles-ss.md). That gave the result above.
