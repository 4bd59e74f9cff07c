# One-transistor load switch delays only one edge

The second cut of rx_sdelay switched each nmos gate load with a single pmos transistor and held the idle load node low with a one-fin nmos. The pmos passes the node only while it sits above about 0.25 V, so the load node stopped following the stage output on the way down and was reached late on the way up. The load then delayed the falling edge of its node by the full 8 ps of a segment and the rising edge hardly at all. Because segments alternate in polarity along the line, each new segment moved either the rising or the falling edge of ckd, and the duty error swung by up to 7 ps from one segment to the next. The same cut without the hold-down nmos also failed to find a DC operating point, because the idle load nodes had no path to any supply.

The fix is a transmission gate (nmos and pmos, one code line each) in front of an nmos and a pmos gate load on the same node. The load node then follows the full swing, the sum of the two gate capacitances is nearly flat over the swing, and a segment delays both edges by the same amount to within about 0.3 ps.
