* tx_driver testbench
.include {HEADER}
.include {ROOT}/circuits/tx_driver.sp
.include {ROOT}/channel/route.sp

.param ui=62.5p edge=10p t0=200p
vdd vdd 0 {vdd}
voe oe 0 {vdd}
voeb oeb 0 0

* stimulus inverters standing in for the tx_mux2 outputs, which drive the output gates
.subckt stim_inv a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=96
Np y a vdd vdd pmos_lvt l=20n nfin=120
Cy y 0 0.15f
.ends stim_inv

* data from 200 ps: 8 toggling bits, 8 ones, 8 zeros, 4 toggling bits.
* Each source carries the inverse of its driver input.
vdata_p src_p 0 pwl(
+ 0p 0 257.5p 0 267.5p {vdd} 320p {vdd} 330p 0 382.5p 0 392.5p {vdd} 445p {vdd}
+ 455p 0 507.5p 0 517.5p {vdd} 570p {vdd} 580p 0 632.5p 0 642.5p {vdd} 695p {vdd}
+ 705p 0 1195p 0 1205p {vdd} 1695p {vdd} 1705p 0 1757.5p 0 1767.5p {vdd} 1820p {vdd}
+ 1830p 0 1882.5p 0 1892.5p {vdd})
vdata_n src_n 0 pwl(
+ 0p {vdd} 257.5p {vdd} 267.5p 0 320p 0 330p {vdd} 382.5p {vdd} 392.5p 0 445p 0
+ 455p {vdd} 507.5p {vdd} 517.5p 0 570p 0 580p {vdd} 632.5p {vdd} 642.5p 0 695p 0
+ 705p {vdd} 1195p {vdd} 1205p 0 1695p 0 1705p {vdd} 1757.5p {vdd} 1767.5p 0 1820p 0
+ 1830p {vdd} 1882.5p {vdd} 1892.5p 0)
Xstim_p src_p inp_d vdd stim_inv
Xstim_n src_n inn_d vdd stim_inv

* driver into the route; rx_term is estimated as 47 ohm to its 0.34 V trip
* point, and the quiet aggressor pair as 60 ohm at the near end
vdd_dut vdd_dut 0 {vdd}
Xdut inp_d inn_d oe oeb padp padn vdd_dut 0 tx_driver
Xroute padp padn aggr_p aggr_n farp farn far_aggr_p far_aggr_n route_lane
vtrip trip 0 0.34
Rterm_p farp trip 47
Rterm_n farn trip 47
Raggr_p aggr_p trip 60
Raggr_n aggr_n trip 60
Rfar_aggr_p far_aggr_p trip 47
Rfar_aggr_n far_aggr_n trip 47

* pad-only copy for the intrinsic edge
Xedge inp_d inn_d oe oeb edge_p edge_n vdd 0 tx_driver
Cedge_p edge_p 0 150f
Cedge_n edge_n 0 150f

* output resistance copies: pads held at vdd/2 and 10 mV above, padp pulled up, padn pulled down
Xrout vdd 0 oe oeb rout_p rout_n vdd 0 tx_driver
vrout_p rout_p 0 {vdd/2}
vrout_n rout_n 0 {vdd/2}
Xslope vdd 0 oe oeb slope_p slope_n vdd 0 tx_driver
vslope_p slope_p 0 {vdd/2+10m}
vslope_n slope_n 0 {vdd/2+10m}

* disabled copies: inputs toggle with the pads on 150 fF and 1 kohm to vdd/2,
* and static leakage with the pads at the rails
Xoff inp_d inn_d 0 vdd off_p off_n vdd 0 tx_driver
vmid mid 0 {vdd/2}
Roff_p off_p mid 1k
Roff_n off_n mid 1k
Coff_p off_p 0 150f
Coff_n off_n 0 150f
Xleak 0 0 0 vdd leak_p leak_n vdd 0 tx_driver
vleak_p leak_p 0 {vdd}
vleak_n leak_n 0 0

* input capacitance copy: 10 ps ramp through 100 ohm
vcin cin_s 0 pwl(0 0 {t0} 0 {t0+edge} {vdd})
Rcin cin_s cin 100
Xcin cin 0 oe oeb cin_p cin_n vdd 0 tx_driver
Ccin_p cin_p 0 150f
Ccin_n cin_n 0 150f

* differential probes
Bin_diff in_diff 0 v=v(inp_d)-v(inn_d)
Bpad_diff pad_diff 0 v=v(padp)-v(padn)
Bfar_diff far_diff 0 v=v(farp)-v(farn)

.tran 0.5p {t0+30*ui}

* output resistance at mid-swing
.meas tran i_up find i(vrout_p) at=100p
.meas tran i_down find i(vrout_n) at=100p
.meas tran i_up_slope find i(vslope_p) at=100p
.meas tran i_down_slope find i(vslope_n) at=100p
.meas tran rout_up_ohm param='(vdd/2)/abs(i_up)'
.meas tran rout_down_ohm param='(vdd/2)/abs(i_down)'
.meas tran rslope_up_ohm param='10m/abs(i_up-i_up_slope)'
.meas tran rslope_down_ohm param='10m/abs(i_down-i_down_slope)'

* input capacitance
.meas tran q_in integ i(vcin) from={t0-5p} to={t0+60p}
.meas tran cin_ff param='abs(q_in)/vdd*1e15'

* delay from the inputs to the pads, both at their differential zero, in the toggling bits
.meas tran tpd_rise trig v(in_diff) val=0 rise=3 targ v(pad_diff) val=0 rise=3
.meas tran tpd_fall trig v(in_diff) val=0 fall=3 targ v(pad_diff) val=0 fall=3

* pad levels after the runs, and the intrinsic edge into 150 fF, 20 to 80 %
.meas tran vpad_high find v(pad_diff) at={t0+16*ui-2p}
.meas tran vpad_low find v(pad_diff) at={t0+24*ui-2p}
.meas tran vfar_high find v(far_diff) at={t0+16*ui-2p}
.meas tran trise_pad trig v(edge_p) val={0.2*vdd} rise=5 targ v(edge_p) val={0.8*vdd} rise=5
.meas tran tfall_pad trig v(edge_p) val={0.8*vdd} fall=5 targ v(edge_p) val={0.2*vdd} fall=5

* disabled output
.meas tran off_dev_max max v(off_p) from=100p
.meas tran off_dev_min min v(off_p) from=100p
.meas tran i_leak_high find i(vleak_p) at=100p
.meas tran i_leak_low find i(vleak_n) at=100p

* driver supply over the pattern
.meas tran i_vdd avg i(vdd_dut) from={t0} to={t0+28*ui}
.meas tran energy_bit_pj param='-i_vdd*vdd*ui*1e12'
.end
