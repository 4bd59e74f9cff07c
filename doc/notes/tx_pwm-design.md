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
| tx_pwm_code, tx_pwm_code6 | inverted (cb) and true (ct) code bit, 2 fins for bits 0 to 2 and 6 fins for bits 3 and 4, which drive eight units in each line | 5 |
| tx_pwm_stage3, 4, 6, 12 | one line stage for both phases with its cross-couplers | 10 in each line |
| tx_pwm_load2 | the unit load: 2-fin switch, 2 + 2 gate fins and a 1-fin park device | 62 in each line |
| tx_pwm_node | bits 2, 3 and 4 on one loaded node: one, two and four units | 8 in each line |
| tx_pwm_line | ten stages of both phases with their loads | 2 |
| tx_pwm_select | two-input selector, two high in every branch | 4 |
| tx_pwm_output | 10-fin output inverter | 4 |

Every bit is made of copies of the unit, wire load included, because a single larger cell carries the same 0.15 fF wire load as a small one and is not binary. The four loaded stages (stage 2, 4, 6 and 8 of the line) are alike 6-fin stages, each followed by a 3-fin restoring stage. Each carries one unit of bit 2, two of bit 3 and four of bit 4, so a difference between the nodes scales those bits alike and the carries stay ordinary steps. Bit 0 is one unit on the second loaded node, and bit 1 one unit on the first and one on the third.

The delayed line (Xdelay) takes its switch gates from the code buffers. The replica (Xreplica) is the same cell with every nmos switch gate on vss and every pmos switch gate on vdd, so it matches the delayed line at code 0. The ckr selectors (Xkn, Xkbn) are tied to the replica and keep an idle branch on the delayed line, and the ckc selectors (Xkc, Xkbc) switch to the replica when en is low at code 0. 
Every net that tx_pwm drives has a wire load of 0.15 fF × cspread, placed in the cell that drives it. The nets between cells at the top level are the line outputs (d10, db10, r10, rb10), the selector outputs (kn, kbn, kc, kbc), the code bits (cb0 to cb4, ct0 to ct4) and the code-0 select (en, enb).

## Timing

All figures are schematic results from benches/blocks/tx_pwm_tb.sp, which steps the code from 0 to 31 with tx_mux2 as the load, run on the present circuit.

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| c(0) | 0.007 ps | 0.014 ps | 0.007 ps |
| c(1) | 0.79 ps | 1.16 ps | 0.59 ps |
| c(31) | 35.06 ps | 48.44 ps | 27.65 ps |
| step between adjacent codes | 0.84 to 1.35 ps | 1.22 to 1.88 ps | 0.64 to 1.06 ps |
| ckr after the ck8 edge | 61.4 ps | | |
| supply energy over one ck8 period | 45.8 fJ (code 0) to 62.7 fJ (code 31) | | |

c(31) is the delay difference of the clocks. The pulse width itself is taken at the pad by the pwm bench (benches/pwm/README.md), where the complement at code 31 is wider at every corner.

The earlier line, with one load cell a bit, is described in "Step reversal between codes 15 and 16" and "Switched-load step too coarse for bit 0", and the cross-coupling of the phases in "p and pb windows of different length".

## Running the bench

```
.venv/bin/python -m farpel.sim benches/blocks/tx_pwm_tb.sp --corner tt_0p70v_25c --dir $PWD/build/sim/<tag>/<run>
```

Give --dir as an absolute path. The bench starts from zero with a weak shunt (see "Testbench operating point with tx_mux2 as load"), prints ckc after ckr and the energy for every code, and took 132 CPU seconds at tt on the present circuit.

The line was rebuilt from unit loads when the pulse width came to be judged at the pad (doc/notes/tx_driver-complement-at-pad.md). Its binary carries had been the largest steps, 0.56 to 1.78 ps at tt, and the line driver now passes every step of the window to the pad.
