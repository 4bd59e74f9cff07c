# Pitfalls in the bench control sections

The tx_mux2, tx_ser16 and tx_path benches measure in ngspice control sections. These points cost runs:

- In batch mode ngspice runs the netlist's analysis again after a control section that calls run, which doubles the CPU time. End the control section with quit.
- In the transient plot, vdd names the node voltage and not the corner parameter, so `let half = vdd/2` gives a waveform and every measure that uses it fails. The benches pass the supply with `.csparam supply={vdd}`.
- `vector(8)` holds 0 to 7, not zeros. Start accumulators from `0*unitvec(8)`.
- A control-section measure that finds no crossing prints a line starting with "Error:", and the farpel.sim runner then fails the run. Find crossings in linearized vectors inside windows that are known to hold one.
- `.meas` results in the netlist are not vectors in the control section. Take them with `meas` inside the control section, and carry values into a linearized plot with `set name = $&vector`.

The tx_mux2 and tx_path benches start from zero with uic, because the operating point fails at the tx_pwm delay line (node d6). tx_mux2 and tx_ser16 converge on their own, and the tx_ser16 bench runs a normal operating point.
