* farpel package route

* The route and its pads are the specified environment, so no element here
* takes rspread or cspread and the values hold at every corner.

* Line totals, per line
* route_cline is the capacitance to ground at DC and includes route_cdiel.
* The two skin branches turn on at 6 and 20 GHz, which raises the resistance
* from 123 ohm at DC to 133 ohm at 8 GHz. The dielectric branch peaks at
* 8 GHz with a loss tangent of about 0.02.
.param route_n = 32
.param route_rdc = 123
.param route_rskin1 = 8.8
.param route_lskin1 = 0.233n
.param route_rskin2 = 31
.param route_lskin2 = 0.247n
.param route_lext = 0.3n
.param route_cline = 1.1p
.param route_cdiel = 0.04p
.param route_rdiel = 497
.param route_cpad = 150f

* Coupling between the pairs
* The mutual capacitance sets FEXT, the victim far-end differential over the
* aggressor near-end differential with 50 ohm at every other end, to -39 dB
* at 8 GHz. It also adds about 0.3 dB to the victim's loss.
.param route_cmut = 0.093p

* One Pi segment of one line
.subckt route_segment a b
Rdc a s1 {route_rdc/route_n}
Rskin1 s1 s2 {route_rskin1/route_n}
Lskin1 s1 s2 {route_lskin1/route_n}
Rskin2 s2 s3 {route_rskin2/route_n}
Lskin2 s2 s3 {route_lskin2/route_n}
Lext s3 b {route_lext/route_n}
Ca a 0 {(route_cline-route_cdiel)/(2*route_n)}
Rdiela a da {2*route_n*route_rdiel}
Cdiela da 0 {route_cdiel/(2*route_n)}
Cb b 0 {(route_cline-route_cdiel)/(2*route_n)}
Rdielb b db {2*route_n*route_rdiel}
Cdielb db 0 {route_cdiel/(2*route_n)}
.ends

* Victim and aggressor pairs, one segment
* Line order across the route is vp vn ap an, so only vn and ap couple.
.subckt route_lane_segment vp_a vn_a ap_a an_a vp_b vn_b ap_b an_b
Xvp vp_a vp_b route_segment
Xvn vn_a vn_b route_segment
Xap ap_a ap_b route_segment
Xan an_a an_b route_segment
Cmuta vn_a ap_a {route_cmut/(2*route_n)}
Cmutb vn_b ap_b {route_cmut/(2*route_n)}
.ends

.subckt route_lane_block vp_a vn_a ap_a an_a vp_b vn_b ap_b an_b
X1 vp_a vn_a ap_a an_a vp_1 vn_1 ap_1 an_1 route_lane_segment
X2 vp_1 vn_1 ap_1 an_1 vp_2 vn_2 ap_2 an_2 route_lane_segment
X3 vp_2 vn_2 ap_2 an_2 vp_3 vn_3 ap_3 an_3 route_lane_segment
X4 vp_3 vn_3 ap_3 an_3 vp_b vn_b ap_b an_b route_lane_segment
.ends

* Coupled victim and aggressor pairs, no pads
* Eight blocks of four segments, which must match route_n.
.subckt route_line_pair vin_p vin_n ain_p ain_n vout_p vout_n aout_p aout_n
X1 vin_p vin_n ain_p ain_n vp_1 vn_1 ap_1 an_1 route_lane_block
X2 vp_1 vn_1 ap_1 an_1 vp_2 vn_2 ap_2 an_2 route_lane_block
X3 vp_2 vn_2 ap_2 an_2 vp_3 vn_3 ap_3 an_3 route_lane_block
X4 vp_3 vn_3 ap_3 an_3 vp_4 vn_4 ap_4 an_4 route_lane_block
X5 vp_4 vn_4 ap_4 an_4 vp_5 vn_5 ap_5 an_5 route_lane_block
X6 vp_5 vn_5 ap_5 an_5 vp_6 vn_6 ap_6 an_6 route_lane_block
X7 vp_6 vn_6 ap_6 an_6 vp_7 vn_7 ap_7 an_7 route_lane_block
X8 vp_7 vn_7 ap_7 an_7 vout_p vout_n aout_p aout_n route_lane_block
.ends

* Uncoupled pair for the forwarded clock
.subckt route_pair_block p_a n_a p_b n_b
Xp1 p_a p_1 route_segment
Xp2 p_1 p_2 route_segment
Xp3 p_2 p_3 route_segment
Xp4 p_3 p_b route_segment
Xn1 n_a n_1 route_segment
Xn2 n_1 n_2 route_segment
Xn3 n_2 n_3 route_segment
Xn4 n_3 n_b route_segment
.ends

.subckt route_pair vin_p vin_n vout_p vout_n
X1 vin_p vin_n p_1 n_1 route_pair_block
X2 p_1 n_1 p_2 n_2 route_pair_block
X3 p_2 n_2 p_3 n_3 route_pair_block
X4 p_3 n_3 p_4 n_4 route_pair_block
X5 p_4 n_4 p_5 n_5 route_pair_block
X6 p_5 n_5 p_6 n_6 route_pair_block
X7 p_6 n_6 p_7 n_7 route_pair_block
X8 p_7 n_7 vout_p vout_n route_pair_block
.ends

* Data lane with pads and ESD at both ends
.subckt route_lane tx_p tx_n tx_ap tx_an rx_p rx_n rx_ap rx_an
Xroute tx_p tx_n tx_ap tx_an rx_p rx_n rx_ap rx_an route_line_pair
Ctx_p tx_p 0 {route_cpad}
Ctx_n tx_n 0 {route_cpad}
Ctx_ap tx_ap 0 {route_cpad}
Ctx_an tx_an 0 {route_cpad}
Crx_p rx_p 0 {route_cpad}
Crx_n rx_n 0 {route_cpad}
Crx_ap rx_ap 0 {route_cpad}
Crx_an rx_an 0 {route_cpad}
.ends

* Forwarded clock with pads and ESD at both ends
.subckt route_clock tx_p tx_n rx_p rx_n
Xroute tx_p tx_n rx_p rx_n route_pair
Ctx_p tx_p 0 {route_cpad}
Ctx_n tx_n 0 {route_cpad}
Crx_p rx_p 0 {route_cpad}
Crx_n rx_n 0 {route_cpad}
.ends
