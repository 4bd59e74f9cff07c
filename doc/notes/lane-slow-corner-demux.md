# Lane errors at the slow corner after the divider resize

At ss_0p665v_105c the transistor lane gave 20 errors in 192 bits in the sign-off run
(pulse-width code 20, phase code 17, trims at 32), while tt and ff were clean and the eye
at the comparator input was open (456 mV, 0.82 UI). Every error fell on a bit of the even
demultiplexer. The cause is the capture register of rx_demux8, whose capture edge left the
even copy too little setup time at the slow corner. The sampling phase is not the cause.

## Phase sweep

The phase was swept at ss with the 13-word lane bench of that sign-off run
(`python -m farpel.lane --corner ss_0p665v_105c --pw 20 --phase N`, schematic, trims at
32). The comparator input was folded against the ckd rising edges to see where they
sample. Two runs were stopped early to free the cores, and their figures cover the part
that was simulated.

| phase code | bits checked | bit errors | ckd edge after the last crossing | ckd edge before the next crossing | smallest input at a ckd edge |
|---|---|---|---|---|---|
| 13 (stopped at 4.1 ns) | not reached | not reached | 3.5 ps | 62.5 ps | 46 mV |
| 17 (sign-off run, fold from the short run below) | 192 | 20 | 10.2 ps | 48.7 ps | 120 mV |
| 21 (stopped at 8.3 ns) | 80 | 11 | 20.2 ps | 40.6 ps | 217 mV |
| 25 | 192 | 23 | 27.9 ps | 28.3 ps | 238 mV |

The delay line moves about 2.5 ps a code at ss. At code 25 the ckd edges sit in the
middle of the eye (452.5 mV, 0.821 UI), yet the errors remain, so training alone would
not have cleared them.

## Cause

A short run at code 25 with the comparator outputs saved (`python -m farpel.lane --corner
ss_0p665v_105c --pw 20 --phase 25 --trim-even 32 --trim-odd 32`, schematic, 12 errors in
128 bits) separates the comparators from the demultiplexer:

- Every one of the 80 decisions of each comparator matched the sign of its input, which
  was at least 235 mV at the clock edge.
- The comparator outputs changed 12.7 to 17.0 ps after their clock edges, and at each
  shift edge d still held the bit just decided.
- Every error was a one of the even copy, following a zero of the even copy, read as zero.

The even copy's capture register had taken its stage before the new bit arrived. The
capture edge follows the falling edge of ck4 through the window gate, so it scales with
device speed. It falls between a shift of the even copy and the next shift of the odd
copy, and these stay half a ckd period apart at every corner. At ss the even copy's
stages settle later after their shift while the half period stays 62.5 ps, so the setup
of the even copy's capture shrinks. In rx_back_tb.sp at ss it is 16.2 ps from the last
stage output crossing to the capture edge. In the lane ck4 carries only the two pins and
the leaf wires, so it falls 28.8 to 29.4 ps after ckd instead of 32.6 ps. The even shift
edge also comes 1.2 ps later there, so the setup drops to about 12 ps, which a rising
stage output does not meet.

The divider resize moved ck4 about 20 ps earlier at tt, and the capture edge with it,
toward the early end of the range that rx_demux8 was shown to accept. That range was only
measured at tt. At ff the same edge is short on the other side, with 11.8 ps of hold for
the odd copy in rx_back_tb.sp.

The same runs showed a second thin margin. The shift clock is ck8 delayed through nine
stages, which at ss puts the shift edge 6.7 to 7.3 ps after the comparator's next clock
edge, so d changed for the next bit as little as 5.4 ps after the shift edge. In
rx_back_tb.sp, whose comparator stand-in switches 8 ps after its clock, that hold was
2.1 ps.

## Fix

Both changes are made in circuits/rx_demux8.sp.

- The window gate stack was narrowed from 4 to 3 fins and the loadb driver from 4 to 2
  fins. This puts the capture edge about 5 ps later at tt, which gives the even copy's
  capture more setup at ss and leaves the odd copy enough hold at ff.
- d now passes six minimum inverters before the shift register. They track the shift
  clock chain, so each bit is sampled near its middle at every corner. The d pin still
  sees one minimum inverter.

rx_demux8 now has 220 devices. The table gives the crossing-to-edge margins that
rx_back_tb.sp prints (`.venv/bin/python -m farpel.sim benches/blocks/rx_back_tb.sp
--corner CORNER`, schematic). The shift margins are taken at the input of the shift
register, which before the fix was the d pin.

| margin | ss, before | ss, with the fix | ff, before | ff, with the fix |
|---|---|---|---|---|
| even shift register, setup and hold | 82.5, 2.4 ps | 40.1, 44.7 ps | 45.9, 39.3 ps | 25.5, 59.8 ps |
| odd shift register, setup and hold | 82.8, 2.1 ps | 40.4, 44.4 ps | 46.3, 38.9 ps | 25.8, 59.4 ps |
| even capture, setup and hold | 16.2, 92.6 ps | 21.9, 86.8 ps | 44.4, 72.5 ps | 47.9, 69.0 ps |
| odd capture, setup and hold | 78.8, 32.1 ps | 84.4, 26.5 ps | 106.7, 11.8 ps | 110.0, 8.5 ps |
| capture edge after ckd | 58.7 ps | 64.4 ps | 34.5 ps | 38.0 ps |
| words checked, bit errors | 21, 0 | 21, 0 | 21, 0 | 21, 0 |
| CPU time | 604 s | 600 s | 582 s | 626 s |

The comparator stand-in of this bench switches 8 to 51 ps after its clock, while the
transistor comparator switches 10 to 17 ps after it, so the shift setup of the bench is
the pessimistic figure.

The lane was then run at ss with the fix, the short bench and the other leaves as committed
in 79c80b5 (`python -m farpel.lane --corner ss_0p665v_105c --pw 20 --phase N --trim-even
32 --trim-odd 32`, schematic). The run before the fix still used the old aggressor seed.

| rx_demux8 | phase code | bits checked | bit errors | eye at the comparator input | aggressor edges | CPU time |
|---|---|---|---|---|---|---|
| before the fix | 25 | 128 | 12 | 480.5 mV, 0.833 UI | 48 | 1,299 s |
| with the fix | 25 | 128 | 0 | 460.8 mV, 0.829 UI | 72 | 1,359 s |
| with the fix | 17 | 128 | 0 | 463.9 mV, 0.829 UI | 72 | 1,337 s |

At phase code 17 the ckd rising edges fall at least 10.2 ps after the last data crossing
and 48.7 ps before the next, well off centre, and the lane is clean as well. Training
still sets the phase at every corner.

The same fix gave no error at the other corners (same command, phase code 17, schematic).

| corner | bits checked | bit errors | eye at the comparator input | energy per bit | CPU time |
|---|---|---|---|---|---|
| tt_0p70v_25c | 128 | 0 | 677.3 mV, 0.904 UI | 0.4032 pJ/bit | 1,433 s |
| ff_0p735v_0c | 128 | 0 | 753.5 mV, 0.920 UI | 0.5582 pJ/bit | 1,215 s |

## Remaining margin

The capture margins are still small at both ends. From the even shift edge to the capture
edge, the lane at ss failed with about 48 ps, rx_back_tb.sp passed with 53.1 ps, and the
lane with the fix has about 54 ps. The lane figures are estimates from the ck4 and shift
clock times saved in the lane runs. The setup at ss is therefore only a few ps beyond what
the capture register needs. At ff the odd copy keeps 8.5 ps of hold in rx_back_tb.sp, and in
the lane ck4 comes earlier than in that bench (3.5 ps earlier at ss), which adds to it.
Both ends pull on one capture edge that scales with device speed, while the two shifts
stay half a ckd period apart, so the edge can't be moved further. A wider margin needs the
capture timed from the shift clock itself, for example each copy capturing from its own
sck through a delay of the same stages, inside the window that ck1, ck2 and ck4 open.

That change has since been made: each copy now times its capture from its own shift clock
(doc/notes/rx_demux8-capture-per-copy.md).
