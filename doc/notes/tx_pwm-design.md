# tx_pwm complement window generator

tx_pwm turns the ck8 pair into two pairs of full-swing clocks for tx_mux2. The replica clock ckr is ck8 delayed through a line with every switch off, and the delayed clock ckc lags it by c(code), set by a 5-bit code. tx_mux2 forms the complement from the time between the two. The note "Complement lost below code 13" explains why two clocks are sent instead of a pulse.

```
.subckt tx_pwm ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb ckc ckcb vdd vss
```

| port | direction | function |
|---|---|---|
| ck8, ck8b | in | 8 GHz clock pair |
| code4 to code0 | in | static code, code4 the most significant bit |
| ckr, ckrb | out | replica clock pair |
| ckc, ckcb | out | delayed clock pair, ckr plus c(code), taken from the replica at code 0 |
| vdd, vss | supply | |

## How the netlist is built

The netlist is written by hand. Its repeated cells are subcircuits defined above tx_pwm, and every cell name starts with tx_pwm_ so that no other leaf of the lane netlist can clash with it. Copies that differ only in fins are separate cells named by the fin count of the driver or switch.

| cell | contents | copies |
|---|---|---|
| tx_pwm_code | inverted (cb) and true (ct) code bit | 5 |
| tx_pwm_stage2, 3, 4, 5, 12 | one line stage for both phases with its cross-couplers | 10 in each line |
| tx_pwm_load2, 4, 7, 7trim | switch, park device and gate load of one bit (7trim has one pmos gate fin more) | 12 in each line |
| tx_pwm_line | ten stages of both phases with their loads | 2 |
| tx_pwm_select | two-input selector, two high in every branch | 4 |
| tx_pwm_output | 10-fin output inverter | 4 |

The delayed line (Xdelay) takes its switch gates from the code buffers. The replica (Xreplica) is the same cell with every nmos switch gate on vss and every pmos switch gate on vdd, so it matches the delayed line at code 0. The ckr selectors (Xkn, Xkbn) are tied to the replica and keep an idle branch on the delayed line, and the ckc selectors (Xkc, Xkbc) switch to the replica when en is low at code 0. The stage order, driver fins and load sizes are tabled in "Complement lost below code 13".

Every net that tx_pwm drives has a wire load of 0.15 fF × cspread, placed in the cell that drives it. The nets between cells at the top level are the line outputs (d10, db10, r10, rb10), the selector outputs (kn, kbn, kc, kbc), the code bits (cb0 to cb4, ct0 to ct4) and the code-0 select (en, enb).

## Timing

All figures are schematic results at tt_0p70v_25c from benches/blocks/tx_pwm_tb.sp, which steps the code from 0 to 31 with tx_mux2 as the load.

| figure | value |
|---|---|
| c(0) | 0.005 ps |
| c(31) | 36.7 ps |
| step between adjacent codes | 0.56 to 1.78 ps, no reversal |
| ckr and ckrb after the ck8 edge | 65.2 to 65.9 ps |
| supply energy over one ck8 period | 38.8 fJ (code 0) to 46.2 fJ (code 31) |

How the steps were made even is described in "Step reversal between codes 15 and 16" and "Switched-load step too coarse for bit 0", and the cross-coupling of the phases in "p and pb windows of different length".

## Running the bench

```
.venv/bin/python -m farpel.sim benches/blocks/tx_pwm_tb.sp --corner tt_0p70v_25c --dir $PWD/build/sim/<tag>/<run>
```

Give --dir as an absolute path. The bench starts from zero with a weak shunt (see "Testbench operating point with tx_mux2 as load"), prints ckc after ckr and the energy for every code, and takes about 170 CPU seconds.

The netlist was first written by a script as a flat device list and was then rewritten by hand with its repeated cells as subcircuits. Flattened, the new netlist has the same 456 devices and wire loads as before, up to the names of internal nets. With the other leaves unchanged, tx_pwm_tb.sp at tt_0p70v_25c printed every figure as before (c(31) 36.742 ps, steps 0.5555 to 1.7765 ps, no reversal, ckr 65.4438 ps after ck8 rises). tx_path_tb.sp at tt_0p70v_25c gave 0 bit errors in 80 bits, a complement width of 26.0971 ps and a latency of 1017.18 ps, as before. Its Δ and delay spread figures moved in the sixth digit, by less than 0.1 fs, because the devices are now in another order.
