# Simulation cost of the first latch tree

The first cut was a 1:2 tree, a retiming flop on ck8 followed by 1:2 stages on ck4, ck2 and ck1, built from 37 static transmission-gate latches and 352 devices a copy. An 8 ns run of the two copies took 440 CPU seconds, about 3.4 CPU seconds a lane bit for the demultiplexers alone, which does not fit a lane bench of 170 bits. Its words were also still wrong in that run, and that was not pursued.

The run time of these benches follows the device count, at about 9 µs a device evaluation and three Newton iterations a 0.5 ps step. The design was changed to an eight-stage shift register on the sampling clock with one capture register loaded once a ck1 period. It has 208 devices a copy, and the two copies with their bench run at about 17 CPU seconds a simulated nanosecond with a 1 ps step. A check run with a 0.5 ps step gave the same edge times to within 0.1 ps.
