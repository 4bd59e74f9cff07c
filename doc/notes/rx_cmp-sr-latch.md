# NOR latch added 30 ps

The first SR latch was a pair of cross-coupled NOR gates with 2-fin nmos and stacked 4-fin pmos. An output first had to fall in one gate before the other gate could rise, and the stacked pmos was weak, so the latch added about 31 ps after the core had decided.

Each output is now driven from both sides of the core at once. The falling core node turns on a pmos that lifts its output directly, and an inverter of that node turns on an nmos that pulls the other output down. Two 1-fin cross-coupled inverters hold q and qb through precharge, when all four drivers are off. The latch now adds 8 to 10 ps.
