# Model fit at the typical corner

The model builds the comparator input of lane 0 from block tables measured at the
corner. The line is a source behind its own far-end impedance. Its open-circuit response
to a data edge and to a complement comes from measured steps and dips at the pads, with
rx_term's own input current taken back out, and the pads are then solved against that
current. rx_term's DC transfer and its output pole turn the pad voltage into the
comparator input.

## Runs

Two transistor lanes were run at tt_0p70v_25c and phase code 17, 13 words with 192
bits checked (sent bits 26 to 217), trims at 32:

```
python -m farpel.lane --corner tt_0p70v_25c --pw 16 --phase 17 --dir build/fit/pw16 > build/fit/pw16.log 2>&1
python -m farpel.lane --corner tt_0p70v_25c --pw 22 --phase 17 --dir build/fit/pw22 > build/fit/pw22.log 2>&1
```

They took 1824 and 1806 CPU seconds. The fit compares their eye at the comparator input
(v(xlane.xrx.tp) - v(xlane.xrx.tn), the lane bench's own eye) with the model's eye for
the same bits, the same aggressor bits and the same aggressor timing:

```
python scripts/plot_model_fit.py --tables tests/cases/tables/tt_0p70v_25c.json \
    --complement tests/cases/tables/complement_fit_runs_tt.json \
    --run build/fit/pw16 16 --run build/fit/pw22 22
```

The script reads the sent words and the aggressor stream from each run's deck, places
sent bit 0 on the driver input waveform, and redraws doc/img/model_fit_tt.png. The
tables come from `python -m farpel.tables --corner tt_0p70v_25c`. tx_pwm and tx_mux2
were changed after the two lane runs, so the fit takes c(code) and Δ that the pwm
measurement gave for the revision the runs used (c(16) = 15.8 ps, c(22) = 26.2 ps).
The equivalent widths of the complements on the runs' own driver input agree within
0.4 ps.

## Result

| pulse-width code | schematic eye | model eye | height error | width error |
|---|---|---|---|---|
| 16 | 530.8 mV, 0.729 UI | 474.1 mV, 0.729 UI | -10.7 % | 0.0 % |
| 22 | 565.1 mV, 0.869 UI | 612.2 mV, 0.888 UI | +8.3 % | +2.3 % |

The schematic eyes are the lane bench's, the model eyes come from the model with the
tables above. Both codes agree within the specification's 20 % on height and width. The
model's eye opens 6 to 8 ps later in the UI than the transistor lane's (70.3 against
63.9 ps after the launch of the first checked bit at code 16).

## What the fit needed

Steps 1, 3 and 4 were checked with the command above, with the model as it stood at that
step and provisional typical tables from the same block decks. Those tables already held
the runs' own complement widths.

1. Plain superposition of the full step at the pads, measured with rx_term connected,
   gave heights 27 % and 25 % too high (widths +4 % and -7 %). The step is taken from
   one rail to the other, so rx_term limits for most of it, and in the typical DC sweep
   its incremental input resistance rises from 47 ohm a side at balance to 250 ohm at
   the settled pad level. In the lane the pads stay close to
   rx_term's linear range, and every edge lands on a smaller load resistance.
2. A quasi-static correction of the pads through the DC source resistance of driver and
   line over-corrected, because that resistance only holds at low frequency. The far-end
   impedance of driver and route, measured with a current step at the pads, is 36 ohm
   after 5 ps, 206 ohm after 100 ps and 318 ohm at DC (differential).
3. Taking rx_term's input current (from the DC sweep) back out of the measured step
   through that impedance, and solving the pads against the same current, brought code 16
   to +11 % and code 22 to -24 % on height. The model now over-equalised: the longer the
   complement, the lower its eye against the transistor lane.
4. The complement was built from the step as two opposite edges. The driver does not pass
   a narrow pulse that way. In the typical tables a dip of 12 ps at the driver input
   moves the far pads by 46 mV, where two shifted steps give 77 mV, and the shortfall
   fades with width (253 against 258 mV at 48 ps). The model now takes each complement
   from the measured dips of 12 to 56 ps, interpolated in width, which gave the result
   above. Below 12 ps the 12 ps dip is scaled by width, which overstates the complements
   of the lowest codes.

## Open points

The aggressor pair costs the model 31 mV of eye height at code 16 and 41 mV at code 22
(505 and 654 mV without it). Its crosstalk step is measured with the victim held at one
rail, where rx_term limits, and the de-embedding assumes that the crosstalk sees the
victim's own far-end impedance. A transistor lane without the aggressor would show how
much of the remaining height error comes from there.

The model's eye sits 6 to 8 ps late in the UI. The sampling phase of the model lanes
follows the same tables, so the phase that training picks on the model can differ by
about 3 delay-line codes from the best phase of the transistor lane.
