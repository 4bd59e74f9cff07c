* farpel lane with its share of the forwarded clock
.subckt lane d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ck8 ck8b rst_tx pw4 pw3 pw2 pw1 pw0 oe oeb ck_oe ck_oeb
+ agg_txp agg_txn agg_rxp agg_rxn
+ rst_rx term_en term_enb cal cal_b sd5 sd4 sd3 sd2 sd1 sd0
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0
+ qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 qo7 qo6 qo5 qo4 qo3 qo2 qo1 qo0
+ txck1 rxck1 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7
+ vdd_tx vdd_rx vdd_ck vss

* data path over the route
Xtx d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ck8 ck8b rst_tx pw4 pw3 pw2 pw1 pw0 oe oeb txp txn txck1 vdd_tx vss tx
Xroute txp txn agg_txp agg_txn rxp rxn agg_rxp agg_rxn route_lane
Xrx rxp rxn term_en term_enb cal cal_b tap8 tapb8
+ sd5 sd4 sd3 sd2 sd1 sd0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 rst_rx
+ qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 qo7 qo6 qo5 qo4 qo3 qo2 qo1 qo0 rxck1 vdd_rx vss rx

* forwarded clock on its own enable, this lane on the far spine tap
Xckdrv ck8 ck8b ck_oe ck_oeb ckp ckn vdd_ck vss tx_driver
Xckroute ckp ckn ckrxp ckrxn route_clock
Xclock ckrxp ckrxn
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8
+ vdd_ck vss clock_rx
.ends lane
