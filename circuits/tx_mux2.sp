* tx_mux2: half-rate mux with complement window

* buffer one clock for the output stacks
.subckt tx_mux2_clockinv a y vdd vss
Nn1 y1 a vss vss nmos_lvt l=20n nfin=24  $ same load on every tx_pwm output as before
Np1 y1 a vdd vdd pmos_lvt l=20n nfin=24
Nn2 y2 y1 vss vss nmos_lvt l=20n nfin=83  $ taper of about 3.5 a stage
Np2 y2 y1 vdd vdd pmos_lvt l=20n nfin=83
Nn3 y y2 vss vss nmos_lvt l=20n nfin=288  $ drives four stack gates a side, about 100 fF
Np3 y y2 vdd vdd pmos_lvt l=20n nfin=288
Cy1 y1 vss {0.15f*cspread}
Cy2 y2 vss {0.15f*cspread}
.ends tx_mux2_clockinv

* add the second load on a clock port
.subckt tx_mux2_loadinv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4  $ clocks three or four latches, or matches a latch clock load
Np y a vdd vdd pmos_lvt l=20n nfin=4  $ same strength as the nmos
.ends tx_mux2_loadinv

* complement one retimed bit
.subckt tx_mux2_datainv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=72  $ drives one stack pair, settles within a quarter period
Np y a vdd vdd pmos_lvt l=20n nfin=72  $ same strength as the nmos
.ends tx_mux2_datainv

* buffer one retimed bit for the stacks
.subckt tx_mux2_databuf a y vdd vss
Nn1 m a vss vss nmos_lvt l=20n nfin=16  $ taper of about 4 a stage
Np1 m a vdd vdd pmos_lvt l=20n nfin=16
Nn2 y m vss vss nmos_lvt l=20n nfin=64  $ drives one stack pair and an inverter, about 30 fF
Np2 y m vdd vdd pmos_lvt l=20n nfin=64
Cm m vss {0.15f*cspread}
.ends tx_mux2_databuf

* pass d while ck is high, into one latch
.subckt tx_mux2_latch d ck q vdd vss
Np1 a d vdd vdd pmos_lvt l=20n nfin=2  $ drives one latch
Nn1 a ck s1 vss nmos_lvt l=20n nfin=2
Nn2 s1 d vss vss nmos_lvt l=20n nfin=2
Np2 q a vdd vdd pmos_lvt l=20n nfin=2
Nn3 q ck s2 vss nmos_lvt l=20n nfin=2
Nn4 s2 a vss vss nmos_lvt l=20n nfin=2
Ca a vss {0.15f*cspread}
Cs1 s1 vss {0.15f*cspread}
Cs2 s2 vss {0.15f*cspread}
.ends tx_mux2_latch

* pass d while ck is high, into a data buffer
.subckt tx_mux2_stacklatch d ck q vdd vss
Np1 a d vdd vdd pmos_lvt l=20n nfin=4  $ drives a data buffer and at most one latch
Nn1 a ck s1 vss nmos_lvt l=20n nfin=4
Nn2 s1 d vss vss nmos_lvt l=20n nfin=4
Np2 q a vdd vdd pmos_lvt l=20n nfin=4
Nn3 q ck s2 vss nmos_lvt l=20n nfin=4
Nn4 s2 a vss vss nmos_lvt l=20n nfin=4
Ca a vss {0.15f*cspread}
Cs1 s1 vss {0.15f*cspread}
Cs2 s2 vss {0.15f*cspread}
.ends tx_mux2_stacklatch

* connect one state while late selects it (on high, onb low)
.subckt tx_mux2_state nmid pmid on onb bit vdd vss
Nn1 nmid on ns vss nmos_lvt l=20n nfin=240  $ closes or holds the state on late
Nn2 ns bit vss vss nmos_lvt l=20n nfin=240  $ data, static while the state lasts
Np1 pmid onb ps vdd pmos_lvt l=20n nfin=240
Np2 ps bit vdd vdd pmos_lvt l=20n nfin=240
Cns ns vss {0.15f*cspread}
Cps ps vss {0.15f*cspread}
.ends tx_mux2_state

* drive an output from the state that early and late select
* Each output drives the gates of one tx_driver pad side, about 15 fF, with no gain stage
* between, so the stacks are sized for those gates.
.subckt tx_mux2_output y early earlyb late lateb bita bitb bitc bitd vdd vss
Nnh y early nh vss nmos_lvt l=20n nfin=480  $ opens the state on early, twice the mid width so early loads like late
Nph y earlyb ph vdd pmos_lvt l=20n nfin=480
Xa nh ph lateb late bita vdd vss tx_mux2_state
Xb nh ph late lateb bitb vdd vss tx_mux2_state
Nnl y earlyb nl vss nmos_lvt l=20n nfin=480
Npl y early pl vdd pmos_lvt l=20n nfin=480
Xc nl pl late lateb bitc vdd vss tx_mux2_state
Xd nl pl lateb late bitd vdd vss tx_mux2_state
Cnh nh vss {0.15f*cspread}
Cph ph vss {0.15f*cspread}
Cnl nl vss {0.15f*cspread}
Cpl pl vss {0.15f*cspread}
.ends tx_mux2_output

.subckt tx_mux2 even odd ckr ckrb ckc ckcb outp outn vdd vss

* buffer the two clocks
* ckc lags ckr by the complement width. Both pairs see the same two inverter
* gates and their buffers the same stack gates, so the lag reaches the output intact.
Xearly ckrb early vdd vss tx_mux2_clockinv
Xearlyb ckr earlyb vdd vss tx_mux2_clockinv
Xlate ckcb late vdd vss tx_mux2_clockinv
Xlateb ckc lateb vdd vss tx_mux2_clockinv
Xlk ckrb lk vdd vss tx_mux2_loadinv  $ clocks four latches
Xlkb ckr lkb vdd vss tx_mux2_loadinv  $ clocks three latches
Xdumc ckcb dumc vdd vss tx_mux2_loadinv  $ matches ckrb
Xdumcb ckc dumcb vdd vss tx_mux2_loadinv  $ matches ckr

* retime even to e1 (held while ckr is high) and e2 (held while ckr is low)
Xhe1 even lk he1q vdd vss tx_mux2_latch
Xle1 he1q lkb e1q vdd vss tx_mux2_stacklatch
Xhe2 e1q lk e2q vdd vss tx_mux2_stacklatch

* retime odd to o1 (held while ckr is low) and o2 (held while ckr is high)
Xho1 odd lk ho1q vdd vss tx_mux2_latch
Xlo1 ho1q lkb lo1q vdd vss tx_mux2_latch
Xho2 lo1q lk o1q vdd vss tx_mux2_stacklatch
Xlo2 o1q lkb o2q vdd vss tx_mux2_stacklatch

* buffer the retimed bits into the stacks
* The two stages delay each bit as much as the two added stages of the clock buffers
* delay early and late, so a bit still changes only after its state has closed.
Xe1 e1q e1 vdd vss tx_mux2_databuf
Xe2 e2q e2 vdd vss tx_mux2_databuf
Xo1 o1q o1 vdd vss tx_mux2_databuf
Xo2 o2q o2 vdd vss tx_mux2_databuf

* complement the retimed bits
Xe1n e1 e1n vdd vss tx_mux2_datainv
Xe2n e2 e2n vdd vss tx_mux2_datainv
Xo1n o1 o1n vdd vss tx_mux2_datainv
Xo2n o2 o2n vdd vss tx_mux2_datainv

* select by (early, late) at the outputs
* The complement exists only as the overlap of early and late in these stacks, so
* a short window moves charge onto the driver input instead of dying in a gate.
* early high and late low gives NOT o2, both high e1, early low and late high
* NOT e2, both low o1. The switch on early sits next to the output, so a toggle
* and the start of a complement are the same edge.
Xoutp outp early earlyb late lateb o2 e1n e2 o1n vdd vss tx_mux2_output
Xoutn outn early earlyb late lateb o2n e1 e2n o1 vdd vss tx_mux2_output

* add the wire loads between cells
Cearly early vss {0.15f*cspread}
Cearlyb earlyb vss {0.15f*cspread}
Clate late vss {0.15f*cspread}
Clateb lateb vss {0.15f*cspread}
Clk lk vss {0.15f*cspread}
Clkb lkb vss {0.15f*cspread}
Cdumc dumc vss {0.15f*cspread}
Cdumcb dumcb vss {0.15f*cspread}
Che1q he1q vss {0.15f*cspread}
Ce1q e1q vss {0.15f*cspread}
Ce1 e1 vss {0.15f*cspread}
Ce2q e2q vss {0.15f*cspread}
Ce2 e2 vss {0.15f*cspread}
Cho1q ho1q vss {0.15f*cspread}
Clo1q lo1q vss {0.15f*cspread}
Co1q o1q vss {0.15f*cspread}
Co1 o1 vss {0.15f*cspread}
Co2q o2q vss {0.15f*cspread}
Co2 o2 vss {0.15f*cspread}
Ce1n e1n vss {0.15f*cspread}
Ce2n e2n vss {0.15f*cspread}
Co1n o1n vss {0.15f*cspread}
Co2n o2n vss {0.15f*cspread}
Coutp outp vss {0.15f*cspread}
Coutn outn vss {0.15f*cspread}
.ends tx_mux2
