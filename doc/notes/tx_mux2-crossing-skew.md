# outp and outn crossing apart

With static phase gates on each side, outp and outn crossed mid-rail up to 13 ps apart. On every edge the side whose output rises follows a phase gate that opens, which needs both of its series select devices on, and the side whose output falls follows a gate that closes, which needs only one of its parallel pull-ups. The closing path is about 9 ps faster. Δ stayed below 0.2 ps, because the differential crossing is the mean of the two, but the tx_driver drives padp and padn separately and would pass the skew to the pads.

Resizing the NAND3 stack to three times the pmos and the NAND2 and NOR2 to balanced edges brought the skew only to 8 ps.

The fix ties x and xb with a cross-coupled inverter pair of 3 fins, about the strength of the NOR2 pull-down, so the late side follows the early one. The skew is now below 1 ps. A pair of 1, 2 and 4 fins gave 5, 2.3 and 0.4 ps, and a 6-fin pair latched x and xb so the outputs stopped toggling. The pair adds about 5 ps of delay and 1.3 fJ a bit.
