* tx_ser16: 16:2 serialiser

.subckt tx_ser16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ck1 ck1b ck2 ck2b ck4 ck4b ck8 ck8b even odd vdd vss

* ck8 and ck8b stay unconnected because tx_mux2 retimes even and odd on ckr.

* A stage drives its first input while its clock is low and its second while
* the clock is high, holding the second in a latch that closes on the rising
* edge. The first input needs no latch because the stage before it changes
* only after that rising edge. Every stage inverts, so w and y are inverted.

* serialise 16:8 on ck1

* merge d0 and d8
Na0_s_p1 a0_s_s1 d8 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na0_s_p2 a0_s_a ck1 a0_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na0_s_n1 a0_s_a d8 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na0_s_p3 a0_s_s2 a0_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na0_s_p4 a0_sq ck1 a0_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na0_s_n2 a0_sq a0_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na0_f_p1 a0_f_u d0 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na0_f_p2 w0 ck1 a0_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na0_f_n1 w0 ck1b a0_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na0_f_n2 a0_f_w d0 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na0_h_p1 a0_h_u a0_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na0_h_p2 w0 ck1b a0_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na0_h_n1 w0 ck1 a0_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na0_h_n2 a0_h_w a0_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates

* merge d1 and d9
Na1_s_p1 a1_s_s1 d9 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na1_s_p2 a1_s_a ck1 a1_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na1_s_n1 a1_s_a d9 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na1_s_p3 a1_s_s2 a1_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na1_s_p4 a1_sq ck1 a1_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na1_s_n2 a1_sq a1_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na1_f_p1 a1_f_u d1 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na1_f_p2 w1 ck1 a1_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na1_f_n1 w1 ck1b a1_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na1_f_n2 a1_f_w d1 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na1_h_p1 a1_h_u a1_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na1_h_p2 w1 ck1b a1_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na1_h_n1 w1 ck1 a1_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na1_h_n2 a1_h_w a1_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates

* merge d2 and d10
Na2_s_p1 a2_s_s1 d10 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na2_s_p2 a2_s_a ck1 a2_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na2_s_n1 a2_s_a d10 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na2_s_p3 a2_s_s2 a2_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na2_s_p4 a2_sq ck1 a2_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na2_s_n2 a2_sq a2_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na2_f_p1 a2_f_u d2 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na2_f_p2 w2 ck1 a2_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na2_f_n1 w2 ck1b a2_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na2_f_n2 a2_f_w d2 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na2_h_p1 a2_h_u a2_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na2_h_p2 w2 ck1b a2_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na2_h_n1 w2 ck1 a2_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na2_h_n2 a2_h_w a2_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates

* merge d3 and d11
Na3_s_p1 a3_s_s1 d11 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na3_s_p2 a3_s_a ck1 a3_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na3_s_n1 a3_s_a d11 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na3_s_p3 a3_s_s2 a3_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na3_s_p4 a3_sq ck1 a3_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na3_s_n2 a3_sq a3_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na3_f_p1 a3_f_u d3 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na3_f_p2 w3 ck1 a3_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na3_f_n1 w3 ck1b a3_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na3_f_n2 a3_f_w d3 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na3_h_p1 a3_h_u a3_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na3_h_p2 w3 ck1b a3_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na3_h_n1 w3 ck1 a3_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na3_h_n2 a3_h_w a3_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates

* merge d4 and d12
Na4_s_p1 a4_s_s1 d12 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na4_s_p2 a4_s_a ck1 a4_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na4_s_n1 a4_s_a d12 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na4_s_p3 a4_s_s2 a4_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na4_s_p4 a4_sq ck1 a4_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na4_s_n2 a4_sq a4_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na4_f_p1 a4_f_u d4 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na4_f_p2 w4 ck1 a4_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na4_f_n1 w4 ck1b a4_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na4_f_n2 a4_f_w d4 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na4_h_p1 a4_h_u a4_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na4_h_p2 w4 ck1b a4_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na4_h_n1 w4 ck1 a4_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na4_h_n2 a4_h_w a4_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates

* merge d5 and d13
Na5_s_p1 a5_s_s1 d13 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na5_s_p2 a5_s_a ck1 a5_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na5_s_n1 a5_s_a d13 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na5_s_p3 a5_s_s2 a5_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na5_s_p4 a5_sq ck1 a5_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na5_s_n2 a5_sq a5_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na5_f_p1 a5_f_u d5 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na5_f_p2 w5 ck1 a5_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na5_f_n1 w5 ck1b a5_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na5_f_n2 a5_f_w d5 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na5_h_p1 a5_h_u a5_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na5_h_p2 w5 ck1b a5_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na5_h_n1 w5 ck1 a5_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na5_h_n2 a5_h_w a5_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates

* merge d6 and d14
Na6_s_p1 a6_s_s1 d14 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na6_s_p2 a6_s_a ck1 a6_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na6_s_n1 a6_s_a d14 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na6_s_p3 a6_s_s2 a6_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na6_s_p4 a6_sq ck1 a6_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na6_s_n2 a6_sq a6_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na6_f_p1 a6_f_u d6 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na6_f_p2 w6 ck1 a6_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na6_f_n1 w6 ck1b a6_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na6_f_n2 a6_f_w d6 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na6_h_p1 a6_h_u a6_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na6_h_p2 w6 ck1b a6_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na6_h_n1 w6 ck1 a6_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na6_h_n2 a6_h_w a6_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates

* merge d7 and d15
Na7_s_p1 a7_s_s1 d15 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na7_s_p2 a7_s_a ck1 a7_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na7_s_n1 a7_s_a d15 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na7_s_p3 a7_s_s2 a7_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na7_s_p4 a7_sq ck1 a7_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na7_s_n2 a7_sq a7_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz latch
Na7_f_p1 a7_f_u d7 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na7_f_p2 w7 ck1 a7_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na7_f_n1 w7 ck1b a7_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na7_f_n2 a7_f_w d7 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na7_h_p1 a7_h_u a7_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na7_h_p2 w7 ck1b a7_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na7_h_n1 w7 ck1 a7_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates
Na7_h_n2 a7_h_w a7_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 1 GHz mux into two stage-2 gates

* serialise 8:4 on ck2

* merge w0 and w4
Nb0_s_p1 b0_s_s1 w4 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb0_s_p2 b0_s_a ck2 b0_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb0_s_n1 b0_s_a w4 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb0_s_p3 b0_s_s2 b0_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb0_s_p4 b0_sq ck2 b0_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb0_s_n2 b0_sq b0_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb0_f_p1 b0_f_u w0 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb0_f_p2 x0 ck2 b0_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb0_f_n1 x0 ck2b b0_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb0_f_n2 b0_f_w w0 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb0_h_p1 b0_h_u b0_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb0_h_p2 x0 ck2b b0_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb0_h_n1 x0 ck2 b0_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb0_h_n2 b0_h_w b0_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates

* merge w1 and w5
Nb1_s_p1 b1_s_s1 w5 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb1_s_p2 b1_s_a ck2 b1_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb1_s_n1 b1_s_a w5 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb1_s_p3 b1_s_s2 b1_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb1_s_p4 b1_sq ck2 b1_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb1_s_n2 b1_sq b1_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb1_f_p1 b1_f_u w1 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb1_f_p2 x1 ck2 b1_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb1_f_n1 x1 ck2b b1_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb1_f_n2 b1_f_w w1 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb1_h_p1 b1_h_u b1_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb1_h_p2 x1 ck2b b1_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb1_h_n1 x1 ck2 b1_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb1_h_n2 b1_h_w b1_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates

* merge w2 and w6
Nb2_s_p1 b2_s_s1 w6 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb2_s_p2 b2_s_a ck2 b2_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb2_s_n1 b2_s_a w6 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb2_s_p3 b2_s_s2 b2_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb2_s_p4 b2_sq ck2 b2_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb2_s_n2 b2_sq b2_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb2_f_p1 b2_f_u w2 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb2_f_p2 x2 ck2 b2_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb2_f_n1 x2 ck2b b2_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb2_f_n2 b2_f_w w2 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb2_h_p1 b2_h_u b2_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb2_h_p2 x2 ck2b b2_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb2_h_n1 x2 ck2 b2_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb2_h_n2 b2_h_w b2_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates

* merge w3 and w7
Nb3_s_p1 b3_s_s1 w7 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb3_s_p2 b3_s_a ck2 b3_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb3_s_n1 b3_s_a w7 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb3_s_p3 b3_s_s2 b3_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb3_s_p4 b3_sq ck2 b3_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb3_s_n2 b3_sq b3_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz latch
Nb3_f_p1 b3_f_u w3 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb3_f_p2 x3 ck2 b3_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb3_f_n1 x3 ck2b b3_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb3_f_n2 b3_f_w w3 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb3_h_p1 b3_h_u b3_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb3_h_p2 x3 ck2b b3_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb3_h_n1 x3 ck2 b3_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates
Nb3_h_n2 b3_h_w b3_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, 2 GHz mux into two stage-3 gates

* serialise 4:2 on ck4

* merge x0 and x2
Nc0_s_p1 c0_s_s1 x2 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc0_s_p2 c0_s_a ck4 c0_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc0_s_n1 c0_s_a x2 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc0_s_p3 c0_s_s2 c0_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc0_s_p4 c0_sq ck4 c0_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc0_s_n2 c0_sq c0_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc0_f_p1 c0_f_u x0 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc0_f_p2 y0 ck4 c0_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc0_f_n1 y0 ck4b c0_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc0_f_n2 c0_f_w x0 vss vss nmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc0_h_p1 c0_h_u c0_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc0_h_p2 y0 ck4b c0_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc0_h_n1 y0 ck4 c0_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc0_h_n2 c0_h_w c0_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter

* merge x1 and x3
Nc1_s_p1 c1_s_s1 x3 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc1_s_p2 c1_s_a ck4 c1_s_s1 vdd pmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc1_s_n1 c1_s_a x3 vss vss nmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc1_s_p3 c1_s_s2 c1_s_a vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc1_s_p4 c1_sq ck4 c1_s_s2 vdd pmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc1_s_n2 c1_sq c1_s_a vss vss nmos_lvt l=20n nfin=1  $ minimum size, 4 GHz latch
Nc1_f_p1 c1_f_u x1 vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc1_f_p2 y1 ck4 c1_f_u vdd pmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc1_f_n1 y1 ck4b c1_f_w vss nmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc1_f_n2 c1_f_w x1 vss vss nmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc1_h_p1 c1_h_u c1_sq vdd vdd pmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc1_h_p2 y1 ck4b c1_h_u vdd pmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc1_h_n1 y1 ck4 c1_h_w vss nmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter
Nc1_h_n2 c1_h_w c1_sq vss vss nmos_lvt l=20n nfin=1  $ minimum size, drives only the output inverter

* drive even and odd
Neven_n even y0 vss vss nmos_lvt l=20n nfin=2  $ drives the 0.2 fF tx_mux2 input and its wire
Neven_p even y0 vdd vdd pmos_lvt l=20n nfin=2  $ matches the nmos edge
Nodd_n odd y1 vss vss nmos_lvt l=20n nfin=2  $ drives the 0.2 fF tx_mux2 input and its wire
Nodd_p odd y1 vdd vdd pmos_lvt l=20n nfin=2  $ matches the nmos edge

* add the wire loads
Ca0_s_a a0_s_a vss {0.15f*cspread}
Ca0_s_s1 a0_s_s1 vss {0.15f*cspread}
Ca0_s_s2 a0_s_s2 vss {0.15f*cspread}
Ca0_sq a0_sq vss {0.15f*cspread}
Ca0_f_u a0_f_u vss {0.15f*cspread}
Ca0_f_w a0_f_w vss {0.15f*cspread}
Ca0_h_u a0_h_u vss {0.15f*cspread}
Ca0_h_w a0_h_w vss {0.15f*cspread}
Cw0 w0 vss {0.15f*cspread}
Ca1_s_a a1_s_a vss {0.15f*cspread}
Ca1_s_s1 a1_s_s1 vss {0.15f*cspread}
Ca1_s_s2 a1_s_s2 vss {0.15f*cspread}
Ca1_sq a1_sq vss {0.15f*cspread}
Ca1_f_u a1_f_u vss {0.15f*cspread}
Ca1_f_w a1_f_w vss {0.15f*cspread}
Ca1_h_u a1_h_u vss {0.15f*cspread}
Ca1_h_w a1_h_w vss {0.15f*cspread}
Cw1 w1 vss {0.15f*cspread}
Ca2_s_a a2_s_a vss {0.15f*cspread}
Ca2_s_s1 a2_s_s1 vss {0.15f*cspread}
Ca2_s_s2 a2_s_s2 vss {0.15f*cspread}
Ca2_sq a2_sq vss {0.15f*cspread}
Ca2_f_u a2_f_u vss {0.15f*cspread}
Ca2_f_w a2_f_w vss {0.15f*cspread}
Ca2_h_u a2_h_u vss {0.15f*cspread}
Ca2_h_w a2_h_w vss {0.15f*cspread}
Cw2 w2 vss {0.15f*cspread}
Ca3_s_a a3_s_a vss {0.15f*cspread}
Ca3_s_s1 a3_s_s1 vss {0.15f*cspread}
Ca3_s_s2 a3_s_s2 vss {0.15f*cspread}
Ca3_sq a3_sq vss {0.15f*cspread}
Ca3_f_u a3_f_u vss {0.15f*cspread}
Ca3_f_w a3_f_w vss {0.15f*cspread}
Ca3_h_u a3_h_u vss {0.15f*cspread}
Ca3_h_w a3_h_w vss {0.15f*cspread}
Cw3 w3 vss {0.15f*cspread}
Ca4_s_a a4_s_a vss {0.15f*cspread}
Ca4_s_s1 a4_s_s1 vss {0.15f*cspread}
Ca4_s_s2 a4_s_s2 vss {0.15f*cspread}
Ca4_sq a4_sq vss {0.15f*cspread}
Ca4_f_u a4_f_u vss {0.15f*cspread}
Ca4_f_w a4_f_w vss {0.15f*cspread}
Ca4_h_u a4_h_u vss {0.15f*cspread}
Ca4_h_w a4_h_w vss {0.15f*cspread}
Cw4 w4 vss {0.15f*cspread}
Ca5_s_a a5_s_a vss {0.15f*cspread}
Ca5_s_s1 a5_s_s1 vss {0.15f*cspread}
Ca5_s_s2 a5_s_s2 vss {0.15f*cspread}
Ca5_sq a5_sq vss {0.15f*cspread}
Ca5_f_u a5_f_u vss {0.15f*cspread}
Ca5_f_w a5_f_w vss {0.15f*cspread}
Ca5_h_u a5_h_u vss {0.15f*cspread}
Ca5_h_w a5_h_w vss {0.15f*cspread}
Cw5 w5 vss {0.15f*cspread}
Ca6_s_a a6_s_a vss {0.15f*cspread}
Ca6_s_s1 a6_s_s1 vss {0.15f*cspread}
Ca6_s_s2 a6_s_s2 vss {0.15f*cspread}
Ca6_sq a6_sq vss {0.15f*cspread}
Ca6_f_u a6_f_u vss {0.15f*cspread}
Ca6_f_w a6_f_w vss {0.15f*cspread}
Ca6_h_u a6_h_u vss {0.15f*cspread}
Ca6_h_w a6_h_w vss {0.15f*cspread}
Cw6 w6 vss {0.15f*cspread}
Ca7_s_a a7_s_a vss {0.15f*cspread}
Ca7_s_s1 a7_s_s1 vss {0.15f*cspread}
Ca7_s_s2 a7_s_s2 vss {0.15f*cspread}
Ca7_sq a7_sq vss {0.15f*cspread}
Ca7_f_u a7_f_u vss {0.15f*cspread}
Ca7_f_w a7_f_w vss {0.15f*cspread}
Ca7_h_u a7_h_u vss {0.15f*cspread}
Ca7_h_w a7_h_w vss {0.15f*cspread}
Cw7 w7 vss {0.15f*cspread}
Cb0_s_a b0_s_a vss {0.15f*cspread}
Cb0_s_s1 b0_s_s1 vss {0.15f*cspread}
Cb0_s_s2 b0_s_s2 vss {0.15f*cspread}
Cb0_sq b0_sq vss {0.15f*cspread}
Cb0_f_u b0_f_u vss {0.15f*cspread}
Cb0_f_w b0_f_w vss {0.15f*cspread}
Cb0_h_u b0_h_u vss {0.15f*cspread}
Cb0_h_w b0_h_w vss {0.15f*cspread}
Cx0 x0 vss {0.15f*cspread}
Cb1_s_a b1_s_a vss {0.15f*cspread}
Cb1_s_s1 b1_s_s1 vss {0.15f*cspread}
Cb1_s_s2 b1_s_s2 vss {0.15f*cspread}
Cb1_sq b1_sq vss {0.15f*cspread}
Cb1_f_u b1_f_u vss {0.15f*cspread}
Cb1_f_w b1_f_w vss {0.15f*cspread}
Cb1_h_u b1_h_u vss {0.15f*cspread}
Cb1_h_w b1_h_w vss {0.15f*cspread}
Cx1 x1 vss {0.15f*cspread}
Cb2_s_a b2_s_a vss {0.15f*cspread}
Cb2_s_s1 b2_s_s1 vss {0.15f*cspread}
Cb2_s_s2 b2_s_s2 vss {0.15f*cspread}
Cb2_sq b2_sq vss {0.15f*cspread}
Cb2_f_u b2_f_u vss {0.15f*cspread}
Cb2_f_w b2_f_w vss {0.15f*cspread}
Cb2_h_u b2_h_u vss {0.15f*cspread}
Cb2_h_w b2_h_w vss {0.15f*cspread}
Cx2 x2 vss {0.15f*cspread}
Cb3_s_a b3_s_a vss {0.15f*cspread}
Cb3_s_s1 b3_s_s1 vss {0.15f*cspread}
Cb3_s_s2 b3_s_s2 vss {0.15f*cspread}
Cb3_sq b3_sq vss {0.15f*cspread}
Cb3_f_u b3_f_u vss {0.15f*cspread}
Cb3_f_w b3_f_w vss {0.15f*cspread}
Cb3_h_u b3_h_u vss {0.15f*cspread}
Cb3_h_w b3_h_w vss {0.15f*cspread}
Cx3 x3 vss {0.15f*cspread}
Cc0_s_a c0_s_a vss {0.15f*cspread}
Cc0_s_s1 c0_s_s1 vss {0.15f*cspread}
Cc0_s_s2 c0_s_s2 vss {0.15f*cspread}
Cc0_sq c0_sq vss {0.15f*cspread}
Cc0_f_u c0_f_u vss {0.15f*cspread}
Cc0_f_w c0_f_w vss {0.15f*cspread}
Cc0_h_u c0_h_u vss {0.15f*cspread}
Cc0_h_w c0_h_w vss {0.15f*cspread}
Cy0 y0 vss {0.15f*cspread}
Cc1_s_a c1_s_a vss {0.15f*cspread}
Cc1_s_s1 c1_s_s1 vss {0.15f*cspread}
Cc1_s_s2 c1_s_s2 vss {0.15f*cspread}
Cc1_sq c1_sq vss {0.15f*cspread}
Cc1_f_u c1_f_u vss {0.15f*cspread}
Cc1_f_w c1_f_w vss {0.15f*cspread}
Cc1_h_u c1_h_u vss {0.15f*cspread}
Cc1_h_w c1_h_w vss {0.15f*cspread}
Cy1 y1 vss {0.15f*cspread}
Ceven even vss {0.15f*cspread}
Codd odd vss {0.15f*cspread}
.ends tx_ser16
