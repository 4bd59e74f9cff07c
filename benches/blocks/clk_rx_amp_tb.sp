clk_rx_amp testbench

.include {HEADER}
.include {ROOT}/circuits/clk_rx_amp.sp
.include {ROOT}/circuits/tx_driver.sp
.include {ROOT}/channel/route.sp
.include {ROOT}/circuits/rx_term.sp
.include {ROOT}/circuits/rx_sdelay.sp
.include {ROOT}/circuits/rx_cmp.sp

.param wirescale=1

* supplies, one for each part of the clock path
vdd vdd 0 {vdd}
vtx vtx 0 {vdd}
vterm vterm 0 {vdd}
vamp vamp 0 {vdd}
vdly vdly 0 {vdd}
vlow vlow 0 {vdd}
vhi hi 0 {vdd}

* 8 GHz clock with 10 ps edges into the clock tx_driver
vcka cka 0 pulse({vdd} 0 55p 10p 10p 52.5p 125p)
vckb ckbin 0 pulse(0 {vdd} 55p 10p 10p 52.5p 125p)
Ndrvan txin cka 0 0 nmos_lvt l=20n nfin=8
Ndrvap txin cka vdd vdd pmos_lvt l=20n nfin=10
Ndrvbn txinb ckbin 0 0 nmos_lvt l=20n nfin=8
Ndrvbp txinb ckbin vdd vdd pmos_lvt l=20n nfin=10
Xtx txin txinb hi 0 padtp padtn vtx 0 tx_driver

* clock route, termination and amplifier
Xroute padtp padtn padrp padrn route_clock
Xterm padrp padrn hi 0 0 hi termp termn vterm 0 rx_term
Xamp termp termn ck ckb vamp 0 clk_rx_amp

* spine, one rx_sdelay clock input at each section end
Rsa1 ck cka1 {10*rspread}
Csa1 cka1 0 {3f*cspread}
Rsa2 cka1 cka2 {10*rspread}
Csa2 cka2 0 {3f*cspread}
Rsa3 cka2 cka3 {10*rspread}
Csa3 cka3 0 {3f*cspread}
Rsa4 cka3 cka4 {10*rspread}
Csa4 cka4 0 {3f*cspread}
Rsa5 cka4 cka5 {10*rspread}
Csa5 cka5 0 {3f*cspread}
Rsa6 cka5 cka6 {10*rspread}
Csa6 cka6 0 {3f*cspread}
Rsa7 cka6 cka7 {10*rspread}
Csa7 cka7 0 {3f*cspread}
Rsa8 cka7 cka8 {10*rspread}
Csa8 cka8 0 {3f*cspread}
Rsb1 ckb ckb1 {10*rspread}
Csb1 ckb1 0 {3f*cspread}
Rsb2 ckb1 ckb2 {10*rspread}
Csb2 ckb2 0 {3f*cspread}
Rsb3 ckb2 ckb3 {10*rspread}
Csb3 ckb3 0 {3f*cspread}
Rsb4 ckb3 ckb4 {10*rspread}
Csb4 ckb4 0 {3f*cspread}
Rsb5 ckb4 ckb5 {10*rspread}
Csb5 ckb5 0 {3f*cspread}
Rsb6 ckb5 ckb6 {10*rspread}
Csb6 ckb6 0 {3f*cspread}
Rsb7 ckb6 ckb7 {10*rspread}
Csb7 ckb7 0 {3f*cspread}
Rsb8 ckb7 ckb8 {10*rspread}
Csb8 ckb8 0 {3f*cspread}

* taps 1 to 7 carry copies of the rx_sdelay input stage to keep the run short
Nta1n ta1 cka1 0 0 nmos_lvt l=20n nfin=2
Nta1p ta1 cka1 vdd vdd pmos_lvt l=20n nfin=3
Nta2n ta2 cka2 0 0 nmos_lvt l=20n nfin=2
Nta2p ta2 cka2 vdd vdd pmos_lvt l=20n nfin=3
Nta3n ta3 cka3 0 0 nmos_lvt l=20n nfin=2
Nta3p ta3 cka3 vdd vdd pmos_lvt l=20n nfin=3
Nta4n ta4 cka4 0 0 nmos_lvt l=20n nfin=2
Nta4p ta4 cka4 vdd vdd pmos_lvt l=20n nfin=3
Nta5n ta5 cka5 0 0 nmos_lvt l=20n nfin=2
Nta5p ta5 cka5 vdd vdd pmos_lvt l=20n nfin=3
Nta6n ta6 cka6 0 0 nmos_lvt l=20n nfin=2
Nta6p ta6 cka6 vdd vdd pmos_lvt l=20n nfin=3
Nta7n ta7 cka7 0 0 nmos_lvt l=20n nfin=2
Nta7p ta7 cka7 vdd vdd pmos_lvt l=20n nfin=3
Ntb1n tb1 ckb1 0 0 nmos_lvt l=20n nfin=2
Ntb1p tb1 ckb1 vdd vdd pmos_lvt l=20n nfin=3
Ntb2n tb2 ckb2 0 0 nmos_lvt l=20n nfin=2
Ntb2p tb2 ckb2 vdd vdd pmos_lvt l=20n nfin=3
Ntb3n tb3 ckb3 0 0 nmos_lvt l=20n nfin=2
Ntb3p tb3 ckb3 vdd vdd pmos_lvt l=20n nfin=3
Ntb4n tb4 ckb4 0 0 nmos_lvt l=20n nfin=2
Ntb4p tb4 ckb4 vdd vdd pmos_lvt l=20n nfin=3
Ntb5n tb5 ckb5 0 0 nmos_lvt l=20n nfin=2
Ntb5p tb5 ckb5 vdd vdd pmos_lvt l=20n nfin=3
Ntb6n tb6 ckb6 0 0 nmos_lvt l=20n nfin=2
Ntb6p tb6 ckb6 vdd vdd pmos_lvt l=20n nfin=3
Ntb7n tb7 ckb7 0 0 nmos_lvt l=20n nfin=2
Ntb7p tb7 ckb7 vdd vdd pmos_lvt l=20n nfin=3
Cta1 ta1 0 1f
Cta2 ta2 0 1f
Cta3 ta3 0 1f
Cta4 ta4 0 1f
Cta5 ta5 0 1f
Cta6 ta6 0 1f
Cta7 ta7 0 1f
Ctb1 tb1 0 1f
Ctb2 tb2 0 1f
Ctb3 tb3 0 1f
Ctb4 tb4 0 1f
Ctb5 tb5 0 1f
Ctb6 tb6 0 1f
Ctb7 tb7 0 1f

* the lane at tap 8 at code 32, with its two comparators
Xdly cka8 ckb8 hi 0 0 0 0 0 ckd ckdb vdly 0 rx_sdelay
vcmpp cmpp 0 0.36
vcmpn cmpn 0 0.34
Xcmpe cmpp cmpn ckd hi 0 0 0 0 0 qe qeb vdd 0 rx_cmp
Xcmpo cmpp cmpn ckdb hi 0 0 0 0 0 qo qob vdd 0 rx_cmp

* rx_clkdiv and two rx_demux8 clock pins
Cckd ckd 0 0.6f
Cckdb ckdb 0 0.6f

* second amplifier on 60 mV sines with the common mode 40 mV below its trip point
vsinp sinp 0 sin(0.30 0.06 8g 0 0 0)
vsinn sinn 0 sin(0.30 0.06 8g 0 0 180)
Rsinp sinp lowp 100
Rsinn sinn lown 100
Xamplow lowp lown lck lckb vlow 0 clk_rx_amp
Rla1 lck lck1 {10*rspread}
Cla1 lck1 0 {3f*cspread}
Rla2 lck1 lck2 {10*rspread}
Cla2 lck2 0 {3f*cspread}
Rla3 lck2 lck3 {10*rspread}
Cla3 lck3 0 {3f*cspread}
Rla4 lck3 lck4 {10*rspread}
Cla4 lck4 0 {3f*cspread}
Rla5 lck4 lck5 {10*rspread}
Cla5 lck5 0 {3f*cspread}
Rla6 lck5 lck6 {10*rspread}
Cla6 lck6 0 {3f*cspread}
Rla7 lck6 lck7 {10*rspread}
Cla7 lck7 0 {3f*cspread}
Rla8 lck7 lck8 {10*rspread}
Cla8 lck8 0 {3f*cspread}
Rlb1 lckb lckb1 {10*rspread}
Clb1 lckb1 0 {3f*cspread}
Rlb2 lckb1 lckb2 {10*rspread}
Clb2 lckb2 0 {3f*cspread}
Rlb3 lckb2 lckb3 {10*rspread}
Clb3 lckb3 0 {3f*cspread}
Rlb4 lckb3 lckb4 {10*rspread}
Clb4 lckb4 0 {3f*cspread}
Rlb5 lckb4 lckb5 {10*rspread}
Clb5 lckb5 0 {3f*cspread}
Rlb6 lckb5 lckb6 {10*rspread}
Clb6 lckb6 0 {3f*cspread}
Rlb7 lckb6 lckb7 {10*rspread}
Clb7 lckb7 0 {3f*cspread}
Rlb8 lckb7 lckb8 {10*rspread}
Clb8 lckb8 0 {3f*cspread}
Nla1n la1 lck1 0 0 nmos_lvt l=20n nfin=2
Nla1p la1 lck1 vdd vdd pmos_lvt l=20n nfin=3
Clao1 la1 0 1f
Nla2n la2 lck2 0 0 nmos_lvt l=20n nfin=2
Nla2p la2 lck2 vdd vdd pmos_lvt l=20n nfin=3
Clao2 la2 0 1f
Nla3n la3 lck3 0 0 nmos_lvt l=20n nfin=2
Nla3p la3 lck3 vdd vdd pmos_lvt l=20n nfin=3
Clao3 la3 0 1f
Nla4n la4 lck4 0 0 nmos_lvt l=20n nfin=2
Nla4p la4 lck4 vdd vdd pmos_lvt l=20n nfin=3
Clao4 la4 0 1f
Nla5n la5 lck5 0 0 nmos_lvt l=20n nfin=2
Nla5p la5 lck5 vdd vdd pmos_lvt l=20n nfin=3
Clao5 la5 0 1f
Nla6n la6 lck6 0 0 nmos_lvt l=20n nfin=2
Nla6p la6 lck6 vdd vdd pmos_lvt l=20n nfin=3
Clao6 la6 0 1f
Nla7n la7 lck7 0 0 nmos_lvt l=20n nfin=2
Nla7p la7 lck7 vdd vdd pmos_lvt l=20n nfin=3
Clao7 la7 0 1f
Nla8n la8 lck8 0 0 nmos_lvt l=20n nfin=2
Nla8p la8 lck8 vdd vdd pmos_lvt l=20n nfin=3
Clao8 la8 0 1f
Nlb1n lb1 lckb1 0 0 nmos_lvt l=20n nfin=2
Nlb1p lb1 lckb1 vdd vdd pmos_lvt l=20n nfin=3
Clbo1 lb1 0 1f
Nlb2n lb2 lckb2 0 0 nmos_lvt l=20n nfin=2
Nlb2p lb2 lckb2 vdd vdd pmos_lvt l=20n nfin=3
Clbo2 lb2 0 1f
Nlb3n lb3 lckb3 0 0 nmos_lvt l=20n nfin=2
Nlb3p lb3 lckb3 vdd vdd pmos_lvt l=20n nfin=3
Clbo3 lb3 0 1f
Nlb4n lb4 lckb4 0 0 nmos_lvt l=20n nfin=2
Nlb4p lb4 lckb4 vdd vdd pmos_lvt l=20n nfin=3
Clbo4 lb4 0 1f
Nlb5n lb5 lckb5 0 0 nmos_lvt l=20n nfin=2
Nlb5p lb5 lckb5 vdd vdd pmos_lvt l=20n nfin=3
Clbo5 lb5 0 1f
Nlb6n lb6 lckb6 0 0 nmos_lvt l=20n nfin=2
Nlb6p lb6 lckb6 vdd vdd pmos_lvt l=20n nfin=3
Clbo6 lb6 0 1f
Nlb7n lb7 lckb7 0 0 nmos_lvt l=20n nfin=2
Nlb7p lb7 lckb7 vdd vdd pmos_lvt l=20n nfin=3
Clbo7 lb7 0 1f
Nlb8n lb8 lckb8 0 0 nmos_lvt l=20n nfin=2
Nlb8p lb8 lckb8 vdd vdd pmos_lvt l=20n nfin=3
Clbo8 lb8 0 1f

.control
set noaskquit
save ck ckb cka8 ckb8 lck8 lckb8 i(vlow) ckd ckdb termp termn padrp padrn i(vtx) i(vterm) i(vamp) i(vdly) v(vdd)
* The operating point of the whole clock path does not converge, so the run starts
* from zero with the supplies up and settles before the measuring window.
tran 1p 4000p uic
let half = 0.5*v(vdd)[0]
let t0 = 2500p
let t1 = 4000p
let period = 125p

echo "measuring the rx_term output"
meas tran termp_max max v(termp) from=$&t0 to=$&t1
meas tran termp_min min v(termp) from=$&t0 to=$&t1
meas tran termp_avg avg v(termp) from=$&t0 to=$&t1
meas tran termn_avg avg v(termn) from=$&t0 to=$&t1
let term_swing_mv = (termp_max - termp_min)*1e3
let term_cm_v = 0.5*(termp_avg + termn_avg)

echo "measuring the restored clock at taps 0 and 8"
meas tran ck8_max max v(cka8) from=$&t0 to=$&t1
meas tran ck8_min min v(cka8) from=$&t0 to=$&t1
let swing_pct = (ck8_max - ck8_min)/v(vdd)[0]*100
meas tran ta when v(cka8)=$&half rise=25
meas tran tb when v(cka8)=$&half fall=25
let tw = ta - 40p
meas tran tc when v(ckb8)=$&half fall=1 td=$&tw
meas tran td when v(ck)=$&half rise=25
meas tran te when v(ck)=$&half fall=25
let duty_tap8_ps = (tb - ta - period/2)*1e12
let duty_tap0_ps = (te - td - period/2)*1e12
let skew_tap8_ps = (tc - ta)*1e12

echo "measuring the sampling clock at the comparators"
meas tran tf when v(ckd)=$&half rise=24
meas tran tg when v(ckd)=$&half fall=24
let tw = tf - 40p
meas tran th when v(ckdb)=$&half fall=1 td=$&tw
let duty_ckd_ps = (tg - tf - period/2)*1e12
let skew_ckd_ps = (th - tf)*1e12

echo "measuring the amplifier on 60 mV sines"
meas tran lck8_max max v(lck8) from=$&t0 to=$&t1
meas tran lck8_min min v(lck8) from=$&t0 to=$&t1
let low_swing_pct = (lck8_max - lck8_min)/v(vdd)[0]*100
meas tran tl1 when v(lck8)=$&half rise=25
meas tran tl2 when v(lck8)=$&half fall=25
let tw = tl1 - 40p
meas tran tl3 when v(lckb8)=$&half fall=1 td=$&tw
let low_duty_tap8_ps = (tl2 - tl1 - period/2)*1e12
let low_skew_tap8_ps = (tl3 - tl1)*1e12

echo "measuring supply currents"
meas tran itx avg i(vtx) from=$&t0 to=$&t1
meas tran iterm avg i(vterm) from=$&t0 to=$&t1
meas tran iamp avg i(vamp) from=$&t0 to=$&t1
meas tran idly avg i(vdly) from=$&t0 to=$&t1
let p_tx_mw = -itx*v(vdd)[0]*1e3
let p_term_mw = -iterm*v(vdd)[0]*1e3
let p_amp_mw = -iamp*v(vdd)[0]*1e3
let p_sdelay_mw = -idly*v(vdd)[0]*1e3
let i_amp_ua = -iamp*1e6
meas tran ilow avg i(vlow) from=$&t0 to=$&t1
let p_amp_low_mw = -ilow*v(vdd)[0]*1e3
let p_path_mw = p_tx_mw + p_term_mw + p_amp_mw

echo "term_swing_mv = $&term_swing_mv"
echo "term_cm_v = $&term_cm_v"
echo "swing_pct = $&swing_pct"
echo "duty_tap0_ps = $&duty_tap0_ps"
echo "duty_tap8_ps = $&duty_tap8_ps"
echo "skew_tap8_ps = $&skew_tap8_ps"
echo "duty_ckd_ps = $&duty_ckd_ps"
echo "skew_ckd_ps = $&skew_ckd_ps"
echo "low_swing_pct = $&low_swing_pct"
echo "low_duty_tap8_ps = $&low_duty_tap8_ps"
echo "low_skew_tap8_ps = $&low_skew_tap8_ps"
echo "p_amp_low_mw = $&p_amp_low_mw"
echo "i_amp_ua = $&i_amp_ua"
echo "p_amp_mw = $&p_amp_mw"
echo "p_tx_mw = $&p_tx_mw"
echo "p_term_mw = $&p_term_mw"
echo "p_path_mw = $&p_path_mw"
echo "p_sdelay_mw = $&p_sdelay_mw"
.endc

.end
