* rx_sdelay: 6-bit sampling delay line

* static inverter
.subckt rx_sdelay_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1  $ static
Np y a vdd vdd pmos_lvt l=20n nfin=1
.ends rx_sdelay_inv

* static nor2
.subckt rx_sdelay_nor2 a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=1  $ static decode
Nnb y b vss vss nmos_lvt l=20n nfin=1
Npa m a vdd vdd pmos_lvt l=20n nfin=1
Npb y b m vdd pmos_lvt l=20n nfin=1
Cm m vss {0.15f*cspread}
.ends rx_sdelay_nor2

* static nand2
.subckt rx_sdelay_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna y a m vss nmos_lvt l=20n nfin=1
Nnb m b vss vss nmos_lvt l=20n nfin=1
Cm m vss {0.15f*cspread}
.ends rx_sdelay_nand2

* static and-or-invert, y low for a and b, or c
.subckt rx_sdelay_aoi21 a b c y vdd vss
Nna y a m vss nmos_lvt l=20n nfin=1  $ static decode
Nnb m b vss vss nmos_lvt l=20n nfin=1
Nnc y c vss vss nmos_lvt l=20n nfin=1
Npc u c vdd vdd pmos_lvt l=20n nfin=1
Npa y a u vdd pmos_lvt l=20n nfin=1
Npb y b u vdd pmos_lvt l=20n nfin=1
Cm m vss {0.15f*cspread}
Cu u vss {0.15f*cspread}
.ends rx_sdelay_aoi21

* delay stage
.subckt rx_sdelay_stage a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2  $ pmos wider for equal rise and fall
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends rx_sdelay_stage

* stage with the code0 load
.subckt rx_sdelay_bit0 a y en enb vdd vss
Xstage a y vdd vss rx_sdelay_stage
Nsn y en load vss nmos_lvt l=20n nfin=1  $ one fin
Nsp y enb load vdd pmos_lvt l=20n nfin=1
Nln vss load vss vss nmos_lvt l=20n nfin=5  $ one code step
Nlp vdd load vdd vdd pmos_lvt l=20n nfin=5
Nk load enb vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Cload load vss {0.15f*cspread}
.ends rx_sdelay_bit0

* stage with one half of the code1 load
.subckt rx_sdelay_bit1 a y en enb vdd vss
Xstage a y vdd vss rx_sdelay_stage
Nsn y en load vss nmos_lvt l=20n nfin=1  $ one fin
Nsp y enb load vdd pmos_lvt l=20n nfin=1
Nln vss load vss vss nmos_lvt l=20n nfin=4  $ half of two code steps, one half on each edge direction
Nlp vdd load vdd vdd pmos_lvt l=20n nfin=4
Nk load enb vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Cload load vss {0.15f*cspread}
.ends rx_sdelay_bit1

* stage with one half of a thermometer segment
.subckt rx_sdelay_segment a y en enb vdd vss
Xstage a y vdd vss rx_sdelay_stage
Nsn y en load vss nmos_lvt l=20n nfin=2  $ switch RC well below the edge time
Nsp y enb load vdd pmos_lvt l=20n nfin=2
Nln vss load vss vss nmos_lvt l=20n nfin=6  $ half of four code steps, so no node is slow enough to narrow a shortened pulse
Nlp vdd load vdd vdd pmos_lvt l=20n nfin=6
Nk load enb vss vss nmos_lvt l=20n nfin=1  $ holds an idle load at vss, so no node floats
Cload load vss {0.15f*cspread}
.ends rx_sdelay_segment

* stage with one half of the dummy segment, switch tied on
.subckt rx_sdelay_dummy a y vdd vss
Xstage a y vdd vss rx_sdelay_stage
Nsn y vdd load vss nmos_lvt l=20n nfin=2  $ always on, as wide as a segment switch
Nsp y vss load vdd pmos_lvt l=20n nfin=2
Nln vss load vss vss nmos_lvt l=20n nfin=6  $ loaded neighbour for segment 1, as every later segment has
Nlp vdd load vdd vdd pmos_lvt l=20n nfin=6
Cload load vss {0.15f*cspread}
.ends rx_sdelay_dummy

* output buffer
.subckt rx_sdelay_buffer a y vdd vss
Nn1 mid a vss vss nmos_lvt l=20n nfin=3  $ taper, ratio trims the ckd duty cycle
Np1 mid a vdd vdd pmos_lvt l=20n nfin=4
Cmid mid vss {0.15f*cspread}
Nn2 y mid vss vss nmos_lvt l=20n nfin=5  $ drives the 4.5 fF comparator clock and the divider and demux pins, equal fins centre the duty cycle on that load
Np2 y mid vdd vdd pmos_lvt l=20n nfin=5
.ends rx_sdelay_buffer

* cross-coupled inverter pair
.subckt rx_sdelay_couple a b vdd vss
Nan b a vss vss nmos_lvt l=20n nfin=1  $ weak against the stages that drive a and b
Nap b a vdd vdd pmos_lvt l=20n nfin=1
Nbn a b vss vss nmos_lvt l=20n nfin=1
Nbp a b vdd vdd pmos_lvt l=20n nfin=1
.ends rx_sdelay_couple

.subckt rx_sdelay ck ckb code5 code4 code3 code2 code1 code0 ckd ckdb vdd vss

* invert the code bits that need both polarities
Xinv_c5 code5 c5b vdd vss rx_sdelay_inv
Cc5b c5b vss {0.15f*cspread}
Xinv_c1 code1 c1b vdd vss rx_sdelay_inv
Cc1b c1b vss {0.15f*cspread}
Xinv_c0 code0 c0b vdd vss rx_sdelay_inv
Cc0b c0b vss {0.15f*cspread}

* count code5..code4 and code3..code2, hiK and midK high for a count of K or more
Xor_hi code5 code4 hi1b vdd vss rx_sdelay_nor2
Chi1b hi1b vss {0.15f*cspread}
Xinv_hi1 hi1b hi1 vdd vss rx_sdelay_inv
Chi1 hi1 vss {0.15f*cspread}
Xand_hi code5 code4 hi3b vdd vss rx_sdelay_nand2
Chi3b hi3b vss {0.15f*cspread}
Xinv_hi3 hi3b hi3 vdd vss rx_sdelay_inv
Chi3 hi3 vss {0.15f*cspread}
Xor_mid code3 code2 mid1b vdd vss rx_sdelay_nor2
Cmid1b mid1b vss {0.15f*cspread}
Xinv_mid1 mid1b mid1 vdd vss rx_sdelay_inv
Cmid1 mid1 vss {0.15f*cspread}
Xand_mid code3 code2 mid3b vdd vss rx_sdelay_nand2
Cmid3b mid3b vss {0.15f*cspread}
Xinv_mid3 mid3b mid3 vdd vss rx_sdelay_inv
Cmid3 mid3 vss {0.15f*cspread}

* decode the thermometer, tKb low for 4*hi + mid >= K
* segments 4, 8 and 12 take hi1, code5 and hi3 as they are
Xth1 hi1 mid1 t1b vdd vss rx_sdelay_nor2
Ct1b t1b vss {0.15f*cspread}
Xth2 hi1 code3 t2b vdd vss rx_sdelay_nor2
Ct2b t2b vss {0.15f*cspread}
Xth3 hi1 mid3 t3b vdd vss rx_sdelay_nor2
Ct3b t3b vss {0.15f*cspread}
Xth5 hi1 mid1 code5 t5b vdd vss rx_sdelay_aoi21
Ct5b t5b vss {0.15f*cspread}
Xth6 hi1 code3 code5 t6b vdd vss rx_sdelay_aoi21
Ct6b t6b vss {0.15f*cspread}
Xth7 hi1 mid3 code5 t7b vdd vss rx_sdelay_aoi21
Ct7b t7b vss {0.15f*cspread}
Xth9 code5 mid1 hi3 t9b vdd vss rx_sdelay_aoi21
Ct9b t9b vss {0.15f*cspread}
Xth10 code5 code3 hi3 t10b vdd vss rx_sdelay_aoi21
Ct10b t10b vss {0.15f*cspread}
Xth11 code5 mid3 hi3 t11b vdd vss rx_sdelay_aoi21
Ct11b t11b vss {0.15f*cspread}
Xth13 hi3 mid1 t13b vdd vss rx_sdelay_nand2
Ct13b t13b vss {0.15f*cspread}
Xth14 hi3 code3 t14b vdd vss rx_sdelay_nand2
Ct14b t14b vss {0.15f*cspread}
Xth15 hi3 mid3 t15b vdd vss rx_sdelay_nand2
Ct15b t15b vss {0.15f*cspread}

* drive the nmos side of the segment switches
Xinv_t1 t1b t1 vdd vss rx_sdelay_inv
Ct1 t1 vss {0.15f*cspread}
Xinv_t2 t2b t2 vdd vss rx_sdelay_inv
Ct2 t2 vss {0.15f*cspread}
Xinv_t3 t3b t3 vdd vss rx_sdelay_inv
Ct3 t3 vss {0.15f*cspread}
Xinv_t5 t5b t5 vdd vss rx_sdelay_inv
Ct5 t5 vss {0.15f*cspread}
Xinv_t6 t6b t6 vdd vss rx_sdelay_inv
Ct6 t6 vss {0.15f*cspread}
Xinv_t7 t7b t7 vdd vss rx_sdelay_inv
Ct7 t7 vss {0.15f*cspread}
Xinv_t9 t9b t9 vdd vss rx_sdelay_inv
Ct9 t9 vss {0.15f*cspread}
Xinv_t10 t10b t10 vdd vss rx_sdelay_inv
Ct10 t10 vss {0.15f*cspread}
Xinv_t11 t11b t11 vdd vss rx_sdelay_inv
Ct11 t11 vss {0.15f*cspread}
Xinv_t13 t13b t13 vdd vss rx_sdelay_inv
Ct13 t13 vss {0.15f*cspread}
Xinv_t14 t14b t14 vdd vss rx_sdelay_inv
Ct14 t14 vss {0.15f*cspread}
Xinv_t15 t15b t15 vdd vss rx_sdelay_inv
Ct15 t15 vss {0.15f*cspread}

* enter the ck line, about 0.3 fF on the spine tap
Xain ck s0 vdd vss rx_sdelay_stage
Cs0 s0 vss {0.15f*cspread}

* load code0 and code1, apart from each other
Xa1 s0 s1 code0 c0b vdd vss rx_sdelay_bit0
Cs1 s1 vss {0.15f*cspread}
Xa2 s1 s2 vdd vss rx_sdelay_stage
Cs2 s2 vss {0.15f*cspread}
Xa3 s2 s3 code1 c1b vdd vss rx_sdelay_bit1
Cs3 s3 vss {0.15f*cspread}
Xa4 s3 s4 code1 c1b vdd vss rx_sdelay_bit1
Cs4 s4 vss {0.15f*cspread}
Xa5 s4 s5 vdd vss rx_sdelay_stage
Cs5 s5 vss {0.15f*cspread}

* load a dummy segment ahead of segment 1
Xa6 s5 s6 vdd vss rx_sdelay_dummy
Cs6 s6 vss {0.15f*cspread}
Xa7 s6 s7 vdd vss rx_sdelay_dummy
Cs7 s7 vss {0.15f*cspread}

* switch the thermometer segments, each split over two stages
Xa8 s7 s8 t1 t1b vdd vss rx_sdelay_segment
Cs8 s8 vss {0.15f*cspread}
Xa9 s8 s9 t1 t1b vdd vss rx_sdelay_segment
Cs9 s9 vss {0.15f*cspread}
Xa10 s9 s10 t2 t2b vdd vss rx_sdelay_segment
Cs10 s10 vss {0.15f*cspread}
Xa11 s10 s11 t2 t2b vdd vss rx_sdelay_segment
Cs11 s11 vss {0.15f*cspread}
Xa12 s11 s12 t3 t3b vdd vss rx_sdelay_segment
Cs12 s12 vss {0.15f*cspread}
Xa13 s12 s13 t3 t3b vdd vss rx_sdelay_segment
Cs13 s13 vss {0.15f*cspread}
Xa14 s13 s14 hi1 hi1b vdd vss rx_sdelay_segment
Cs14 s14 vss {0.15f*cspread}
Xa15 s14 s15 hi1 hi1b vdd vss rx_sdelay_segment
Cs15 s15 vss {0.15f*cspread}
Xa16 s15 s16 t5 t5b vdd vss rx_sdelay_segment
Cs16 s16 vss {0.15f*cspread}
Xa17 s16 s17 t5 t5b vdd vss rx_sdelay_segment
Cs17 s17 vss {0.15f*cspread}
Xa18 s17 s18 t6 t6b vdd vss rx_sdelay_segment
Cs18 s18 vss {0.15f*cspread}
Xa19 s18 s19 t6 t6b vdd vss rx_sdelay_segment
Cs19 s19 vss {0.15f*cspread}
Xa20 s19 s20 t7 t7b vdd vss rx_sdelay_segment
Cs20 s20 vss {0.15f*cspread}
Xa21 s20 s21 t7 t7b vdd vss rx_sdelay_segment
Cs21 s21 vss {0.15f*cspread}
Xa22 s21 s22 code5 c5b vdd vss rx_sdelay_segment
Cs22 s22 vss {0.15f*cspread}
Xa23 s22 s23 code5 c5b vdd vss rx_sdelay_segment
Cs23 s23 vss {0.15f*cspread}
Xa24 s23 s24 t9 t9b vdd vss rx_sdelay_segment
Cs24 s24 vss {0.15f*cspread}
Xa25 s24 s25 t9 t9b vdd vss rx_sdelay_segment
Cs25 s25 vss {0.15f*cspread}
Xa26 s25 s26 t10 t10b vdd vss rx_sdelay_segment
Cs26 s26 vss {0.15f*cspread}
Xa27 s26 s27 t10 t10b vdd vss rx_sdelay_segment
Cs27 s27 vss {0.15f*cspread}
Xa28 s27 s28 t11 t11b vdd vss rx_sdelay_segment
Cs28 s28 vss {0.15f*cspread}
Xa29 s28 s29 t11 t11b vdd vss rx_sdelay_segment
Cs29 s29 vss {0.15f*cspread}
Xa30 s29 s30 hi3 hi3b vdd vss rx_sdelay_segment
Cs30 s30 vss {0.15f*cspread}
Xa31 s30 s31 hi3 hi3b vdd vss rx_sdelay_segment
Cs31 s31 vss {0.15f*cspread}
Xa32 s31 s32 t13 t13b vdd vss rx_sdelay_segment
Cs32 s32 vss {0.15f*cspread}
Xa33 s32 s33 t13 t13b vdd vss rx_sdelay_segment
Cs33 s33 vss {0.15f*cspread}
Xa34 s33 s34 t14 t14b vdd vss rx_sdelay_segment
Cs34 s34 vss {0.15f*cspread}
Xa35 s34 s35 t14 t14b vdd vss rx_sdelay_segment
Cs35 s35 vss {0.15f*cspread}
Xa36 s35 s36 t15 t15b vdd vss rx_sdelay_segment
Cs36 s36 vss {0.15f*cspread}
Xa37 s36 s37 t15 t15b vdd vss rx_sdelay_segment
Cs37 s37 vss {0.15f*cspread}

* isolate segment 15 from the buffers
Xa38 s37 s38 vdd vss rx_sdelay_stage
Cs38 s38 vss {0.15f*cspread}
Xa39 s38 s39 vdd vss rx_sdelay_stage
Cs39 s39 vss {0.15f*cspread}

* buffer the output
Xabuf s39 ckd vdd vss rx_sdelay_buffer
Cckd ckd vss {0.15f*cspread}

* enter the ckb line, about 0.3 fF on the spine tap
Xbin ckb sb0 vdd vss rx_sdelay_stage
Csb0 sb0 vss {0.15f*cspread}

* load code0 and code1, apart from each other
Xb1 sb0 sb1 code0 c0b vdd vss rx_sdelay_bit0
Csb1 sb1 vss {0.15f*cspread}
Xb2 sb1 sb2 vdd vss rx_sdelay_stage
Csb2 sb2 vss {0.15f*cspread}
Xb3 sb2 sb3 code1 c1b vdd vss rx_sdelay_bit1
Csb3 sb3 vss {0.15f*cspread}
Xb4 sb3 sb4 code1 c1b vdd vss rx_sdelay_bit1
Csb4 sb4 vss {0.15f*cspread}
Xb5 sb4 sb5 vdd vss rx_sdelay_stage
Csb5 sb5 vss {0.15f*cspread}

* load a dummy segment ahead of segment 1
Xb6 sb5 sb6 vdd vss rx_sdelay_dummy
Csb6 sb6 vss {0.15f*cspread}
Xb7 sb6 sb7 vdd vss rx_sdelay_dummy
Csb7 sb7 vss {0.15f*cspread}

* switch the thermometer segments, each split over two stages
Xb8 sb7 sb8 t1 t1b vdd vss rx_sdelay_segment
Csb8 sb8 vss {0.15f*cspread}
Xb9 sb8 sb9 t1 t1b vdd vss rx_sdelay_segment
Csb9 sb9 vss {0.15f*cspread}
Xb10 sb9 sb10 t2 t2b vdd vss rx_sdelay_segment
Csb10 sb10 vss {0.15f*cspread}
Xb11 sb10 sb11 t2 t2b vdd vss rx_sdelay_segment
Csb11 sb11 vss {0.15f*cspread}
Xb12 sb11 sb12 t3 t3b vdd vss rx_sdelay_segment
Csb12 sb12 vss {0.15f*cspread}
Xb13 sb12 sb13 t3 t3b vdd vss rx_sdelay_segment
Csb13 sb13 vss {0.15f*cspread}
Xb14 sb13 sb14 hi1 hi1b vdd vss rx_sdelay_segment
Csb14 sb14 vss {0.15f*cspread}
Xb15 sb14 sb15 hi1 hi1b vdd vss rx_sdelay_segment
Csb15 sb15 vss {0.15f*cspread}
Xb16 sb15 sb16 t5 t5b vdd vss rx_sdelay_segment
Csb16 sb16 vss {0.15f*cspread}
Xb17 sb16 sb17 t5 t5b vdd vss rx_sdelay_segment
Csb17 sb17 vss {0.15f*cspread}
Xb18 sb17 sb18 t6 t6b vdd vss rx_sdelay_segment
Csb18 sb18 vss {0.15f*cspread}
Xb19 sb18 sb19 t6 t6b vdd vss rx_sdelay_segment
Csb19 sb19 vss {0.15f*cspread}
Xb20 sb19 sb20 t7 t7b vdd vss rx_sdelay_segment
Csb20 sb20 vss {0.15f*cspread}
Xb21 sb20 sb21 t7 t7b vdd vss rx_sdelay_segment
Csb21 sb21 vss {0.15f*cspread}
Xb22 sb21 sb22 code5 c5b vdd vss rx_sdelay_segment
Csb22 sb22 vss {0.15f*cspread}
Xb23 sb22 sb23 code5 c5b vdd vss rx_sdelay_segment
Csb23 sb23 vss {0.15f*cspread}
Xb24 sb23 sb24 t9 t9b vdd vss rx_sdelay_segment
Csb24 sb24 vss {0.15f*cspread}
Xb25 sb24 sb25 t9 t9b vdd vss rx_sdelay_segment
Csb25 sb25 vss {0.15f*cspread}
Xb26 sb25 sb26 t10 t10b vdd vss rx_sdelay_segment
Csb26 sb26 vss {0.15f*cspread}
Xb27 sb26 sb27 t10 t10b vdd vss rx_sdelay_segment
Csb27 sb27 vss {0.15f*cspread}
Xb28 sb27 sb28 t11 t11b vdd vss rx_sdelay_segment
Csb28 sb28 vss {0.15f*cspread}
Xb29 sb28 sb29 t11 t11b vdd vss rx_sdelay_segment
Csb29 sb29 vss {0.15f*cspread}
Xb30 sb29 sb30 hi3 hi3b vdd vss rx_sdelay_segment
Csb30 sb30 vss {0.15f*cspread}
Xb31 sb30 sb31 hi3 hi3b vdd vss rx_sdelay_segment
Csb31 sb31 vss {0.15f*cspread}
Xb32 sb31 sb32 t13 t13b vdd vss rx_sdelay_segment
Csb32 sb32 vss {0.15f*cspread}
Xb33 sb32 sb33 t13 t13b vdd vss rx_sdelay_segment
Csb33 sb33 vss {0.15f*cspread}
Xb34 sb33 sb34 t14 t14b vdd vss rx_sdelay_segment
Csb34 sb34 vss {0.15f*cspread}
Xb35 sb34 sb35 t14 t14b vdd vss rx_sdelay_segment
Csb35 sb35 vss {0.15f*cspread}
Xb36 sb35 sb36 t15 t15b vdd vss rx_sdelay_segment
Csb36 sb36 vss {0.15f*cspread}
Xb37 sb36 sb37 t15 t15b vdd vss rx_sdelay_segment
Csb37 sb37 vss {0.15f*cspread}

* isolate segment 15 from the buffers
Xb38 sb37 sb38 vdd vss rx_sdelay_stage
Csb38 sb38 vss {0.15f*cspread}
Xb39 sb38 sb39 vdd vss rx_sdelay_stage
Csb39 sb39 vss {0.15f*cspread}

* buffer the output
Xbbuf sb39 ckdb vdd vss rx_sdelay_buffer
Cckdb ckdb vss {0.15f*cspread}

* cross-couple the two sides at the input and at the outputs
Xcouple_in s0 sb0 vdd vss rx_sdelay_couple
Xcouple_out ckd ckdb vdd vss rx_sdelay_couple

.ends rx_sdelay
