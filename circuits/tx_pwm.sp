* tx_pwm: complement window generator

* buffer one code bit
.subckt tx_pwm_code code cb ct vdd vss
Ncbn cb code vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncbp cb code vdd vdd pmos_lvt l=20n nfin=2
Nctn ct cb vss vss nmos_lvt l=20n nfin=2
Nctp ct cb vdd vdd pmos_lvt l=20n nfin=2
Ccb cb vss {0.15f*cspread}
Cct ct vss {0.15f*cspread}
.ends tx_pwm_code

.subckt tx_pwm_code6 code cb ct vdd vss
Ncbn cb code vss vss nmos_lvt l=20n nfin=6  $ drives the switches of one bit on all four nodes
Ncbp cb code vdd vdd pmos_lvt l=20n nfin=6
Nctn ct cb vss vss nmos_lvt l=20n nfin=6
Nctp ct cb vdd vdd pmos_lvt l=20n nfin=6
Ccb cb vss {0.15f*cspread}
Cct ct vss {0.15f*cspread}
.ends tx_pwm_code6

* delay both phases by one stage
* The cross-couplers make each node pair switch together, so both lines take the mean
* of the rise and fall delays of a loaded node.
.subckt tx_pwm_stage3 in inb out outb vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=3  $ restores the edge after a loaded node
Np out in vdd vdd pmos_lvt l=20n nfin=3
Nbn outb inb vss vss nmos_lvt l=20n nfin=3
Nbp outb inb vdd vdd pmos_lvt l=20n nfin=3
Nkn out outb vss vss nmos_lvt l=20n nfin=1  $ a third of the driver
Nkp out outb vdd vdd pmos_lvt l=20n nfin=1
Nkbn outb out vss vss nmos_lvt l=20n nfin=1
Nkbp outb out vdd vdd pmos_lvt l=20n nfin=1
Cout out vss {0.15f*cspread}
Coutb outb vss {0.15f*cspread}
.ends tx_pwm_stage3

.subckt tx_pwm_stage4 in inb out outb vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=4  $ buffers the clock input
Np out in vdd vdd pmos_lvt l=20n nfin=4
Nbn outb inb vss vss nmos_lvt l=20n nfin=4
Nbp outb inb vdd vdd pmos_lvt l=20n nfin=4
Nkn out outb vss vss nmos_lvt l=20n nfin=1  $ a quarter of the driver
Nkp out outb vdd vdd pmos_lvt l=20n nfin=1
Nkbn outb out vss vss nmos_lvt l=20n nfin=1
Nkbp outb out vdd vdd pmos_lvt l=20n nfin=1
Cout out vss {0.15f*cspread}
Coutb outb vss {0.15f*cspread}
.ends tx_pwm_stage4

.subckt tx_pwm_stage6 in inb out outb vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=6  $ sets the delay of one load unit
Np out in vdd vdd pmos_lvt l=20n nfin=6
Nbn outb inb vss vss nmos_lvt l=20n nfin=6
Nbp outb inb vdd vdd pmos_lvt l=20n nfin=6
Nkn out outb vss vss nmos_lvt l=20n nfin=2  $ a third of the driver
Nkp out outb vdd vdd pmos_lvt l=20n nfin=2
Nkbn outb out vss vss nmos_lvt l=20n nfin=2
Nkbp outb out vdd vdd pmos_lvt l=20n nfin=2
Cout out vss {0.15f*cspread}
Coutb outb vss {0.15f*cspread}
.ends tx_pwm_stage6

.subckt tx_pwm_stage12 in inb out outb vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=12  $ drives the ckr and ckc selectors
Np out in vdd vdd pmos_lvt l=20n nfin=12
Nbn outb inb vss vss nmos_lvt l=20n nfin=12
Nbp outb inb vdd vdd pmos_lvt l=20n nfin=12
Nkn out outb vss vss nmos_lvt l=20n nfin=3  $ a quarter of the driver, aligns the selector inputs
Nkp out outb vdd vdd pmos_lvt l=20n nfin=3
Nkbn outb out vss vss nmos_lvt l=20n nfin=3
Nkbp outb out vdd vdd pmos_lvt l=20n nfin=3
Cout out vss {0.15f*cspread}
Coutb outb vss {0.15f*cspread}
.ends tx_pwm_stage12

* switch a gate load onto a line node
* A load that is off is parked at vss. Left floating, it would keep the voltage it had
* when its switch opened and make the delay depend on the code before.
.subckt tx_pwm_load2 node sel selb vdd vss
Nsn node sel load vss nmos_lvt l=20n nfin=2  $ one unit, the bits are copies of it
Nsp node selb load vdd pmos_lvt l=20n nfin=2
Nz load selb vss vss nmos_lvt l=20n nfin=1  $ parks the load at vss while the switch is off
Ncn vss load vss vss nmos_lvt l=20n nfin=2  $ gate load
Ncp vdd load vdd vdd pmos_lvt l=20n nfin=2
Cload load vss {0.15f*cspread}
.ends tx_pwm_load2

* load one node with bits 2 to 4
* Each bit is made of copies of one unit, wire load included, so that its weight is
* binary. Bits 2 to 4 are spread evenly over four alike nodes, so a difference between
* the nodes scales every bit alike and the carries stay even.
.subckt tx_pwm_node node ct4 ct3 ct2 cb4 cb3 cb2 vdd vss
Xbit2 node ct2 cb2 vdd vss tx_pwm_load2
Xbit3_1 node ct3 cb3 vdd vss tx_pwm_load2
Xbit3_2 node ct3 cb3 vdd vss tx_pwm_load2
Xbit4_1 node ct4 cb4 vdd vss tx_pwm_load2
Xbit4_2 node ct4 cb4 vdd vss tx_pwm_load2
Xbit4_3 node ct4 cb4 vdd vss tx_pwm_load2
Xbit4_4 node ct4 cb4 vdd vss tx_pwm_load2
.ends tx_pwm_node

* delay both phases through ten stages
.subckt tx_pwm_line ck ckb ct4 ct3 ct2 ct1 ct0 cb4 cb3 cb2 cb1 cb0 out outb vdd vss
Xs1 ck ckb n1 nb1 vdd vss tx_pwm_stage4

Xs2 n1 nb1 n2 nb2 vdd vss tx_pwm_stage6
Xl2 n2 ct4 ct3 ct2 cb4 cb3 cb2 vdd vss tx_pwm_node
Xlb2 nb2 ct4 ct3 ct2 cb4 cb3 cb2 vdd vss tx_pwm_node
Xl2_1 n2 ct1 cb1 vdd vss tx_pwm_load2  $ bit 1
Xlb2_1 nb2 ct1 cb1 vdd vss tx_pwm_load2
Xs3 n2 nb2 n3 nb3 vdd vss tx_pwm_stage3

Xs4 n3 nb3 n4 nb4 vdd vss tx_pwm_stage6
Xl4 n4 ct4 ct3 ct2 cb4 cb3 cb2 vdd vss tx_pwm_node
Xlb4 nb4 ct4 ct3 ct2 cb4 cb3 cb2 vdd vss tx_pwm_node
Xl4_0 n4 ct0 cb0 vdd vss tx_pwm_load2  $ bit 0
Xlb4_0 nb4 ct0 cb0 vdd vss tx_pwm_load2
Xs5 n4 nb4 n5 nb5 vdd vss tx_pwm_stage3

Xs6 n5 nb5 n6 nb6 vdd vss tx_pwm_stage6
Xl6 n6 ct4 ct3 ct2 cb4 cb3 cb2 vdd vss tx_pwm_node
Xlb6 nb6 ct4 ct3 ct2 cb4 cb3 cb2 vdd vss tx_pwm_node
Xl6_1 n6 ct1 cb1 vdd vss tx_pwm_load2  $ bit 1
Xlb6_1 nb6 ct1 cb1 vdd vss tx_pwm_load2
Xs7 n6 nb6 n7 nb7 vdd vss tx_pwm_stage3

Xs8 n7 nb7 n8 nb8 vdd vss tx_pwm_stage6
Xl8 n8 ct4 ct3 ct2 cb4 cb3 cb2 vdd vss tx_pwm_node
Xlb8 nb8 ct4 ct3 ct2 cb4 cb3 cb2 vdd vss tx_pwm_node
Xs9 n8 nb8 n9 nb9 vdd vss tx_pwm_stage3

Xs10 n9 nb9 out outb vdd vss tx_pwm_stage12
.ends tx_pwm_line

* select a while sel is high and b while it is low
.subckt tx_pwm_select a b sel selb out vdd vss
Nan out a s vss nmos_lvt l=20n nfin=6  $ two high in every branch, so ckr and ckc leave alike
Nsn s sel vss vss nmos_lvt l=20n nfin=6
Nap out a u vdd pmos_lvt l=20n nfin=7  $ one fin more than the nmos matches the edges
Nsp u selb vdd vdd pmos_lvt l=20n nfin=7
Nbn out b t vss nmos_lvt l=20n nfin=6
Ntn t selb vss vss nmos_lvt l=20n nfin=6
Nbp out b v vdd pmos_lvt l=20n nfin=7
Ntp v sel vdd vdd pmos_lvt l=20n nfin=7
Cout out vss {0.15f*cspread}
Cs s vss {0.15f*cspread}
Cu u vss {0.15f*cspread}
Ct t vss {0.15f*cspread}
Cv v vss {0.15f*cspread}
.ends tx_pwm_select

* drive one output
.subckt tx_pwm_output a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=10  $ drives two tx_mux2 inverters, about 3.2 fF
Np y a vdd vdd pmos_lvt l=20n nfin=10
Cy y vss {0.15f*cspread}
.ends tx_pwm_output

.subckt tx_pwm ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb ckc ckcb vdd vss

* buffer the code bits
Xcode0 code0 cb0 ct0 vdd vss tx_pwm_code
Xcode1 code1 cb1 ct1 vdd vss tx_pwm_code
Xcode2 code2 cb2 ct2 vdd vss tx_pwm_code
Xcode3 code3 cb3 ct3 vdd vss tx_pwm_code6
Xcode4 code4 cb4 ct4 vdd vss tx_pwm_code6

* flag nonzero codes
Nenn0 en_s0 cb0 vss vss nmos_lvt l=20n nfin=3  $ static NAND of the inverted bits, five high
Nenn1 en_s1 cb1 en_s0 vss nmos_lvt l=20n nfin=3
Nenn2 en_s2 cb2 en_s1 vss nmos_lvt l=20n nfin=3
Nenn3 en_s3 cb3 en_s2 vss nmos_lvt l=20n nfin=3
Nenn4 en cb4 en_s3 vss nmos_lvt l=20n nfin=3
Nenp0 en cb0 vdd vdd pmos_lvt l=20n nfin=2  $ one leg lifts en within 50 ps
Nenp1 en cb1 vdd vdd pmos_lvt l=20n nfin=2
Nenp2 en cb2 vdd vdd pmos_lvt l=20n nfin=2
Nenp3 en cb3 vdd vdd pmos_lvt l=20n nfin=2
Nenp4 en cb4 vdd vdd pmos_lvt l=20n nfin=2
Nenbn enb en vss vss nmos_lvt l=20n nfin=2  $ static, drives two selects
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=2
Cen_s0 en_s0 vss {0.15f*cspread}
Cen_s1 en_s1 vss {0.15f*cspread}
Cen_s2 en_s2 vss {0.15f*cspread}
Cen_s3 en_s3 vss {0.15f*cspread}
Cen en vss {0.15f*cspread}
Cenb enb vss {0.15f*cspread}

* delay ck8 and ck8b through the switched loads
Xdelay ck8 ck8b ct4 ct3 ct2 ct1 ct0 cb4 cb3 cb2 cb1 cb0 d10 db10 vdd vss tx_pwm_line

* copy the line with every switch held off
Xreplica ck8 ck8b vss vss vss vss vss vdd vdd vdd vdd vdd r10 rb10 vdd vss tx_pwm_line

* take ckr from the replica line
* Every output node has one live and one idle two-high branch, so r10 and d10 see
* equal loads and ckr and ckc leave through identical stages.
Xkn r10 d10 vdd vss kn vdd vss tx_pwm_select
Xkbn rb10 db10 vdd vss kbn vdd vss tx_pwm_select

* take ckc from the delayed line, or from the replica at code 0
* At code 0 ckc and ckr come from the same node, so no window opens whatever the
* mismatch between the two lines.
Xkc d10 r10 en enb kc vdd vss tx_pwm_select
Xkbc db10 rb10 en enb kbc vdd vss tx_pwm_select

* drive the outputs
Xckr kn ckr vdd vss tx_pwm_output
Xckrb kbn ckrb vdd vss tx_pwm_output
Xckc kc ckc vdd vss tx_pwm_output
Xckcb kbc ckcb vdd vss tx_pwm_output
.ends tx_pwm
