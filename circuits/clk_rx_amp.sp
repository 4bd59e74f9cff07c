* farpel forwarded clock amplifier

.subckt clk_rx_amp inp inn ck ckb vdd vss

* couple inp onto the self-biased first stage
Npccn inp gp inp vss nmos_lvt l=20n nfin=60  $ gate coupling, about 2.7 fF at zero bias against 0.6 fF at gp
Npccp inp gp inp vdd pmos_lvt l=20n nfin=60  $ gate coupling, about 2.7 fF at zero bias against 0.6 fF at gp
Cgp gp vss {0.15f*cspread}

* bias the first stage at its own trip point
Np1n ap gp vss vss nmos_lvt l=20n nfin=4  $ gain of about 4 at 8 GHz
Np1p ap gp vdd vdd pmos_lvt l=20n nfin=4  $ gain of about 4 at 8 GHz
Cap ap vss {0.15f*cspread}
Npf1n ap vdd pf1 vss nmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Npf1p ap vss pf1 vdd pmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Npf2n pf1 vdd pf2 vss nmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Npf2p pf1 vss pf2 vdd pmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Npf3n pf2 vdd pf3 vss nmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Npf3p pf2 vss pf3 vdd pmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Npf4n pf3 vdd gp vss nmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Npf4p pf3 vss gp vdd pmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Cpf1 pf1 vss {0.15f*cspread}
Cpf2 pf2 vss {0.15f*cspread}
Cpf3 pf3 vss {0.15f*cspread}

* amplify to full swing
Np2n bp ap vss vss nmos_lvt l=20n nfin=4  $ second gain stage, input sits at the trip point
Np2p bp ap vdd vdd pmos_lvt l=20n nfin=4  $ second gain stage, input sits at the trip point
Cbp bp vss {0.15f*cspread}
Np3n cp bp vss vss nmos_lvt l=20n nfin=4  $ limits, and drives the cross-coupled pair
Np3p cp bp vdd vdd pmos_lvt l=20n nfin=4  $ limits, and drives the cross-coupled pair
Ccp cp vss {0.15f*cspread}
Np4n dp cp vss vss nmos_lvt l=20n nfin=4  $ full-swing stage ahead of the taper
Np4p dp cp vdd vdd pmos_lvt l=20n nfin=4  $ full-swing stage ahead of the taper
Cdp dp vss {0.15f*cspread}

* drive the spine
Np5n ep dp vss vss nmos_lvt l=20n nfin=8  $ taper of about 3 into the driver
Np5p ep dp vdd vdd pmos_lvt l=20n nfin=9  $ taper of about 3 into the driver
Cep ep vss {0.15f*cspread}
Np6n ck ep vss vss nmos_lvt l=20n nfin=24  $ about 30 fF of spine and taps with 20 ps edges
Np6p ck ep vdd vdd pmos_lvt l=20n nfin=31  $ wider than 1.2 times the nmos to centre the ck duty cycle
Cck ck vss {0.15f*cspread}

* couple inn onto the self-biased first stage
Nnccn inn gn inn vss nmos_lvt l=20n nfin=60  $ gate coupling, about 2.7 fF at zero bias against 0.6 fF at gn
Nnccp inn gn inn vdd pmos_lvt l=20n nfin=60  $ gate coupling, about 2.7 fF at zero bias against 0.6 fF at gn
Cgn gn vss {0.15f*cspread}

* bias the first stage at its own trip point
Nn1n an gn vss vss nmos_lvt l=20n nfin=4  $ gain of about 4 at 8 GHz
Nn1p an gn vdd vdd pmos_lvt l=20n nfin=4  $ gain of about 4 at 8 GHz
Can an vss {0.15f*cspread}
Nnf1n an vdd nf1 vss nmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Nnf1p an vss nf1 vdd pmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Nnf2n nf1 vdd nf2 vss nmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Nnf2p nf1 vss nf2 vdd pmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Nnf3n nf2 vdd nf3 vss nmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Nnf3p nf2 vss nf3 vdd pmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Nnf4n nf3 vdd gn vss nmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Nnf4p nf3 vss gn vdd pmos_lvt l=20n nfin=1  $ four gate pairs in series, about 30 kohm of feedback
Cnf1 nf1 vss {0.15f*cspread}
Cnf2 nf2 vss {0.15f*cspread}
Cnf3 nf3 vss {0.15f*cspread}

* amplify to full swing
Nn2n bn an vss vss nmos_lvt l=20n nfin=4  $ second gain stage, input sits at the trip point
Nn2p bn an vdd vdd pmos_lvt l=20n nfin=4  $ second gain stage, input sits at the trip point
Cbn bn vss {0.15f*cspread}
Nn3n cn bn vss vss nmos_lvt l=20n nfin=4  $ limits, and drives the cross-coupled pair
Nn3p cn bn vdd vdd pmos_lvt l=20n nfin=4  $ limits, and drives the cross-coupled pair
Ccn cn vss {0.15f*cspread}
Nn4n dn cn vss vss nmos_lvt l=20n nfin=4  $ full-swing stage ahead of the taper
Nn4p dn cn vdd vdd pmos_lvt l=20n nfin=4  $ full-swing stage ahead of the taper
Cdn dn vss {0.15f*cspread}

* drive the spine
Nn5n en dn vss vss nmos_lvt l=20n nfin=8  $ taper of about 3 into the driver
Nn5p en dn vdd vdd pmos_lvt l=20n nfin=9  $ taper of about 3 into the driver
Cen en vss {0.15f*cspread}
Nn6n ckb en vss vss nmos_lvt l=20n nfin=24  $ about 30 fF of spine and taps with 20 ps edges
Nn6p ckb en vdd vdd pmos_lvt l=20n nfin=31  $ wider than 1.2 times the nmos to centre the ck duty cycle
Cckb ckb vss {0.15f*cspread}

* cross-couple the two sides once the swing is large
Nxc1n cn cp vss vss nmos_lvt l=20n nfin=1  $ a quarter of the stage, aligns without latching
Nxc1p cn cp vdd vdd pmos_lvt l=20n nfin=1  $ a quarter of the stage, aligns without latching
Nxc2n cp cn vss vss nmos_lvt l=20n nfin=1  $ a quarter of the stage, aligns without latching
Nxc2p cp cn vdd vdd pmos_lvt l=20n nfin=1  $ a quarter of the stage, aligns without latching
Nxd1n dn dp vss vss nmos_lvt l=20n nfin=2  $ half the stage, the swing here is already full
Nxd1p dn dp vdd vdd pmos_lvt l=20n nfin=2  $ half the stage, the swing here is already full
Nxd2n dp dn vss vss nmos_lvt l=20n nfin=2  $ half the stage, the swing here is already full
Nxd2p dp dn vdd vdd pmos_lvt l=20n nfin=2  $ half the stage, the swing here is already full

.ends clk_rx_amp
