* farpel receiver
.subckt rx padp padn term_en term_enb cal cal_b ck ckb
+ sd5 sd4 sd3 sd2 sd1 sd0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 rst
+ qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 qo7 qo6 qo5 qo4 qo3 qo2 qo1 qo0 ck1 vdd vss

* termination and sampling phase
Xterm padp padn term_en term_enb cal cal_b tp tn vdd vss rx_term
Xdly ck ckb sd5 sd4 sd3 sd2 sd1 sd0 ckd ckdb vdd vss rx_sdelay

* even and odd comparators
Xcmpe tp tn ckd te5 te4 te3 te2 te1 te0 de deb vdd vss rx_cmp
Xcmpo tp tn ckdb to5 to4 to3 to2 to1 to0 do dob vdd vss rx_cmp

* word clock and demultiplexers
Xdiv ckd ckdb rst ck4 ck4b ck2 ck2b ck1 ck1b vdd vss rx_clkdiv
Xdme de ckd ckdb ck4 ck2 ck1 qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 vdd vss rx_demux8
Xdmo do ckdb ckd ck4 ck2 ck1 qo7 qo6 qo5 qo4 qo3 qo2 qo1 qo0 vdd vss rx_demux8
.ends rx
