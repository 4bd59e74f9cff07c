# Wire loads on the tx_mux2 outputs

Every local net of the lane carries a wire load of 0.15 fF times cspread, and the leaf that drives the net holds it. The two outputs of tx_mux2, outp and outn, had none. They carry the line signal and its complement to the tx_driver inputs (mp and mn in circuits/tx.sp). Coutp and Coutn now load them at the end of the wire-load group of tx_mux2, so the flattened tx_mux2 has 106 transistors and 66 wire capacitors.

To find any other net without its load, the lane was flattened from circuits/lane.sp through every leaf in circuits/, with the route models treated as black boxes. Apart from outp and outn, only the lane's own ports have no capacitor to vss, and those are driven from outside the lane.

## Pulse-width rows

The pwm bench runs tx_pwm, tx_mux2 and the tx_driver on the route for codes 0 to 31 and back to code 0, in three ngspice runs of one thread each. Every figure below is from the schematic. The figures before the change are those of the sign-off run of 787307e, as the README gives them.

| figure | limit | tt_0p70v_25c before | after | ss_0p665v_105c before | after | ff_0p735v_0c before | after |
|---|---|---|---|---|---|---|---|
| pulse-width reversals | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| largest step | at most 3 ps | 2.11 ps | 2.111 ps | 2.75 ps | 2.763 ps | 1.94 ps | 1.935 ps |
| narrowest width (code 31) | at most 55 % | 38.6 % | 38.69 % | 25.2 % | 25.54 % | 48.8 % | 48.72 % |
| complements at the pad with code 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Δ, largest | within 2 ps | 1.27 ps | 1.269 ps | 1.50 ps | 1.494 ps | 1.06 ps | 1.067 ps |
| CPU seconds | | | 510.8 | | 604.4 | | 680.2 |

Every row is met at every corner, so tx_mux2 needed no further change.

The same runs give the data edge at the driver input 79.19, 104.81 and 64.88 ps after the ck8 crossing at code 0 (tt, ss and ff), against 79.0, 104.5 and 64.8 ps in doc/notes/tx_mux2-design.md. Over codes 0 to 31 it moves within 77.35 to 81.48 ps, 102.54 to 107.79 ps and 63.18 to 66.60 ps.

The ss margin was the concern, so the bench was also run at ss on this tree with the tx_mux2 netlist from before the change. That run reproduced the sign-off figures (largest step 2.75 ps, width 25.24 %, Δ 1.498 ps, 610.9 CPU seconds), and the pair of runs shows what the two loads move.

| figure at ss_0p665v_105c | without the loads | with the loads |
|---|---|---|
| step from code 10 to 11, before a repeated bit | 2.750 ps | 2.747 ps |
| step from code 27 to 28, before a toggling bit | 2.721 ps | 2.763 ps |
| c(31), before a repeated bit | 46.727 ps | 46.537 ps |
| c(31), before a toggling bit | 58.240 ps | 58.644 ps |
| ck8 crossing to data edge at the driver input, code 0 | 104.52 ps | 104.81 ps |
| data-edge delay over codes 0 to 31 | 102.24 to 107.40 ps | 102.54 to 107.79 ps |
| first code with a full-swing complement | 16 | 17 |

Each load is small beside the 2.29 fF of the tx_driver input and the drains of the output stacks, but it makes every output edge a little slower. The data edge arrives about 0.3 ps later, the complement before a repeated bit gets slightly narrower, and the one before a toggling bit returns later. The largest step at ss is now set by the step from code 27 to 28 before a toggling bit, and it leaves 0.24 ps of margin. Note that the complement before a toggling bit at code 31 was already longer than its 54 ps budget at ss (doc/notes/tx_pwm-runt.md), and it now lasts 58.6 ps.

## tx_mux2 testbench

tx_mux2_tb.sp at tt_0p70v_25c (code 20, the tx_driver as load) gave these figures, against those that doc/notes/tx_mux2-design.md records for the netlist without the loads.

| figure | before | after |
|---|---|---|
| bit errors, both copies | 0 in 62 bits | 0 in 62 bits |
| Δ, ckr rise to outp rise, ckr rise to outp fall, ckr fall to outp rise, ckr fall to outp fall | −0.108, −0.016, −0.098, 0.531 ps | −0.106, −0.015, −0.098, 0.529 ps |
| complement width | 26.0989 ps | 26.0228 ps |
| energy at code 20, including the tx_driver inputs | 14.5 fJ a bit | 14.60 fJ a bit |
| energy at code 0 | 12.2 fJ a bit | 12.20 fJ a bit |
| input capacitance of ckr, ckrb, ckc and ckcb | 3.21 to 3.24 fF | 3.21 to 3.24 fF |
| input capacitance of even | 0.20 fF | 0.20 fF |
| load on outp from the tx_driver input | 2.29 fF | 2.29 fF |

The complement width falls by 0.08 ps and Δ moves by about 2 fs at most. The outp load is measured on the driver side of the new capacitor, so it does not change. The run took 175.8 CPU seconds.

## Commands

You can repeat the runs from the root of the tree with PDK_ROOT=/opt/pdk, one at a time.

```
signoff sim signoff/farpel.toml pwm --corner tt_0p70v_25c -j 3 --out build/signoff/tx_mux2-loads-pwm-tt
signoff sim signoff/farpel.toml pwm --corner ss_0p665v_105c -j 3 --out build/signoff/tx_mux2-loads-pwm-ss
signoff sim signoff/farpel.toml pwm --corner ff_0p735v_0c -j 3 --out build/signoff/tx_mux2-loads-pwm-ff
.venv/bin/python -m farpel.sim benches/blocks/tx_mux2_tb.sp --corner tt_0p70v_25c --dir $PWD/build/sim/tx_mux2-loads/tx_mux2_tb.tt
```

The ss run without the loads was `.venv/bin/python -m farpel.pwm --corner ss_0p665v_105c` with SIGNOFF_NETLIST set to a cells file that includes tx_clkdiv, tx_pwm and tx_driver from circuits/ and a copy of tx_mux2.sp without Coutp and Coutn. Each pwm run writes its figures for every code to pwm.json in its corner folder.

The lane, model and wire2x benches, whose complement tables pass through tx_mux2, and tx_path_tb.sp were not rerun.
