# Phase stepping stuck at high codes

The first phase stepper compared the target with the present code plus 4 in 6 bits. With a target of 60 the sum 60 + 4 wrapped to 0, so the stepper took the target for lower and stepped down to 52, then up to 56, and never arrived. Training waited for the phase for ever and ran into its time-out at the end of the first phase sweep. The comparisons are now made in 7 bits, so the step of at most 4 codes a clock holds over the whole range 0 to 63.
