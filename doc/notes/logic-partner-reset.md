# Power-up and the other die's reset

The forwarded clock runs on the other die's `ck_oe`, so the receiving die's dividers are clocked only while the other die is out of reset. Power-up already waited for the other die's sideband valid bit, and a fall of that bit restarted the wake-up. Two faults remained.

## Failure

The logic counts its own `clk`, which runs whatever the other die does. Power-up released `rx_rst` 8 clocks after its own start, whether or not the forwarded clock was running. The new logic bench case partner_late holds the other die in reset until 200 clocks after this die's release. On the previous RTL it missed with `rx_rst` released at clock 22 after no clock of it with the forwarded clock running, and every model divider ran from the state that it drew when its clock stopped, never reset while clocked. The model's dividers start from any state, so the wake-up still trained, and only the new checks show it.

A reset of the other die stops the forwarded clock at once, but its valid bit takes a sideband delay (about 34 clocks) to arrive. A reset pulse shorter than that leaves the valid bit high here while the clock is off. The new case partner_reset_pulse pulses the other die's reset for 20 clocks after done on model lanes. On the previous RTL `done` was still high 20 clocks after the clock stopped, STATUS then showed done with no cause, and the user words that the case checked next came through intact on no lane.

Both runs used a copy of this tree with farpel_logic.sv, wake_seq.sv and regs.sv as they were before the change, run with `.venv/bin/python -m farpel.logic_bench --jobs 2 --case partner_late,partner_reset_pulse`.

## Fix

- Power-up waits, with the time-out TIMEOUT_PARTNER (2048 clocks, cause 10), until the valid bit has been 1 for 40 clocks in a row. The run is longer than the sideband latency, so a valid bit sent before a reset of the other die can't end the wait. `rx_rst` is then held for 8 more clocks.
- In every state but error, a running lane whose synchronised write pointer does not move for 4 clocks ends the wake-up with cause 12, and a loss of the valid bit after the wait ends it with cause 11. The logic returns to the wait of power-up with `done` and `error` low and the cause in STATUS. After cause 10 the wake-up starts again by itself once the valid bit is 1.
- The harness drives the model's forwarded clock from the other die's `ck_oe`, which it holds low while it holds the other die in reset, where it used to pass the logic's own `ck_oe`. A case about the other die's reset could otherwise never stop the clock.
- The model keeps `Link.reset_clocked`, lane by lane, so that a case can require a divider reset while clocked.

A reset of the other die now ends `done` 9 clocks after its clock stops on the model lanes. The lane error bits then name only the lanes whose pointer stopped first (lane 0 alone in partner_reset_pulse). The lanes' word clocks stop up to a clock apart, and the logic ends the wake-up on the first one.
