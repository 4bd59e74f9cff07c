# Retimed bits settling late

With 1-fin TSPC latches, the retimed bits e1, e2, o1 and o2 settled about 35 ps after their latch clock, because each drives three NAND3 inputs of 8 fins and a complement inverter. That left 27 ps before the phase gates use them at typical, which shrinks to about 14 ps with the 1.38 device factor of the slow corner.

The fix uses 2-fin latches and 2-fin complement inverters. The bits now settle about 20 ps after the clock, for 0.3 fJ a bit more.
