# Trim steering switches loaded the integration nodes

The first trim DAC steered binary-weighted current sources to one integration node or the other with switches on the node side. A switch that was on also hung its source node, with its 0.15 fF wire load, on the integration node, so the code moved capacitance between the two sides. The capacitance won over the current: a higher code lowered the threshold, and code 32 sat at 22 mV.

Every trim device is now connected to its integration node at every code, so both nodes carry the same capacitance whatever the code, and the code switches only the source side of each device.
