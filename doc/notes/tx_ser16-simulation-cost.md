# Serialiser too slow to simulate

The first cut retimed both inputs of every 2:1 stage, the first with a TSPC latch and the second with a latch pair, and muxed them with two clocked inverters. The 14 stages came to 368 transistors and 240 wire loads. The block bench took 375 CPU seconds for 7 ns, and a lane run of 170 bits would have spent about 10 CPU minutes in the serialiser alone. Nearly all of that time is spent evaluating the BSIM-CMG devices, so the cost follows the device count.

The fix drops the latch on the first input of each stage. The stage before changes only after the rising edge of the stage clock, and the first input is only driven while that clock is low, so it is already held for the whole time it is used. The second input keeps one TSPC latch that closes on the rising edge. The block now has 200 transistors, and the same bench took 190 CPU seconds.
