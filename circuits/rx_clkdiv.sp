* rx_clkdiv: divide-by-2 chain

* load a from the inverse of q while clk is low
.subckt rx_clkdiv_agate clk rst q a vdd vss
Npq m1 q vdd vdd pmos_lvt l=20n nfin=2  $ three-high pull-up still settles a within half a clk period
Npr m2 rst m1 vdd pmos_lvt l=20n nfin=2  $ cuts the a pull-up under reset
Npc a clk m2 vdd pmos_lvt l=20n nfin=2  $ clocked device next to the output
Nnq a q vss vss nmos_lvt l=20n nfin=1  $ discharges a only after b has evaluated
Nnr a rst vss vss nmos_lvt l=20n nfin=1  $ static reset of a
Cm1 m1 vss {0.15f*cspread}
Cm2 m2 vss {0.15f*cspread}
.ends rx_clkdiv_agate

* precharge b while clk is low and discharge it from a while clk is high
.subckt rx_clkdiv_bgate clk a b vdd vss
Npc b clk vdd vdd pmos_lvt l=20n nfin=2  $ precharge
Nna b a m vss nmos_lvt l=20n nfin=3  $ fast discharge shortens the rising edge of q
Nnc m clk vss vss nmos_lvt l=20n nfin=3  $ same as the stacked partner
Cm m vss {0.15f*cspread}
.ends rx_clkdiv_bgate

* Under reset a is held low, so b stays high and the q pull-up stays off without a
* series reset device. The stage on ck8 has its own cell because its clocked
* pull-down is one fin smaller.

* drive q from b while clk is high
.subckt rx_clkdiv_qgate clk rst b q vdd vss
Npb q b vdd vdd pmos_lvt l=20n nfin=5  $ single device, sets the rising edge of q
Nnc q clk m vss nmos_lvt l=20n nfin=3  $ same as the stacked partner
Nnb m b vss vss nmos_lvt l=20n nfin=3  $ balances the falling edge of q with the rising one
Nnr q rst vss vss nmos_lvt l=20n nfin=1  $ static reset holds q low with the clock running
Cm m vss {0.15f*cspread}
.ends rx_clkdiv_qgate

* drive q from b on ck8
.subckt rx_clkdiv_qgate_ck8 clk rst b q vdd vss
Npb q b vdd vdd pmos_lvt l=20n nfin=5
Nnc q clk m vss nmos_lvt l=20n nfin=2  $ keeps the ck8 input at its measured 0.37 fF
Nnb m b vss vss nmos_lvt l=20n nfin=3
Nnr q rst vss vss nmos_lvt l=20n nfin=1
Cm m vss {0.15f*cspread}
.ends rx_clkdiv_qgate_ck8

* Each output is an inverter from w and its complement a pass gate from w, so both
* come one stage after w.

* isolate q
.subckt rx_clkdiv_isolate q w vdd vss
Nn w q vss vss nmos_lvt l=20n nfin=4  $ isolates the dynamic node q, fanout of about 3
Np w q vdd vdd pmos_lvt l=20n nfin=4
.ends rx_clkdiv_isolate

* drive ck from w
.subckt rx_clkdiv_out w ck vdd vss
Nn ck w vss vss nmos_lvt l=20n nfin=5  $ two rx_demux8 pins, plus the next stage on ck4 and ck2, 0.7 to 1.3 fF with route
Np ck w vdd vdd pmos_lvt l=20n nfin=6  $ one fin over the nmos evens the two ck edges
.ends rx_clkdiv_out

* pass w to ckb and align it with ck
.subckt rx_clkdiv_complement w ck ckb vdd vss
Npassn ckb vdd w vss nmos_lvt l=20n nfin=1  $ wire load only, minimum size
Npassp ckb vss w vdd pmos_lvt l=20n nfin=1
Nxn ck ckb vss vss nmos_lvt l=20n nfin=1  $ weak cross-couple aligns ck and ckb
Nxp ck ckb vdd vdd pmos_lvt l=20n nfin=1
Nxbn ckb ck vss vss nmos_lvt l=20n nfin=1
Nxbp ckb ck vdd vdd pmos_lvt l=20n nfin=1
.ends rx_clkdiv_complement

.subckt rx_clkdiv ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdd vss

* toggle ck4 on every rising edge of ck8
Xa4 ck8 rst q4 a4 vdd vss rx_clkdiv_agate
Xb4 ck8 a4 b4 vdd vss rx_clkdiv_bgate
Xq4 ck8 rst b4 q4 vdd vss rx_clkdiv_qgate_ck8
Ca4 a4 vss {0.15f*cspread}
Cb4 b4 vss {0.15f*cspread}
Cq4 q4 vss {0.15f*cspread}

* drive ck4 and ck4b
Xw4 q4 w4 vdd vss rx_clkdiv_isolate
Xo4 w4 ck4 vdd vss rx_clkdiv_out
Xc4 w4 ck4 ck4b vdd vss rx_clkdiv_complement
Cw4 w4 vss {0.15f*cspread}
Cck4 ck4 vss {0.15f*cspread}
Cck4b ck4b vss {0.15f*cspread}

* toggle ck2 on every rising edge of ck4
Xa2 ck4 rst q2 a2 vdd vss rx_clkdiv_agate
Xb2 ck4 a2 b2 vdd vss rx_clkdiv_bgate
Xq2 ck4 rst b2 q2 vdd vss rx_clkdiv_qgate
Ca2 a2 vss {0.15f*cspread}
Cb2 b2 vss {0.15f*cspread}
Cq2 q2 vss {0.15f*cspread}

* drive ck2 and ck2b
Xw2 q2 w2 vdd vss rx_clkdiv_isolate
Xo2 w2 ck2 vdd vss rx_clkdiv_out
Xc2 w2 ck2 ck2b vdd vss rx_clkdiv_complement
Cw2 w2 vss {0.15f*cspread}
Cck2 ck2 vss {0.15f*cspread}
Cck2b ck2b vss {0.15f*cspread}

* toggle ck1 on every rising edge of ck2
Xa1 ck2 rst q1 a1 vdd vss rx_clkdiv_agate
Xb1 ck2 a1 b1 vdd vss rx_clkdiv_bgate
Xq1 ck2 rst b1 q1 vdd vss rx_clkdiv_qgate
Ca1 a1 vss {0.15f*cspread}
Cb1 b1 vss {0.15f*cspread}
Cq1 q1 vss {0.15f*cspread}

* drive ck1 and ck1b
Xw1 q1 w1 vdd vss rx_clkdiv_isolate
Xo1 w1 ck1 vdd vss rx_clkdiv_out
Xc1 w1 ck1 ck1b vdd vss rx_clkdiv_complement
Cw1 w1 vss {0.15f*cspread}
Cck1 ck1 vss {0.15f*cspread}
Cck1b ck1b vss {0.15f*cspread}

* balance the ck8 pair
Nck8bn vss ck8b vss vss nmos_lvt l=20n nfin=4  $ one fin under the nmos gates on ck8, matches the measured 0.37 fF
Nck8bp vdd ck8b vdd vdd pmos_lvt l=20n nfin=4  $ matches the pmos gates on ck8

.ends rx_clkdiv
