* rx_term: feedback-inverter termination

.subckt rx_term padp padn term_en term_enb cal cal_b outp outn vdd vss

* padp side, drives outn
Ninv_np outn padp vss vss nmos_lvt l=20n nfin=200  $ 1 mA bias for a 47 ohm input within the 2.4 mW budget
Ninv_pp outn padp vdd vdd pmos_lvt l=20n nfin=200  $ equal to the nmos, trip point 0.34 V
Nfb_np outn term_en padp vss nmos_lvt l=20n nfin=28  $ sets the 230 ohm transimpedance and the 47 ohm input
Nfb_pp outn term_enb padp vdd pmos_lvt l=20n nfin=28  $ sets the 230 ohm transimpedance and the 47 ohm input

* padn side, drives outp
Ninv_nn outp padn vss vss nmos_lvt l=20n nfin=200  $ 1 mA bias for a 47 ohm input within the 2.4 mW budget
Ninv_pn outp padn vdd vdd pmos_lvt l=20n nfin=200  $ equal to the nmos, trip point 0.34 V
Nfb_nn outp term_en padn vss nmos_lvt l=20n nfin=28  $ sets the 230 ohm transimpedance and the 47 ohm input
Nfb_pn outp term_enb padn vdd pmos_lvt l=20n nfin=28  $ sets the 230 ohm transimpedance and the 47 ohm input

* Calibration short ahead of the inverters. It is about 320 ohm on purpose:
* each side then sees about the 170 ohm of line and driver that it sees in
* operation, so the trip-point mismatch reaches the comparators with the
* same gain in calibration as with data.
Ncal_n padp cal padn vss nmos_lvt l=20n nfin=24  $ about 320 ohm with the pmos
Ncal_p padp cal_b padn vdd pmos_lvt l=20n nfin=24  $ about 320 ohm with the nmos

* wire loads
Cpadp padp vss {0.15f*cspread*wirescale}
Cpadn padn vss {0.15f*cspread*wirescale}
Coutp outp vss {0.15f*cspread*wirescale}
Coutn outn vss {0.15f*cspread*wirescale}
.ends rx_term
