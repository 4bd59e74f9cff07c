# Loops that slowed the Icarus run

The checker, the marker search and the calibration first used procedural loops over the bits of every word (a prediction loop, a popcount loop, a loop over the 16 offsets and a loop over each comparator's 8 decisions). Icarus runs these loops on every word of every lane, and they took most of the simulation time of a wake-up. They are now vector expressions, `$countones` and generate blocks of continuous assignments, which give the same logic in synthesis. Keep per-bit loops out of logic that runs on every word.
