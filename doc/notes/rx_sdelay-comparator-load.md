# Output buffer tuned on a linear load

The output buffers were first sized against a 4.6 fF capacitor on ckd and ckdb, which put the ckd duty error within 0.4 ps of zero. With two rx_cmp instances on the outputs, the ckd duty error at code 32 was 1.8 ps. The comparator clock input is mostly the gate of its 48-fin tail nmos, and its capacitance is larger while the clock is high and the tail conducts than while it is low, so the rising and falling edges of ckd see different loads.

The testbench now loads each output with an rx_cmp instance, plus 0.6 fF for the rx_clkdiv and rx_demux8 clock pins, and the last buffer has 5 nmos and 5 pmos fins, which centres the duty error on that load. If the comparator clock input changes, rerun the testbench and check the duty error at the held codes before you change anything else.
