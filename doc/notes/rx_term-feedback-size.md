# Feedback too weak for the complement

The feedback transmission gate sets both the input resistance and the transimpedance of each inverter. With 200-fin inverters and a 12-fin gate, the run through the route stand-in gave a comparator-input eye of 420 mV but only 0.39 UI wide at a 25 % complement. The high transimpedance drove the outputs to the rails on every run of equal bits, the input then stopped looking resistive, and the line kept its charge into the next bit.

A 28-fin gate gives a 47 Ω input (94 Ω differential) and a 230 Ω transimpedance a side. The outputs still limit on long runs, but the eye stays between 0.75 and 0.94 UI wide from 25 to 45 % complement on the route model. A 40-fin gate widens the eye a little more but lowers its height by about a quarter, which leaves less margin for the comparator offset.
