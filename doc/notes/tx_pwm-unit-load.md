# Switched-load step too coarse for bit 0

A 1-fin switch with 1-fin gate loads on a node driven by a 2-fin inverter added 2.5 ps, twice the 1.2 ps aim, even before the 0.15 fF wire load of its load net was added. The delay of such a load grows as about 1.35 ps plus 1.07 ps a fin, so the fixed part from the switch channel and diffusion, with the wire load on top, sets a floor that does not shrink with the fin count.

The fix places bits 0 and 1 on a node driven by a 5-fin inverter, where a 2-fin switch with 2-fin loads adds 1.35 ps (bit 0) and a 4-fin switch adds 2.6 ps (bit 1). Note that the wire part of each load follows cspread and not the device speed, and it weighs most in bit 0.
