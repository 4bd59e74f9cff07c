# Complement lost in the line driver's pre-driver

The pulse width is what the driver sends, so the pwm bench takes it at the pad as well as at the driver input. At the pad it runs a stepped sweep of codes 0 to 31, 0.625 ns a code, with the word held at all ones and at all zeros, into route_lane with rx_term at the far end in its data state and the neighbouring pair's driver held still. Each code's equivalent width is the mean drop below the code-0 level over the last two clock periods of its slot, over twice that level, times the UI.

## Failure

tx_driver had a pre-driver of two inverters and a NAND/NOR gate stage ahead of its output devices. Each of these gates passes no pulse much shorter than its own edge and restores the longer ones to full swing. The complement that tx_mux2 forms as a partial pulse at low codes therefore died before the output devices, and above that the width at the pad grew two to three times as fast as the window. At ss the bit part that code 31 leaves was itself a runt and was lost, so a word of all ones went out as zeros from code 28 on.

The pwm bench on 6db640b (`signoff sim signoff/farpel.toml pwm --corner CORNER`, schematic) gave these figures at the pad:

| figure | tt_0p70v_25c | ss_0p665v_105c |
|---|---|---|
| codes whose pad width is no wider than the code below | 16 | 10 |
| largest step | 3.63 ps | 5.80 ps |
| complement at code 31 | 44.2 ps | 62.5 ps, the whole UI |
| UIs of the read slots without a bit part | 0 | 72 |

The driver-input rows were met there, because the pre-driver sits after the point where the bench took them.

## Fix

- tx_driver has no gain stage. Each pad side's output gates take the tx_mux2 output through a transmission gate that the enable opens, and a static clamp holds the output devices off while the driver is disabled. The 60 ohm output stage is unchanged.
- tx_mux2 drives those gates directly. Its output stacks are twelve times their former size, each clock port has a three-stage taper, and the retimed bits reach the stacks through two-stage buffers that delay them as much as the taper delays early and late. The complement still exists only as the overlap of early and late, now at the gates of the output devices, so a short window moves a small charge there and a small, proportional area reaches the pad.
- tx_pwm builds every bit from copies of one switched-load unit and spreads bits 2 to 4 evenly over four alike loaded stages, so that the binary carries are ordinary steps (see tx_pwm complement window generator).
- The model's c(code) is the equivalent width at the pad, from the same stepped sweep (all ones) in the block tables.

## Attempts

Each figure is schematic, from a stepped sweep at the pad into the lane's load, word held at all ones.

| attempt | change | ss, largest pad step | other figures |
|---|---|---|---|
| 1 | tx_mux2 output stacks five times their size drive the output devices directly, no enable, tx_pwm unchanged | 3.98 ps (codes 16 to 17) | pad width rises from code 1 at every corner, no reversal; ss code 31 61.0 ps |
| 2 | stacks twelve times their size, transmission-gate enable, tx_pwm of unit loads with an offset of 9.3 ps (tt) for every nonzero code | 3.75 ps (code 0 to 1) | tt 2.07 ps and ff 1.47 ps largest pad step, but the driver-input step from code 0 to 1 was 7.7 to 11.1 ps, which breaks the driver-input row, and ss code 31 left no bit part in 8 UIs. Dropped. |
| 3 | attempt 2 without the offset, loaded stages of 6 fins (present circuit) | 3.47 ps (codes 13 to 14) | tt 2.03 ps, ff 1.46 ps; at ss codes 1 and 2 give the same pad width (0.08 ps), one reversal. Driver-input rows met at all three corners, ff narrowest width 54.13 %. |

Wider stacks (twelve against eight times) lowered the largest ss step by 0.4 ps, and a transmission gate of twice the width raised it, because its own capacitance slows the gates. At ss the pad width grows about twice as fast as the window between codes 10 and 20, where the gates of the output devices still do not settle within the complement, so the ss step stays above 3 ps unless the window step shrinks. A smaller window step cannot keep the narrowest width at ff at or below 55 %: the window at code 31 is 1.75 times as long at ss as at ff.

## Result

The pad rows are met at tt and ff. At ss the largest pad step (3.47 ps) and one flat step between codes 1 and 2 remain, so pw_pad_max_step and pw_pad_reversals stay on the pending list with these figures. No UI loses its bit part at any corner, and every driver-input row holds.

## Driver bench

benches/blocks/tx_driver_tb.sp drives the present tx_driver from two 96/120-fin inverters in place of tx_mux2, into the route with rx_term estimated as 47 Ω to its trip point. `python -m farpel.sim benches/blocks/tx_driver_tb.sp --corner tt_0p70v_25c` on 951fe83 (circuits of 0391a9f, schematic) gave:

| figure | value |
|---|---|
| output resistance, pull-up and pull-down, pads at vdd/2 | 61.0 Ω, 59.9 Ω |
| input capacitance, the output devices' gates through the enable gates | 29.5 fF |
| delay, input to pad crossing, rising and falling | 14.8 ps, 15.0 ps |
| pad edge into 150 fF alone, 20 to 80 %, rising and falling | 13.6 ps, 13.4 ps |
| settled pad swing, differential | ±573 mV |
| settled far-end swing, differential | 159 mV |
| disabled pads held at vdd/2 on 1 kΩ while the inputs toggle | 0.350 V, no move |
| leakage with the driver disabled, pads at the rails | 21 nA, 35 nA |
| energy a bit into the route, 28 UI of data | 0.129 pJ |

The bench was run at tt only.
