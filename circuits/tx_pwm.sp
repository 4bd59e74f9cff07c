* tx_pwm: complement window generator
.subckt tx_pwm ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb p pb vdd vss

* buffer the code bits
Ncb0n cb0 code0 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncb0p cb0 code0 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct0n ct0 cb0 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct0p ct0 cb0 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncb1n cb1 code1 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncb1p cb1 code1 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct1n ct1 cb1 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct1p ct1 cb1 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncb2n cb2 code2 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncb2p cb2 code2 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct2n ct2 cb2 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct2p ct2 cb2 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncb3n cb3 code3 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncb3p cb3 code3 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct3n ct3 cb3 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct3p ct3 cb3 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncb4n cb4 code4 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Ncb4p cb4 code4 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct4n ct4 cb4 vss vss nmos_lvt l=20n nfin=2  $ static, drives the switch gates
Nct4p ct4 cb4 vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the switch gates

* flag code 0
Nenbp0 enb_s0 ct0 vdd vdd pmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenbp1 enb_s1 ct1 enb_s0 vdd pmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenbp2 enb_s2 ct2 enb_s1 vdd pmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenbp3 enb_s3 ct3 enb_s2 vdd pmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenbp4 enb ct4 enb_s3 vdd pmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenbn0 enb ct0 vss vss nmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenbn1 enb ct1 vss vss nmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenbn2 enb ct2 vss vss nmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenbn3 enb ct3 vss vss nmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenbn4 enb ct4 vss vss nmos_lvt l=20n nfin=1  $ static NOR, minimum size
Nenn en enb vss vss nmos_lvt l=20n nfin=1  $ static, minimum size
Nenp en enb vdd vdd pmos_lvt l=20n nfin=1  $ static, minimum size

* delay ck8 through the switched loads
Nd1n d1 ck8 vss vss nmos_lvt l=20n nfin=2  $ weak driver, the bit 4 load sets the delay
Nd1p d1 ck8 vdd vdd pmos_lvt l=20n nfin=2  $ weak driver, the bit 4 load sets the delay
Nd1_4sn d1 ct4 d1_4 vss nmos_lvt l=20n nfin=16  $ bit 4 switch, about 19.3 ps when on
Nd1_4sp d1 cb4 d1_4 vdd pmos_lvt l=20n nfin=16  $ bit 4 switch, about 19.3 ps when on
Nd1_4cn vss d1_4 vss vss nmos_lvt l=20n nfin=16  $ bit 4 gate load
Nd1_4cp vdd d1_4 vdd vdd pmos_lvt l=20n nfin=17  $ bit 4 gate load, one fin more trims the weight
Nd2n d2 d1 vss vss nmos_lvt l=20n nfin=3  $ restores the edge between the bit 4 and bit 0/1 nodes
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=3  $ restores the edge between the bit 4 and bit 0/1 nodes
Nd3n d3 d2 vss vss nmos_lvt l=20n nfin=5  $ strong driver keeps the bit 0 step near 1.3 ps
Nd3p d3 d2 vdd vdd pmos_lvt l=20n nfin=5  $ strong driver keeps the bit 0 step near 1.3 ps
Nd3_1sn d3 ct1 d3_1 vss nmos_lvt l=20n nfin=4  $ bit 1 switch, about 2.6 ps when on
Nd3_1sp d3 cb1 d3_1 vdd pmos_lvt l=20n nfin=4  $ bit 1 switch, about 2.6 ps when on
Nd3_1cn vss d3_1 vss vss nmos_lvt l=20n nfin=4  $ bit 1 gate load
Nd3_1cp vdd d3_1 vdd vdd pmos_lvt l=20n nfin=5  $ bit 1 gate load, one fin more trims the weight
Nd3_0sn d3 ct0 d3_0 vss nmos_lvt l=20n nfin=2  $ bit 0 switch, about 1.35 ps when on
Nd3_0sp d3 cb0 d3_0 vdd pmos_lvt l=20n nfin=2  $ bit 0 switch, about 1.35 ps when on
Nd3_0cn vss d3_0 vss vss nmos_lvt l=20n nfin=2  $ bit 0 gate load
Nd3_0cp vdd d3_0 vdd vdd pmos_lvt l=20n nfin=2  $ bit 0 gate load
Nd4n d4 d3 vss vss nmos_lvt l=20n nfin=2  $ weak driver, the bit 3 load sets the delay
Nd4p d4 d3 vdd vdd pmos_lvt l=20n nfin=2  $ weak driver, the bit 3 load sets the delay
Nd4_3sn d4 ct3 d4_3 vss nmos_lvt l=20n nfin=7  $ bit 3 switch, about 9.4 ps when on
Nd4_3sp d4 cb3 d4_3 vdd pmos_lvt l=20n nfin=7  $ bit 3 switch, about 9.4 ps when on
Nd4_3cn vss d4_3 vss vss nmos_lvt l=20n nfin=7  $ bit 3 gate load
Nd4_3cp vdd d4_3 vdd vdd pmos_lvt l=20n nfin=7  $ bit 3 gate load
Nd5n d5 d4 vss vss nmos_lvt l=20n nfin=3  $ weak driver, the bit 2 load sets the delay
Nd5p d5 d4 vdd vdd pmos_lvt l=20n nfin=3  $ weak driver, the bit 2 load sets the delay
Nd5_2sn d5 ct2 d5_2 vss nmos_lvt l=20n nfin=6  $ bit 2 switch, about 5.1 ps when on
Nd5_2sp d5 cb2 d5_2 vdd pmos_lvt l=20n nfin=6  $ bit 2 switch, about 5.1 ps when on
Nd5_2cn vss d5_2 vss vss nmos_lvt l=20n nfin=6  $ bit 2 gate load
Nd5_2cp vdd d5_2 vdd vdd pmos_lvt l=20n nfin=6  $ bit 2 gate load
Nd6n d6 d5 vss vss nmos_lvt l=20n nfin=12  $ drives the window gates and the ckr path
Nd6p d6 d5 vdd vdd pmos_lvt l=20n nfin=12  $ drives the window gates and the ckr path

* delay ck8b the same way
Ndb1n db1 ck8b vss vss nmos_lvt l=20n nfin=2  $ weak driver, the bit 4 load sets the delay
Ndb1p db1 ck8b vdd vdd pmos_lvt l=20n nfin=2  $ weak driver, the bit 4 load sets the delay
Ndb1_4sn db1 ct4 db1_4 vss nmos_lvt l=20n nfin=16  $ bit 4 switch, about 19.3 ps when on
Ndb1_4sp db1 cb4 db1_4 vdd pmos_lvt l=20n nfin=16  $ bit 4 switch, about 19.3 ps when on
Ndb1_4cn vss db1_4 vss vss nmos_lvt l=20n nfin=16  $ bit 4 gate load
Ndb1_4cp vdd db1_4 vdd vdd pmos_lvt l=20n nfin=17  $ bit 4 gate load, one fin more trims the weight
Ndb2n db2 db1 vss vss nmos_lvt l=20n nfin=3  $ restores the edge between the bit 4 and bit 0/1 nodes
Ndb2p db2 db1 vdd vdd pmos_lvt l=20n nfin=3  $ restores the edge between the bit 4 and bit 0/1 nodes
Ndb3n db3 db2 vss vss nmos_lvt l=20n nfin=5  $ strong driver keeps the bit 0 step near 1.3 ps
Ndb3p db3 db2 vdd vdd pmos_lvt l=20n nfin=5  $ strong driver keeps the bit 0 step near 1.3 ps
Ndb3_1sn db3 ct1 db3_1 vss nmos_lvt l=20n nfin=4  $ bit 1 switch, about 2.6 ps when on
Ndb3_1sp db3 cb1 db3_1 vdd pmos_lvt l=20n nfin=4  $ bit 1 switch, about 2.6 ps when on
Ndb3_1cn vss db3_1 vss vss nmos_lvt l=20n nfin=4  $ bit 1 gate load
Ndb3_1cp vdd db3_1 vdd vdd pmos_lvt l=20n nfin=5  $ bit 1 gate load, one fin more trims the weight
Ndb3_0sn db3 ct0 db3_0 vss nmos_lvt l=20n nfin=2  $ bit 0 switch, about 1.35 ps when on
Ndb3_0sp db3 cb0 db3_0 vdd pmos_lvt l=20n nfin=2  $ bit 0 switch, about 1.35 ps when on
Ndb3_0cn vss db3_0 vss vss nmos_lvt l=20n nfin=2  $ bit 0 gate load
Ndb3_0cp vdd db3_0 vdd vdd pmos_lvt l=20n nfin=2  $ bit 0 gate load
Ndb4n db4 db3 vss vss nmos_lvt l=20n nfin=2  $ weak driver, the bit 3 load sets the delay
Ndb4p db4 db3 vdd vdd pmos_lvt l=20n nfin=2  $ weak driver, the bit 3 load sets the delay
Ndb4_3sn db4 ct3 db4_3 vss nmos_lvt l=20n nfin=7  $ bit 3 switch, about 9.4 ps when on
Ndb4_3sp db4 cb3 db4_3 vdd pmos_lvt l=20n nfin=7  $ bit 3 switch, about 9.4 ps when on
Ndb4_3cn vss db4_3 vss vss nmos_lvt l=20n nfin=7  $ bit 3 gate load
Ndb4_3cp vdd db4_3 vdd vdd pmos_lvt l=20n nfin=7  $ bit 3 gate load
Ndb5n db5 db4 vss vss nmos_lvt l=20n nfin=3  $ weak driver, the bit 2 load sets the delay
Ndb5p db5 db4 vdd vdd pmos_lvt l=20n nfin=3  $ weak driver, the bit 2 load sets the delay
Ndb5_2sn db5 ct2 db5_2 vss nmos_lvt l=20n nfin=6  $ bit 2 switch, about 5.1 ps when on
Ndb5_2sp db5 cb2 db5_2 vdd pmos_lvt l=20n nfin=6  $ bit 2 switch, about 5.1 ps when on
Ndb5_2cn vss db5_2 vss vss nmos_lvt l=20n nfin=6  $ bit 2 gate load
Ndb5_2cp vdd db5_2 vdd vdd pmos_lvt l=20n nfin=6  $ bit 2 gate load
Ndb6n db6 db5 vss vss nmos_lvt l=20n nfin=12  $ drives the window gates and the ckr path
Ndb6p db6 db5 vdd vdd pmos_lvt l=20n nfin=12  $ drives the window gates and the ckr path

* cross-couple the two phases
Nd1kn d1 db1 vss vss nmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 4 node
Nd1kp d1 db1 vdd vdd pmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 4 node
Ndb1kn db1 d1 vss vss nmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 4 node
Ndb1kp db1 d1 vdd vdd pmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 4 node
Nd2kn d2 db2 vss vss nmos_lvt l=20n nfin=1  $ a third of the driver
Nd2kp d2 db2 vdd vdd pmos_lvt l=20n nfin=1  $ a third of the driver
Ndb2kn db2 d2 vss vss nmos_lvt l=20n nfin=1  $ a third of the driver
Ndb2kp db2 d2 vdd vdd pmos_lvt l=20n nfin=1  $ a third of the driver
Nd3kn d3 db3 vss vss nmos_lvt l=20n nfin=2  $ a third of the driver
Nd3kp d3 db3 vdd vdd pmos_lvt l=20n nfin=2  $ a third of the driver
Ndb3kn db3 d3 vss vss nmos_lvt l=20n nfin=2  $ a third of the driver
Ndb3kp db3 d3 vdd vdd pmos_lvt l=20n nfin=2  $ a third of the driver
Nd4kn d4 db4 vss vss nmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 3 node
Nd4kp d4 db4 vdd vdd pmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 3 node
Ndb4kn db4 d4 vss vss nmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 3 node
Ndb4kp db4 d4 vdd vdd pmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 3 node
Nd5kn d5 db5 vss vss nmos_lvt l=20n nfin=1  $ a third of the driver
Nd5kp d5 db5 vdd vdd pmos_lvt l=20n nfin=1  $ a third of the driver
Ndb5kn db5 d5 vss vss nmos_lvt l=20n nfin=1  $ a third of the driver
Ndb5kp db5 d5 vdd vdd pmos_lvt l=20n nfin=1  $ a third of the driver
Nd6kn d6 db6 vss vss nmos_lvt l=20n nfin=3  $ a quarter of the driver, aligns the window gate inputs
Nd6kp d6 db6 vdd vdd pmos_lvt l=20n nfin=3  $ a quarter of the driver, aligns the window gate inputs
Ndb6kn db6 d6 vss vss nmos_lvt l=20n nfin=3  $ a quarter of the driver, aligns the window gate inputs
Ndb6kp db6 d6 vdd vdd pmos_lvt l=20n nfin=3  $ a quarter of the driver, aligns the window gate inputs

* copy the ck8 line with every switch off
Nr1n r1 ck8 vss vss nmos_lvt l=20n nfin=2  $ weak driver, the bit 4 load sets the delay
Nr1p r1 ck8 vdd vdd pmos_lvt l=20n nfin=2  $ weak driver, the bit 4 load sets the delay
Nr1_4sn r1 vss r1_4 vss nmos_lvt l=20n nfin=16  $ held off, copies the bit 4 switch
Nr1_4sp r1 vdd r1_4 vdd pmos_lvt l=20n nfin=16  $ held off, copies the bit 4 switch
Nr1_4cn vss r1_4 vss vss nmos_lvt l=20n nfin=16  $ bit 4 gate load
Nr1_4cp vdd r1_4 vdd vdd pmos_lvt l=20n nfin=17  $ bit 4 gate load, one fin more trims the weight
Nr2n r2 r1 vss vss nmos_lvt l=20n nfin=3  $ restores the edge between the bit 4 and bit 0/1 nodes
Nr2p r2 r1 vdd vdd pmos_lvt l=20n nfin=3  $ restores the edge between the bit 4 and bit 0/1 nodes
Nr3n r3 r2 vss vss nmos_lvt l=20n nfin=5  $ strong driver keeps the bit 0 step near 1.3 ps
Nr3p r3 r2 vdd vdd pmos_lvt l=20n nfin=5  $ strong driver keeps the bit 0 step near 1.3 ps
Nr3_1sn r3 vss r3_1 vss nmos_lvt l=20n nfin=4  $ held off, copies the bit 1 switch
Nr3_1sp r3 vdd r3_1 vdd pmos_lvt l=20n nfin=4  $ held off, copies the bit 1 switch
Nr3_1cn vss r3_1 vss vss nmos_lvt l=20n nfin=4  $ bit 1 gate load
Nr3_1cp vdd r3_1 vdd vdd pmos_lvt l=20n nfin=5  $ bit 1 gate load, one fin more trims the weight
Nr3_0sn r3 vss r3_0 vss nmos_lvt l=20n nfin=2  $ held off, copies the bit 0 switch
Nr3_0sp r3 vdd r3_0 vdd pmos_lvt l=20n nfin=2  $ held off, copies the bit 0 switch
Nr3_0cn vss r3_0 vss vss nmos_lvt l=20n nfin=2  $ bit 0 gate load
Nr3_0cp vdd r3_0 vdd vdd pmos_lvt l=20n nfin=2  $ bit 0 gate load
Nr4n r4 r3 vss vss nmos_lvt l=20n nfin=2  $ weak driver, the bit 3 load sets the delay
Nr4p r4 r3 vdd vdd pmos_lvt l=20n nfin=2  $ weak driver, the bit 3 load sets the delay
Nr4_3sn r4 vss r4_3 vss nmos_lvt l=20n nfin=7  $ held off, copies the bit 3 switch
Nr4_3sp r4 vdd r4_3 vdd pmos_lvt l=20n nfin=7  $ held off, copies the bit 3 switch
Nr4_3cn vss r4_3 vss vss nmos_lvt l=20n nfin=7  $ bit 3 gate load
Nr4_3cp vdd r4_3 vdd vdd pmos_lvt l=20n nfin=7  $ bit 3 gate load
Nr5n r5 r4 vss vss nmos_lvt l=20n nfin=3  $ weak driver, the bit 2 load sets the delay
Nr5p r5 r4 vdd vdd pmos_lvt l=20n nfin=3  $ weak driver, the bit 2 load sets the delay
Nr5_2sn r5 vss r5_2 vss nmos_lvt l=20n nfin=6  $ held off, copies the bit 2 switch
Nr5_2sp r5 vdd r5_2 vdd pmos_lvt l=20n nfin=6  $ held off, copies the bit 2 switch
Nr5_2cn vss r5_2 vss vss nmos_lvt l=20n nfin=6  $ bit 2 gate load
Nr5_2cp vdd r5_2 vdd vdd pmos_lvt l=20n nfin=6  $ bit 2 gate load
Nr6n r6 r5 vss vss nmos_lvt l=20n nfin=12  $ drives the window gates and the ckr path
Nr6p r6 r5 vdd vdd pmos_lvt l=20n nfin=12  $ drives the window gates and the ckr path

* copy the ck8b line with every switch off
Nrb1n rb1 ck8b vss vss nmos_lvt l=20n nfin=2  $ weak driver, the bit 4 load sets the delay
Nrb1p rb1 ck8b vdd vdd pmos_lvt l=20n nfin=2  $ weak driver, the bit 4 load sets the delay
Nrb1_4sn rb1 vss rb1_4 vss nmos_lvt l=20n nfin=16  $ held off, copies the bit 4 switch
Nrb1_4sp rb1 vdd rb1_4 vdd pmos_lvt l=20n nfin=16  $ held off, copies the bit 4 switch
Nrb1_4cn vss rb1_4 vss vss nmos_lvt l=20n nfin=16  $ bit 4 gate load
Nrb1_4cp vdd rb1_4 vdd vdd pmos_lvt l=20n nfin=17  $ bit 4 gate load, one fin more trims the weight
Nrb2n rb2 rb1 vss vss nmos_lvt l=20n nfin=3  $ restores the edge between the bit 4 and bit 0/1 nodes
Nrb2p rb2 rb1 vdd vdd pmos_lvt l=20n nfin=3  $ restores the edge between the bit 4 and bit 0/1 nodes
Nrb3n rb3 rb2 vss vss nmos_lvt l=20n nfin=5  $ strong driver keeps the bit 0 step near 1.3 ps
Nrb3p rb3 rb2 vdd vdd pmos_lvt l=20n nfin=5  $ strong driver keeps the bit 0 step near 1.3 ps
Nrb3_1sn rb3 vss rb3_1 vss nmos_lvt l=20n nfin=4  $ held off, copies the bit 1 switch
Nrb3_1sp rb3 vdd rb3_1 vdd pmos_lvt l=20n nfin=4  $ held off, copies the bit 1 switch
Nrb3_1cn vss rb3_1 vss vss nmos_lvt l=20n nfin=4  $ bit 1 gate load
Nrb3_1cp vdd rb3_1 vdd vdd pmos_lvt l=20n nfin=5  $ bit 1 gate load, one fin more trims the weight
Nrb3_0sn rb3 vss rb3_0 vss nmos_lvt l=20n nfin=2  $ held off, copies the bit 0 switch
Nrb3_0sp rb3 vdd rb3_0 vdd pmos_lvt l=20n nfin=2  $ held off, copies the bit 0 switch
Nrb3_0cn vss rb3_0 vss vss nmos_lvt l=20n nfin=2  $ bit 0 gate load
Nrb3_0cp vdd rb3_0 vdd vdd pmos_lvt l=20n nfin=2  $ bit 0 gate load
Nrb4n rb4 rb3 vss vss nmos_lvt l=20n nfin=2  $ weak driver, the bit 3 load sets the delay
Nrb4p rb4 rb3 vdd vdd pmos_lvt l=20n nfin=2  $ weak driver, the bit 3 load sets the delay
Nrb4_3sn rb4 vss rb4_3 vss nmos_lvt l=20n nfin=7  $ held off, copies the bit 3 switch
Nrb4_3sp rb4 vdd rb4_3 vdd pmos_lvt l=20n nfin=7  $ held off, copies the bit 3 switch
Nrb4_3cn vss rb4_3 vss vss nmos_lvt l=20n nfin=7  $ bit 3 gate load
Nrb4_3cp vdd rb4_3 vdd vdd pmos_lvt l=20n nfin=7  $ bit 3 gate load
Nrb5n rb5 rb4 vss vss nmos_lvt l=20n nfin=3  $ weak driver, the bit 2 load sets the delay
Nrb5p rb5 rb4 vdd vdd pmos_lvt l=20n nfin=3  $ weak driver, the bit 2 load sets the delay
Nrb5_2sn rb5 vss rb5_2 vss nmos_lvt l=20n nfin=6  $ held off, copies the bit 2 switch
Nrb5_2sp rb5 vdd rb5_2 vdd pmos_lvt l=20n nfin=6  $ held off, copies the bit 2 switch
Nrb5_2cn vss rb5_2 vss vss nmos_lvt l=20n nfin=6  $ bit 2 gate load
Nrb5_2cp vdd rb5_2 vdd vdd pmos_lvt l=20n nfin=6  $ bit 2 gate load
Nrb6n rb6 rb5 vss vss nmos_lvt l=20n nfin=12  $ drives the window gates and the ckr path
Nrb6p rb6 rb5 vdd vdd pmos_lvt l=20n nfin=12  $ drives the window gates and the ckr path

* cross-couple the replica phases
Nr1kn r1 rb1 vss vss nmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 4 node
Nr1kp r1 rb1 vdd vdd pmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 4 node
Nrb1kn rb1 r1 vss vss nmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 4 node
Nrb1kp rb1 r1 vdd vdd pmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 4 node
Nr2kn r2 rb2 vss vss nmos_lvt l=20n nfin=1  $ a third of the driver
Nr2kp r2 rb2 vdd vdd pmos_lvt l=20n nfin=1  $ a third of the driver
Nrb2kn rb2 r2 vss vss nmos_lvt l=20n nfin=1  $ a third of the driver
Nrb2kp rb2 r2 vdd vdd pmos_lvt l=20n nfin=1  $ a third of the driver
Nr3kn r3 rb3 vss vss nmos_lvt l=20n nfin=2  $ a third of the driver
Nr3kp r3 rb3 vdd vdd pmos_lvt l=20n nfin=2  $ a third of the driver
Nrb3kn rb3 r3 vss vss nmos_lvt l=20n nfin=2  $ a third of the driver
Nrb3kp rb3 r3 vdd vdd pmos_lvt l=20n nfin=2  $ a third of the driver
Nr4kn r4 rb4 vss vss nmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 3 node
Nr4kp r4 rb4 vdd vdd pmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 3 node
Nrb4kn rb4 r4 vss vss nmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 3 node
Nrb4kp rb4 r4 vdd vdd pmos_lvt l=20n nfin=1  $ averages the rise and fall of the bit 3 node
Nr5kn r5 rb5 vss vss nmos_lvt l=20n nfin=1  $ a third of the driver
Nr5kp r5 rb5 vdd vdd pmos_lvt l=20n nfin=1  $ a third of the driver
Nrb5kn rb5 r5 vss vss nmos_lvt l=20n nfin=1  $ a third of the driver
Nrb5kp rb5 r5 vdd vdd pmos_lvt l=20n nfin=1  $ a third of the driver
Nr6kn r6 rb6 vss vss nmos_lvt l=20n nfin=3  $ a quarter of the driver, aligns the window gate inputs
Nr6kp r6 rb6 vdd vdd pmos_lvt l=20n nfin=3  $ a quarter of the driver, aligns the window gate inputs
Nrb6kn rb6 r6 vss vss nmos_lvt l=20n nfin=3  $ a quarter of the driver, aligns the window gate inputs
Nrb6kp rb6 r6 vdd vdd pmos_lvt l=20n nfin=3  $ a quarter of the driver, aligns the window gate inputs

* open p while the replica and delayed lines differ
* The replica net r6 sits next to the output in every opening stack, so the window opens on the replica edge alone.
Npn_a1 pn r6 pn_a vss nmos_lvt l=20n nfin=8  $ opens p at a rising r6
Npn_a2 pn_a db6 vss vss nmos_lvt l=20n nfin=8  $ same as the stacked partner
Npn_b1 pn rb6 pn_b vss nmos_lvt l=20n nfin=8  $ opens p at a falling r6
Npn_b2 pn_b d6 vss vss nmos_lvt l=20n nfin=8  $ same as the stacked partner
Npn_c1 pn db6 pn_c vdd pmos_lvt l=20n nfin=9  $ closes p at a rising d6, one fin more than the nmos matches the edges
Npn_c2 pn_c rb6 vdd vdd pmos_lvt l=20n nfin=9  $ same as the stacked partner
Npn_d1 pn d6 pn_d vdd pmos_lvt l=20n nfin=9  $ closes p at a falling d6
Npn_d2 pn_d r6 vdd vdd pmos_lvt l=20n nfin=9  $ same as the stacked partner
Npn_k pn en vdd vdd pmos_lvt l=20n nfin=1  $ holds pn high at code 0, outweighs the sliver of two equal edges

* open pb the same way
Npbn_a1 pbn rb6 pbn_a vdd pmos_lvt l=20n nfin=9  $ opens pb at a rising r6
Npbn_a2 pbn_a d6 vdd vdd pmos_lvt l=20n nfin=9  $ same as the stacked partner
Npbn_b1 pbn r6 pbn_b vdd pmos_lvt l=20n nfin=9  $ opens pb at a falling r6
Npbn_b2 pbn_b db6 vdd vdd pmos_lvt l=20n nfin=9  $ same as the stacked partner
Npbn_c1 pbn d6 pbn_c vss nmos_lvt l=20n nfin=8  $ closes pb at a rising d6
Npbn_c2 pbn_c r6 vss vss nmos_lvt l=20n nfin=8  $ same as the stacked partner
Npbn_d1 pbn db6 pbn_d vss nmos_lvt l=20n nfin=8  $ closes pb at a falling d6
Npbn_d2 pbn_d rb6 vss vss nmos_lvt l=20n nfin=8  $ same as the stacked partner
Npbn_k pbn enb vss vss nmos_lvt l=20n nfin=1  $ holds pbn low at code 0

* copy the opening stacks for ckr and ckrb
Nkn_n1 kn r6 kn_s vss nmos_lvt l=20n nfin=6  $ two fins under the window gate, aligns ckr with the opening of p
Nkn_n2 kn_s vdd vss vss nmos_lvt l=20n nfin=6  $ always on, copies the stacked partner
Nkn_p1 kn r6 kn_u vdd pmos_lvt l=20n nfin=7  $ two fins under the window gate, aligns ckr with the opening of pb
Nkn_p2 kn_u vss vdd vdd pmos_lvt l=20n nfin=7  $ always on, copies the stacked partner
Nkn_dn kn vss kn_s vss nmos_lvt l=20n nfin=8  $ off, copies the second window branch
Nkn_dp kn vdd kn_u vdd pmos_lvt l=20n nfin=9  $ off, copies the second window branch
Nkn_k kn vdd vdd vdd pmos_lvt l=20n nfin=1  $ off, copies the code-0 keeper
Nkbn_n1 kbn rb6 kbn_s vss nmos_lvt l=20n nfin=6  $ two fins under the window gate, aligns ckrb with the opening of p
Nkbn_n2 kbn_s vdd vss vss nmos_lvt l=20n nfin=6  $ always on, copies the stacked partner
Nkbn_p1 kbn rb6 kbn_u vdd pmos_lvt l=20n nfin=7  $ two fins under the window gate, aligns ckrb with the opening of pb
Nkbn_p2 kbn_u vss vdd vdd pmos_lvt l=20n nfin=7  $ always on, copies the stacked partner
Nkbn_dn kbn vss kbn_s vss nmos_lvt l=20n nfin=8  $ off, copies the second window branch
Nkbn_dp kbn vdd kbn_u vdd pmos_lvt l=20n nfin=9  $ off, copies the second window branch
Nkbn_k kbn vdd vdd vdd pmos_lvt l=20n nfin=1  $ off, copies the code-0 keeper

* drive the outputs
Npn p pn vss vss nmos_lvt l=20n nfin=6  $ tx_mux2 input, about 1.5 fF
Npp p pn vdd vdd pmos_lvt l=20n nfin=6  $ tx_mux2 input, about 1.5 fF
Npbn pb pbn vss vss nmos_lvt l=20n nfin=6  $ tx_mux2 input, about 1.5 fF
Npbp pb pbn vdd vdd pmos_lvt l=20n nfin=6  $ tx_mux2 input, about 1.5 fF
Nckrn ckr kn vss vss nmos_lvt l=20n nfin=6  $ tx_mux2 input, about 1.5 fF
Nckrp ckr kn vdd vdd pmos_lvt l=20n nfin=6  $ tx_mux2 input, about 1.5 fF
Nckrbn ckrb kbn vss vss nmos_lvt l=20n nfin=6  $ tx_mux2 input, about 1.5 fF
Nckrbp ckrb kbn vdd vdd pmos_lvt l=20n nfin=6  $ tx_mux2 input, about 1.5 fF

* add the wire loads
Ccb0 cb0 vss {0.15f*cspread}
Cct0 ct0 vss {0.15f*cspread}
Ccb1 cb1 vss {0.15f*cspread}
Cct1 ct1 vss {0.15f*cspread}
Ccb2 cb2 vss {0.15f*cspread}
Cct2 ct2 vss {0.15f*cspread}
Ccb3 cb3 vss {0.15f*cspread}
Cct3 ct3 vss {0.15f*cspread}
Ccb4 cb4 vss {0.15f*cspread}
Cct4 ct4 vss {0.15f*cspread}
Cenb_s0 enb_s0 vss {0.15f*cspread}
Cenb_s1 enb_s1 vss {0.15f*cspread}
Cenb_s2 enb_s2 vss {0.15f*cspread}
Cenb_s3 enb_s3 vss {0.15f*cspread}
Cenb enb vss {0.15f*cspread}
Cen en vss {0.15f*cspread}
Cd1 d1 vss {0.15f*cspread}
Cd1_4 d1_4 vss {0.15f*cspread}
Cd2 d2 vss {0.15f*cspread}
Cd3 d3 vss {0.15f*cspread}
Cd3_1 d3_1 vss {0.15f*cspread}
Cd3_0 d3_0 vss {0.15f*cspread}
Cd4 d4 vss {0.15f*cspread}
Cd4_3 d4_3 vss {0.15f*cspread}
Cd5 d5 vss {0.15f*cspread}
Cd5_2 d5_2 vss {0.15f*cspread}
Cd6 d6 vss {0.15f*cspread}
Cdb1 db1 vss {0.15f*cspread}
Cdb1_4 db1_4 vss {0.15f*cspread}
Cdb2 db2 vss {0.15f*cspread}
Cdb3 db3 vss {0.15f*cspread}
Cdb3_1 db3_1 vss {0.15f*cspread}
Cdb3_0 db3_0 vss {0.15f*cspread}
Cdb4 db4 vss {0.15f*cspread}
Cdb4_3 db4_3 vss {0.15f*cspread}
Cdb5 db5 vss {0.15f*cspread}
Cdb5_2 db5_2 vss {0.15f*cspread}
Cdb6 db6 vss {0.15f*cspread}
Cr1 r1 vss {0.15f*cspread}
Cr1_4 r1_4 vss {0.15f*cspread}
Cr2 r2 vss {0.15f*cspread}
Cr3 r3 vss {0.15f*cspread}
Cr3_1 r3_1 vss {0.15f*cspread}
Cr3_0 r3_0 vss {0.15f*cspread}
Cr4 r4 vss {0.15f*cspread}
Cr4_3 r4_3 vss {0.15f*cspread}
Cr5 r5 vss {0.15f*cspread}
Cr5_2 r5_2 vss {0.15f*cspread}
Cr6 r6 vss {0.15f*cspread}
Crb1 rb1 vss {0.15f*cspread}
Crb1_4 rb1_4 vss {0.15f*cspread}
Crb2 rb2 vss {0.15f*cspread}
Crb3 rb3 vss {0.15f*cspread}
Crb3_1 rb3_1 vss {0.15f*cspread}
Crb3_0 rb3_0 vss {0.15f*cspread}
Crb4 rb4 vss {0.15f*cspread}
Crb4_3 rb4_3 vss {0.15f*cspread}
Crb5 rb5 vss {0.15f*cspread}
Crb5_2 rb5_2 vss {0.15f*cspread}
Crb6 rb6 vss {0.15f*cspread}
Cpn pn vss {0.15f*cspread}
Cpn_a pn_a vss {0.15f*cspread}
Cpn_b pn_b vss {0.15f*cspread}
Cpn_c pn_c vss {0.15f*cspread}
Cpn_d pn_d vss {0.15f*cspread}
Cpbn pbn vss {0.15f*cspread}
Cpbn_a pbn_a vss {0.15f*cspread}
Cpbn_b pbn_b vss {0.15f*cspread}
Cpbn_c pbn_c vss {0.15f*cspread}
Cpbn_d pbn_d vss {0.15f*cspread}
Ckn kn vss {0.15f*cspread}
Ckn_s kn_s vss {0.15f*cspread}
Ckn_u kn_u vss {0.15f*cspread}
Ckbn kbn vss {0.15f*cspread}
Ckbn_s kbn_s vss {0.15f*cspread}
Ckbn_u kbn_u vss {0.15f*cspread}
Cp p vss {0.15f*cspread}
Cpb pb vss {0.15f*cspread}
Cckr ckr vss {0.15f*cspread}
Cckrb ckrb vss {0.15f*cspread}
.ends tx_pwm
