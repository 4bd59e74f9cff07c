* tx_clkdiv, tx_ser16, tx_pwm, tx_mux2 and tx_driver testbench
.include {HEADER}
.include {ROOT}/circuits/tx_clkdiv.sp
.include {ROOT}/circuits/tx_ser16.sp
.include {ROOT}/circuits/tx_pwm.sp
.include {ROOT}/circuits/tx_mux2.sp
.include {ROOT}/circuits/tx_driver.sp

.param t8=200p clkedge=10p dataedge=15p ck1delay=115p launch=150p
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vser vser 0 {vdd}
vpwm vpwm 0 {vdd}
vmux vmux 0 {vdd}
vdrv vdrv 0 {vdd}

* bench inverters standing in for the clock source, the reset and the word register
.subckt clkbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=8
Np y a vdd vdd pmos_lvt l=20n nfin=8
Cy y 0 0.15f
.ends clkbuf
.subckt regbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
Cy y 0 0.15f
.ends regbuf

* ck8 rises at t8+k*125p (sources are inverted)
vck8 sck8 0 pulse({vdd} 0 {t8-clkedge/2} {clkedge} {clkedge} {62.5p-clkedge} 125p)
vck8b sck8b 0 pulse(0 {vdd} {t8-clkedge/2} {clkedge} {clkedge} {62.5p-clkedge} 125p)
Xck8 sck8 ck8 vdd clkbuf
Xck8b sck8b ck8b vdd clkbuf

* reset held from the start, released 32 ps after ck8 rising edge 3
vrst srst 0 pwl(0 0 {t8+407p-clkedge/2} 0 {t8+407p+clkedge/2} {vdd})
Xrst srst rst vdd regbuf

* divide the clock
Xdiv ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdiv 0 tx_clkdiv

* words 0x3040, 0x4F14, 0x5734, 0x70BE, 0x5555 (the first four are PRBS7, x^7+x^6+1,
* all-ones seed, bit 0 first) after 0x0000
* ck1 first rises about ck1delay after ck8 edge 4; word m is launched by ck1
* rising edge m and settles launch later.
vd0 sd0 0 pwl(0 {vdd*1} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd0 sd0 d0 vdd regbuf
vd1 sd1 0 pwl(0 {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd1 sd1 d1 vdd regbuf
vd2 sd2 0 pwl(0 {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd2 sd2 d2 vdd regbuf
vd3 sd3 0 pwl(0 {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd3 sd3 d3 vdd regbuf
vd4 sd4 0 pwl(0 {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd4 sd4 d4 vdd regbuf
vd5 sd5 0 pwl(0 {vdd*1} {t8+2500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+2500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd5 sd5 d5 vdd regbuf
vd6 sd6 0 pwl(0 {vdd*1} {t8+500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd6 sd6 d6 vdd regbuf
vd7 sd7 0 pwl(0 {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd7 sd7 d7 vdd regbuf
vd8 sd8 0 pwl(0 {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd8 sd8 d8 vdd regbuf
vd9 sd9 0 pwl(0 {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd9 sd9 d9 vdd regbuf
vd10 sd10 0 pwl(0 {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd10 sd10 d10 vdd regbuf
vd11 sd11 0 pwl(0 {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+2500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+2500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd11 sd11 d11 vdd regbuf
vd12 sd12 0 pwl(0 {vdd*1} {t8+500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+2500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+2500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd12 sd12 d12 vdd regbuf
vd13 sd13 0 pwl(0 {vdd*1} {t8+500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd13 sd13 d13 vdd regbuf
vd14 sd14 0 pwl(0 {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd14 sd14 d14 vdd regbuf
vd15 sd15 0 pwl(0 {vdd*1})
Xd15 sd15 d15 vdd regbuf

* serialiser
Xser d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ck1 ck1b ck2 ck2b ck4 ck4b ck8 ck8b even odd vser 0 tx_ser16

* window generator at code 20 behind 1 kohm, mux and driver
Rc4 vdd code4 1k
Rc3 0 code3 1k
Rc2 vdd code2 1k
Rc1 0 code1 1k
Rc0 0 code0 1k
Xpwm ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb p pb vpwm 0 tx_pwm
Xmux even odd ckr ckrb p pb outp outn vmux 0 tx_mux2
Xdrv outp outn vdd 0 padp padn vdrv 0 tx_driver

* pads: 150 fF and 50 ohm to mid-rail
vmid mid 0 {vdd/2}
Cpadp padp 0 150f
Cpadn padn 0 150f
Rpadp padp mid 50
Rpadn padn mid 50
Bdiff diff 0 v=v(outp)-v(outn)

* Start from zero: the tx_pwm delay lines have no DC operating point that converges.
.tran 0.5p 6850p uic
.csparam t8={t8}
.csparam supply={vdd}

.control
run

* time the clocks after reset
let half = supply/2
meas tran release when v(rst)=$&half fall=1
meas tran ck8_edge when v(ck8)=$&half rise=1 td=$&release
meas tran ck1_edge when v(ck1)=$&half rise=1 td=$&release
meas tran ck8_down when v(ck8)=$&half fall=1 td=$&ck8_edge
meas tran ckr_up when v(ckr)=$&half rise=1 td=$&ck8_edge
meas tran p_up when v(p)=$&half rise=1 td=$&ck8_edge
meas tran p_down when v(p)=$&half fall=1 td=$&p_up
let ck1_delay_ps = 1e12*(ck1_edge - ck8_edge)
let d0_ps = 1e12*(ckr_up - ck8_edge)
let width_ps = 1e12*(p_down - p_up)
echo "ck1_after_ck8_ps = $&ck1_delay_ps"
echo "ckr_after_ck8_ps = $&d0_ps"
echo "p_width_ps = $&width_ps"
set d0value = $&d0_ps
set widthvalue = $&width_ps
set ck1value = $&ck1_edge

* measure each supply over 4 ns (64 bits)
let q0 = ck1_edge + 0.5n
let q1 = q0 + 4n
meas tran q_div integ i(vdiv) from=$&q0 to=$&q1
meas tran q_ser integ i(vser) from=$&q0 to=$&q1
meas tran q_pwm integ i(vpwm) from=$&q0 to=$&q1
meas tran q_mux integ i(vmux) from=$&q0 to=$&q1
meas tran q_drv integ i(vdrv) from=$&q0 to=$&q1
let e_div = -q_div*supply/64*1e15
let e_ser = -q_ser*supply/64*1e15
let e_pwm = -q_pwm*supply/64*1e15
let e_mux = -q_mux*supply/64*1e15
let e_drv = -q_drv*supply/64*1e15
let e_sum = e_div + e_ser + e_pwm + e_mux
echo "energy_clkdiv_fj_per_bit = $&e_div"
echo "energy_ser16_fj_per_bit = $&e_ser"
echo "energy_pwm_fj_per_bit = $&e_pwm"
echo "energy_mux2_fj_per_bit = $&e_mux"
echo "energy_four_blocks_fj_per_bit = $&e_sum"
echo "energy_driver_fj_per_bit = $&e_drv"

linearize v(diff) v(ckr) v(outp) v(outn)
let step = 0.5p
let d0 = $d0value*1p
let width = $widthvalue*1p

* line bits: word m bit b in UI 24+16m+b, counted in ckr half periods from t8
compose bits values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0

* Step through the UIs. In each, find the ckr crossing and the first output
* crossing after it, and sort the delay by kind: +4 for a falling ckr edge, +2 for
* a falling outp, +1 for a repeated bit (the edge starts a complement).
let sum = 0*unitvec(8)
let num = 0*unitvec(8)
let lo = unitvec(8)
let hi = 0*unitvec(8)
let wsum = 0
let wnum = 0
let skew = 0
let errors = 0
let j = 24
while j < 104
  let tnom = t8 + d0 + j*62.5p
  let prev = bits[j-1]
  let cur = bits[j]
  let falling = j - 2*floor(j/2)

  * find the ckr edge
  let k0 = floor((tnom - 10p)/step)
  if falling
    let seg = v(ckr)[k0,k0+50]
    let n = mean(seg gt supply/2)*length(seg)
    let kc = k0 + n
    let va = v(ckr)[kc-1] - supply/2
    let vb = v(ckr)[kc] - supply/2
    let tck = (kc - 1)*step + step*va/(va - vb)
  else
    let seg = v(ckr)[k0,k0+50]
    let n = mean(seg lt supply/2)*length(seg)
    let kc = k0 + n
    let va = v(ckr)[kc-1] - supply/2
    let vb = v(ckr)[kc] - supply/2
    let tck = (kc - 1)*step + step*va/(va - vb)
  end

  * find the output edge after it
  let k0 = floor((tck + 12p)/step)
  if prev
    let seg = v(diff)[k0,k0+80]
    let n = mean(seg gt 0)*length(seg)
    let kc = k0 + n
    let va = v(diff)[kc-1] - 0
    let vb = v(diff)[kc] - 0
    let te = (kc - 1)*step + step*va/(va - vb)
  else
    let seg = v(diff)[k0,k0+80]
    let n = mean(seg lt 0)*length(seg)
    let kc = k0 + n
    let va = v(diff)[kc-1] - 0
    let vb = v(diff)[kc] - 0
    let te = (kc - 1)*step + step*va/(va - vb)
  end
  let delay = te - tck
  let kind = 4*falling + 2*prev + (cur eq prev)
  let sum[kind] = sum[kind] + delay
  let num[kind] = num[kind] + 1
  if delay lt lo[kind]
    let lo[kind] = delay
  end
  if delay gt hi[kind]
    let hi[kind] = delay
  end

  * compare the outp and outn crossings
  if prev
    let seg = v(outp)[k0,k0+80]
    let n = mean(seg gt supply/2)*length(seg)
    let kc = k0 + n
    let va = v(outp)[kc-1] - supply/2
    let vb = v(outp)[kc] - supply/2
    let tp = (kc - 1)*step + step*va/(va - vb)
  else
    let seg = v(outp)[k0,k0+80]
    let n = mean(seg lt supply/2)*length(seg)
    let kc = k0 + n
    let va = v(outp)[kc-1] - supply/2
    let vb = v(outp)[kc] - supply/2
    let tp = (kc - 1)*step + step*va/(va - vb)
  end
  let rise = 1 - prev
  if rise
    let seg = v(outn)[k0,k0+80]
    let n = mean(seg gt supply/2)*length(seg)
    let kc = k0 + n
    let va = v(outn)[kc-1] - supply/2
    let vb = v(outn)[kc] - supply/2
    let tn = (kc - 1)*step + step*va/(va - vb)
  else
    let seg = v(outn)[k0,k0+80]
    let n = mean(seg lt supply/2)*length(seg)
    let kc = k0 + n
    let va = v(outn)[kc-1] - supply/2
    let vb = v(outn)[kc] - supply/2
    let tn = (kc - 1)*step + step*va/(va - vb)
  end
  if abs(tp - tn) gt skew
    let skew = abs(tp - tn)
  end

  * time the complement of a repeated bit
  if cur eq prev
    let k2 = floor((te + 5p)/step)
    let high = 1 - prev
    if high
      let seg = v(diff)[k2,k2+80]
      let n = mean(seg gt 0)*length(seg)
      let kc = k2 + n
      let va = v(diff)[kc-1] - 0
      let vb = v(diff)[kc] - 0
      let te2 = (kc - 1)*step + step*va/(va - vb)
    else
      let seg = v(diff)[k2,k2+80]
      let n = mean(seg lt 0)*length(seg)
      let kc = k2 + n
      let va = v(diff)[kc-1] - 0
      let vb = v(diff)[kc] - 0
      let te2 = (kc - 1)*step + step*va/(va - vb)
    end
    let wsum = wsum + te2 - te
    let wnum = wnum + 1
  end

  * check the complement inside the window and the bit after it
  let kw = floor((te + width/2)/step)
  let kb = floor((te + 55p)/step)
  if (v(diff)[kw] gt 0) ne (1 - prev)
    let errors = errors + 1
  end
  if (v(diff)[kb] gt 0) ne cur
    let errors = errors + 1
  end
  let j = j + 1
end

* report
let mean = 1e12*sum/num
let spread = 1e12*(hi - lo)
let d_rise_up = mean[1] - mean[0]
let d_rise_down = mean[3] - mean[2]
let d_fall_up = mean[5] - mean[4]
let d_fall_down = mean[7] - mean[6]
let delay_rise = (mean[0] + mean[1] + mean[2] + mean[3])/4
let delay_fall = (mean[4] + mean[5] + mean[6] + mean[7])/4
let spread_max = vecmax(spread)
let window = 1e12*wsum/wnum
let skew_ps = 1e12*skew
let bits_checked = 80
echo edges_by_kind = $&num
echo delay_by_kind_ps = $&mean
echo "delta_ckr_rise_outp_rise_ps = $&d_rise_up"
echo "delta_ckr_rise_outp_fall_ps = $&d_rise_down"
echo "delta_ckr_fall_outp_rise_ps = $&d_fall_up"
echo "delta_ckr_fall_outp_fall_ps = $&d_fall_down"
echo "delay_ckr_rise_to_out_ps = $&delay_rise"
echo "delay_ckr_fall_to_out_ps = $&delay_fall"
echo "delay_spread_max_ps = $&spread_max"
echo "complement_width_ps = $&window"
echo "crossing_skew_max_ps = $&skew_ps"
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&errors"

* time the output edge that opens the d0 UI of word 0 from the ck1 edge that launched it
let tui = t8 + d0 + 24*62.5p
let k0 = floor((tui + 12p)/step)
let start = v(diff)[k0]
let prev = bits[23] 
if prev
  let seg = v(diff)[k0,k0+80]
  let n = mean(seg gt 0)*length(seg)
  let kc = k0 + n
  let va = v(diff)[kc-1] - 0
  let vb = v(diff)[kc] - 0
  let tfirst = (kc - 1)*step + step*va/(va - vb)
else
  let seg = v(diff)[k0,k0+80]
  let n = mean(seg lt 0)*length(seg)
  let kc = k0 + n
  let va = v(diff)[kc-1] - 0
  let vb = v(diff)[kc] - 0
  let tfirst = (kc - 1)*step + step*va/(va - vb)
end
let latency_ps = 1e12*(tfirst - $ck1value)
echo "latency_ck1_to_first_ui_ps = $&latency_ps"
quit
.endc
.end
