# Lane errors at the slow corner after the divider resize

With the first divider sizing, the lane ran at ss_0p665v_105c with no error in 192 bits
(sign-off run in the work tree, pulse-width code 20, phase code 17). After the dividers
were resized for their real loads, the CI sign-off run gave 20 errors in 192 bits at the
slow corner, while tt and ff stayed clean. The eye at the comparator input is the same in
both runs (456 mV, 0.82 UI), and every error falls on a bit of the even demultiplexer, so
the fault is in the receive word timing, not in the analog path.

The likely cause is the capture window of rx_demux8 against the faster rx_clkdiv. Its
shift clock comes from a chain of nine inverters, which slows with the devices, while the
capture now follows ck4 about 20 ps earlier than before. At tt the capture has about 21 ps
of margin each side, but no slow-corner run of the demultiplexer bench has been made yet.

Fix to make: run benches/blocks/rx_back_tb.sp at ss_0p665v_105c, measure the capture
margin of both instances, and set the shift-clock delay and the divider delay so that the
window holds at both extremes. The row prbs7_errors_every_corner stays pending until then.
