# Operating point failures from the trim DAC

Two trim cuts left the operating point unsolvable. Source-side switches without a path for the switched node when off left those nodes floating between two off devices, and ngspice failed at gmin and source stepping. A MOS capacitor on the bias node, with drain and source both on the supply, made ngspice report a singular matrix at the internal nodes of the model.

Each switched source node now has a 1-fin pmos that parks it at vdd while its weight is off, and the bias node is decoupled with a 10 fF capacitor that takes cspread. A deck with many comparators still needs gmin or source stepping at the operating point, because the SR latch starts at its symmetric balance point, and ngspice finds it without help.
