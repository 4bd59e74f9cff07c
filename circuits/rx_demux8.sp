* rx_demux8: 1:8 receive demultiplexer

* minimum inverter
.subckt rx_demux8_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1  $ minimum, each use is a light load
Np y a vdd vdd pmos_lvt l=20n nfin=1
.ends rx_demux8_inv

* shift clock driver
.subckt rx_demux8_clock_driver a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=3  $ drives 16 clock gates and one inverter
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends rx_demux8_clock_driver

* six minimum stages
.subckt rx_demux8_delay a y vdd vss
Xi1 a n1 vdd vss rx_demux8_inv  $ one gate load on the input
Xi2 n1 n2 vdd vss rx_demux8_inv
Xi3 n2 n3 vdd vss rx_demux8_inv
Xi4 n3 n4 vdd vss rx_demux8_inv
Xi5 n4 n5 vdd vss rx_demux8_inv
Xi6 n5 y vdd vss rx_demux8_inv
Cn1 n1 vss {0.15f*cspread}
Cn2 n2 vss {0.15f*cspread}
Cn3 n3 vss {0.15f*cspread}
Cn4 n4 vss {0.15f*cspread}
Cn5 n5 vss {0.15f*cspread}
.ends rx_demux8_delay

* C2MOS master-slave flop with a buffered output
* Each clocked inverter has its clock devices next to the output, so a floating output
* shares no charge with the data devices. q floats for half a clock period, which is why
* only the buffer qb may drive a capture gate.
.subckt rx_demux8_flop d ck ckb q qb vdd vss

* take d while ck is low
Nmpd mp d vdd vdd pmos_lvt l=20n nfin=1  $ input, light load on the driver
Nmpc m ck mp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Nmnc m ckb mn vss nmos_lvt l=20n nfin=1
Nmnd mn d vss vss nmos_lvt l=20n nfin=1
Cmp mp vss {0.15f*cspread}
Cmn mn vss {0.15f*cspread}
Cm m vss {0.15f*cspread}

* pass the master to q while ck is high
Nspd sp m vdd vdd pmos_lvt l=20n nfin=1  $ drives the buffer and at most one more stage
Nspc q ckb sp vdd pmos_lvt l=20n nfin=1
Nsnc q ck sn vss nmos_lvt l=20n nfin=1
Nsnd sn m vss vss nmos_lvt l=20n nfin=1
Csp sp vss {0.15f*cspread}
Csn sn vss {0.15f*cspread}

* buffer q
Xb q qb vdd vss rx_demux8_inv  $ keeps the capture gates off the floating node
.ends rx_demux8_flop

* capture register bit, master half
.subckt rx_demux8_capture_master d load loadb y vdd vss
Nm1 x loadb d vss nmos_lvt l=20n nfin=1  $ master gate, minimum
Nm2 x load d vdd pmos_lvt l=20n nfin=1
Cx x vss {0.15f*cspread}
Xi x y vdd vss rx_demux8_inv  $ master inverter
.ends rx_demux8_capture_master

* capture register bit, static slave half
.subckt rx_demux8_capture_slave d load loadb q vdd vss

* take the master while load is high
Ns1 x load d vss nmos_lvt l=20n nfin=1  $ slave gate, minimum
Ns2 x loadb d vdd pmos_lvt l=20n nfin=1
Cx x vss {0.15f*cspread}

* store and drive q
Xa x y vdd vss rx_demux8_inv  $ storage inverter
Cy y vss {0.15f*cspread}
Nbn q y vss vss nmos_lvt l=20n nfin=2  $ drives the word register input
Nbp q y vdd vdd pmos_lvt l=20n nfin=2

* hold while load is low
Nf1 x loadb q vss nmos_lvt l=20n nfin=1  $ feedback gate, minimum
Nf2 x load q vdd pmos_lvt l=20n nfin=1
.ends rx_demux8_capture_slave

.subckt rx_demux8 d ck8 ck8b ck4 ck2 ck1 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* delay and invert ck8 into the shift clock
* Nine stages put the shift edge about 48 ps after the falling edge of ck8 at tt. ck8b is
* not used.
Xdl ck8 dl6 vdd vss rx_demux8_delay
Xdl7 dl6 dl7 vdd vss rx_demux8_inv  $ delay stage, also times the capture pulse
Xdl8 dl7 dl8 vdd vss rx_demux8_inv  $ fanout of 3 into the clock driver
Xdl9 dl8 sck vdd vss rx_demux8_clock_driver
Xsb sck sckb vdd vss rx_demux8_clock_driver
Cdl6 dl6 vss {0.15f*cspread}
Cdl7 dl7 vss {0.15f*cspread}
Cdl8 dl8 vss {0.15f*cspread}
Csck sck vss {0.15f*cspread}
Csckb sckb vss {0.15f*cspread}

* delay d by six stages like those of the shift clock
* The shift edge grows from 48 to about 68 ps after ck8 falls at ss, while the next
* comparator decision still comes a fixed half period later, so undelayed d held for only
* about 5 ps after the shift edge at ss. Stages that track the clock chain keep each bit
* sampled near its middle at every corner.
Xdd d dshift vdd vss rx_demux8_delay
Cdshift dshift vss {0.15f*cspread}

* shift in on the rising edge of sck, newest bit in stage 0
Xs0 dshift sck sckb s0q s0b vdd vss rx_demux8_flop
Xs1 s0q sck sckb s1q s1b vdd vss rx_demux8_flop
Xs2 s1q sck sckb s2q s2b vdd vss rx_demux8_flop
Xs3 s2q sck sckb s3q s3b vdd vss rx_demux8_flop
Xs4 s3q sck sckb s4q s4b vdd vss rx_demux8_flop
Xs5 s4q sck sckb s5q s5b vdd vss rx_demux8_flop
Xs6 s5q sck sckb s6q s6b vdd vss rx_demux8_flop
Xs7 s6q sck sckb s7q s7b vdd vss rx_demux8_flop
Cs0q s0q vss {0.15f*cspread}
Cs1q s1q vss {0.15f*cspread}
Cs2q s2q vss {0.15f*cspread}
Cs3q s3q vss {0.15f*cspread}
Cs4q s4q vss {0.15f*cspread}
Cs5q s5q vss {0.15f*cspread}
Cs6q s6q vss {0.15f*cspread}
Cs7q s7q vss {0.15f*cspread}
Cs0b s0b vss {0.15f*cspread}
Cs1b s1b vss {0.15f*cspread}
Cs2b s2b vss {0.15f*cspread}
Cs3b s3b vss {0.15f*cspread}
Cs4b s4b vss {0.15f*cspread}
Cs5b s5b vss {0.15f*cspread}
Cs6b s6b vss {0.15f*cspread}
Cs7b s7b vss {0.15f*cspread}

* open the window while ck1 is high and ck2 and ck4 are low
* ck2 and ck1 last moved on the rising edge of ck4 one ckd period earlier, so the window
* opens on a falling ck4 edge alone, once per ck1 period, and stays open for one ckd period.
Xk1i ck1 ck1n vdd vss rx_demux8_inv  $ one gate load on ck1
Ngp1 gm1 ck1n vdd vdd pmos_lvt l=20n nfin=3  $ three-high stack, sets where the window opens against fck
Ngp2 gm2 ck2 gm1 vdd pmos_lvt l=20n nfin=3
Ngp3 window ck4 gm2 vdd pmos_lvt l=20n nfin=3  $ next to the output so the ck4 edge is fastest
Ngn1 window ck1n vss vss nmos_lvt l=20n nfin=1  $ closes the window, minimum
Ngn2 window ck2 vss vss nmos_lvt l=20n nfin=1
Ngn3 window ck4 vss vss nmos_lvt l=20n nfin=1
Cck1n ck1n vss {0.15f*cspread}
Cgm1 gm1 vss {0.15f*cspread}
Cgm2 gm2 vss {0.15f*cspread}
Cwindow window vss {0.15f*cspread}

* sample the window on the copy's own shift clock
* A master-slave flop takes the window on each rising edge of fck, which is sck two stages
* late. The window lasts one ckd period, so exactly one fck edge of each copy falls inside
* it, and the two copies take it half a period apart. The capture then follows that copy's
* own shift by half a period at every corner, whatever the divider delay. (One capture
* edge for both copies left the even copy short of setup at slow conditions and the odd
* copy short of hold at fast ones.) The window opens a fixed time after ck4 falls while sck
* moves more with the corner: taken on sck itself, the window opened 13 ps ahead of the odd
* copy's edge at ff and 30 ps at ss, so the two stages of fck centre it over the corners.
Xfa sckb fck vdd vss rx_demux8_inv  $ delays the flop clock
Xfb fck fckb vdd vss rx_demux8_inv  $ complement of the flop clock
Xen window fck fckb ens enb vdd vss rx_demux8_flop
Cfck fck vss {0.15f*cspread}
Cfckb fckb vss {0.15f*cspread}
Cens ens vss {0.15f*cspread}
Cenb enb vss {0.15f*cspread}

* capture while the flop holds the window and dl7 is low
* dl7 is sck two stages early, so the capture pulse ends before the shift edge that ends
* it and the slave of the capture register closes before the new shift reaches it. The
* flop output changes after a rising fck edge, while dl7 is high and the pulse is off.
Ncp1 cpm enb vdd vdd pmos_lvt l=20n nfin=2  $ series pair, the edge is set by dl7
Ncp2 capn dl7 cpm vdd pmos_lvt l=20n nfin=2  $ next to the output so the dl7 edge is fastest
Ncn1 capn enb vss vss nmos_lvt l=20n nfin=1  $ ends the pulse when the window was not taken
Ncn2 capn dl7 vss vss nmos_lvt l=20n nfin=1  $ ends the pulse on the dl7 edge
Nwbn loadb capn vss vss nmos_lvt l=20n nfin=4  $ drives 24 capture gate fins and wl
Nwbp loadb capn vdd vdd pmos_lvt l=20n nfin=4
Nwln load loadb vss vss nmos_lvt l=20n nfin=6  $ drives 24 capture gate fins
Nwlp load loadb vdd vdd pmos_lvt l=20n nfin=6
Ccpm cpm vss {0.15f*cspread}
Ccapn capn vss {0.15f*cspread}
Cloadb loadb vss {0.15f*cspread}
Cload load vss {0.15f*cspread}

* hold q7 ... q0 from stages 0 ... 7
Xo7m s0b load loadb o7my vdd vss rx_demux8_capture_master
Xo7s o7my load loadb q7 vdd vss rx_demux8_capture_slave
Xo6m s1b load loadb o6my vdd vss rx_demux8_capture_master
Xo6s o6my load loadb q6 vdd vss rx_demux8_capture_slave
Xo5m s2b load loadb o5my vdd vss rx_demux8_capture_master
Xo5s o5my load loadb q5 vdd vss rx_demux8_capture_slave
Xo4m s3b load loadb o4my vdd vss rx_demux8_capture_master
Xo4s o4my load loadb q4 vdd vss rx_demux8_capture_slave
Xo3m s4b load loadb o3my vdd vss rx_demux8_capture_master
Xo3s o3my load loadb q3 vdd vss rx_demux8_capture_slave
Xo2m s5b load loadb o2my vdd vss rx_demux8_capture_master
Xo2s o2my load loadb q2 vdd vss rx_demux8_capture_slave
Xo1m s6b load loadb o1my vdd vss rx_demux8_capture_master
Xo1s o1my load loadb q1 vdd vss rx_demux8_capture_slave
Xo0m s7b load loadb o0my vdd vss rx_demux8_capture_master
Xo0s o0my load loadb q0 vdd vss rx_demux8_capture_slave
Co7my o7my vss {0.15f*cspread}
Co6my o6my vss {0.15f*cspread}
Co5my o5my vss {0.15f*cspread}
Co4my o4my vss {0.15f*cspread}
Co3my o3my vss {0.15f*cspread}
Co2my o2my vss {0.15f*cspread}
Co1my o1my vss {0.15f*cspread}
Co0my o0my vss {0.15f*cspread}
Cq7 q7 vss {0.15f*cspread}
Cq6 q6 vss {0.15f*cspread}
Cq5 q5 vss {0.15f*cspread}
Cq4 q4 vss {0.15f*cspread}
Cq3 q3 vss {0.15f*cspread}
Cq2 q2 vss {0.15f*cspread}
Cq1 q1 vss {0.15f*cspread}
Cq0 q0 vss {0.15f*cspread}
.ends rx_demux8
