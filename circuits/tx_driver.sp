* tx_driver: tri-state line driver

* pass one input to an output gate while enabled
* The driver has no gain stage. A gate stage restores every pulse it passes to full swing
* and drops the shorter ones, so a short complement from tx_mux2 would never reach the pad.
.subckt tx_driver_pass a y en enb vdd vss
Nn y en a vss nmos_lvt l=20n nfin=48  $ about 100 ohm with the pmos, 1 ps into an 8 fF gate
Np y enb a vdd pmos_lvt l=20n nfin=48
.ends tx_driver_pass

.subckt tx_driver inp inn oe oeb padp padn vdd vss

* padp, its gates from inn
Xpup inn gp_p oe oeb vdd vss tx_driver_pass
Xpdn inn gn_p oe oeb vdd vss tx_driver_pass
Noff_pp gp_p oe vdd vdd pmos_lvt l=20n nfin=4  $ holds the pull-up off while disabled, static
Noff_np gn_p oeb vss vss nmos_lvt l=20n nfin=4  $ holds the pull-down off while disabled, static
Nout_pp padp gp_p vdd vdd pmos_lvt l=20n nfin=190  $ 61 ohm at padp = vdd/2
Nout_np padp gn_p vss vss nmos_lvt l=20n nfin=155  $ 60 ohm at padp = vdd/2

* padn, its gates from inp
Xnup inp gp_n oe oeb vdd vss tx_driver_pass
Xndn inp gn_n oe oeb vdd vss tx_driver_pass
Noff_pn gp_n oe vdd vdd pmos_lvt l=20n nfin=4
Noff_nn gn_n oeb vss vss nmos_lvt l=20n nfin=4
Nout_pn padn gp_n vdd vdd pmos_lvt l=20n nfin=190  $ 61 ohm at padn = vdd/2
Nout_nn padn gn_n vss vss nmos_lvt l=20n nfin=155  $ 60 ohm at padn = vdd/2

* wire loads
Cgp_p gp_p vss {0.15f*cspread}
Cgn_p gn_p vss {0.15f*cspread}
Cpadp padp vss {0.15f*cspread}
Cgp_n gp_n vss {0.15f*cspread}
Cgn_n gn_n vss {0.15f*cspread}
Cpadn padn vss {0.15f*cspread}
.ends tx_driver
