* tx_ser16: 16:2 serialiser

* pass d while ck is low and hold it while ck is high
.subckt tx_ser16_latch d ck q vdd vss
Np1 s1 d vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, latches at 1 to 4 GHz
Np2 a ck s1 vdd pmos_lvt l=20n nfin=1
Nn1 a d vss vss nmos_lvt l=20n nfin=1
Np3 s2 a vdd vdd pmos_lvt l=20n nfin=1
Np4 q ck s2 vdd pmos_lvt l=20n nfin=1
Nn2 q a vss vss nmos_lvt l=20n nfin=1
Ca a vss {0.15f*cspread}
Cs1 s1 vss {0.15f*cspread}
Cs2 s2 vss {0.15f*cspread}
.ends tx_ser16_latch

* drive z with NOT d while on is high and float it while on is low
.subckt tx_ser16_gate d on onb z vdd vss
Np1 u d vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, drives two next-stage gates or the output inverter
Np2 z onb u vdd pmos_lvt l=20n nfin=1
Nn1 z on w vss nmos_lvt l=20n nfin=1
Nn2 w d vss vss nmos_lvt l=20n nfin=1
Cu u vss {0.15f*cspread}
Cw w vss {0.15f*cspread}
.ends tx_ser16_gate

* pass first while ck is low and the latched second while ck is high
.subckt tx_ser16_stage first second ck ckb z vdd vss
Xs second ck sq vdd vss tx_ser16_latch
Xf first ckb ck z vdd vss tx_ser16_gate
Xh sq ck ckb z vdd vss tx_ser16_gate
Csq sq vss {0.15f*cspread}
.ends tx_ser16_stage

* drive one output
.subckt tx_ser16_driver a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2  $ drives the 0.2 fF tx_mux2 input and its wire
Np y a vdd vdd pmos_lvt l=20n nfin=2  $ matches the nmos edge
.ends tx_ser16_driver

.subckt tx_ser16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ck1 ck1b ck2 ck2b ck4 ck4b ck8 ck8b even odd vdd vss

* ck8 and ck8b stay unconnected because tx_mux2 retimes even and odd on ckr.

* A stage drives its first input while its clock is low and its second while
* the clock is high, holding the second in a latch that closes on the rising
* edge. The first input needs no latch because the stage before it changes
* only after that rising edge. Every stage inverts, so w and y are inverted.

* serialise 16:8 on ck1 (1 GHz)
Xa0 d0 d8 ck1 ck1b w0 vdd vss tx_ser16_stage
Xa1 d1 d9 ck1 ck1b w1 vdd vss tx_ser16_stage
Xa2 d2 d10 ck1 ck1b w2 vdd vss tx_ser16_stage
Xa3 d3 d11 ck1 ck1b w3 vdd vss tx_ser16_stage
Xa4 d4 d12 ck1 ck1b w4 vdd vss tx_ser16_stage
Xa5 d5 d13 ck1 ck1b w5 vdd vss tx_ser16_stage
Xa6 d6 d14 ck1 ck1b w6 vdd vss tx_ser16_stage
Xa7 d7 d15 ck1 ck1b w7 vdd vss tx_ser16_stage

* serialise 8:4 on ck2 (2 GHz)
Xb0 w0 w4 ck2 ck2b x0 vdd vss tx_ser16_stage
Xb1 w1 w5 ck2 ck2b x1 vdd vss tx_ser16_stage
Xb2 w2 w6 ck2 ck2b x2 vdd vss tx_ser16_stage
Xb3 w3 w7 ck2 ck2b x3 vdd vss tx_ser16_stage

* serialise 4:2 on ck4 (4 GHz)
Xc0 x0 x2 ck4 ck4b y0 vdd vss tx_ser16_stage
Xc1 x1 x3 ck4 ck4b y1 vdd vss tx_ser16_stage

* drive even and odd
Xeven y0 even vdd vss tx_ser16_driver
Xodd y1 odd vdd vss tx_ser16_driver

* add the wire loads between cells
Cw0 w0 vss {0.15f*cspread}
Cw1 w1 vss {0.15f*cspread}
Cw2 w2 vss {0.15f*cspread}
Cw3 w3 vss {0.15f*cspread}
Cw4 w4 vss {0.15f*cspread}
Cw5 w5 vss {0.15f*cspread}
Cw6 w6 vss {0.15f*cspread}
Cw7 w7 vss {0.15f*cspread}
Cx0 x0 vss {0.15f*cspread}
Cx1 x1 vss {0.15f*cspread}
Cx2 x2 vss {0.15f*cspread}
Cx3 x3 vss {0.15f*cspread}
Cy0 y0 vss {0.15f*cspread}
Cy1 y1 vss {0.15f*cspread}
Ceven even vss {0.15f*cspread}
Codd odd vss {0.15f*cspread}
.ends tx_ser16
