# Trained codes at ss

The lane bench trains eight lanes with the logic on the model and then runs the
transistor lane at lane 0's codes. Four such runs have been made at ss_0p665v_105c,
each a schematic lane run of 11 words with 128 bits checked.

| model | trained pw / phase / trims | bit errors in 128 | schematic eye | cause |
|---|---|---|---|---|
| complements as ideal dips scaled by c(code) | 23 / 31 / 31, 31 | 41 | closed (-537 mV) | the model saw code 23 open |
| complements measured through the transmitter, added at the pads | 11 / 12 / 31, 31 | 7 | closed (-193 mV) | the model saw code 11 open |
| the same with the step shaped to the measured toggles | 15 / 10 / 31, 31 | 1 | 389 mV, 0.797 UI | rx_demux8 |
| the same, rx_demux8 capturing on each copy's own shift clock | 15 / 10 / 31, 31 | 0 | 388.6 mV, 0.797 UI | |

The first row is the sign-off run of the first trained lane. The second and third are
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
29 to 41 ps before the capture edge. Stage 6 was not among the saved nodes. Instead of
finding the stage that missed, the capture was retimed, because one capture edge for both
copies left too little setup for the even copy at slow conditions however it was placed.

The fourth row is `python -m farpel.lane --corner ss_0p665v_105c --pw 15 --phase 10
--trim-even 31 --trim-odd 31` after rx_demux8 was changed to time each copy's capture from
its own shift clock (doc/notes/rx_demux8-capture-per-copy.md), 1,486 CPU seconds. The same
command at tt (phase 41) and ff (phase 37) also checked 128 bits without an error, with eyes
of 566.3 mV, 0.777 UI and 704.3 mV, 0.845 UI (1,501 and 1,567 CPU seconds).
