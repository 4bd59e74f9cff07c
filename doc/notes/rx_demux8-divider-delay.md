# Capture timing against the real divider

The capture edge was first centred for a ck4 delay of 15 ps after ckd, the middle of the 10 to 20 ps that rx_clkdiv is specified for. In rx_back_tb.sp, rx_clkdiv put ck4 40 to 43 ps after ckd, ck2 79 ps and ck1 119 ps after it, and odd q0 failed in three of the ten words after the second reset. With that centring the odd shift register changed about 21 ps after the capture edge, so a capture 25 ps later took the next bits.

Two changes moved the capture window about 10 ps toward later ck4 edges. The capture decode was widened (ck4 falling to the capture edge went from 26 to 20 ps), and the shift clock now comes from ck8 through nine stages instead of from ck8b through eight, which puts it 48 ps instead of 43 ps after the falling edge of ck8. rx_demux8_tb.sp now passes with the divider stand-in moved from -15 to +30 ps, that is for ck4 delays of about 1 to 46 ps, and rx_back_tb.sp passes all 21 words. A later shift clock would take d too close to its next change, so rx_clkdiv should still come back inside its 10 to 20 ps.

The divider delays and latencies above were measured with the first divider sizing. The dividers were later resized for their real loads, which moved ck4, ck2 and ck1 about 20, 40 and 55 ps earlier (see the note on divider output sizing).
