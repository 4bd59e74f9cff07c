# PMOS input pair too slow

The first comparator used a pmos input pair, because the 0.34 V input level leaves more gate drive on a pmos with its source near vdd. It needed an inverter on clk for the pmos tail and the nmos resets, and the pmos carries about 25 % less current a fin than the nmos at the same gate drive. With a 16-fin pair and a NOR latch, clk to q took 58 ps at 5 mV, and still 38 ps with a faster latch, against a target well under 40 ps.

The nmos pair (24 fins, 48-fin tail on clk) needs no clock inverter. At 5 mV it decides in 21 to 23 ps at a 0.35 V input level, 25 to 27 ps at 0.30 V and 19 to 21 ps at 0.40 V, so the nmos pair works over the whole rx_term output range.
