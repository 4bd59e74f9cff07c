# Duty cycle of the first amplifier cut

The first cut of clk_rx_amp, with a spine driver of 24 nmos and 28 pmos fins, restored the clock to full swing but left ck high for 1.0 ps less than half a period at the last spine tap, for 60 mV and 150 mV sine inputs alike. The self-biased first stage puts the input at its own trip point, so the error did not come from the input and was the rise and fall imbalance of the last stages into the 30 fF spine load.

The pmos of the spine driver now has 31 fins, which brings the duty error at the last tap to about 0.1 ps with sine inputs and 0.2 ps behind the clock route and rx_term. Note that the coupling gates at the input sit at zero gate bias, where a gate gives only about a third of its inverted capacitance, so they need 60 fins each to dominate the 0.6 fF at the first stage input.
