# Bench generators

Some testbenches in benches/blocks/ are written by the scripts in this folder, and each generated file says so in its second line. To change one of them, you edit its generator and run `make generate` from the repository root, which runs every script here and rewrites all the generated benches. Commit the generator together with the files it rewrote. Every netlist in circuits/ is written by hand.

| script | writes |
|---|---|
| clkdiv_tb.py | benches/blocks/tx_clkdiv_tb.sp, benches/blocks/rx_clkdiv_tb.sp |
| ser16_tb.py | benches/blocks/tx_ser16_tb.sp |
| mux2_tb.py | benches/blocks/tx_mux2_tb.sp |
| path_tb.py | benches/blocks/tx_path_tb.sp |
| sdelay_tb.py | benches/blocks/rx_sdelay_tb.sp |
| demux_tb.py | benches/blocks/rx_demux8_tb.sp |

common.py is not a generator. It holds the writer that every generator uses, the stimulus and pad loads that the tx_ser16, tx_mux2 and tx_path benches share, and their control-language measurements: the input capacitance and the edge analysis of the tx_mux2 and tx_path benches.

demux_tb.tpl is not a generator either. It is the deck that demux_tb.py fills with the divider stand-in, the comparator data and the bits sent, so you edit the deck's fixed text there. benches/blocks/rx_back_tb.sp shares much of that deck but is written by hand and has no generator.

For a trial variant you can send the output elsewhere: ser16_tb.py writes to `$SEROUT` when it is set, and takes its launch and sample times from `$LAUNCH` and `$SAMPLE`. Don't commit a file written this way.
