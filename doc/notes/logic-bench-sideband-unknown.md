# Unknown sideband word in the logic bench

The reset case of the logic bench first counted 169 unknown output bits when it ran alone, all of them in `tx_oe` and `tx_pw_code` at clock 25 after the release of `rst_n`. The harness started `clk` in the same time step in which it asserted `rst_n`, so the sideband pipeline took one `sb_out` word before any reset had set it. That word came out of the 32-stage pipeline after the seven reset clocks and 25 more, and the transmit side registered it into `tx_oe` and `tx_pw_code`. When other cases ran first, the pipeline already held known words, so the count was 0.

The harness now asserts `rst_n` 1 ps before it starts `clk`, as the other die's own reset would hold its `sb_out` at power-up. The pipeline still starts at zero and ignores `rst_n`, because package wires keep no reset. The reset case now finds no unknown output bit whether it runs alone or after the other cases (`python -m farpel.logic_bench --case reset_outputs`, model tables at tt).

At the time of this failure the transmit side took `sb_in` without any qualification, so an unknown sideband word reached `tx_oe` one clock later. The sideband now passes a toggle and the valid bit through two-flop synchronisers and takes the payload only when the synchronised toggle changes (doc/notes/logic-sideband-crossing.md), but an unknown toggle still makes the synchronised toggle unknown in simulation. Every bench of the two dies must therefore still reset both before their first word clock.
