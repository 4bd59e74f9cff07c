* farpel receive demultiplexer
.subckt rx_demux8 d ck8 ck8b ck4 ck2 ck1 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* delay and invert ck8 into the shift clock
* Nine stages put the sampling edge about 48 ps after the falling edge of ck8. d is then
* taken late in its bit, and in both instances the capture edge falls between two shifts
* for ck4 delays of about 1 to 46 ps after ckd. ck8b is not used.
Ndl1n dl1 ck8 vss vss nmos_lvt l=20n nfin=1  $ one gate load on ck8
Ndl1p dl1 ck8 vdd vdd pmos_lvt l=20n nfin=1  $ one gate load on ck8
Cdl1 dl1 vss {0.15f*cspread}
Ndl2n dl2 dl1 vss vss nmos_lvt l=20n nfin=1  $ delay stage, minimum
Ndl2p dl2 dl1 vdd vdd pmos_lvt l=20n nfin=1  $ delay stage, minimum
Cdl2 dl2 vss {0.15f*cspread}
Ndl3n dl3 dl2 vss vss nmos_lvt l=20n nfin=1  $ delay stage, minimum
Ndl3p dl3 dl2 vdd vdd pmos_lvt l=20n nfin=1  $ delay stage, minimum
Cdl3 dl3 vss {0.15f*cspread}
Ndl4n dl4 dl3 vss vss nmos_lvt l=20n nfin=1  $ delay stage, minimum
Ndl4p dl4 dl3 vdd vdd pmos_lvt l=20n nfin=1  $ delay stage, minimum
Cdl4 dl4 vss {0.15f*cspread}
Ndl5n dl5 dl4 vss vss nmos_lvt l=20n nfin=1  $ delay stage, minimum
Ndl5p dl5 dl4 vdd vdd pmos_lvt l=20n nfin=1  $ delay stage, minimum
Cdl5 dl5 vss {0.15f*cspread}
Ndl6n dl6 dl5 vss vss nmos_lvt l=20n nfin=1  $ delay stage, minimum
Ndl6p dl6 dl5 vdd vdd pmos_lvt l=20n nfin=1  $ delay stage, minimum
Cdl6 dl6 vss {0.15f*cspread}
Ndl7n dl7 dl6 vss vss nmos_lvt l=20n nfin=1  $ delay stage, minimum
Ndl7p dl7 dl6 vdd vdd pmos_lvt l=20n nfin=1  $ delay stage, minimum
Cdl7 dl7 vss {0.15f*cspread}
Ndl8n dl8 dl7 vss vss nmos_lvt l=20n nfin=1  $ fanout of 3 into the clock driver
Ndl8p dl8 dl7 vdd vdd pmos_lvt l=20n nfin=1  $ fanout of 3 into the clock driver
Cdl8 dl8 vss {0.15f*cspread}
Ndl9n sck dl8 vss vss nmos_lvt l=20n nfin=3  $ drives 16 clock gates and the sckb inverter
Ndl9p sck dl8 vdd vdd pmos_lvt l=20n nfin=3  $ drives 16 clock gates and the sckb inverter
Csck sck vss {0.15f*cspread}
Nsbn sckb sck vss vss nmos_lvt l=20n nfin=3  $ drives 16 clock gates of the shift register
Nsbp sckb sck vdd vdd pmos_lvt l=20n nfin=3  $ drives 16 clock gates of the shift register
Csckb sckb vss {0.15f*cspread}

* shift in on the rising edge of sck, newest bit in stage 0
Ns0mpd s0mp d vdd vdd pmos_lvt l=20n nfin=1  $ one gate load on d
Ns0mpc s0m sck s0mp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns0mnc s0m sckb s0mn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns0mnd s0mn d vss vss nmos_lvt l=20n nfin=1  $ one gate load on d
Cs0mp s0mp vss {0.15f*cspread}
Cs0mn s0mn vss {0.15f*cspread}
Cs0m s0m vss {0.15f*cspread}
Ns0spd s0sp s0m vdd vdd pmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Ns0spc s0q sckb s0sp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns0snc s0q sck s0sn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns0snd s0sn s0m vss vss nmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Cs0sp s0sp vss {0.15f*cspread}
Cs0sn s0sn vss {0.15f*cspread}
Cs0q s0q vss {0.15f*cspread}
Ns0bn s0b s0q vss vss nmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Ns0bp s0b s0q vdd vdd pmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Cs0b s0b vss {0.15f*cspread}

* shift stage 1
Ns1mpd s1mp s0q vdd vdd pmos_lvt l=20n nfin=1  $ input, light load on the stage before
Ns1mpc s1m sck s1mp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns1mnc s1m sckb s1mn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns1mnd s1mn s0q vss vss nmos_lvt l=20n nfin=1  $ input, light load on the stage before
Cs1mp s1mp vss {0.15f*cspread}
Cs1mn s1mn vss {0.15f*cspread}
Cs1m s1m vss {0.15f*cspread}
Ns1spd s1sp s1m vdd vdd pmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Ns1spc s1q sckb s1sp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns1snc s1q sck s1sn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns1snd s1sn s1m vss vss nmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Cs1sp s1sp vss {0.15f*cspread}
Cs1sn s1sn vss {0.15f*cspread}
Cs1q s1q vss {0.15f*cspread}
Ns1bn s1b s1q vss vss nmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Ns1bp s1b s1q vdd vdd pmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Cs1b s1b vss {0.15f*cspread}

* shift stage 2
Ns2mpd s2mp s1q vdd vdd pmos_lvt l=20n nfin=1  $ input, light load on the stage before
Ns2mpc s2m sck s2mp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns2mnc s2m sckb s2mn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns2mnd s2mn s1q vss vss nmos_lvt l=20n nfin=1  $ input, light load on the stage before
Cs2mp s2mp vss {0.15f*cspread}
Cs2mn s2mn vss {0.15f*cspread}
Cs2m s2m vss {0.15f*cspread}
Ns2spd s2sp s2m vdd vdd pmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Ns2spc s2q sckb s2sp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns2snc s2q sck s2sn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns2snd s2sn s2m vss vss nmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Cs2sp s2sp vss {0.15f*cspread}
Cs2sn s2sn vss {0.15f*cspread}
Cs2q s2q vss {0.15f*cspread}
Ns2bn s2b s2q vss vss nmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Ns2bp s2b s2q vdd vdd pmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Cs2b s2b vss {0.15f*cspread}

* shift stage 3
Ns3mpd s3mp s2q vdd vdd pmos_lvt l=20n nfin=1  $ input, light load on the stage before
Ns3mpc s3m sck s3mp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns3mnc s3m sckb s3mn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns3mnd s3mn s2q vss vss nmos_lvt l=20n nfin=1  $ input, light load on the stage before
Cs3mp s3mp vss {0.15f*cspread}
Cs3mn s3mn vss {0.15f*cspread}
Cs3m s3m vss {0.15f*cspread}
Ns3spd s3sp s3m vdd vdd pmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Ns3spc s3q sckb s3sp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns3snc s3q sck s3sn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns3snd s3sn s3m vss vss nmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Cs3sp s3sp vss {0.15f*cspread}
Cs3sn s3sn vss {0.15f*cspread}
Cs3q s3q vss {0.15f*cspread}
Ns3bn s3b s3q vss vss nmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Ns3bp s3b s3q vdd vdd pmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Cs3b s3b vss {0.15f*cspread}

* shift stage 4
Ns4mpd s4mp s3q vdd vdd pmos_lvt l=20n nfin=1  $ input, light load on the stage before
Ns4mpc s4m sck s4mp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns4mnc s4m sckb s4mn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns4mnd s4mn s3q vss vss nmos_lvt l=20n nfin=1  $ input, light load on the stage before
Cs4mp s4mp vss {0.15f*cspread}
Cs4mn s4mn vss {0.15f*cspread}
Cs4m s4m vss {0.15f*cspread}
Ns4spd s4sp s4m vdd vdd pmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Ns4spc s4q sckb s4sp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns4snc s4q sck s4sn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns4snd s4sn s4m vss vss nmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Cs4sp s4sp vss {0.15f*cspread}
Cs4sn s4sn vss {0.15f*cspread}
Cs4q s4q vss {0.15f*cspread}
Ns4bn s4b s4q vss vss nmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Ns4bp s4b s4q vdd vdd pmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Cs4b s4b vss {0.15f*cspread}

* shift stage 5
Ns5mpd s5mp s4q vdd vdd pmos_lvt l=20n nfin=1  $ input, light load on the stage before
Ns5mpc s5m sck s5mp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns5mnc s5m sckb s5mn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns5mnd s5mn s4q vss vss nmos_lvt l=20n nfin=1  $ input, light load on the stage before
Cs5mp s5mp vss {0.15f*cspread}
Cs5mn s5mn vss {0.15f*cspread}
Cs5m s5m vss {0.15f*cspread}
Ns5spd s5sp s5m vdd vdd pmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Ns5spc s5q sckb s5sp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns5snc s5q sck s5sn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns5snd s5sn s5m vss vss nmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Cs5sp s5sp vss {0.15f*cspread}
Cs5sn s5sn vss {0.15f*cspread}
Cs5q s5q vss {0.15f*cspread}
Ns5bn s5b s5q vss vss nmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Ns5bp s5b s5q vdd vdd pmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Cs5b s5b vss {0.15f*cspread}

* shift stage 6
Ns6mpd s6mp s5q vdd vdd pmos_lvt l=20n nfin=1  $ input, light load on the stage before
Ns6mpc s6m sck s6mp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns6mnc s6m sckb s6mn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns6mnd s6mn s5q vss vss nmos_lvt l=20n nfin=1  $ input, light load on the stage before
Cs6mp s6mp vss {0.15f*cspread}
Cs6mn s6mn vss {0.15f*cspread}
Cs6m s6m vss {0.15f*cspread}
Ns6spd s6sp s6m vdd vdd pmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Ns6spc s6q sckb s6sp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns6snc s6q sck s6sn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns6snd s6sn s6m vss vss nmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Cs6sp s6sp vss {0.15f*cspread}
Cs6sn s6sn vss {0.15f*cspread}
Cs6q s6q vss {0.15f*cspread}
Ns6bn s6b s6q vss vss nmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Ns6bp s6b s6q vdd vdd pmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Cs6b s6b vss {0.15f*cspread}

* shift stage 7
Ns7mpd s7mp s6q vdd vdd pmos_lvt l=20n nfin=1  $ input, light load on the stage before
Ns7mpc s7m sck s7mp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns7mnc s7m sckb s7mn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns7mnd s7mn s6q vss vss nmos_lvt l=20n nfin=1  $ input, light load on the stage before
Cs7mp s7mp vss {0.15f*cspread}
Cs7mn s7mn vss {0.15f*cspread}
Cs7m s7m vss {0.15f*cspread}
Ns7spd s7sp s7m vdd vdd pmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Ns7spc s7q sckb s7sp vdd pmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns7snc s7q sck s7sn vss nmos_lvt l=20n nfin=1  $ clock gate, minimum
Ns7snd s7sn s7m vss vss nmos_lvt l=20n nfin=1  $ drives the next stage and a buffer
Cs7sp s7sp vss {0.15f*cspread}
Cs7sn s7sn vss {0.15f*cspread}
Cs7q s7q vss {0.15f*cspread}
Ns7bn s7b s7q vss vss nmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Ns7bp s7b s7q vdd vdd pmos_lvt l=20n nfin=1  $ keeps the capture gate off the floating shift node
Cs7b s7b vss {0.15f*cspread}

* open the capture window while ck1 is high and ck2 and ck4 are low
* ck2 and ck1 last moved on the rising edge of ck4 one ckd period earlier, so the window
* opens on ck4 alone and comes once per ck1 period.
Nk1in ck1n ck1 vss vss nmos_lvt l=20n nfin=1  $ one gate load on ck1
Nk1ip ck1n ck1 vdd vdd pmos_lvt l=20n nfin=1  $ one gate load on ck1
Cck1n ck1n vss {0.15f*cspread}
Ngp1 gm1 ck1n vdd vdd pmos_lvt l=20n nfin=4  $ three-high stack, wide for a fast opening edge
Ngp2 gm2 ck2 gm1 vdd pmos_lvt l=20n nfin=4  $ three-high stack, wide for a fast opening edge
Ngp3 window ck4 gm2 vdd pmos_lvt l=20n nfin=4  $ next to the output so the ck4 edge is fastest
Ngn1 window ck1n vss vss nmos_lvt l=20n nfin=1  $ closes the window, not timing critical
Ngn2 window ck2 vss vss nmos_lvt l=20n nfin=1  $ closes the window, not timing critical
Ngn3 window ck4 vss vss nmos_lvt l=20n nfin=1  $ closes the window, not timing critical
Cgm1 gm1 vss {0.15f*cspread}
Cgm2 gm2 vss {0.15f*cspread}
Cwindow window vss {0.15f*cspread}
Nwbn loadb window vss vss nmos_lvt l=20n nfin=4  $ drives 24 capture gate fins
Nwbp loadb window vdd vdd pmos_lvt l=20n nfin=4  $ drives 24 capture gate fins
Cloadb loadb vss {0.15f*cspread}
Nwln load loadb vss vss nmos_lvt l=20n nfin=6  $ drives 24 capture gate fins, sets the capture edge
Nwlp load loadb vdd vdd pmos_lvt l=20n nfin=6  $ drives 24 capture gate fins, sets the capture edge
Cload load vss {0.15f*cspread}

* hold q7 from stage 0
No7m1 o7mx loadb s0b vss nmos_lvt l=20n nfin=1  $ master gate, minimum
No7m2 o7mx load s0b vdd pmos_lvt l=20n nfin=1  $ master gate, minimum
Co7mx o7mx vss {0.15f*cspread}
No7min o7my o7mx vss vss nmos_lvt l=20n nfin=1  $ master inverter, minimum
No7mip o7my o7mx vdd vdd pmos_lvt l=20n nfin=1  $ master inverter, minimum
Co7my o7my vss {0.15f*cspread}
No7s1 o7x load o7my vss nmos_lvt l=20n nfin=1  $ slave gate, minimum
No7s2 o7x loadb o7my vdd pmos_lvt l=20n nfin=1  $ slave gate, minimum
Co7x o7x vss {0.15f*cspread}
No7an o7y o7x vss vss nmos_lvt l=20n nfin=1  $ storage inverter, minimum
No7ap o7y o7x vdd vdd pmos_lvt l=20n nfin=1  $ storage inverter, minimum
Co7y o7y vss {0.15f*cspread}
No7bn q7 o7y vss vss nmos_lvt l=20n nfin=2  $ drives the word register input
No7bp q7 o7y vdd vdd pmos_lvt l=20n nfin=2  $ drives the word register input
Cq7 q7 vss {0.15f*cspread}
No7f1 o7x loadb q7 vss nmos_lvt l=20n nfin=1  $ feedback gate, minimum
No7f2 o7x load q7 vdd pmos_lvt l=20n nfin=1  $ feedback gate, minimum

* hold q6 from stage 1
No6m1 o6mx loadb s1b vss nmos_lvt l=20n nfin=1  $ master gate, minimum
No6m2 o6mx load s1b vdd pmos_lvt l=20n nfin=1  $ master gate, minimum
Co6mx o6mx vss {0.15f*cspread}
No6min o6my o6mx vss vss nmos_lvt l=20n nfin=1  $ master inverter, minimum
No6mip o6my o6mx vdd vdd pmos_lvt l=20n nfin=1  $ master inverter, minimum
Co6my o6my vss {0.15f*cspread}
No6s1 o6x load o6my vss nmos_lvt l=20n nfin=1  $ slave gate, minimum
No6s2 o6x loadb o6my vdd pmos_lvt l=20n nfin=1  $ slave gate, minimum
Co6x o6x vss {0.15f*cspread}
No6an o6y o6x vss vss nmos_lvt l=20n nfin=1  $ storage inverter, minimum
No6ap o6y o6x vdd vdd pmos_lvt l=20n nfin=1  $ storage inverter, minimum
Co6y o6y vss {0.15f*cspread}
No6bn q6 o6y vss vss nmos_lvt l=20n nfin=2  $ drives the word register input
No6bp q6 o6y vdd vdd pmos_lvt l=20n nfin=2  $ drives the word register input
Cq6 q6 vss {0.15f*cspread}
No6f1 o6x loadb q6 vss nmos_lvt l=20n nfin=1  $ feedback gate, minimum
No6f2 o6x load q6 vdd pmos_lvt l=20n nfin=1  $ feedback gate, minimum

* hold q5 from stage 2
No5m1 o5mx loadb s2b vss nmos_lvt l=20n nfin=1  $ master gate, minimum
No5m2 o5mx load s2b vdd pmos_lvt l=20n nfin=1  $ master gate, minimum
Co5mx o5mx vss {0.15f*cspread}
No5min o5my o5mx vss vss nmos_lvt l=20n nfin=1  $ master inverter, minimum
No5mip o5my o5mx vdd vdd pmos_lvt l=20n nfin=1  $ master inverter, minimum
Co5my o5my vss {0.15f*cspread}
No5s1 o5x load o5my vss nmos_lvt l=20n nfin=1  $ slave gate, minimum
No5s2 o5x loadb o5my vdd pmos_lvt l=20n nfin=1  $ slave gate, minimum
Co5x o5x vss {0.15f*cspread}
No5an o5y o5x vss vss nmos_lvt l=20n nfin=1  $ storage inverter, minimum
No5ap o5y o5x vdd vdd pmos_lvt l=20n nfin=1  $ storage inverter, minimum
Co5y o5y vss {0.15f*cspread}
No5bn q5 o5y vss vss nmos_lvt l=20n nfin=2  $ drives the word register input
No5bp q5 o5y vdd vdd pmos_lvt l=20n nfin=2  $ drives the word register input
Cq5 q5 vss {0.15f*cspread}
No5f1 o5x loadb q5 vss nmos_lvt l=20n nfin=1  $ feedback gate, minimum
No5f2 o5x load q5 vdd pmos_lvt l=20n nfin=1  $ feedback gate, minimum

* hold q4 from stage 3
No4m1 o4mx loadb s3b vss nmos_lvt l=20n nfin=1  $ master gate, minimum
No4m2 o4mx load s3b vdd pmos_lvt l=20n nfin=1  $ master gate, minimum
Co4mx o4mx vss {0.15f*cspread}
No4min o4my o4mx vss vss nmos_lvt l=20n nfin=1  $ master inverter, minimum
No4mip o4my o4mx vdd vdd pmos_lvt l=20n nfin=1  $ master inverter, minimum
Co4my o4my vss {0.15f*cspread}
No4s1 o4x load o4my vss nmos_lvt l=20n nfin=1  $ slave gate, minimum
No4s2 o4x loadb o4my vdd pmos_lvt l=20n nfin=1  $ slave gate, minimum
Co4x o4x vss {0.15f*cspread}
No4an o4y o4x vss vss nmos_lvt l=20n nfin=1  $ storage inverter, minimum
No4ap o4y o4x vdd vdd pmos_lvt l=20n nfin=1  $ storage inverter, minimum
Co4y o4y vss {0.15f*cspread}
No4bn q4 o4y vss vss nmos_lvt l=20n nfin=2  $ drives the word register input
No4bp q4 o4y vdd vdd pmos_lvt l=20n nfin=2  $ drives the word register input
Cq4 q4 vss {0.15f*cspread}
No4f1 o4x loadb q4 vss nmos_lvt l=20n nfin=1  $ feedback gate, minimum
No4f2 o4x load q4 vdd pmos_lvt l=20n nfin=1  $ feedback gate, minimum

* hold q3 from stage 4
No3m1 o3mx loadb s4b vss nmos_lvt l=20n nfin=1  $ master gate, minimum
No3m2 o3mx load s4b vdd pmos_lvt l=20n nfin=1  $ master gate, minimum
Co3mx o3mx vss {0.15f*cspread}
No3min o3my o3mx vss vss nmos_lvt l=20n nfin=1  $ master inverter, minimum
No3mip o3my o3mx vdd vdd pmos_lvt l=20n nfin=1  $ master inverter, minimum
Co3my o3my vss {0.15f*cspread}
No3s1 o3x load o3my vss nmos_lvt l=20n nfin=1  $ slave gate, minimum
No3s2 o3x loadb o3my vdd pmos_lvt l=20n nfin=1  $ slave gate, minimum
Co3x o3x vss {0.15f*cspread}
No3an o3y o3x vss vss nmos_lvt l=20n nfin=1  $ storage inverter, minimum
No3ap o3y o3x vdd vdd pmos_lvt l=20n nfin=1  $ storage inverter, minimum
Co3y o3y vss {0.15f*cspread}
No3bn q3 o3y vss vss nmos_lvt l=20n nfin=2  $ drives the word register input
No3bp q3 o3y vdd vdd pmos_lvt l=20n nfin=2  $ drives the word register input
Cq3 q3 vss {0.15f*cspread}
No3f1 o3x loadb q3 vss nmos_lvt l=20n nfin=1  $ feedback gate, minimum
No3f2 o3x load q3 vdd pmos_lvt l=20n nfin=1  $ feedback gate, minimum

* hold q2 from stage 5
No2m1 o2mx loadb s5b vss nmos_lvt l=20n nfin=1  $ master gate, minimum
No2m2 o2mx load s5b vdd pmos_lvt l=20n nfin=1  $ master gate, minimum
Co2mx o2mx vss {0.15f*cspread}
No2min o2my o2mx vss vss nmos_lvt l=20n nfin=1  $ master inverter, minimum
No2mip o2my o2mx vdd vdd pmos_lvt l=20n nfin=1  $ master inverter, minimum
Co2my o2my vss {0.15f*cspread}
No2s1 o2x load o2my vss nmos_lvt l=20n nfin=1  $ slave gate, minimum
No2s2 o2x loadb o2my vdd pmos_lvt l=20n nfin=1  $ slave gate, minimum
Co2x o2x vss {0.15f*cspread}
No2an o2y o2x vss vss nmos_lvt l=20n nfin=1  $ storage inverter, minimum
No2ap o2y o2x vdd vdd pmos_lvt l=20n nfin=1  $ storage inverter, minimum
Co2y o2y vss {0.15f*cspread}
No2bn q2 o2y vss vss nmos_lvt l=20n nfin=2  $ drives the word register input
No2bp q2 o2y vdd vdd pmos_lvt l=20n nfin=2  $ drives the word register input
Cq2 q2 vss {0.15f*cspread}
No2f1 o2x loadb q2 vss nmos_lvt l=20n nfin=1  $ feedback gate, minimum
No2f2 o2x load q2 vdd pmos_lvt l=20n nfin=1  $ feedback gate, minimum

* hold q1 from stage 6
No1m1 o1mx loadb s6b vss nmos_lvt l=20n nfin=1  $ master gate, minimum
No1m2 o1mx load s6b vdd pmos_lvt l=20n nfin=1  $ master gate, minimum
Co1mx o1mx vss {0.15f*cspread}
No1min o1my o1mx vss vss nmos_lvt l=20n nfin=1  $ master inverter, minimum
No1mip o1my o1mx vdd vdd pmos_lvt l=20n nfin=1  $ master inverter, minimum
Co1my o1my vss {0.15f*cspread}
No1s1 o1x load o1my vss nmos_lvt l=20n nfin=1  $ slave gate, minimum
No1s2 o1x loadb o1my vdd pmos_lvt l=20n nfin=1  $ slave gate, minimum
Co1x o1x vss {0.15f*cspread}
No1an o1y o1x vss vss nmos_lvt l=20n nfin=1  $ storage inverter, minimum
No1ap o1y o1x vdd vdd pmos_lvt l=20n nfin=1  $ storage inverter, minimum
Co1y o1y vss {0.15f*cspread}
No1bn q1 o1y vss vss nmos_lvt l=20n nfin=2  $ drives the word register input
No1bp q1 o1y vdd vdd pmos_lvt l=20n nfin=2  $ drives the word register input
Cq1 q1 vss {0.15f*cspread}
No1f1 o1x loadb q1 vss nmos_lvt l=20n nfin=1  $ feedback gate, minimum
No1f2 o1x load q1 vdd pmos_lvt l=20n nfin=1  $ feedback gate, minimum

* hold q0 from stage 7
No0m1 o0mx loadb s7b vss nmos_lvt l=20n nfin=1  $ master gate, minimum
No0m2 o0mx load s7b vdd pmos_lvt l=20n nfin=1  $ master gate, minimum
Co0mx o0mx vss {0.15f*cspread}
No0min o0my o0mx vss vss nmos_lvt l=20n nfin=1  $ master inverter, minimum
No0mip o0my o0mx vdd vdd pmos_lvt l=20n nfin=1  $ master inverter, minimum
Co0my o0my vss {0.15f*cspread}
No0s1 o0x load o0my vss nmos_lvt l=20n nfin=1  $ slave gate, minimum
No0s2 o0x loadb o0my vdd pmos_lvt l=20n nfin=1  $ slave gate, minimum
Co0x o0x vss {0.15f*cspread}
No0an o0y o0x vss vss nmos_lvt l=20n nfin=1  $ storage inverter, minimum
No0ap o0y o0x vdd vdd pmos_lvt l=20n nfin=1  $ storage inverter, minimum
Co0y o0y vss {0.15f*cspread}
No0bn q0 o0y vss vss nmos_lvt l=20n nfin=2  $ drives the word register input
No0bp q0 o0y vdd vdd pmos_lvt l=20n nfin=2  $ drives the word register input
Cq0 q0 vss {0.15f*cspread}
No0f1 o0x loadb q0 vss nmos_lvt l=20n nfin=1  $ feedback gate, minimum
No0f2 o0x load q0 vdd pmos_lvt l=20n nfin=1  $ feedback gate, minimum

.ends rx_demux8
