# A net named gnd

The phase gate for the fourth state on the outn side was first named gn plus the state letter d, which made its output net gnd. ngspice treats gnd as the ground node, so that gate shorted its output to ground, xb stuck high and outn never fell. The phase gates are now named kp and kn plus the state letter. Check new net names against gnd as well as 0.
