* rx_cmp testbench
.include {HEADER}
.include {ROOT}/circuits/rx_cmp.sp

.param wirescale=1
.param period=125p cm=0.35 rsrc=75

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* clock: 10 ps edges into an inverter at every comparator, rising at about
* 25 ps into each period. The inputs see 75 ohm, the rx_term output impedance.
vck ck_src 0 pulse({vdd} 0 20p 10p 10p 52.5p {period})
.subckt clock_inv a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=8
Np y a vdd vdd pmos_lvt l=20n nfin=10
Cy y 0 0.15f
.ends clock_inv

* successive approximation of the threshold: after each decision the input
* difference moves by 64 mV, 32 mV, ... against the sign of q, in a window
* in the precharge phase
.func sar_step(q) {-64m*pow(0.5,floor(time/period)-1)*u(time-period)*tanh(40*(q-vdd/2))}
.func sar_window() {u(time-period*floor(time/period)-95p)*u(110p-time+period*floor(time/period))/15p}

* threshold at code 0
Cacc_c0 acc_c0 0 1p
Racc_c0 acc_c0 0 1e12
Bacc_c0 0 acc_c0 i=1p*sar_step(v(q_c0))*sar_window()
Bp_c0 sp_c0 0 v={cm}+v(acc_c0)/2
Bn_c0 sn_c0 0 v={cm}-v(acc_c0)/2
Rp_c0 sp_c0 inp_c0 {rsrc}
Rn_c0 sn_c0 inn_c0 {rsrc}
Xck_c0 ck_src ck_c0 vdd clock_inv
X_c0 inp_c0 inn_c0 ck_c0 0 0 0 0 0 0 q_c0 qb_c0 vdd 0 rx_cmp
Cq_c0 q_c0 0 1.5f
Cqb_c0 qb_c0 0 1.5f

* threshold at code 16
Cacc_c16 acc_c16 0 1p
Racc_c16 acc_c16 0 1e12
Bacc_c16 0 acc_c16 i=1p*sar_step(v(q_c16))*sar_window()
Bp_c16 sp_c16 0 v={cm}+v(acc_c16)/2
Bn_c16 sn_c16 0 v={cm}-v(acc_c16)/2
Rp_c16 sp_c16 inp_c16 {rsrc}
Rn_c16 sn_c16 inn_c16 {rsrc}
Xck_c16 ck_src ck_c16 vdd clock_inv
X_c16 inp_c16 inn_c16 ck_c16 0 hi 0 0 0 0 q_c16 qb_c16 vdd 0 rx_cmp
Cq_c16 q_c16 0 1.5f
Cqb_c16 qb_c16 0 1.5f

* threshold at code 30
Cacc_c30 acc_c30 0 1p
Racc_c30 acc_c30 0 1e12
Bacc_c30 0 acc_c30 i=1p*sar_step(v(q_c30))*sar_window()
Bp_c30 sp_c30 0 v={cm}+v(acc_c30)/2
Bn_c30 sn_c30 0 v={cm}-v(acc_c30)/2
Rp_c30 sp_c30 inp_c30 {rsrc}
Rn_c30 sn_c30 inn_c30 {rsrc}
Xck_c30 ck_src ck_c30 vdd clock_inv
X_c30 inp_c30 inn_c30 ck_c30 0 hi hi hi hi 0 q_c30 qb_c30 vdd 0 rx_cmp
Cq_c30 q_c30 0 1.5f
Cqb_c30 qb_c30 0 1.5f

* threshold at code 31
Cacc_c31 acc_c31 0 1p
Racc_c31 acc_c31 0 1e12
Bacc_c31 0 acc_c31 i=1p*sar_step(v(q_c31))*sar_window()
Bp_c31 sp_c31 0 v={cm}+v(acc_c31)/2
Bn_c31 sn_c31 0 v={cm}-v(acc_c31)/2
Rp_c31 sp_c31 inp_c31 {rsrc}
Rn_c31 sn_c31 inn_c31 {rsrc}
Xck_c31 ck_src ck_c31 vdd clock_inv
X_c31 inp_c31 inn_c31 ck_c31 0 hi hi hi hi hi q_c31 qb_c31 vdd 0 rx_cmp
Cq_c31 q_c31 0 1.5f
Cqb_c31 qb_c31 0 1.5f

* threshold at code 32
Cacc_c32 acc_c32 0 1p
Racc_c32 acc_c32 0 1e12
Bacc_c32 0 acc_c32 i=1p*sar_step(v(q_c32))*sar_window()
Bp_c32 sp_c32 0 v={cm}+v(acc_c32)/2
Bn_c32 sn_c32 0 v={cm}-v(acc_c32)/2
Rp_c32 sp_c32 inp_c32 {rsrc}
Rn_c32 sn_c32 inn_c32 {rsrc}
Xck_c32 ck_src ck_c32 vdd clock_inv
X_c32 inp_c32 inn_c32 ck_c32 hi 0 0 0 0 0 q_c32 qb_c32 vdd 0 rx_cmp
Cq_c32 q_c32 0 1.5f
Cqb_c32 qb_c32 0 1.5f

* threshold at code 33
Cacc_c33 acc_c33 0 1p
Racc_c33 acc_c33 0 1e12
Bacc_c33 0 acc_c33 i=1p*sar_step(v(q_c33))*sar_window()
Bp_c33 sp_c33 0 v={cm}+v(acc_c33)/2
Bn_c33 sn_c33 0 v={cm}-v(acc_c33)/2
Rp_c33 sp_c33 inp_c33 {rsrc}
Rn_c33 sn_c33 inn_c33 {rsrc}
Xck_c33 ck_src ck_c33 vdd clock_inv
X_c33 inp_c33 inn_c33 ck_c33 hi 0 0 0 0 hi q_c33 qb_c33 vdd 0 rx_cmp
Cq_c33 q_c33 0 1.5f
Cqb_c33 qb_c33 0 1.5f

* threshold at code 34
Cacc_c34 acc_c34 0 1p
Racc_c34 acc_c34 0 1e12
Bacc_c34 0 acc_c34 i=1p*sar_step(v(q_c34))*sar_window()
Bp_c34 sp_c34 0 v={cm}+v(acc_c34)/2
Bn_c34 sn_c34 0 v={cm}-v(acc_c34)/2
Rp_c34 sp_c34 inp_c34 {rsrc}
Rn_c34 sn_c34 inn_c34 {rsrc}
Xck_c34 ck_src ck_c34 vdd clock_inv
X_c34 inp_c34 inn_c34 ck_c34 hi 0 0 0 hi 0 q_c34 qb_c34 vdd 0 rx_cmp
Cq_c34 q_c34 0 1.5f
Cqb_c34 qb_c34 0 1.5f

* threshold at code 48
Cacc_c48 acc_c48 0 1p
Racc_c48 acc_c48 0 1e12
Bacc_c48 0 acc_c48 i=1p*sar_step(v(q_c48))*sar_window()
Bp_c48 sp_c48 0 v={cm}+v(acc_c48)/2
Bn_c48 sn_c48 0 v={cm}-v(acc_c48)/2
Rp_c48 sp_c48 inp_c48 {rsrc}
Rn_c48 sn_c48 inn_c48 {rsrc}
Xck_c48 ck_src ck_c48 vdd clock_inv
X_c48 inp_c48 inn_c48 ck_c48 hi hi 0 0 0 0 q_c48 qb_c48 vdd 0 rx_cmp
Cq_c48 q_c48 0 1.5f
Cqb_c48 qb_c48 0 1.5f

* threshold at code 63
Cacc_c63 acc_c63 0 1p
Racc_c63 acc_c63 0 1e12
Bacc_c63 0 acc_c63 i=1p*sar_step(v(q_c63))*sar_window()
Bp_c63 sp_c63 0 v={cm}+v(acc_c63)/2
Bn_c63 sn_c63 0 v={cm}-v(acc_c63)/2
Rp_c63 sp_c63 inp_c63 {rsrc}
Rn_c63 sn_c63 inn_c63 {rsrc}
Xck_c63 ck_src ck_c63 vdd clock_inv
X_c63 inp_c63 inn_c63 ck_c63 hi hi hi hi hi hi q_c63 qb_c63 vdd 0 rx_cmp
Cq_c63 q_c63 0 1.5f
Cqb_c63 qb_c63 0 1.5f

* threshold at code 32, common mode 0.30 V
Cacc_c32_cm30 acc_c32_cm30 0 1p
Racc_c32_cm30 acc_c32_cm30 0 1e12
Bacc_c32_cm30 0 acc_c32_cm30 i=1p*sar_step(v(q_c32_cm30))*sar_window()
Bp_c32_cm30 sp_c32_cm30 0 v={0.30}+v(acc_c32_cm30)/2
Bn_c32_cm30 sn_c32_cm30 0 v={0.30}-v(acc_c32_cm30)/2
Rp_c32_cm30 sp_c32_cm30 inp_c32_cm30 {rsrc}
Rn_c32_cm30 sn_c32_cm30 inn_c32_cm30 {rsrc}
Xck_c32_cm30 ck_src ck_c32_cm30 vdd clock_inv
X_c32_cm30 inp_c32_cm30 inn_c32_cm30 ck_c32_cm30 hi 0 0 0 0 0 q_c32_cm30 qb_c32_cm30 vdd 0 rx_cmp
Cq_c32_cm30 q_c32_cm30 0 1.5f
Cqb_c32_cm30 qb_c32_cm30 0 1.5f

* threshold at code 32, common mode 0.40 V
Cacc_c32_cm40 acc_c32_cm40 0 1p
Racc_c32_cm40 acc_c32_cm40 0 1e12
Bacc_c32_cm40 0 acc_c32_cm40 i=1p*sar_step(v(q_c32_cm40))*sar_window()
Bp_c32_cm40 sp_c32_cm40 0 v={0.40}+v(acc_c32_cm40)/2
Bn_c32_cm40 sn_c32_cm40 0 v={0.40}-v(acc_c32_cm40)/2
Rp_c32_cm40 sp_c32_cm40 inp_c32_cm40 {rsrc}
Rn_c32_cm40 sn_c32_cm40 inn_c32_cm40 {rsrc}
Xck_c32_cm40 ck_src ck_c32_cm40 vdd clock_inv
X_c32_cm40 inp_c32_cm40 inn_c32_cm40 ck_c32_cm40 hi 0 0 0 0 0 q_c32_cm40 qb_c32_cm40 vdd 0 rx_cmp
Cq_c32_cm40 q_c32_cm40 0 1.5f
Cqb_c32_cm40 qb_c32_cm40 0 1.5f

* decision delay: the input flips sign in every precharge phase, so q and
* qb toggle at every decision
vsign sign 0 pulse(1 -1 90p 10p 10p 115p 250p)
* delay at 1 mV
Bp_d1 sp_d1 0 v={cm}+0.5m*v(sign)
Bn_d1 sn_d1 0 v={cm}-0.5m*v(sign)
Rp_d1 sp_d1 inp_d1 {rsrc}
Rn_d1 sn_d1 inn_d1 {rsrc}
Xck_d1 ck_src ck_d1 vdd clock_inv
X_d1 inp_d1 inn_d1 ck_d1 hi 0 0 0 0 0 q_d1 qb_d1 vdd 0 rx_cmp
Cq_d1 q_d1 0 1.5f
Cqb_d1 qb_d1 0 1.5f

* delay at 5 mV
Bp_d5 sp_d5 0 v={cm}+2.5m*v(sign)
Bn_d5 sn_d5 0 v={cm}-2.5m*v(sign)
Rp_d5 sp_d5 inp_d5 {rsrc}
Rn_d5 sn_d5 inn_d5 {rsrc}
Xck_d5 ck_src ck_d5 vdd clock_inv
X_d5 inp_d5 inn_d5 ck_d5 hi 0 0 0 0 0 q_d5 qb_d5 vdd_e 0 rx_cmp
Cq_d5 q_d5 0 1.5f
Cqb_d5 qb_d5 0 1.5f

* delay at 20 mV
Bp_d20 sp_d20 0 v={cm}+10.0m*v(sign)
Bn_d20 sn_d20 0 v={cm}-10.0m*v(sign)
Rp_d20 sp_d20 inp_d20 {rsrc}
Rn_d20 sn_d20 inn_d20 {rsrc}
Xck_d20 ck_src ck_d20 vdd clock_inv
X_d20 inp_d20 inn_d20 ck_d20 hi 0 0 0 0 0 q_d20 qb_d20 vdd 0 rx_cmp
Cq_d20 q_d20 0 1.5f
Cqb_d20 qb_d20 0 1.5f

* delay at 100 mV
Bp_d100 sp_d100 0 v={cm}+50.0m*v(sign)
Bn_d100 sn_d100 0 v={cm}-50.0m*v(sign)
Rp_d100 sp_d100 inp_d100 {rsrc}
Rn_d100 sn_d100 inn_d100 {rsrc}
Xck_d100 ck_src ck_d100 vdd clock_inv
X_d100 inp_d100 inn_d100 ck_d100 hi 0 0 0 0 0 q_d100 qb_d100 vdd 0 rx_cmp
Cq_d100 q_d100 0 1.5f
Cqb_d100 qb_d100 0 1.5f

* delay at 5 mV, common mode 0.30 V
Bp_d5_cm30 sp_d5_cm30 0 v={0.30}+2.5m*v(sign)
Bn_d5_cm30 sn_d5_cm30 0 v={0.30}-2.5m*v(sign)
Rp_d5_cm30 sp_d5_cm30 inp_d5_cm30 {rsrc}
Rn_d5_cm30 sn_d5_cm30 inn_d5_cm30 {rsrc}
Xck_d5_cm30 ck_src ck_d5_cm30 vdd clock_inv
X_d5_cm30 inp_d5_cm30 inn_d5_cm30 ck_d5_cm30 hi 0 0 0 0 0 q_d5_cm30 qb_d5_cm30 vdd 0 rx_cmp
Cq_d5_cm30 q_d5_cm30 0 1.5f
Cqb_d5_cm30 qb_d5_cm30 0 1.5f

* delay at 5 mV, common mode 0.40 V
Bp_d5_cm40 sp_d5_cm40 0 v={0.40}+2.5m*v(sign)
Bn_d5_cm40 sn_d5_cm40 0 v={0.40}-2.5m*v(sign)
Rp_d5_cm40 sp_d5_cm40 inp_d5_cm40 {rsrc}
Rn_d5_cm40 sn_d5_cm40 inn_d5_cm40 {rsrc}
Xck_d5_cm40 ck_src ck_d5_cm40 vdd clock_inv
X_d5_cm40 inp_d5_cm40 inn_d5_cm40 ck_d5_cm40 hi 0 0 0 0 0 q_d5_cm40 qb_d5_cm40 vdd 0 rx_cmp
Cq_d5_cm40 q_d5_cm40 0 1.5f
Cqb_d5_cm40 qb_d5_cm40 0 1.5f

* own supply of the 5 mV instance for its energy
vdd_e vdd_e 0 {vdd}

* input capacitance in precharge: 50 mV step in 10 ps through 100 ohm on inp
vcin cin_s 0 pwl(0 {cm} 500p {cm} 510p {cm+0.05})
Rcin cin_s cin 100
X_cin cin cin_ref 0 hi 0 0 0 0 0 q_cin qb_cin vdd 0 rx_cmp
vcin_ref cin_ref 0 {cm}

* clock input capacitance: a 10 ps clock edge through 100 ohm
vckin ckin_s 0 pwl(0 0 500p 0 510p {vdd})
Rckin ckin_s ckin 100
X_ckin cin_ref cin_ref ckin hi 0 0 0 0 0 q_ckin qb_ckin vdd 0 rx_cmp

* kickback probes of the 5 mV instance
Bkick_dm kick_dm 0 v=(v(inp_d5)-v(inn_d5))-(v(sp_d5)-v(sn_d5))
Bkick_cm kick_cm 0 v=(v(inp_d5)+v(inn_d5)-v(sp_d5)-v(sn_d5))/2

.tran 0.5p {16*period}

* thresholds
.meas tran thr_c0 find v(acc_c0) at={16*period-1p}
.meas tran thr_c0_mv param='thr_c0*1e3'
.meas tran thr_c16 find v(acc_c16) at={16*period-1p}
.meas tran thr_c16_mv param='thr_c16*1e3'
.meas tran thr_c30 find v(acc_c30) at={16*period-1p}
.meas tran thr_c30_mv param='thr_c30*1e3'
.meas tran thr_c31 find v(acc_c31) at={16*period-1p}
.meas tran thr_c31_mv param='thr_c31*1e3'
.meas tran thr_c32 find v(acc_c32) at={16*period-1p}
.meas tran thr_c32_mv param='thr_c32*1e3'
.meas tran thr_c33 find v(acc_c33) at={16*period-1p}
.meas tran thr_c33_mv param='thr_c33*1e3'
.meas tran thr_c34 find v(acc_c34) at={16*period-1p}
.meas tran thr_c34_mv param='thr_c34*1e3'
.meas tran thr_c48 find v(acc_c48) at={16*period-1p}
.meas tran thr_c48_mv param='thr_c48*1e3'
.meas tran thr_c63 find v(acc_c63) at={16*period-1p}
.meas tran thr_c63_mv param='thr_c63*1e3'
.meas tran thr_c32_cm30 find v(acc_c32_cm30) at={16*period-1p}
.meas tran thr_c32_cm30_mv param='thr_c32_cm30*1e3'
.meas tran thr_c32_cm40 find v(acc_c32_cm40) at={16*period-1p}
.meas tran thr_c32_cm40_mv param='thr_c32_cm40*1e3'
.meas tran step_31_32_mv param='thr_c32_mv-thr_c31_mv'
.meas tran step_32_33_mv param='thr_c33_mv-thr_c32_mv'
.meas tran mean_step_mv param='(thr_c63_mv-thr_c0_mv)/63'

* delays from clk at vdd/2 to q or qb at vdd/2, after the decision at 10 periods (q rises) and 11 (q falls)
.meas tran tq_rise_d1 trig v(ck_d1) val={vdd/2} td={10*period} rise=1 targ v(q_d1) val={vdd/2} td={10*period} rise=1
.meas tran tq_fall_d1 trig v(ck_d1) val={vdd/2} td={11*period} rise=1 targ v(q_d1) val={vdd/2} td={11*period} fall=1
.meas tran tq_rise_d5 trig v(ck_d5) val={vdd/2} td={10*period} rise=1 targ v(q_d5) val={vdd/2} td={10*period} rise=1
.meas tran tq_fall_d5 trig v(ck_d5) val={vdd/2} td={11*period} rise=1 targ v(q_d5) val={vdd/2} td={11*period} fall=1
.meas tran tq_rise_d20 trig v(ck_d20) val={vdd/2} td={10*period} rise=1 targ v(q_d20) val={vdd/2} td={10*period} rise=1
.meas tran tq_fall_d20 trig v(ck_d20) val={vdd/2} td={11*period} rise=1 targ v(q_d20) val={vdd/2} td={11*period} fall=1
.meas tran tq_rise_d100 trig v(ck_d100) val={vdd/2} td={10*period} rise=1 targ v(q_d100) val={vdd/2} td={10*period} rise=1
.meas tran tq_fall_d100 trig v(ck_d100) val={vdd/2} td={11*period} rise=1 targ v(q_d100) val={vdd/2} td={11*period} fall=1
.meas tran tq_rise_d5_cm30 trig v(ck_d5_cm30) val={vdd/2} td={10*period} rise=1 targ v(q_d5_cm30) val={vdd/2} td={10*period} rise=1
.meas tran tq_fall_d5_cm30 trig v(ck_d5_cm30) val={vdd/2} td={11*period} rise=1 targ v(q_d5_cm30) val={vdd/2} td={11*period} fall=1
.meas tran tq_rise_d5_cm40 trig v(ck_d5_cm40) val={vdd/2} td={10*period} rise=1 targ v(q_d5_cm40) val={vdd/2} td={10*period} rise=1
.meas tran tq_fall_d5_cm40 trig v(ck_d5_cm40) val={vdd/2} td={11*period} rise=1 targ v(q_d5_cm40) val={vdd/2} td={11*period} fall=1

* energy per decision of one comparator at 5 mV, q toggling
.meas tran q_e integ i(vdd_e) from={4*period} to={14*period}
.meas tran energy_fj param='-q_e*vdd/10*1e15'
.meas tran power_uw param='energy_fj/period*1e-9'

* input capacitance
.meas tran q_cin integ i(vcin) from=495p to=600p
.meas tran cin_ff param='abs(q_cin)/0.05*1e15'
.meas tran q_ckin integ i(vckin) from=495p to=600p
.meas tran clk_cin_ff param='abs(q_ckin)/vdd*1e15'

* kickback on the inputs of the 5 mV instance
.meas tran kick_dm_max max v(kick_dm) from={4*period} to={14*period}
.meas tran kick_dm_max_mv param='kick_dm_max*1e3'
.meas tran kick_dm_min min v(kick_dm) from={4*period} to={14*period}
.meas tran kick_dm_min_mv param='kick_dm_min*1e3'
.meas tran kick_cm_max max v(kick_cm) from={4*period} to={14*period}
.meas tran kick_cm_max_mv param='kick_cm_max*1e3'
.meas tran kick_cm_min min v(kick_cm) from={4*period} to={14*period}
.meas tran kick_cm_min_mv param='kick_cm_min*1e3'
.end
