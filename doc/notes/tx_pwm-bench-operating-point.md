# Testbench operating point with tx_mux2 as load

The tx_pwm testbench failed at the transient operating point once tx_mux2 was added as the output load ("timestep too small" at ck8). Alone, tx_pwm converged. A weak shunt (`.option rshunt=1e11`) made the run converge, but the same netlist with its devices in a different order failed again, so the operating point of the two blocks together is marginal.

The testbench now starts from zero (`uic`) with the shunt kept for the floating load nets of the replica line, and the first 360 ps are left for the blocks to settle before code 0 is measured. If you include tx_pwm and tx_mux2 in a larger deck, expect the same and start it the same way.
