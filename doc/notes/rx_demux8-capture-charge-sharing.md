# Capture gate on a floating shift node

The second cut used TSPC flops for the shift register, with the capture master's transmission gate on each TSPC output. With the divider stand-in moved 15 ps either way, q0 of one instance came out wrong in two of seven words.

A TSPC output floats while its clock is low. When the capture window closed in that phase, the master gate reopened onto the floating node, and the charge held on the master node pulled the shift node to about 0.34 V. The bit in stage 0 at that moment is the one that reaches stage 7 at the next capture, so q0 of the next word was lost. The TSPC output stage also dips for about 14 ps when it should stay high across a clock edge, which narrowed the capture window further.

The shift register now uses clocked-inverter (C2MOS) master-slave stages, whose outputs change once a clock edge, and a minimum inverter buffers each stage before the capture gate. The floating shift nodes see only gate loads. A 10 ns run of the testbench then passed with the divider stand-in moved from -20 to +20 ps.
