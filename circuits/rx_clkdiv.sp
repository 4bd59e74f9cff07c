* rx_clkdiv: divide-by-2 chain
.subckt rx_clkdiv ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdd vss

* toggle ck4 on every rising edge of ck8
Na4pq a4m1 q4 vdd vdd pmos_lvt l=20n nfin=2  $ three-high pull-up still settles a4 within half a ck8 period
Na4pr a4m2 rst a4m1 vdd pmos_lvt l=20n nfin=2  $ cuts the a4 pull-up under reset
Na4pc a4 ck8 a4m2 vdd pmos_lvt l=20n nfin=2  $ clocked device next to the output
Na4nq a4 q4 vss vss nmos_lvt l=20n nfin=1  $ discharges a4 only after b4 has evaluated
Na4nr a4 rst vss vss nmos_lvt l=20n nfin=1  $ static reset of a4
Nb4pc b4 ck8 vdd vdd pmos_lvt l=20n nfin=2  $ precharge
Nb4na b4 a4 b4m vss nmos_lvt l=20n nfin=3  $ fast discharge shortens the rising edge of q4
Nb4nc b4m ck8 vss vss nmos_lvt l=20n nfin=3  $ same as the stacked partner
Nq4pb q4m1 b4 vdd vdd pmos_lvt l=20n nfin=3  $ wider than the pull-down, balances the two q4 edges
Nq4pr q4 rst q4m1 vdd pmos_lvt l=20n nfin=3  $ series reset device, same width
Nq4nc q4 ck8 q4m2 vss nmos_lvt l=20n nfin=2  $ clocked device next to the output
Nq4nb q4m2 b4 vss vss nmos_lvt l=20n nfin=2  $ same as the stacked partner
Nq4nr q4 rst vss vss nmos_lvt l=20n nfin=1  $ static reset holds q4 low with the clock running

* split q4 into two phases
Nw4n w4 q4 vss vss nmos_lvt l=20n nfin=4  $ isolates the dynamic node q4
Nw4p w4 q4 vdd vdd pmos_lvt l=20n nfin=4  $ isolates the dynamic node q4
Nu4n u4 w4 vss vss nmos_lvt l=20n nfin=8  $ drives the ck4b output stage
Nu4p u4 w4 vdd vdd pmos_lvt l=20n nfin=8  $ drives the ck4b output stage
Nv4n v4 vdd w4 vss nmos_lvt l=20n nfin=8  $ pass gate matched to the inverter delay
Nv4p v4 vss w4 vdd pmos_lvt l=20n nfin=8  $ pass gate matched to the inverter delay
Nu4xn u4 v4 vss vss nmos_lvt l=20n nfin=2  $ weak cross-couple aligns u4 and v4
Nu4xp u4 v4 vdd vdd pmos_lvt l=20n nfin=2  $ weak cross-couple aligns u4 and v4
Nv4xn v4 u4 vss vss nmos_lvt l=20n nfin=2  $ weak cross-couple aligns u4 and v4
Nv4xp v4 u4 vdd vdd pmos_lvt l=20n nfin=2  $ weak cross-couple aligns u4 and v4

* drive the outputs
Nck4n ck4 v4 vss vss nmos_lvt l=20n nfin=24  $ two rx_demux8, about 16 TSPC clock inputs, 20 fF
Nck4p ck4 v4 vdd vdd pmos_lvt l=20n nfin=24  $ two rx_demux8, about 16 TSPC clock inputs, 20 fF
Nck4bn ck4b u4 vss vss nmos_lvt l=20n nfin=1  $ wire load only, minimum size
Nck4bp ck4b u4 vdd vdd pmos_lvt l=20n nfin=1  $ wire load only, minimum size

* toggle ck2 on every rising edge of ck4
Na2pq a2m1 q2 vdd vdd pmos_lvt l=20n nfin=2  $ three-high pull-up still settles a2 within half a ck4 period
Na2pr a2m2 rst a2m1 vdd pmos_lvt l=20n nfin=2  $ cuts the a2 pull-up under reset
Na2pc a2 ck4 a2m2 vdd pmos_lvt l=20n nfin=2  $ clocked device next to the output
Na2nq a2 q2 vss vss nmos_lvt l=20n nfin=1  $ discharges a2 only after b2 has evaluated
Na2nr a2 rst vss vss nmos_lvt l=20n nfin=1  $ static reset of a2
Nb2pc b2 ck4 vdd vdd pmos_lvt l=20n nfin=2  $ precharge
Nb2na b2 a2 b2m vss nmos_lvt l=20n nfin=3  $ fast discharge shortens the rising edge of q2
Nb2nc b2m ck4 vss vss nmos_lvt l=20n nfin=3  $ same as the stacked partner
Nq2pb q2m1 b2 vdd vdd pmos_lvt l=20n nfin=3  $ wider than the pull-down, balances the two q2 edges
Nq2pr q2 rst q2m1 vdd pmos_lvt l=20n nfin=3  $ series reset device, same width
Nq2nc q2 ck4 q2m2 vss nmos_lvt l=20n nfin=2  $ clocked device next to the output
Nq2nb q2m2 b2 vss vss nmos_lvt l=20n nfin=2  $ same as the stacked partner
Nq2nr q2 rst vss vss nmos_lvt l=20n nfin=1  $ static reset holds q2 low with the clock running

* split q2 into two phases
Nw2n w2 q2 vss vss nmos_lvt l=20n nfin=4  $ isolates the dynamic node q2
Nw2p w2 q2 vdd vdd pmos_lvt l=20n nfin=4  $ isolates the dynamic node q2
Nu2n u2 w2 vss vss nmos_lvt l=20n nfin=8  $ drives the ck2b output stage
Nu2p u2 w2 vdd vdd pmos_lvt l=20n nfin=8  $ drives the ck2b output stage
Nv2n v2 vdd w2 vss nmos_lvt l=20n nfin=8  $ pass gate matched to the inverter delay
Nv2p v2 vss w2 vdd pmos_lvt l=20n nfin=8  $ pass gate matched to the inverter delay
Nu2xn u2 v2 vss vss nmos_lvt l=20n nfin=2  $ weak cross-couple aligns u2 and v2
Nu2xp u2 v2 vdd vdd pmos_lvt l=20n nfin=2  $ weak cross-couple aligns u2 and v2
Nv2xn v2 u2 vss vss nmos_lvt l=20n nfin=2  $ weak cross-couple aligns u2 and v2
Nv2xp v2 u2 vdd vdd pmos_lvt l=20n nfin=2  $ weak cross-couple aligns u2 and v2

* drive the outputs
Nck2n ck2 v2 vss vss nmos_lvt l=20n nfin=24  $ two rx_demux8, about 16 TSPC clock inputs, 20 fF
Nck2p ck2 v2 vdd vdd pmos_lvt l=20n nfin=24  $ two rx_demux8, about 16 TSPC clock inputs, 20 fF
Nck2bn ck2b u2 vss vss nmos_lvt l=20n nfin=1  $ wire load only, minimum size
Nck2bp ck2b u2 vdd vdd pmos_lvt l=20n nfin=1  $ wire load only, minimum size

* toggle ck1 on every rising edge of ck2
Na1pq a1m1 q1 vdd vdd pmos_lvt l=20n nfin=2  $ three-high pull-up still settles a1 within half a ck2 period
Na1pr a1m2 rst a1m1 vdd pmos_lvt l=20n nfin=2  $ cuts the a1 pull-up under reset
Na1pc a1 ck2 a1m2 vdd pmos_lvt l=20n nfin=2  $ clocked device next to the output
Na1nq a1 q1 vss vss nmos_lvt l=20n nfin=1  $ discharges a1 only after b1 has evaluated
Na1nr a1 rst vss vss nmos_lvt l=20n nfin=1  $ static reset of a1
Nb1pc b1 ck2 vdd vdd pmos_lvt l=20n nfin=2  $ precharge
Nb1na b1 a1 b1m vss nmos_lvt l=20n nfin=3  $ fast discharge shortens the rising edge of q1
Nb1nc b1m ck2 vss vss nmos_lvt l=20n nfin=3  $ same as the stacked partner
Nq1pb q1m1 b1 vdd vdd pmos_lvt l=20n nfin=3  $ wider than the pull-down, balances the two q1 edges
Nq1pr q1 rst q1m1 vdd pmos_lvt l=20n nfin=3  $ series reset device, same width
Nq1nc q1 ck2 q1m2 vss nmos_lvt l=20n nfin=2  $ clocked device next to the output
Nq1nb q1m2 b1 vss vss nmos_lvt l=20n nfin=2  $ same as the stacked partner
Nq1nr q1 rst vss vss nmos_lvt l=20n nfin=1  $ static reset holds q1 low with the clock running

* split q1 into two phases
Nw1n w1 q1 vss vss nmos_lvt l=20n nfin=4  $ isolates the dynamic node q1
Nw1p w1 q1 vdd vdd pmos_lvt l=20n nfin=4  $ isolates the dynamic node q1
Nu1n u1 w1 vss vss nmos_lvt l=20n nfin=8  $ drives the ck1b output stage
Nu1p u1 w1 vdd vdd pmos_lvt l=20n nfin=8  $ drives the ck1b output stage
Nv1n v1 vdd w1 vss nmos_lvt l=20n nfin=8  $ pass gate matched to the inverter delay
Nv1p v1 vss w1 vdd pmos_lvt l=20n nfin=8  $ pass gate matched to the inverter delay
Nu1xn u1 v1 vss vss nmos_lvt l=20n nfin=2  $ weak cross-couple aligns u1 and v1
Nu1xp u1 v1 vdd vdd pmos_lvt l=20n nfin=2  $ weak cross-couple aligns u1 and v1
Nv1xn v1 u1 vss vss nmos_lvt l=20n nfin=2  $ weak cross-couple aligns u1 and v1
Nv1xp v1 u1 vdd vdd pmos_lvt l=20n nfin=2  $ weak cross-couple aligns u1 and v1

* drive the outputs
Nck1n ck1 v1 vss vss nmos_lvt l=20n nfin=24  $ two rx_demux8 and the word clock, 22 fF
Nck1p ck1 v1 vdd vdd pmos_lvt l=20n nfin=24  $ two rx_demux8 and the word clock, 22 fF
Nck1bn ck1b u1 vss vss nmos_lvt l=20n nfin=1  $ wire load only, minimum size
Nck1bp ck1b u1 vdd vdd pmos_lvt l=20n nfin=1  $ wire load only, minimum size

* balance the ck8 pair
Nck8bn vss ck8b vss vss nmos_lvt l=20n nfin=4  $ one fin under the nmos gates on ck8, matches the measured 0.37 fF
Nck8bp vdd ck8b vdd vdd pmos_lvt l=20n nfin=4  $ matches the pmos gates on ck8

* add the wire loads
Ca4 a4 vss {0.15f*cspread}
Ca4m1 a4m1 vss {0.15f*cspread}
Ca4m2 a4m2 vss {0.15f*cspread}
Cb4 b4 vss {0.15f*cspread}
Cb4m b4m vss {0.15f*cspread}
Cq4 q4 vss {0.15f*cspread}
Cq4m1 q4m1 vss {0.15f*cspread}
Cq4m2 q4m2 vss {0.15f*cspread}
Cw4 w4 vss {0.15f*cspread}
Cu4 u4 vss {0.15f*cspread}
Cv4 v4 vss {0.15f*cspread}
Cck4 ck4 vss {0.15f*cspread}
Cck4b ck4b vss {0.15f*cspread}
Ca2 a2 vss {0.15f*cspread}
Ca2m1 a2m1 vss {0.15f*cspread}
Ca2m2 a2m2 vss {0.15f*cspread}
Cb2 b2 vss {0.15f*cspread}
Cb2m b2m vss {0.15f*cspread}
Cq2 q2 vss {0.15f*cspread}
Cq2m1 q2m1 vss {0.15f*cspread}
Cq2m2 q2m2 vss {0.15f*cspread}
Cw2 w2 vss {0.15f*cspread}
Cu2 u2 vss {0.15f*cspread}
Cv2 v2 vss {0.15f*cspread}
Cck2 ck2 vss {0.15f*cspread}
Cck2b ck2b vss {0.15f*cspread}
Ca1 a1 vss {0.15f*cspread}
Ca1m1 a1m1 vss {0.15f*cspread}
Ca1m2 a1m2 vss {0.15f*cspread}
Cb1 b1 vss {0.15f*cspread}
Cb1m b1m vss {0.15f*cspread}
Cq1 q1 vss {0.15f*cspread}
Cq1m1 q1m1 vss {0.15f*cspread}
Cq1m2 q1m2 vss {0.15f*cspread}
Cw1 w1 vss {0.15f*cspread}
Cu1 u1 vss {0.15f*cspread}
Cv1 v1 vss {0.15f*cspread}
Cck1 ck1 vss {0.15f*cspread}
Cck1b ck1b vss {0.15f*cspread}
.ends rx_clkdiv
