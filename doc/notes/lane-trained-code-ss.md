# Trained codes at ss

The lane bench trains eight lanes with the logic on the model and then runs the
transistor lane at lane 0's codes. Three such attempts have been made at ss_0p665v_105c,
each a schematic lane run of 11 words with 128 bits checked.

| model | trained pw / phase / trims | bit errors in 128 | schematic eye | cause |
|---|---|---|---|---|
| complements as ideal dips scaled by c(code) | 23 / 31 / 31, 31 | 41 | closed (-537 mV) | the model saw code 23 open |
| complements measured through the transmitter, added at the pads | 11 / 12 / 31, 31 | 7 | closed (-193 mV) | the model saw code 11 open |
| the same with the step shaped to the measured toggles | 15 / 10 / 31, 31 | 1 | 389 mV, 0.797 UI | rx_demux8 |

The first row is the sign-off run of the first trained lane. The other two are
`python -m farpel.bench lane --corner ss_0p665v_105c` and `python -m farpel.lane --corner
ss_0p665v_105c --pw 15 --phase 10 --trim-even 31 --trim-odd 31` at the codes that
farpel/wakeup.py trained on the corner tables in tests/cases/tables. The model changes
behind the second and third rows are in doc/notes/model-fit-tt.md and
doc/notes/model-toggles-ss.md.

## The last error

In the third run the eye at the comparator input is wide open, and every one of the 147
comparator decisions matches the bit sent: the comparator input had the right sign at
each ckd and ckdb edge with at least 154 mV, and each comparator output held the right
level 45 ps after its edge. The one error is a one of the odd copy, the second of three
ones after four zeros, that the word register gave as zero. It is therefore in
rx_demux8, whose capture margins at ss are known to be thin (doc/notes/lane-slow-corner-demux.md).
The comparator outputs changed 12.7 to 17.3 ps after their clock edges and the shift
clock rose 6.7 to 8.1 ps after them, the same as in the clean run at code 16 and phase 31.

A copy of that deck with internal nodes of both copies saved was run once outside the
project (the same netlist and stimulus, ngspice directly). The lost bit is bit 1 of the
even copy, which the capture register takes from shift stage 6. The odd copy's capture
took exactly what its eight stages held, and the even copy's delayed data reached its
shift stage 47 to 51 ps after each shift edge. Stages 0 and 7 of the even copy settled
29 to 41 ps before the capture edge. Stage 6 was not among the saved nodes, so the stage
that misses is still to be found, in rx_demux8's bench at ss with the lane's clock and
data timing.

prbs7_errors_every_corner stays on the pending list after these three attempts. tt and
ff are clean at their trained codes (pulse-width code 15 at both, phase 41 and 37).
