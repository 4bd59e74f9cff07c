* farpel sampling delay line

.subckt rx_sdelay ck ckb code5 code4 code3 code2 code1 code0 ckd ckdb vdd vss

* invert the code bits that need both polarities
Ninv_c5n c5b code5 vss vss nmos_lvt l=20n nfin=1  $ static
Ninv_c5p c5b code5 vdd vdd pmos_lvt l=20n nfin=1  $ static
Cc5b c5b vss {0.15f*cspread}
Ninv_c1n c1b code1 vss vss nmos_lvt l=20n nfin=1  $ static
Ninv_c1p c1b code1 vdd vdd pmos_lvt l=20n nfin=1  $ static
Cc1b c1b vss {0.15f*cspread}
Ninv_c0n c0b code0 vss vss nmos_lvt l=20n nfin=1  $ static
Ninv_c0p c0b code0 vdd vdd pmos_lvt l=20n nfin=1  $ static
Cc0b c0b vss {0.15f*cspread}

* count code5..code4 and code3..code2, hiK and midK high for a count of K or more
Nor_hina hi1b code5 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nor_hinb hi1b code4 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nor_hipa or_him code5 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nor_hipb hi1b code4 or_him vdd pmos_lvt l=20n nfin=1  $ static decode
Cor_him or_him vss {0.15f*cspread}
Chi1b hi1b vss {0.15f*cspread}
Ninv_hi1n hi1 hi1b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_hi1p hi1 hi1b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Chi1 hi1 vss {0.15f*cspread}
Nand_hipa hi3b code5 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nand_hipb hi3b code4 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nand_hina hi3b code5 and_him vss nmos_lvt l=20n nfin=1  $ static decode
Nand_hinb and_him code4 vss vss nmos_lvt l=20n nfin=1  $ static decode
Cand_him and_him vss {0.15f*cspread}
Chi3b hi3b vss {0.15f*cspread}
Ninv_hi3n hi3 hi3b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_hi3p hi3 hi3b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Chi3 hi3 vss {0.15f*cspread}
Nor_midna mid1b code3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nor_midnb mid1b code2 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nor_midpa or_midm code3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nor_midpb mid1b code2 or_midm vdd pmos_lvt l=20n nfin=1  $ static decode
Cor_midm or_midm vss {0.15f*cspread}
Cmid1b mid1b vss {0.15f*cspread}
Ninv_mid1n mid1 mid1b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_mid1p mid1 mid1b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Cmid1 mid1 vss {0.15f*cspread}
Nand_midpa mid3b code3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nand_midpb mid3b code2 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nand_midna mid3b code3 and_midm vss nmos_lvt l=20n nfin=1  $ static decode
Nand_midnb and_midm code2 vss vss nmos_lvt l=20n nfin=1  $ static decode
Cand_midm and_midm vss {0.15f*cspread}
Cmid3b mid3b vss {0.15f*cspread}
Ninv_mid3n mid3 mid3b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_mid3p mid3 mid3b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Cmid3 mid3 vss {0.15f*cspread}

* decode the thermometer, tKb low for 4*hi + mid >= K
Nth1na t1b hi1 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth1nb t1b mid1 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth1pa th1m hi1 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth1pb t1b mid1 th1m vdd pmos_lvt l=20n nfin=1  $ static decode
Cth1m th1m vss {0.15f*cspread}
Ct1b t1b vss {0.15f*cspread}
Nth2na t2b hi1 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth2nb t2b code3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth2pa th2m hi1 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth2pb t2b code3 th2m vdd pmos_lvt l=20n nfin=1  $ static decode
Cth2m th2m vss {0.15f*cspread}
Ct2b t2b vss {0.15f*cspread}
Nth3na t3b hi1 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth3nb t3b mid3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth3pa th3m hi1 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth3pb t3b mid3 th3m vdd pmos_lvt l=20n nfin=1  $ static decode
Cth3m th3m vss {0.15f*cspread}
Ct3b t3b vss {0.15f*cspread}
Nth5na t5b hi1 th5m vss nmos_lvt l=20n nfin=1  $ static decode
Nth5nb th5m mid1 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth5nc t5b code5 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth5pc th5u code5 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth5pa t5b hi1 th5u vdd pmos_lvt l=20n nfin=1  $ static decode
Nth5pb t5b mid1 th5u vdd pmos_lvt l=20n nfin=1  $ static decode
Cth5m th5m vss {0.15f*cspread}
Cth5u th5u vss {0.15f*cspread}
Ct5b t5b vss {0.15f*cspread}
Nth6na t6b hi1 th6m vss nmos_lvt l=20n nfin=1  $ static decode
Nth6nb th6m code3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth6nc t6b code5 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth6pc th6u code5 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth6pa t6b hi1 th6u vdd pmos_lvt l=20n nfin=1  $ static decode
Nth6pb t6b code3 th6u vdd pmos_lvt l=20n nfin=1  $ static decode
Cth6m th6m vss {0.15f*cspread}
Cth6u th6u vss {0.15f*cspread}
Ct6b t6b vss {0.15f*cspread}
Nth7na t7b hi1 th7m vss nmos_lvt l=20n nfin=1  $ static decode
Nth7nb th7m mid3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth7nc t7b code5 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth7pc th7u code5 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth7pa t7b hi1 th7u vdd pmos_lvt l=20n nfin=1  $ static decode
Nth7pb t7b mid3 th7u vdd pmos_lvt l=20n nfin=1  $ static decode
Cth7m th7m vss {0.15f*cspread}
Cth7u th7u vss {0.15f*cspread}
Ct7b t7b vss {0.15f*cspread}
Nth9na t9b code5 th9m vss nmos_lvt l=20n nfin=1  $ static decode
Nth9nb th9m mid1 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth9nc t9b hi3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth9pc th9u hi3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth9pa t9b code5 th9u vdd pmos_lvt l=20n nfin=1  $ static decode
Nth9pb t9b mid1 th9u vdd pmos_lvt l=20n nfin=1  $ static decode
Cth9m th9m vss {0.15f*cspread}
Cth9u th9u vss {0.15f*cspread}
Ct9b t9b vss {0.15f*cspread}
Nth10na t10b code5 th10m vss nmos_lvt l=20n nfin=1  $ static decode
Nth10nb th10m code3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth10nc t10b hi3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth10pc th10u hi3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth10pa t10b code5 th10u vdd pmos_lvt l=20n nfin=1  $ static decode
Nth10pb t10b code3 th10u vdd pmos_lvt l=20n nfin=1  $ static decode
Cth10m th10m vss {0.15f*cspread}
Cth10u th10u vss {0.15f*cspread}
Ct10b t10b vss {0.15f*cspread}
Nth11na t11b code5 th11m vss nmos_lvt l=20n nfin=1  $ static decode
Nth11nb th11m mid3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth11nc t11b hi3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nth11pc th11u hi3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth11pa t11b code5 th11u vdd pmos_lvt l=20n nfin=1  $ static decode
Nth11pb t11b mid3 th11u vdd pmos_lvt l=20n nfin=1  $ static decode
Cth11m th11m vss {0.15f*cspread}
Cth11u th11u vss {0.15f*cspread}
Ct11b t11b vss {0.15f*cspread}
Nth13pa t13b hi3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth13pb t13b mid1 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth13na t13b hi3 th13m vss nmos_lvt l=20n nfin=1  $ static decode
Nth13nb th13m mid1 vss vss nmos_lvt l=20n nfin=1  $ static decode
Cth13m th13m vss {0.15f*cspread}
Ct13b t13b vss {0.15f*cspread}
Nth14pa t14b hi3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth14pb t14b code3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth14na t14b hi3 th14m vss nmos_lvt l=20n nfin=1  $ static decode
Nth14nb th14m code3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Cth14m th14m vss {0.15f*cspread}
Ct14b t14b vss {0.15f*cspread}
Nth15pa t15b hi3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth15pb t15b mid3 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nth15na t15b hi3 th15m vss nmos_lvt l=20n nfin=1  $ static decode
Nth15nb th15m mid3 vss vss nmos_lvt l=20n nfin=1  $ static decode
Cth15m th15m vss {0.15f*cspread}
Ct15b t15b vss {0.15f*cspread}

* drive the nmos side of the segment switches
Ninv_t1n t1 t1b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t1p t1 t1b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct1 t1 vss {0.15f*cspread}
Ninv_t2n t2 t2b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t2p t2 t2b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct2 t2 vss {0.15f*cspread}
Ninv_t3n t3 t3b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t3p t3 t3b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct3 t3 vss {0.15f*cspread}
Ninv_t5n t5 t5b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t5p t5 t5b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct5 t5 vss {0.15f*cspread}
Ninv_t6n t6 t6b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t6p t6 t6b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct6 t6 vss {0.15f*cspread}
Ninv_t7n t7 t7b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t7p t7 t7b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct7 t7 vss {0.15f*cspread}
Ninv_t9n t9 t9b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t9p t9 t9b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct9 t9 vss {0.15f*cspread}
Ninv_t10n t10 t10b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t10p t10 t10b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct10 t10 vss {0.15f*cspread}
Ninv_t11n t11 t11b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t11p t11 t11b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct11 t11 vss {0.15f*cspread}
Ninv_t13n t13 t13b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t13p t13 t13b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct13 t13 vss {0.15f*cspread}
Ninv_t14n t14 t14b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t14p t14 t14b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct14 t14 vss {0.15f*cspread}
Ninv_t15n t15 t15b vss vss nmos_lvt l=20n nfin=1  $ static decode
Ninv_t15p t15 t15b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Ct15 t15 vss {0.15f*cspread}

* enter the ck line
Nainn s0 ck vss vss nmos_lvt l=20n nfin=2  $ about 0.3 fF on each spine tap
Nainp s0 ck vdd vdd pmos_lvt l=20n nfin=3  $ about 0.3 fF on each spine tap
Cs0 s0 vss {0.15f*cspread}

* load code0 and code1, apart from each other
Nast1n s1 s0 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast1p s1 s0 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs1 s1 vss {0.15f*cspread}
Nabit0sn s1 code0 syb0 vss nmos_lvt l=20n nfin=1  $ one fin
Nabit0sp s1 c0b syb0 vdd pmos_lvt l=20n nfin=1  $ one fin
Nabit0ln vss syb0 vss vss nmos_lvt l=20n nfin=5  $ one code step
Nabit0lp vdd syb0 vdd vdd pmos_lvt l=20n nfin=5  $ one code step
Nabit0k syb0 c0b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csyb0 syb0 vss {0.15f*cspread}
Nast2n s2 s1 vss vss nmos_lvt l=20n nfin=2  $ unloaded, keeps neighbouring loads apart
Nast2p s2 s1 vdd vdd pmos_lvt l=20n nfin=3  $ unloaded, keeps neighbouring loads apart
Cs2 s2 vss {0.15f*cspread}
Nast3n s3 s2 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast3p s3 s2 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs3 s3 vss {0.15f*cspread}
Nabit1asn s3 code1 syb1a vss nmos_lvt l=20n nfin=1  $ one fin
Nabit1asp s3 c1b syb1a vdd pmos_lvt l=20n nfin=1  $ one fin
Nabit1aln vss syb1a vss vss nmos_lvt l=20n nfin=4  $ half of two code steps, one half on each edge direction
Nabit1alp vdd syb1a vdd vdd pmos_lvt l=20n nfin=4  $ half of two code steps, one half on each edge direction
Nabit1ak syb1a c1b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csyb1a syb1a vss {0.15f*cspread}
Nast4n s4 s3 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast4p s4 s3 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs4 s4 vss {0.15f*cspread}
Nabit1bsn s4 code1 syb1b vss nmos_lvt l=20n nfin=1  $ one fin
Nabit1bsp s4 c1b syb1b vdd pmos_lvt l=20n nfin=1  $ one fin
Nabit1bln vss syb1b vss vss nmos_lvt l=20n nfin=4  $ half of two code steps, one half on each edge direction
Nabit1blp vdd syb1b vdd vdd pmos_lvt l=20n nfin=4  $ half of two code steps, one half on each edge direction
Nabit1bk syb1b c1b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csyb1b syb1b vss {0.15f*cspread}
Nast5n s5 s4 vss vss nmos_lvt l=20n nfin=2  $ unloaded, keeps neighbouring loads apart
Nast5p s5 s4 vdd vdd pmos_lvt l=20n nfin=3  $ unloaded, keeps neighbouring loads apart
Cs5 s5 vss {0.15f*cspread}

* load a dummy segment ahead of segment 1
Nast6n s6 s5 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast6p s6 s5 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs6 s6 vss {0.15f*cspread}
Nadummysn s6 vdd syd vss nmos_lvt l=20n nfin=2  $ always on
Nadummysp s6 vss syd vdd pmos_lvt l=20n nfin=2  $ always on
Nadummyln vss syd vss vss nmos_lvt l=20n nfin=17  $ loaded neighbour for segment 1, as every later segment has
Nadummylp vdd syd vdd vdd pmos_lvt l=20n nfin=17  $ loaded neighbour for segment 1, as every later segment has
Csyd syd vss {0.15f*cspread}

* switch the thermometer segments
Nast7n s7 s6 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast7p s7 s6 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs7 s7 vss {0.15f*cspread}
Naseg1sn s7 t1 sy1 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg1sp s7 t1b sy1 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg1ln vss sy1 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg1lp vdd sy1 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg1k sy1 t1b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy1 sy1 vss {0.15f*cspread}
Nast8n s8 s7 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast8p s8 s7 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs8 s8 vss {0.15f*cspread}
Naseg2sn s8 t2 sy2 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg2sp s8 t2b sy2 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg2ln vss sy2 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg2lp vdd sy2 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg2k sy2 t2b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy2 sy2 vss {0.15f*cspread}
Nast9n s9 s8 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast9p s9 s8 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs9 s9 vss {0.15f*cspread}
Naseg3sn s9 t3 sy3 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg3sp s9 t3b sy3 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg3ln vss sy3 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg3lp vdd sy3 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg3k sy3 t3b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy3 sy3 vss {0.15f*cspread}
Nast10n s10 s9 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast10p s10 s9 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs10 s10 vss {0.15f*cspread}
Naseg4sn s10 hi1 sy4 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg4sp s10 hi1b sy4 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg4ln vss sy4 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg4lp vdd sy4 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg4k sy4 hi1b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy4 sy4 vss {0.15f*cspread}
Nast11n s11 s10 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast11p s11 s10 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs11 s11 vss {0.15f*cspread}
Naseg5sn s11 t5 sy5 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg5sp s11 t5b sy5 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg5ln vss sy5 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg5lp vdd sy5 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg5k sy5 t5b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy5 sy5 vss {0.15f*cspread}
Nast12n s12 s11 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast12p s12 s11 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs12 s12 vss {0.15f*cspread}
Naseg6sn s12 t6 sy6 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg6sp s12 t6b sy6 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg6ln vss sy6 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg6lp vdd sy6 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg6k sy6 t6b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy6 sy6 vss {0.15f*cspread}
Nast13n s13 s12 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast13p s13 s12 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs13 s13 vss {0.15f*cspread}
Naseg7sn s13 t7 sy7 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg7sp s13 t7b sy7 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg7ln vss sy7 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg7lp vdd sy7 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg7k sy7 t7b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy7 sy7 vss {0.15f*cspread}
Nast14n s14 s13 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast14p s14 s13 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs14 s14 vss {0.15f*cspread}
Naseg8sn s14 code5 sy8 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg8sp s14 c5b sy8 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg8ln vss sy8 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg8lp vdd sy8 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg8k sy8 c5b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy8 sy8 vss {0.15f*cspread}
Nast15n s15 s14 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast15p s15 s14 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs15 s15 vss {0.15f*cspread}
Naseg9sn s15 t9 sy9 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg9sp s15 t9b sy9 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg9ln vss sy9 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg9lp vdd sy9 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg9k sy9 t9b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy9 sy9 vss {0.15f*cspread}
Nast16n s16 s15 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast16p s16 s15 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs16 s16 vss {0.15f*cspread}
Naseg10sn s16 t10 sy10 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg10sp s16 t10b sy10 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg10ln vss sy10 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg10lp vdd sy10 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg10k sy10 t10b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy10 sy10 vss {0.15f*cspread}
Nast17n s17 s16 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast17p s17 s16 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs17 s17 vss {0.15f*cspread}
Naseg11sn s17 t11 sy11 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg11sp s17 t11b sy11 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg11ln vss sy11 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg11lp vdd sy11 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg11k sy11 t11b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy11 sy11 vss {0.15f*cspread}
Nast18n s18 s17 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast18p s18 s17 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs18 s18 vss {0.15f*cspread}
Naseg12sn s18 hi3 sy12 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg12sp s18 hi3b sy12 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg12ln vss sy12 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg12lp vdd sy12 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg12k sy12 hi3b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy12 sy12 vss {0.15f*cspread}
Nast19n s19 s18 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast19p s19 s18 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs19 s19 vss {0.15f*cspread}
Naseg13sn s19 t13 sy13 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg13sp s19 t13b sy13 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg13ln vss sy13 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg13lp vdd sy13 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg13k sy13 t13b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy13 sy13 vss {0.15f*cspread}
Nast20n s20 s19 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast20p s20 s19 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs20 s20 vss {0.15f*cspread}
Naseg14sn s20 t14 sy14 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg14sp s20 t14b sy14 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg14ln vss sy14 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg14lp vdd sy14 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg14k sy14 t14b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy14 sy14 vss {0.15f*cspread}
Nast21n s21 s20 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nast21p s21 s20 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Cs21 s21 vss {0.15f*cspread}
Naseg15sn s21 t15 sy15 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg15sp s21 t15b sy15 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Naseg15ln vss sy15 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Naseg15lp vdd sy15 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Naseg15k sy15 t15b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csy15 sy15 vss {0.15f*cspread}

* isolate segment 15 from the buffers
Nast22n s22 s21 vss vss nmos_lvt l=20n nfin=2  $ unloaded, keeps neighbouring loads apart
Nast22p s22 s21 vdd vdd pmos_lvt l=20n nfin=3  $ unloaded, keeps neighbouring loads apart
Cs22 s22 vss {0.15f*cspread}
Nast23n s23 s22 vss vss nmos_lvt l=20n nfin=2  $ unloaded, keeps neighbouring loads apart
Nast23p s23 s22 vdd vdd pmos_lvt l=20n nfin=3  $ unloaded, keeps neighbouring loads apart
Cs23 s23 vss {0.15f*cspread}

* buffer the output
Nabuf1n s24 s23 vss vss nmos_lvt l=20n nfin=3  $ taper, ratio trims the ckd duty cycle
Nabuf1p s24 s23 vdd vdd pmos_lvt l=20n nfin=4  $ taper, ratio trims the ckd duty cycle
Cs24 s24 vss {0.15f*cspread}
Nabuf2n ckd s24 vss vss nmos_lvt l=20n nfin=5  $ drives the 4.5 fF comparator clock and the divider and demux pins, equal fins centre the duty cycle on that load
Nabuf2p ckd s24 vdd vdd pmos_lvt l=20n nfin=5  $ drives the 4.5 fF comparator clock and the divider and demux pins, equal fins centre the duty cycle on that load
Cckd ckd vss {0.15f*cspread}

* enter the ckb line
Nbinn sb0 ckb vss vss nmos_lvt l=20n nfin=2  $ about 0.3 fF on each spine tap
Nbinp sb0 ckb vdd vdd pmos_lvt l=20n nfin=3  $ about 0.3 fF on each spine tap
Csb0 sb0 vss {0.15f*cspread}

* load code0 and code1, apart from each other
Nbst1n sb1 sb0 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst1p sb1 sb0 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb1 sb1 vss {0.15f*cspread}
Nbbit0sn sb1 code0 sbyb0 vss nmos_lvt l=20n nfin=1  $ one fin
Nbbit0sp sb1 c0b sbyb0 vdd pmos_lvt l=20n nfin=1  $ one fin
Nbbit0ln vss sbyb0 vss vss nmos_lvt l=20n nfin=5  $ one code step
Nbbit0lp vdd sbyb0 vdd vdd pmos_lvt l=20n nfin=5  $ one code step
Nbbit0k sbyb0 c0b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csbyb0 sbyb0 vss {0.15f*cspread}
Nbst2n sb2 sb1 vss vss nmos_lvt l=20n nfin=2  $ unloaded, keeps neighbouring loads apart
Nbst2p sb2 sb1 vdd vdd pmos_lvt l=20n nfin=3  $ unloaded, keeps neighbouring loads apart
Csb2 sb2 vss {0.15f*cspread}
Nbst3n sb3 sb2 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst3p sb3 sb2 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb3 sb3 vss {0.15f*cspread}
Nbbit1asn sb3 code1 sbyb1a vss nmos_lvt l=20n nfin=1  $ one fin
Nbbit1asp sb3 c1b sbyb1a vdd pmos_lvt l=20n nfin=1  $ one fin
Nbbit1aln vss sbyb1a vss vss nmos_lvt l=20n nfin=4  $ half of two code steps, one half on each edge direction
Nbbit1alp vdd sbyb1a vdd vdd pmos_lvt l=20n nfin=4  $ half of two code steps, one half on each edge direction
Nbbit1ak sbyb1a c1b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csbyb1a sbyb1a vss {0.15f*cspread}
Nbst4n sb4 sb3 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst4p sb4 sb3 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb4 sb4 vss {0.15f*cspread}
Nbbit1bsn sb4 code1 sbyb1b vss nmos_lvt l=20n nfin=1  $ one fin
Nbbit1bsp sb4 c1b sbyb1b vdd pmos_lvt l=20n nfin=1  $ one fin
Nbbit1bln vss sbyb1b vss vss nmos_lvt l=20n nfin=4  $ half of two code steps, one half on each edge direction
Nbbit1blp vdd sbyb1b vdd vdd pmos_lvt l=20n nfin=4  $ half of two code steps, one half on each edge direction
Nbbit1bk sbyb1b c1b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csbyb1b sbyb1b vss {0.15f*cspread}
Nbst5n sb5 sb4 vss vss nmos_lvt l=20n nfin=2  $ unloaded, keeps neighbouring loads apart
Nbst5p sb5 sb4 vdd vdd pmos_lvt l=20n nfin=3  $ unloaded, keeps neighbouring loads apart
Csb5 sb5 vss {0.15f*cspread}

* load a dummy segment ahead of segment 1
Nbst6n sb6 sb5 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst6p sb6 sb5 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb6 sb6 vss {0.15f*cspread}
Nbdummysn sb6 vdd sbyd vss nmos_lvt l=20n nfin=2  $ always on
Nbdummysp sb6 vss sbyd vdd pmos_lvt l=20n nfin=2  $ always on
Nbdummyln vss sbyd vss vss nmos_lvt l=20n nfin=17  $ loaded neighbour for segment 1, as every later segment has
Nbdummylp vdd sbyd vdd vdd pmos_lvt l=20n nfin=17  $ loaded neighbour for segment 1, as every later segment has
Csbyd sbyd vss {0.15f*cspread}

* switch the thermometer segments
Nbst7n sb7 sb6 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst7p sb7 sb6 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb7 sb7 vss {0.15f*cspread}
Nbseg1sn sb7 t1 sby1 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg1sp sb7 t1b sby1 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg1ln vss sby1 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg1lp vdd sby1 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg1k sby1 t1b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby1 sby1 vss {0.15f*cspread}
Nbst8n sb8 sb7 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst8p sb8 sb7 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb8 sb8 vss {0.15f*cspread}
Nbseg2sn sb8 t2 sby2 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg2sp sb8 t2b sby2 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg2ln vss sby2 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg2lp vdd sby2 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg2k sby2 t2b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby2 sby2 vss {0.15f*cspread}
Nbst9n sb9 sb8 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst9p sb9 sb8 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb9 sb9 vss {0.15f*cspread}
Nbseg3sn sb9 t3 sby3 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg3sp sb9 t3b sby3 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg3ln vss sby3 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg3lp vdd sby3 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg3k sby3 t3b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby3 sby3 vss {0.15f*cspread}
Nbst10n sb10 sb9 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst10p sb10 sb9 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb10 sb10 vss {0.15f*cspread}
Nbseg4sn sb10 hi1 sby4 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg4sp sb10 hi1b sby4 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg4ln vss sby4 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg4lp vdd sby4 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg4k sby4 hi1b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby4 sby4 vss {0.15f*cspread}
Nbst11n sb11 sb10 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst11p sb11 sb10 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb11 sb11 vss {0.15f*cspread}
Nbseg5sn sb11 t5 sby5 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg5sp sb11 t5b sby5 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg5ln vss sby5 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg5lp vdd sby5 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg5k sby5 t5b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby5 sby5 vss {0.15f*cspread}
Nbst12n sb12 sb11 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst12p sb12 sb11 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb12 sb12 vss {0.15f*cspread}
Nbseg6sn sb12 t6 sby6 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg6sp sb12 t6b sby6 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg6ln vss sby6 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg6lp vdd sby6 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg6k sby6 t6b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby6 sby6 vss {0.15f*cspread}
Nbst13n sb13 sb12 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst13p sb13 sb12 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb13 sb13 vss {0.15f*cspread}
Nbseg7sn sb13 t7 sby7 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg7sp sb13 t7b sby7 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg7ln vss sby7 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg7lp vdd sby7 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg7k sby7 t7b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby7 sby7 vss {0.15f*cspread}
Nbst14n sb14 sb13 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst14p sb14 sb13 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb14 sb14 vss {0.15f*cspread}
Nbseg8sn sb14 code5 sby8 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg8sp sb14 c5b sby8 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg8ln vss sby8 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg8lp vdd sby8 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg8k sby8 c5b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby8 sby8 vss {0.15f*cspread}
Nbst15n sb15 sb14 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst15p sb15 sb14 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb15 sb15 vss {0.15f*cspread}
Nbseg9sn sb15 t9 sby9 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg9sp sb15 t9b sby9 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg9ln vss sby9 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg9lp vdd sby9 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg9k sby9 t9b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby9 sby9 vss {0.15f*cspread}
Nbst16n sb16 sb15 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst16p sb16 sb15 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb16 sb16 vss {0.15f*cspread}
Nbseg10sn sb16 t10 sby10 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg10sp sb16 t10b sby10 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg10ln vss sby10 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg10lp vdd sby10 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg10k sby10 t10b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby10 sby10 vss {0.15f*cspread}
Nbst17n sb17 sb16 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst17p sb17 sb16 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb17 sb17 vss {0.15f*cspread}
Nbseg11sn sb17 t11 sby11 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg11sp sb17 t11b sby11 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg11ln vss sby11 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg11lp vdd sby11 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg11k sby11 t11b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby11 sby11 vss {0.15f*cspread}
Nbst18n sb18 sb17 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst18p sb18 sb17 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb18 sb18 vss {0.15f*cspread}
Nbseg12sn sb18 hi3 sby12 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg12sp sb18 hi3b sby12 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg12ln vss sby12 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg12lp vdd sby12 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg12k sby12 hi3b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby12 sby12 vss {0.15f*cspread}
Nbst19n sb19 sb18 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst19p sb19 sb18 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb19 sb19 vss {0.15f*cspread}
Nbseg13sn sb19 t13 sby13 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg13sp sb19 t13b sby13 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg13ln vss sby13 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg13lp vdd sby13 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg13k sby13 t13b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby13 sby13 vss {0.15f*cspread}
Nbst20n sb20 sb19 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst20p sb20 sb19 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb20 sb20 vss {0.15f*cspread}
Nbseg14sn sb20 t14 sby14 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg14sp sb20 t14b sby14 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg14ln vss sby14 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg14lp vdd sby14 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg14k sby14 t14b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby14 sby14 vss {0.15f*cspread}
Nbst21n sb21 sb20 vss vss nmos_lvt l=20n nfin=2  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Nbst21p sb21 sb20 vdd vdd pmos_lvt l=20n nfin=3  $ sets 8.4 ps a segment, pmos wider for equal rise and fall
Csb21 sb21 vss {0.15f*cspread}
Nbseg15sn sb21 t15 sby15 vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg15sp sb21 t15b sby15 vdd pmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nbseg15ln vss sby15 vss vss nmos_lvt l=20n nfin=17  $ four code steps
Nbseg15lp vdd sby15 vdd vdd pmos_lvt l=20n nfin=17  $ four code steps
Nbseg15k sby15 t15b vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Csby15 sby15 vss {0.15f*cspread}

* isolate segment 15 from the buffers
Nbst22n sb22 sb21 vss vss nmos_lvt l=20n nfin=2  $ unloaded, keeps neighbouring loads apart
Nbst22p sb22 sb21 vdd vdd pmos_lvt l=20n nfin=3  $ unloaded, keeps neighbouring loads apart
Csb22 sb22 vss {0.15f*cspread}
Nbst23n sb23 sb22 vss vss nmos_lvt l=20n nfin=2  $ unloaded, keeps neighbouring loads apart
Nbst23p sb23 sb22 vdd vdd pmos_lvt l=20n nfin=3  $ unloaded, keeps neighbouring loads apart
Csb23 sb23 vss {0.15f*cspread}

* buffer the output
Nbbuf1n sb24 sb23 vss vss nmos_lvt l=20n nfin=3  $ taper, ratio trims the ckd duty cycle
Nbbuf1p sb24 sb23 vdd vdd pmos_lvt l=20n nfin=4  $ taper, ratio trims the ckd duty cycle
Csb24 sb24 vss {0.15f*cspread}
Nbbuf2n ckdb sb24 vss vss nmos_lvt l=20n nfin=5  $ drives the 4.5 fF comparator clock and the divider and demux pins, equal fins centre the duty cycle on that load
Nbbuf2p ckdb sb24 vdd vdd pmos_lvt l=20n nfin=5  $ drives the 4.5 fF comparator clock and the divider and demux pins, equal fins centre the duty cycle on that load
Cckdb ckdb vss {0.15f*cspread}

* cross-couple the two sides at the input and at the outputs
Nxinan sb0 s0 vss vss nmos_lvt l=20n nfin=1  $ weak against the input stages
Nxinap sb0 s0 vdd vdd pmos_lvt l=20n nfin=1  $ weak against the input stages
Nxinbn s0 sb0 vss vss nmos_lvt l=20n nfin=1  $ weak against the input stages
Nxinbp s0 sb0 vdd vdd pmos_lvt l=20n nfin=1  $ weak against the input stages
Nxoutan ckdb ckd vss vss nmos_lvt l=20n nfin=1  $ weak against the output buffers
Nxoutap ckdb ckd vdd vdd pmos_lvt l=20n nfin=1  $ weak against the output buffers
Nxoutbn ckd ckdb vss vss nmos_lvt l=20n nfin=1  $ weak against the output buffers
Nxoutbp ckd ckdb vdd vdd pmos_lvt l=20n nfin=1  $ weak against the output buffers

.ends rx_sdelay
