# No DC operating point with TSPC stages

With the TSPC shift register, the DC operating point failed ("timestep too small" after the DC and transient operating-point attempts, with NaN node voltages) whenever the shift clock came from the on-chip delay chain, for either level of ck8. Each floating TSPC output settles near 0.41 V on leakage alone, and eight of them in a row did not converge.

The clocked-inverter stages that replaced them converge at DC in a deck with one copy and static inputs, with ck8 and ck1 held high or low. The testbench with two copies, the bench inverters and the PWL sources still fails the same way, so both testbenches start from zero with `uic`. If you include rx_demux8 in a larger deck, start it the same way.
