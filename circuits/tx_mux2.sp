* tx_mux2: half-rate mux with complement window

.subckt tx_mux2 even odd ckr ckrb p pb outp outn vdd vss

* buffer the selects and the latch clock
* Every select port sees the same two inverter gates, so tx_pwm drives four
* equal loads and ckr and p stay aligned inside the mux.
Nselr_n r ckrb vss vss nmos_lvt l=20n nfin=4  $ drives four phase-gate inputs, about 2 fF
Nselr_p r ckrb vdd vdd pmos_lvt l=20n nfin=4  $ same strength as the nmos
Nselrb_n rb ckr vss vss nmos_lvt l=20n nfin=4  $ drives four phase-gate inputs, about 2 fF
Nselrb_p rb ckr vdd vdd pmos_lvt l=20n nfin=4  $ same strength as the nmos
Nselq_n q pb vss vss nmos_lvt l=20n nfin=4  $ drives four phase-gate inputs, about 2 fF
Nselq_p q pb vdd vdd pmos_lvt l=20n nfin=4  $ same strength as the nmos
Nselqb_n qb p vss vss nmos_lvt l=20n nfin=4  $ drives four phase-gate inputs, about 2 fF
Nselqb_p qb p vdd vdd pmos_lvt l=20n nfin=4  $ same strength as the nmos
Nlk_n lk ckrb vss vss nmos_lvt l=20n nfin=4  $ clocks four latches, second load on ckrb
Nlk_p lk ckrb vdd vdd pmos_lvt l=20n nfin=4  $ same strength as the nmos
Nlkb_n lkb ckr vss vss nmos_lvt l=20n nfin=4  $ clocks three latches, second load on ckr
Nlkb_p lkb ckr vdd vdd pmos_lvt l=20n nfin=4  $ same strength as the nmos
Ndumq_n dumq pb vss vss nmos_lvt l=20n nfin=4  $ second load on pb, matches ckrb
Ndumq_p dumq pb vdd vdd pmos_lvt l=20n nfin=4  $ same strength as the nmos
Ndumqb_n dumqb p vss vss nmos_lvt l=20n nfin=4  $ second load on p, matches ckr
Ndumqb_p dumqb p vdd vdd pmos_lvt l=20n nfin=4  $ same strength as the nmos

* retime even to e1 (held while ckr is high) and e2 (held while ckr is low)
Nhe1_p1 he1_a even vdd vdd pmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nhe1_n1 he1_a lk he1_s1 vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nhe1_n2 he1_s1 even vss vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nhe1_p2 he1q he1_a vdd vdd pmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nhe1_n3 he1q lk he1_s2 vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nhe1_n4 he1_s2 he1_a vss vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nle1_p1 le1_a he1q vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nle1_n1 le1_a lkb le1_s1 vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nle1_n2 le1_s1 he1q vss vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nle1_p2 e1 le1_a vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nle1_n3 e1 lkb le1_s2 vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nle1_n4 le1_s2 le1_a vss vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nhe2_p1 he2_a e1 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nhe2_n1 he2_a lk he2_s1 vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nhe2_n2 he2_s1 e1 vss vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nhe2_p2 e2 he2_a vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nhe2_n3 e2 lk he2_s2 vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nhe2_n4 he2_s2 he2_a vss vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock

* retime odd to o1 (held while ckr is low) and o2 (held while ckr is high)
Nho1_p1 ho1_a odd vdd vdd pmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nho1_n1 ho1_a lk ho1_s1 vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nho1_n2 ho1_s1 odd vss vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nho1_p2 ho1q ho1_a vdd vdd pmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nho1_n3 ho1q lk ho1_s2 vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nho1_n4 ho1_s2 ho1_a vss vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nlo1_p1 lo1_a ho1q vdd vdd pmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nlo1_n1 lo1_a lkb lo1_s1 vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nlo1_n2 lo1_s1 ho1q vss vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nlo1_p2 lo1q lo1_a vdd vdd pmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nlo1_n3 lo1q lkb lo1_s2 vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nlo1_n4 lo1_s2 lo1_a vss vss nmos_lvt l=20n nfin=2  $ same cell as the latches that drive the phase gates
Nho2_p1 ho2_a lo1q vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nho2_n1 ho2_a lk ho2_s1 vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nho2_n2 ho2_s1 lo1q vss vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nho2_p2 o1 ho2_a vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nho2_n3 o1 lk ho2_s2 vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nho2_n4 ho2_s2 ho2_a vss vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nlo2_p1 lo2_a o1 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nlo2_n1 lo2_a lkb lo2_s1 vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nlo2_n2 lo2_s1 o1 vss vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nlo2_p2 o2 lo2_a vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nlo2_n3 o2 lkb lo2_s2 vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock
Nlo2_n4 lo2_s2 lo2_a vss vss nmos_lvt l=20n nfin=2  $ 2 fins settle the phase-gate inputs 20 ps after the clock

* complement the retimed bits
Ne1n_n e1n e1 vss vss nmos_lvt l=20n nfin=2  $ drives two phase-gate inputs
Ne1n_p e1n e1 vdd vdd pmos_lvt l=20n nfin=2  $ same strength as the nmos
Ne2n_n e2n e2 vss vss nmos_lvt l=20n nfin=2  $ drives two phase-gate inputs
Ne2n_p e2n e2 vdd vdd pmos_lvt l=20n nfin=2  $ same strength as the nmos
No1n_n o1n o1 vss vss nmos_lvt l=20n nfin=2  $ drives two phase-gate inputs
No1n_p o1n o1 vdd vdd pmos_lvt l=20n nfin=2  $ same strength as the nmos
No2n_n o2n o2 vss vss nmos_lvt l=20n nfin=2  $ drives two phase-gate inputs
No2n_p o2n o2 vdd vdd pmos_lvt l=20n nfin=2  $ same strength as the nmos

* gate each state of (ckr, p) onto both sides
* At a ckr edge p opens with it, so the output moves from one phase gate to the
* complement gate of the same bit whether the next bit repeats or toggles.
* pass the even bit while ckr is high and p low
Nkpa_na kpa r kpa_m1 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpa_nb kpa_m1 qb kpa_m2 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpa_nc kpa_m2 e1 vss vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpa_pa kpa r vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkpa_pb kpa qb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkpa_pc kpa e1 vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkna_na kna r kna_m1 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkna_nb kna_m1 qb kna_m2 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkna_nc kna_m2 e1n vss vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkna_pa kna r vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkna_pb kna qb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkna_pc kna e1n vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
* pass the complement of the odd bit while ckr and p are high
Nkpb_na kpb r kpb_m1 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpb_nb kpb_m1 q kpb_m2 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpb_nc kpb_m2 o2n vss vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpb_pa kpb r vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkpb_pb kpb q vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkpb_pc kpb o2n vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nknb_na knb r knb_m1 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nknb_nb knb_m1 q knb_m2 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nknb_nc knb_m2 o2 vss vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nknb_pa knb r vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nknb_pb knb q vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nknb_pc knb o2 vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
* pass the odd bit while ckr and p are low
Nkpc_na kpc rb kpc_m1 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpc_nb kpc_m1 qb kpc_m2 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpc_nc kpc_m2 o1 vss vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpc_pa kpc rb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkpc_pb kpc qb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkpc_pc kpc o1 vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nknc_na knc rb knc_m1 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nknc_nb knc_m1 qb knc_m2 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nknc_nc knc_m2 o1n vss vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nknc_pa knc rb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nknc_pb knc qb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nknc_pc knc o1n vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
* pass the complement of the even bit while ckr is low and p high
Nkpd_na kpd rb kpd_m1 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpd_nb kpd_m1 q kpd_m2 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpd_nc kpd_m2 e2n vss vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nkpd_pa kpd rb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkpd_pb kpd q vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nkpd_pc kpd e2n vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nknd_na knd rb knd_m1 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nknd_nb knd_m1 q knd_m2 vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nknd_nc knd_m2 e2 vss vss nmos_lvt l=20n nfin=6  $ three in series, three times the pmos
Nknd_pa knd rb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nknd_pb knd q vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input
Nknd_pc knd e2 vdd vdd pmos_lvt l=20n nfin=2  $ drives one NAND2 input

* merge the phases into x (NOT outp) and xb (NOT outn)
Nhp_na hp kpa hp_m vss nmos_lvt l=20n nfin=4  $ two in series, twice the pmos
Nhp_nb hp_m kpb vss vss nmos_lvt l=20n nfin=4  $ two in series, twice the pmos
Nhp_pa hp kpa vdd vdd pmos_lvt l=20n nfin=2  $ drives one NOR2 input
Nhp_pb hp kpb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NOR2 input
Nlp_na lp kpc lp_m vss nmos_lvt l=20n nfin=4  $ two in series, twice the pmos
Nlp_nb lp_m kpd vss vss nmos_lvt l=20n nfin=4  $ two in series, twice the pmos
Nlp_pa lp kpc vdd vdd pmos_lvt l=20n nfin=2  $ drives one NOR2 input
Nlp_pb lp kpd vdd vdd pmos_lvt l=20n nfin=2  $ drives one NOR2 input
Nmp_pa x hp mp_m vdd pmos_lvt l=20n nfin=6  $ two in series, twice the nmos
Nmp_pb mp_m lp vdd vdd pmos_lvt l=20n nfin=6  $ two in series, twice the nmos
Nmp_na x hp vss vss nmos_lvt l=20n nfin=3  $ drives the output inverter
Nmp_nb x lp vss vss nmos_lvt l=20n nfin=3  $ drives the output inverter
Nhn_na hn kna hn_m vss nmos_lvt l=20n nfin=4  $ two in series, twice the pmos
Nhn_nb hn_m knb vss vss nmos_lvt l=20n nfin=4  $ two in series, twice the pmos
Nhn_pa hn kna vdd vdd pmos_lvt l=20n nfin=2  $ drives one NOR2 input
Nhn_pb hn knb vdd vdd pmos_lvt l=20n nfin=2  $ drives one NOR2 input
Nln_na ln knc ln_m vss nmos_lvt l=20n nfin=4  $ two in series, twice the pmos
Nln_nb ln_m knd vss vss nmos_lvt l=20n nfin=4  $ two in series, twice the pmos
Nln_pa ln knc vdd vdd pmos_lvt l=20n nfin=2  $ drives one NOR2 input
Nln_pb ln knd vdd vdd pmos_lvt l=20n nfin=2  $ drives one NOR2 input
Nmn_pa xb hn mn_m vdd pmos_lvt l=20n nfin=6  $ two in series, twice the nmos
Nmn_pb mn_m ln vdd vdd pmos_lvt l=20n nfin=6  $ two in series, twice the nmos
Nmn_na xb hn vss vss nmos_lvt l=20n nfin=3  $ drives the output inverter
Nmn_nb xb ln vss vss nmos_lvt l=20n nfin=3  $ drives the output inverter

* align x and xb
* On every edge the rising output follows a phase gate that opens and the
* falling one a gate that closes, which is about 9 ps faster. Tie x and xb
* with a cross-coupled pair so the late side follows the early one. Six fins
* would latch x and xb.
Nccp_n xb x vss vss nmos_lvt l=20n nfin=3  $ about the NOR2 nmos, pulls the late side along
Nccp_p xb x vdd vdd pmos_lvt l=20n nfin=3  $ same strength as the nmos
Nccn_n x xb vss vss nmos_lvt l=20n nfin=3  $ about the NOR2 nmos, pulls the late side along
Nccn_p x xb vdd vdd pmos_lvt l=20n nfin=3  $ same strength as the nmos

* drive the outputs
Noutp_n outp x vss vss nmos_lvt l=20n nfin=12  $ drives the tx_driver input, 2.6 fF
Noutp_p outp x vdd vdd pmos_lvt l=20n nfin=12  $ same strength as the nmos
Noutn_n outn xb vss vss nmos_lvt l=20n nfin=12  $ drives the tx_driver input, 2.6 fF
Noutn_p outn xb vdd vdd pmos_lvt l=20n nfin=12  $ same strength as the nmos

* add the wire loads
Cr r vss {0.15f*cspread}
Crb rb vss {0.15f*cspread}
Cq q vss {0.15f*cspread}
Cqb qb vss {0.15f*cspread}
Clk lk vss {0.15f*cspread}
Clkb lkb vss {0.15f*cspread}
Cdumq dumq vss {0.15f*cspread}
Cdumqb dumqb vss {0.15f*cspread}
Che1_a he1_a vss {0.15f*cspread}
Che1_s1 he1_s1 vss {0.15f*cspread}
Che1_s2 he1_s2 vss {0.15f*cspread}
Che1q he1q vss {0.15f*cspread}
Cle1_a le1_a vss {0.15f*cspread}
Cle1_s1 le1_s1 vss {0.15f*cspread}
Cle1_s2 le1_s2 vss {0.15f*cspread}
Ce1 e1 vss {0.15f*cspread}
Che2_a he2_a vss {0.15f*cspread}
Che2_s1 he2_s1 vss {0.15f*cspread}
Che2_s2 he2_s2 vss {0.15f*cspread}
Ce2 e2 vss {0.15f*cspread}
Cho1_a ho1_a vss {0.15f*cspread}
Cho1_s1 ho1_s1 vss {0.15f*cspread}
Cho1_s2 ho1_s2 vss {0.15f*cspread}
Cho1q ho1q vss {0.15f*cspread}
Clo1_a lo1_a vss {0.15f*cspread}
Clo1_s1 lo1_s1 vss {0.15f*cspread}
Clo1_s2 lo1_s2 vss {0.15f*cspread}
Clo1q lo1q vss {0.15f*cspread}
Cho2_a ho2_a vss {0.15f*cspread}
Cho2_s1 ho2_s1 vss {0.15f*cspread}
Cho2_s2 ho2_s2 vss {0.15f*cspread}
Co1 o1 vss {0.15f*cspread}
Clo2_a lo2_a vss {0.15f*cspread}
Clo2_s1 lo2_s1 vss {0.15f*cspread}
Clo2_s2 lo2_s2 vss {0.15f*cspread}
Co2 o2 vss {0.15f*cspread}
Ce1n e1n vss {0.15f*cspread}
Ce2n e2n vss {0.15f*cspread}
Co1n o1n vss {0.15f*cspread}
Co2n o2n vss {0.15f*cspread}
Ckpa_m1 kpa_m1 vss {0.15f*cspread}
Ckpa_m2 kpa_m2 vss {0.15f*cspread}
Ckpa kpa vss {0.15f*cspread}
Ckna_m1 kna_m1 vss {0.15f*cspread}
Ckna_m2 kna_m2 vss {0.15f*cspread}
Ckna kna vss {0.15f*cspread}
Ckpb_m1 kpb_m1 vss {0.15f*cspread}
Ckpb_m2 kpb_m2 vss {0.15f*cspread}
Ckpb kpb vss {0.15f*cspread}
Cknb_m1 knb_m1 vss {0.15f*cspread}
Cknb_m2 knb_m2 vss {0.15f*cspread}
Cknb knb vss {0.15f*cspread}
Ckpc_m1 kpc_m1 vss {0.15f*cspread}
Ckpc_m2 kpc_m2 vss {0.15f*cspread}
Ckpc kpc vss {0.15f*cspread}
Cknc_m1 knc_m1 vss {0.15f*cspread}
Cknc_m2 knc_m2 vss {0.15f*cspread}
Cknc knc vss {0.15f*cspread}
Ckpd_m1 kpd_m1 vss {0.15f*cspread}
Ckpd_m2 kpd_m2 vss {0.15f*cspread}
Ckpd kpd vss {0.15f*cspread}
Cknd_m1 knd_m1 vss {0.15f*cspread}
Cknd_m2 knd_m2 vss {0.15f*cspread}
Cknd knd vss {0.15f*cspread}
Chp_m hp_m vss {0.15f*cspread}
Chp hp vss {0.15f*cspread}
Clp_m lp_m vss {0.15f*cspread}
Clp lp vss {0.15f*cspread}
Cmp_m mp_m vss {0.15f*cspread}
Cx x vss {0.15f*cspread}
Chn_m hn_m vss {0.15f*cspread}
Chn hn vss {0.15f*cspread}
Cln_m ln_m vss {0.15f*cspread}
Cln ln vss {0.15f*cspread}
Cmn_m mn_m vss {0.15f*cspread}
Cxb xb vss {0.15f*cspread}
Coutp outp vss {0.15f*cspread}
Coutn outn vss {0.15f*cspread}
.ends tx_mux2
