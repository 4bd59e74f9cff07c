# Package constant read as x inside a generate block

In Icarus 13, a constant of farpel_pkg imported with `import farpel_pkg::*` and used in a port connection inside a generate block reads as x. The transmit side first passed `tx_mode == MODE_MARKER` to each lane's generator that way, so the generator never held its seed and the lanes sent zero words instead of the marker, and alignment timed out. The same constant in an `always_ff` block of the same generate block was also read as x once the port connection had bound it there. The comparison is now made once at module level (`tx_marker`), and no package constant appears in a port connection inside a generate block. Verilator lint passes the original form, so only an Icarus run shows this fault.
