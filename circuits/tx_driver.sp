* tx_driver: tri-state line driver

.subckt tx_driver inp inn oe oeb padp padn vdd vss

* padp pre-driver
Ninv1n_p a1_p inp vss vss nmos_lvt l=20n nfin=20  $ input stage, about 2.5 fF on inp
Ninv1p_p a1_p inp vdd vdd pmos_lvt l=20n nfin=24  $ input stage, about 2.5 fF on inp
Ninv2n_p a2_p a1_p vss vss nmos_lvt l=20n nfin=40  $ fanout 2 into the gate stage
Ninv2p_p a2_p a1_p vdd vdd pmos_lvt l=20n nfin=48  $ fanout 2 into the gate stage

* padp gate drive
Nnand_pi_p gp_p a2_p vdd vdd pmos_lvt l=20n nfin=36  $ turns the pull-up off before the pull-down comes on
Nnand_po_p gp_p oe vdd vdd pmos_lvt l=20n nfin=4  $ holds gp_p high when disabled, static
Nnand_ni_p gp_p a2_p nand_mid_p vss nmos_lvt l=20n nfin=40  $ series pair pulls gp_p (8 fF) down in about 6 ps
Nnand_no_p nand_mid_p oe vss vss nmos_lvt l=20n nfin=48  $ static enable, wider to hide it in the stack
Nnor_ni_p gn_p a2_p vss vss nmos_lvt l=20n nfin=28  $ turns the pull-down off before the pull-up comes on
Nnor_no_p gn_p oeb vss vss nmos_lvt l=20n nfin=4  $ holds gn_p low when disabled, static
Nnor_pi_p gn_p a2_p nor_mid_p vdd pmos_lvt l=20n nfin=56  $ series pair lifts gn_p (6.5 fF) in about 6 ps
Nnor_po_p nor_mid_p oeb vdd vdd pmos_lvt l=20n nfin=64  $ static enable, wider to hide it in the stack

* padp output stage
Nout_pp padp gp_p vdd vdd pmos_lvt l=20n nfin=190  $ 61 ohm at padp = vdd/2
Nout_np padp gn_p vss vss nmos_lvt l=20n nfin=155  $ 60 ohm at padp = vdd/2

* padn pre-driver
Ninv1n_n a1_n inn vss vss nmos_lvt l=20n nfin=20  $ input stage, about 2.5 fF on inn
Ninv1p_n a1_n inn vdd vdd pmos_lvt l=20n nfin=24  $ input stage, about 2.5 fF on inn
Ninv2n_n a2_n a1_n vss vss nmos_lvt l=20n nfin=40  $ fanout 2 into the gate stage
Ninv2p_n a2_n a1_n vdd vdd pmos_lvt l=20n nfin=48  $ fanout 2 into the gate stage

* padn gate drive
Nnand_pi_n gp_n a2_n vdd vdd pmos_lvt l=20n nfin=36  $ turns the pull-up off before the pull-down comes on
Nnand_po_n gp_n oe vdd vdd pmos_lvt l=20n nfin=4  $ holds gp_n high when disabled, static
Nnand_ni_n gp_n a2_n nand_mid_n vss nmos_lvt l=20n nfin=40  $ series pair pulls gp_n (8 fF) down in about 6 ps
Nnand_no_n nand_mid_n oe vss vss nmos_lvt l=20n nfin=48  $ static enable, wider to hide it in the stack
Nnor_ni_n gn_n a2_n vss vss nmos_lvt l=20n nfin=28  $ turns the pull-down off before the pull-up comes on
Nnor_no_n gn_n oeb vss vss nmos_lvt l=20n nfin=4  $ holds gn_n low when disabled, static
Nnor_pi_n gn_n a2_n nor_mid_n vdd pmos_lvt l=20n nfin=56  $ series pair lifts gn_n (6.5 fF) in about 6 ps
Nnor_po_n nor_mid_n oeb vdd vdd pmos_lvt l=20n nfin=64  $ static enable, wider to hide it in the stack

* padn output stage
Nout_pn padn gp_n vdd vdd pmos_lvt l=20n nfin=190  $ 61 ohm at padn = vdd/2
Nout_nn padn gn_n vss vss nmos_lvt l=20n nfin=155  $ 60 ohm at padn = vdd/2

* wire loads
Ca1_p a1_p vss {0.15f*cspread}
Ca2_p a2_p vss {0.15f*cspread}
Cgp_p gp_p vss {0.15f*cspread}
Cgn_p gn_p vss {0.15f*cspread}
Cnand_mid_p nand_mid_p vss {0.15f*cspread}
Cnor_mid_p nor_mid_p vss {0.15f*cspread}
Cpadp padp vss {0.15f*cspread}
Ca1_n a1_n vss {0.15f*cspread}
Ca2_n a2_n vss {0.15f*cspread}
Cgp_n gp_n vss {0.15f*cspread}
Cgn_n gn_n vss {0.15f*cspread}
Cnand_mid_n nand_mid_n vss {0.15f*cspread}
Cnor_mid_n nor_mid_n vss {0.15f*cspread}
Cpadn padn vss {0.15f*cspread}
.ends tx_driver
