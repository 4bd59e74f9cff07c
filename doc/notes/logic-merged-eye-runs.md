# Coarse runs bridging the closed band

In the logic bench's train_tt case (on the model, with the tables of tt_0p70v_25c and seed 1), pulse-width code 23 opened lane 0's eye so wide that the closed band between its two copies fell between two coarse phases 4 codes apart. Every coarse phase from 4 to 56 was error-free, the two copies merged into one run of 14 points, and its centre (phase 29) lay in the closed band. The check after alignment then counted 194 errors in 1024 bits on that lane.

The self-synchronising checker cannot tell the copies apart, because they differ only by a one-bit shift of the stream. A phase step across the UI boundary does show, though, as a burst of checker errors while the phase moves. train_search now collects the checker errors during each move of the coarse sweep, and a burst between two open points ends the run there. The same case then trains every lane (lane 0 at code 23, phase 44) and passes the check.
