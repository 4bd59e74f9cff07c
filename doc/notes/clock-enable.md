# Forwarded clock enable

The forwarded clock's tx_driver now takes its own enable, ck_oe, on its own port pair of
the lane subcircuit (circuits/lane.sp). farpel_logic raises ck_oe on the first clock after its reset synchroniser
releases, and no wake-up step lowers it. The data enable oe stays the sideband's, and
every wake-up turns it off for power-up and calibration.

## Failure

The clock driver used to take the data enable oe. Every wake-up turns oe off, so the
receiver saw no clock in exactly the steps that need it: power-up waits for every lane's
rx_clkdiv to run, and calibration needs clocked comparators. A run of the clock path in
that state, made when the trained lane was reviewed, gave 66 nV of swing at the last spine
tap against 714 mV with oe on. The model clocked its comparators whatever oe was, so
lanes_trained read 8 all the same.

Reading circuits/lane.sp for the fix showed a second path to the same failure: the clock
receiver's rx_term took the lane's cal, so its calibration short sat across the clock pads
whenever the data lanes calibrated. The effect of that short alone was not simulated.

## Fix

- circuits/lane.sp drives the clock's tx_driver from ck_oe and ck_oeb.
- circuits/clock.sp ties the clock receiver's rx_term on (term_en high) with its
  calibration short off, so clock_rx has no term_en or cal ports any more. The clock path
  has no trim, so its termination never needs the short.
- farpel/model.py runs the comparators and dividers only while ck_oe is on. A divider that
  lost its clock restarts in a state drawn from a fixed seed, and only a reset while the
  clock runs brings it back to its reset state.
- The logic bench case clock_off holds the model's clock off and must end in cause 1 with
  every lane flagged.

## Calibration-state run

The clock bench (`python -m farpel.clock --corner CORNER`) now also runs the clock path
with this lane's receiver in the calibration state: the data pads undriven, the data
rx_term's short on, the clock on ck_oe. Schematic, on this tree:

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| swing at the last spine tap | 102.2 % | 97.54 % | 103.1 % |
| ckd periods between the last two word clock edges | 8 | 8 | 8 |
| even comparator evaluations decided | 7 of 7 | 7 of 7 | 7 of 7 |
| odd comparator evaluations decided | 7 of 7 | 7 of 7 | 7 of 7 |
| CPU seconds of the calibration-state run | 148 | 132 | 147 |

An evaluation counts as decided when the comparator's latch nodes split by more than half
the supply before the clock falls. The bench stops with an error when rx_clkdiv gives
fewer than two word clock edges. The data-state figures of the same runs are those of the
README's block bench table.
