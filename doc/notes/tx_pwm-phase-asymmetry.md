# p and pb windows of different length

With cross-couplers only at the last line stage, code 16 gave a window of 17.2 ps on p and 20.0 ps on pb. The bit 4 node has a 40 ps edge, and the next inverter switches at a threshold a little away from vdd/2, so its delay differs for a rising and a falling input by about 3 ps. p closes on the complement line and pb on the true line, so each output took one of the two delays.

A stronger pmos in the loaded stages moved the error to the other side (18.3 ps on p, 13.8 ps on pb). The fix cross-couples the two phases at every stage, which makes each node pair switch together and gives both lines the mean of the rise and fall delays.
