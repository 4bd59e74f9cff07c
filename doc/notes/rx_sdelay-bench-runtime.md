# Testbench run time and code windows

The first testbench ran two delay lines (the code ramp and the 4-code step check) for 32 ns with a 0.5 ps time step and took about 50 CPU seconds a simulated nanosecond, so one run would have needed about 25 minutes. A coarser time step is not an option: at 3 ps, d(0) moved by 3 ps and neighbouring steps by up to 0.4 ps.

The second version ran one delay line and held each ramp code for 250 ps, two clock periods, and measured the rising ck edge that entered 22 ps after each code change. That edge passed every switched load before the next change, but the falling edge ahead of it did not, and the nodes of this line are still settling from the previous edge when the next one arrives. The ramp values then differed from the values of codes held for 500 ps by up to 1.8 ps, always at the codes that switch a thermometer segment, which made false reversals at codes 24 to 60.

The testbench now holds every code for five periods (625 ps), ramp and step check alike, so that the measured edge leaves the line (d(63) is about 430 ps at ss) before the next change. The duty error and the energy a period are taken in the step check, where codes 63, 59 and so on down to 31 are held in turn. The step check changes the code every 625 ps instead of the 1 ns of the logic's rule. Each ck edge still sees at most one 4-code change, so the check is the same and the run is shorter. If you shorten the ramp windows again, compare the ramp values with the held codes first.
