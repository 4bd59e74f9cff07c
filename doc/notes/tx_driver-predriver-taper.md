# Slow gate drive from a single pre-driver stage

The first cut drove the NAND and NOR gate stage straight from inp, with the gate stage sized for the 3.6 fF input load that inp was allowed. The gates of the 190-fin pull-up and 155-fin pull-down (about 8 fF and 6.5 fF) then moved in 15 to 20 ps, and the pull-up and pull-down switched at nearly the same time, so part of every pad edge was spent in crowbar current.

The fix puts two inverters (20/24 and 40/48 fins) ahead of a gate stage of twice the size. The gate nodes now move in about 5 ps, the pad edge into 150 fF takes 13 ps from 20 to 80 %, and inp sees 2.6 fF. The single-device paths of the gate stage (the 36-fin pmos of the NAND and the 28-fin nmos of the NOR) are faster than the stacked paths, so the pull-up gate rises and the pull-down gate falls first. The conducting output device then turns off before the other one turns on.

The pre-driver was later removed, because its gates dropped the short complements that tx_mux2 forms (doc/notes/tx_driver-complement-at-pad.md). tx_mux2 now drives the gates of the output devices itself, through the enable gates of tx_driver.
