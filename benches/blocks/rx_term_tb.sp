* rx_term testbench
.include {HEADER}
.include {ROOT}/circuits/rx_term.sp

.param wirescale=1
.param cload=2f istep=50u t1=100p
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* enabled copy on its own supply, pads open, for the bias current
vdd_bias vdd_bias 0 {vdd}
Xbias pb_p pb_n en enb 0 vdd ob_p ob_n vdd_bias 0 rx_term
Cob_p ob_p 0 {cload}
Cob_n ob_n 0 {cload}

* small differential current step into the pads: input and transimpedance
Xstep zi_p zi_n en enb 0 vdd zo_p zo_n vdd 0 rx_term
Istep_p 0 zi_p pwl(0 0 {t1} 0 {t1+5p} {istep})
Istep_n zi_n 0 pwl(0 0 {t1} 0 {t1+5p} {istep})
Czo_p zo_p 0 {cload}
Czo_n zo_n 0 {cload}

* the same current as an 8 GHz sine, enabled and disabled
Xsine zs_p zs_n en enb 0 vdd zso_p zso_n vdd 0 rx_term
Isine_p 0 zs_p sin(0 {istep} 8g {t1})
Isine_n zs_n 0 sin(0 {istep} 8g {t1})
Czso_p zso_p 0 {cload}
Czso_n zso_n 0 {cload}
Xoff zf_p zf_n 0 vdd 0 vdd zfo_p zfo_n vdd 0 rx_term
Ioff_p 0 zf_p sin(0 {istep} 8g {t1})
Ioff_n zf_n 0 sin(0 {istep} 8g {t1})
Czfo_p zfo_p 0 {cload}
Czfo_n zfo_n 0 {cload}
* the pads of the disabled copy float, so 1 Gohm to the outputs sets its operating point
Rzf_p zf_p zfo_n 1G
Rzf_n zf_n zfo_p 1G

* output impedance: current step into the outputs, pads on 170 ohm of line and driver
Xzout zu_p zu_n en enb 0 vdd zuo_p zuo_n vdd 0 rx_term
Rzu_p zu_p zub_p 170
Rzu_n zu_n zub_n 170
Czu_p zub_p 0 1n
Czu_n zub_n 0 1n
Iout_p 0 zuo_p pwl(0 0 {t1} 0 {t1+5p} {istep})
Iout_n zuo_n 0 pwl(0 0 {t1} 0 {t1+5p} {istep})
Czuo_p zuo_p 0 {cload}
Czuo_n zuo_n 0 {cload}

* large-signal input resistance: 1 mA into padp of one copy and out of another
Xlarge_up lu_p lu_n en enb 0 vdd luo_p luo_n vdd 0 rx_term
Ilarge_up 0 lu_p pwl(0 0 {t1} 0 {t1+5p} 1m)
Xlarge_dn ld_p ld_n en enb 0 vdd ldo_p ldo_n vdd 0 rx_term
Ilarge_dn ld_p 0 pwl(0 0 {t1} 0 {t1+5p} 1m)
Cluo_p luo_p 0 {cload}
Cluo_n luo_n 0 {cload}
Cldo_p ldo_p 0 {cload}
Cldo_n ldo_n 0 {cload}

* calibration short: pads pulled apart through 1 kohm each, with and without the short
vcal_hi cal_hi 0 0.45
vcal_lo cal_lo 0 0.25
Xcal cl_p cl_n en enb vdd 0 co_p co_n vdd 0 rx_term
Rcal_p cal_hi cl_p 1k
Rcal_n cal_lo cl_n 1k
Cco_p co_p 0 {cload}
Cco_n co_n 0 {cload}
Xnocal nc_p nc_n en enb 0 vdd no_p no_n vdd 0 rx_term
Rnocal_p cal_hi nc_p 1k
Rnocal_n cal_lo nc_n 1k
Cno_p no_p 0 {cload}
Cno_n no_n 0 {cload}

* differential probes
Bzin zin 0 v=v(zi_p)-v(zi_n)
Bzt zt 0 v=v(zo_p)-v(zo_n)
Bzs zs 0 v=v(zs_p)-v(zs_n)
Bzf zf 0 v=v(zf_p)-v(zf_n)
Bzout zout 0 v=v(zuo_p)-v(zuo_n)
Bcal_pad cal_pad 0 v=v(cl_p)-v(cl_n)
Bnocal_pad nocal_pad 0 v=v(nc_p)-v(nc_n)
Bcal_out cal_out 0 v=v(co_p)-v(co_n)

.tran 0.25p 600p

* operating point
.meas tran out_level find v(ob_p) at={t1}
.meas tran pad_level find v(pb_p) at={t1}
.meas tran i_bias find i(vdd_bias) at={t1}
.meas tran bias_mw param='-i_bias*vdd*1e3'

* small-signal differential impedances
.meas tran zin_v0 find v(zin) at={t1}
.meas tran zin_v1 find v(zin) at=550p
.meas tran zin_low_ohm param='(zin_v1-zin_v0)/istep'
.meas tran zt_v0 find v(zt) at={t1}
.meas tran zt_v1 find v(zt) at=550p
.meas tran ztrans_low_ohm param='(zt_v1-zt_v0)/istep'
.meas tran zout_v0 find v(zout) at={t1}
.meas tran zout_v1 find v(zout) at=550p
.meas tran zout_low_ohm param='(zout_v1-zout_v0)/istep'
.meas tran zs_pp pp v(zs) from=400p to=600p
.meas tran zin_8g_ohm param='zs_pp/(2*istep)'
.meas tran zf_pp pp v(zf) from=400p to=600p
.meas tran zin_off_8g_ohm param='zf_pp/(2*istep)'

* large-signal input resistance, single-ended, 1 mA each way
.meas tran lu0 find v(lu_p) at={t1}
.meas tran lu1 find v(lu_p) at=550p
.meas tran ld1 find v(ld_p) at=550p
.meas tran rin_up_ohm param='(lu1-lu0)/1m'
.meas tran rin_down_ohm param='(lu0-ld1)/1m'
.meas tran out_at_plus_1ma find v(luo_n) at=550p
.meas tran out_at_minus_1ma find v(ldo_n) at=550p

* calibration short
.meas tran pad_diff_cal find v(cal_pad) at=550p
.meas tran pad_diff_nocal find v(nocal_pad) at=550p
.meas tran out_diff_cal find v(cal_out) at=550p
.end
