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

* delay both phases by one stage
* The cross-couplers make each node pair switch together, so both lines take the mean
* of the rise and fall delays of a loaded node.
.subckt tx_pwm_stage2 in inb out outb vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2  $ weak driver, the load on out sets the delay
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nbn outb inb vss vss nmos_lvt l=20n nfin=2
Nbp outb inb vdd vdd pmos_lvt l=20n nfin=2
Nkn out outb vss vss nmos_lvt l=20n nfin=1  $ averages the rise and fall of the loaded node
Nkp out outb vdd vdd pmos_lvt l=20n nfin=1
Nkbn outb out vss vss nmos_lvt l=20n nfin=1
Nkbp outb out vdd vdd pmos_lvt l=20n nfin=1
Cout out vss {0.15f*cspread}
Coutb outb vss {0.15f*cspread}
.ends tx_pwm_stage2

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

.subckt tx_pwm_stage5 in inb out outb vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=5  $ strong driver keeps the bit 0 step near 1 ps
Np out in vdd vdd pmos_lvt l=20n nfin=5
Nbn outb inb vss vss nmos_lvt l=20n nfin=5
Nbp outb inb vdd vdd pmos_lvt l=20n nfin=5
Nkn out outb vss vss nmos_lvt l=20n nfin=2  $ a third of the driver
Nkp out outb vdd vdd pmos_lvt l=20n nfin=2
Nkbn outb out vss vss nmos_lvt l=20n nfin=2
Nkbp outb out vdd vdd pmos_lvt l=20n nfin=2
Cout out vss {0.15f*cspread}
Coutb outb vss {0.15f*cspread}
.ends tx_pwm_stage5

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
Nsn node sel load vss nmos_lvt l=20n nfin=2  $ switch and gate load set the bit weight
Nsp node selb load vdd pmos_lvt l=20n nfin=2
Nz load selb vss vss nmos_lvt l=20n nfin=1  $ parks the load at vss while the switch is off
Ncn vss load vss vss nmos_lvt l=20n nfin=2  $ gate load
Ncp vdd load vdd vdd pmos_lvt l=20n nfin=2
Cload load vss {0.15f*cspread}
.ends tx_pwm_load2

.subckt tx_pwm_load4 node sel selb vdd vss
Nsn node sel load vss nmos_lvt l=20n nfin=4  $ switch and gate load set the bit weight
Nsp node selb load vdd pmos_lvt l=20n nfin=4
Nz load selb vss vss nmos_lvt l=20n nfin=1  $ parks the load at vss while the switch is off
Ncn vss load vss vss nmos_lvt l=20n nfin=4  $ gate load
Ncp vdd load vdd vdd pmos_lvt l=20n nfin=4
Cload load vss {0.15f*cspread}
.ends tx_pwm_load4

.subckt tx_pwm_load7 node sel selb vdd vss
Nsn node sel load vss nmos_lvt l=20n nfin=7  $ switch and gate load set the bit weight
Nsp node selb load vdd pmos_lvt l=20n nfin=7
Nz load selb vss vss nmos_lvt l=20n nfin=1  $ parks the load at vss while the switch is off
Ncn vss load vss vss nmos_lvt l=20n nfin=7  $ gate load
Ncp vdd load vdd vdd pmos_lvt l=20n nfin=7
Cload load vss {0.15f*cspread}
.ends tx_pwm_load7

.subckt tx_pwm_load7trim node sel selb vdd vss
Nsn node sel load vss nmos_lvt l=20n nfin=7  $ switch and gate load set the bit weight
Nsp node selb load vdd pmos_lvt l=20n nfin=7
Nz load selb vss vss nmos_lvt l=20n nfin=1  $ parks the load at vss while the switch is off
Ncn vss load vss vss nmos_lvt l=20n nfin=7  $ gate load
Ncp vdd load vdd vdd pmos_lvt l=20n nfin=8  $ one fin more trims the weight
Cload load vss {0.15f*cspread}
.ends tx_pwm_load7trim

* delay both phases through ten stages
.subckt tx_pwm_line ck ckb ct4 ct3 ct2 ct1 ct0 cb4 cb3 cb2 cb1 cb0 out outb vdd vss
Xs1 ck ckb n1 nb1 vdd vss tx_pwm_stage4

Xs2 n1 nb1 n2 nb2 vdd vss tx_pwm_stage2
Xl2 n2 ct4 cb4 vdd vss tx_pwm_load7trim  $ first half of bit 4, about 9.5 ps when on
Xlb2 nb2 ct4 cb4 vdd vss tx_pwm_load7trim

Xs3 n2 nb2 n3 nb3 vdd vss tx_pwm_stage3

Xs4 n3 nb3 n4 nb4 vdd vss tx_pwm_stage5
Xl4_1 n4 ct1 cb1 vdd vss tx_pwm_load4  $ bit 1, about 1.9 ps when on
Xlb4_1 nb4 ct1 cb1 vdd vss tx_pwm_load4
Xl4_0 n4 ct0 cb0 vdd vss tx_pwm_load2  $ bit 0, about 1.0 ps when on
Xlb4_0 nb4 ct0 cb0 vdd vss tx_pwm_load2

Xs5 n4 nb4 n5 nb5 vdd vss tx_pwm_stage3  $ keeps the bit 3 stage off the bit 0/1 node

Xs6 n5 nb5 n6 nb6 vdd vss tx_pwm_stage2
Xl6 n6 ct3 cb3 vdd vss tx_pwm_load7trim  $ bit 3, about 8.2 ps when on
Xlb6 nb6 ct3 cb3 vdd vss tx_pwm_load7trim

Xs7 n6 nb6 n7 nb7 vdd vss tx_pwm_stage3  $ weak driver, the bit 2 load sets the delay
Xl7 n7 ct2 cb2 vdd vss tx_pwm_load4  $ bit 2, about 3.3 ps when on
Xlb7 nb7 ct2 cb2 vdd vss tx_pwm_load4

Xs8 n7 nb7 n8 nb8 vdd vss tx_pwm_stage2
Xl8 n8 ct4 cb4 vdd vss tx_pwm_load7  $ second half of bit 4, about 9.2 ps when on
Xlb8 nb8 ct4 cb4 vdd vss tx_pwm_load7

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
Xcode3 code3 cb3 ct3 vdd vss tx_pwm_code
Xcode4 code4 cb4 ct4 vdd vss tx_pwm_code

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
