* farpel forwarded clock receiver and spine
.subckt clock_rx padp padn
+ ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ckb1 ckb2 ckb3 ckb4 ckb5 ckb6 ckb7 ckb8 vdd vss

* termination and restoring amplifier
* The termination is tied on with its calibration short off, so the clock keeps
* running while the data lanes calibrate.
Xterm padp padn vdd vss vss vdd cp cn vdd vss rx_term
Xamp cp cn ck ckb vdd vss clk_rx_amp

* spine wire, one rx_sdelay tap a section
Rs1 ck ck1 {10*rspread}
Cs1 ck1 vss {3f*cspread}
Rs2 ck1 ck2 {10*rspread}
Cs2 ck2 vss {3f*cspread}
Rs3 ck2 ck3 {10*rspread}
Cs3 ck3 vss {3f*cspread}
Rs4 ck3 ck4 {10*rspread}
Cs4 ck4 vss {3f*cspread}
Rs5 ck4 ck5 {10*rspread}
Cs5 ck5 vss {3f*cspread}
Rs6 ck5 ck6 {10*rspread}
Cs6 ck6 vss {3f*cspread}
Rs7 ck6 ck7 {10*rspread}
Cs7 ck7 vss {3f*cspread}
Rs8 ck7 ck8 {10*rspread}
Cs8 ck8 vss {3f*cspread}
Rb1 ckb ckb1 {10*rspread}
Cb1 ckb1 vss {3f*cspread}
Rb2 ckb1 ckb2 {10*rspread}
Cb2 ckb2 vss {3f*cspread}
Rb3 ckb2 ckb3 {10*rspread}
Cb3 ckb3 vss {3f*cspread}
Rb4 ckb3 ckb4 {10*rspread}
Cb4 ckb4 vss {3f*cspread}
Rb5 ckb4 ckb5 {10*rspread}
Cb5 ckb5 vss {3f*cspread}
Rb6 ckb5 ckb6 {10*rspread}
Cb6 ckb6 vss {3f*cspread}
Rb7 ckb6 ckb7 {10*rspread}
Cb7 ckb7 vss {3f*cspread}
Rb8 ckb7 ckb8 {10*rspread}
Cb8 ckb8 vss {3f*cspread}
.ends clock_rx
