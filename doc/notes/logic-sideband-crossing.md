# Sideband between dies of any clock phase

The sideband carries the wake-up's commands between the two dies, each of which runs the same logic on its own `clk`. The two clocks come from one reference, so they have the same frequency, but the phase between them is unknown (DR34).

## Failure

`sb_in` went straight into the transmitting side's functional registers, and flow/constraint.sdc timed it as an input of `clk` with 200 ps of delay. Both assume a phase between the dies that nothing sets. A field change then reaches registers that take some bits before it and some after it, or go metastable, and a command such as a pulse-width code can be taken as a mix of the old and the new code.

Two faults showed up while the crossing was built.

- The first constraint bounded every path from `sb_in` with a maximum delay of 1 ns and left the ports without an input delay. OpenSTA times such a path in its path delay group, but check_setup -verbose (on the synthesis netlist of this tree with the slow Liberty) reported the 46 `sb_in` ports as missing an input delay and the D pins of the two first synchroniser flops as unconstrained endpoints, because those pins have no clocked path into them. A false path into those flops outranks a maximum delay in OpenSTA, so it would also have dropped the toggle's bound, which the payload capture needs.
- With the synchroniser in place the logic bench case cause_partner_lost, which zeroes the sideband with the forwarded clock running, sees `done` fall 40 clocks after the zeros enter the package, the most that the case allows. The package of that case is 35 clocks long by its draw and the valid bit now takes two flops.

## Fix

- The sender changes the payload only together with a flip of a new toggle bit (SB_TOGGLE, bit 45, SB_WIDTH now 46) and holds both for 5 clocks. It sends the payload again every 16 clocks. The valid bit stays a level, set from the first clock after reset.
- The receiver passes the valid bit and the toggle through two-flop synchronisers and takes the payload on the clock after the synchronised toggle changes. The payload has then been steady for a clock. While the synchronised valid bit is low the transmitting side stays in its reset state.
- flow/constraint.sdc gives every `sb_in` bit an input delay of 0 against a virtual clock of the other die (`partner_clk`, 1 ns), so that the ports have a clock that is not `clk`, a maximum delay of one period with clock latency ignored, which replaces the setup check, and a false path for hold only. The toggle, the valid bit and the payload then all carry the 1 ns bound.
- PARTNER_VALID_CLOCKS is SB_LATENCY + SB_SYNC_CLOCKS + 8 (43), so that it still outlasts the sideband and its synchroniser.
- The logic bench's package is 34 or 35 clocks long and drives `sb_in` at a phase to `clk`, both drawn from the case's name. A change within 10 ps of a `clk` edge is taken at that edge or the next by a draw from a fixed seed, one for the valid bit and one for the toggle and payload. The case sideband_timing wakes up at four package lengths and phases, two of them inside that window.

The constraints were checked on the synthesis netlist only, not on the whole flow. The synth target of the stock asap7 flow ran alone on the RTL of commit 799a911 with this constraint file (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/synth FLOW_VARIANT=base NUM_CORES=1 SKIP_REPORT_METRICS=1 synth`), reading the RTL with slang, and OpenSTA then read its netlist with the slow Liberty and flow/constraint.sdc. check_setup -verbose reported nothing. The toggle (`sb_in[45]`), the valid bit (`sb_in[4]`) and the payload reach their first registers under the 1 ns maximum delay, and no hold path from `sb_in` is timed.
