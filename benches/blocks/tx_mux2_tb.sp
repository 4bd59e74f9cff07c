* tx_mux2 testbench
.include {HEADER}
.include {ROOT}/circuits/tx_mux2.sp
.include {ROOT}/circuits/tx_pwm.sp
.include {ROOT}/circuits/tx_driver.sp

.param t8=200p clkedge=10p dataedge=12p launch=30p
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vdut0 vdut0 0 {vdd}
vpwm vpwm 0 {vdd}

* bench inverters standing in for the clock source and the tx_ser16 outputs
.subckt clkbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=8
Np y a vdd vdd pmos_lvt l=20n nfin=8
Cy y 0 0.15f
.ends clkbuf
.subckt serbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
Cy y 0 0.15f
.ends serbuf

* ck8 rises at t8+k*125p (sources are inverted)
vck8 sck8 0 pulse({vdd} 0 {t8-clkedge/2} {clkedge} {clkedge} {62.5p-clkedge} 125p)
vck8b sck8b 0 pulse(0 {vdd} {t8-clkedge/2} {clkedge} {clkedge} {62.5p-clkedge} 125p)
Xck8 sck8 ck8 vdd clkbuf
Xck8b sck8b ck8b vdd clkbuf

* tx_pwm at code 20 behind 1 kohm
Rc4 vdd code4 1k
Rc3 0 code3 1k
Rc2 vdd code2 1k
Rc1 0 code1 1k
Rc0 0 code0 1k
Xpwm ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb p pb vpwm 0 tx_pwm

* code 0 copy of the mux: ckr through two inverters, p held low
* Each tx_pwm output gets the same one-fin tap so that ckr and p stay aligned.
.subckt tap a y vdd
Nn1 m a 0 0 nmos_lvt l=20n nfin=1
Np1 m a vdd vdd pmos_lvt l=20n nfin=1
Nn2 y m 0 0 nmos_lvt l=20n nfin=6
Np2 y m vdd vdd pmos_lvt l=20n nfin=6
Cm m 0 0.15f
Cy y 0 0.15f
.ends tap
Xtckr ckr ckr0 vdd tap
Xtckrb ckrb ckrb0 vdd tap
Xtp p pdummy vdd tap
Xtpb pb pbdummy vdd tap
Xp0 0 p0 vdd tap
Xpb0 vdd pb0 vdd tap

* even and odd carry the first 64 bits of PRBS7 (x^7+x^6+1, all-ones seed), even first
* Pair k changes launch after the ck8 edge at t8+k*125p.
veven seven 0 pwl(0 {vdd} {t8+375p+launch-dataedge/2} {vdd*1} {t8+375p+launch+dataedge/2} {vdd*0} {t8+500p+launch-dataedge/2} {vdd*0} {t8+500p+launch+dataedge/2} {vdd*1} {t8+750p+launch-dataedge/2} {vdd*1} {t8+750p+launch+dataedge/2} {vdd*0} {t8+875p+launch-dataedge/2} {vdd*0} {t8+875p+launch+dataedge/2} {vdd*1} {t8+1125p+launch-dataedge/2} {vdd*1} {t8+1125p+launch+dataedge/2} {vdd*0} {t8+1375p+launch-dataedge/2} {vdd*0} {t8+1375p+launch+dataedge/2} {vdd*1} {t8+1500p+launch-dataedge/2} {vdd*1} {t8+1500p+launch+dataedge/2} {vdd*0} {t8+1750p+launch-dataedge/2} {vdd*0} {t8+1750p+launch+dataedge/2} {vdd*1} {t8+1875p+launch-dataedge/2} {vdd*1} {t8+1875p+launch+dataedge/2} {vdd*0} {t8+2000p+launch-dataedge/2} {vdd*0} {t8+2000p+launch+dataedge/2} {vdd*1} {t8+2125p+launch-dataedge/2} {vdd*1} {t8+2125p+launch+dataedge/2} {vdd*0} {t8+2375p+launch-dataedge/2} {vdd*0} {t8+2375p+launch+dataedge/2} {vdd*1} {t8+2500p+launch-dataedge/2} {vdd*1} {t8+2500p+launch+dataedge/2} {vdd*0} {t8+3000p+launch-dataedge/2} {vdd*0} {t8+3000p+launch+dataedge/2} {vdd*1} {t8+3125p+launch-dataedge/2} {vdd*1} {t8+3125p+launch+dataedge/2} {vdd*0} {t8+3375p+launch-dataedge/2} {vdd*0} {t8+3375p+launch+dataedge/2} {vdd*1} {t8+3750p+launch-dataedge/2} {vdd*1} {t8+3750p+launch+dataedge/2} {vdd*0})
Xeven seven even vdd serbuf
vodd sodd 0 pwl(0 {vdd} {t8+750p+launch-dataedge/2} {vdd*1} {t8+750p+launch+dataedge/2} {vdd*0} {t8+875p+launch-dataedge/2} {vdd*0} {t8+875p+launch+dataedge/2} {vdd*1} {t8+1500p+launch-dataedge/2} {vdd*1} {t8+1500p+launch+dataedge/2} {vdd*0} {t8+1750p+launch-dataedge/2} {vdd*0} {t8+1750p+launch+dataedge/2} {vdd*1} {t8+2250p+launch-dataedge/2} {vdd*1} {t8+2250p+launch+dataedge/2} {vdd*0} {t8+2375p+launch-dataedge/2} {vdd*0} {t8+2375p+launch+dataedge/2} {vdd*1} {t8+2500p+launch-dataedge/2} {vdd*1} {t8+2500p+launch+dataedge/2} {vdd*0} {t8+2625p+launch-dataedge/2} {vdd*0} {t8+2625p+launch+dataedge/2} {vdd*1} {t8+3000p+launch-dataedge/2} {vdd*1} {t8+3000p+launch+dataedge/2} {vdd*0} {t8+3500p+launch-dataedge/2} {vdd*0} {t8+3500p+launch+dataedge/2} {vdd*1} {t8+3750p+launch-dataedge/2} {vdd*1} {t8+3750p+launch+dataedge/2} {vdd*0} {t8+3875p+launch-dataedge/2} {vdd*0} {t8+3875p+launch+dataedge/2} {vdd*1})
Xodd sodd odd vdd serbuf

* mux into the tx_driver, pads loaded by 150 fF and 50 ohm to mid-rail
* Zero-volt sources on the inputs measure their charge.
vieven even even_in 0
vickr ckr ckr_in 0
vickrb ckrb ckrb_in 0
vip p p_in 0
vipb pb pb_in 0
Xdut even_in odd ckr_in ckrb_in p_in pb_in outp outn vdut 0 tx_mux2
vioutp outp outp_drv 0
Xdrv outp_drv outn vdd 0 padp padn vdd 0 tx_driver
vmid mid 0 {vdd/2}
Cpadp padp 0 150f
Cpadn padn 0 150f
Rpadp padp mid 50
Rpadn padn mid 50

* code 0 mux, each output loaded by the 2.6 fF tx_driver input
Xdut0 even odd ckr0 ckrb0 p0 pb0 outp0 outn0 vdut0 0 tx_mux2
Coutp0 outp0 0 2.6f
Coutn0 outn0 0 2.6f

Bdiff diff 0 v=v(outp)-v(outn)
Bdiff0 diff0 0 v=v(outp0)-v(outn0)

* Start from zero: the tx_pwm delay lines have no DC operating point that converges.
.tran 0.5p 4445p uic


* measure the supplies over 32 ckr periods (64 bits)
.meas tran i_dut avg i(vdut) from={t8+4*125p} to={t8+36*125p}
.meas tran energy_fj_per_bit param='-i_dut*vdd/16e9*1e15'
.meas tran i_dut0 avg i(vdut0) from={t8+4*125p} to={t8+36*125p}
.meas tran i_pwm avg i(vpwm) from={t8+4*125p} to={t8+36*125p}
.meas tran energy_pwm_fj_per_bit param='-i_pwm*vdd/16e9*1e15'
.meas tran energy0_fj_per_bit param='-i_dut0*vdd/16e9*1e15'

.csparam t8={t8}
.csparam supply={vdd}
.control
run

* time the tx_pwm outputs after the start-up edges
let half = supply/2
meas tran ck8_up when v(ck8)=$&half rise=1 td=700p
meas tran ck8_down when v(ck8)=$&half fall=1 td=$&ck8_up
meas tran ckr_up when v(ckr)=$&half rise=1 td=$&ck8_up
meas tran ckr_down when v(ckr)=$&half fall=1 td=$&ck8_down
meas tran p_up when v(p)=$&half rise=1 td=$&ck8_up
meas tran p_down when v(p)=$&half fall=1 td=$&p_up
meas tran p_up2 when v(p)=$&half rise=1 td=$&ck8_down
let d0_rise_ps = 1e12*(ckr_up - ck8_up)
let d0_fall_ps = 1e12*(ckr_down - ck8_down)
let p_width_ps = 1e12*(p_down - p_up)
let p_skew_rise_ps = 1e12*(p_up - ckr_up)
let p_skew_fall_ps = 1e12*(p_up2 - ckr_down)
echo "pwm_d0_rise_ps = $&d0_rise_ps"
echo "pwm_d0_fall_ps = $&d0_fall_ps"
echo "pwm_p_width_ps = $&p_width_ps"
echo "p_after_ckr_rise_ps = $&p_skew_rise_ps"
echo "p_after_ckr_fall_ps = $&p_skew_fall_ps"

* measure the input capacitance from the charge of one edge, and the tx_driver
* input through outp; the window stays inside the 24 ps p pulse
meas tran ckr_at when v(ckr)=$&half rise=1 td=$&ck8_up
let t1 = ckr_at - 10p
let t2 = ckr_at + 12p
meas tran q_ckr integ i(vickr) from=$&t1 to=$&t2
let c_ckr = 1e15*abs(q_ckr)/supply
echo "cin_ckr_ff = $&c_ckr"
meas tran ckrb_at when v(ckrb)=$&half fall=1 td=$&ck8_up
let t1 = ckrb_at - 10p
let t2 = ckrb_at + 12p
meas tran q_ckrb integ i(vickrb) from=$&t1 to=$&t2
let c_ckrb = 1e15*abs(q_ckrb)/supply
echo "cin_ckrb_ff = $&c_ckrb"
meas tran p_at when v(p)=$&half rise=1 td=$&ck8_up
let t1 = p_at - 10p
let t2 = p_at + 12p
meas tran q_p integ i(vip) from=$&t1 to=$&t2
let c_p = 1e15*abs(q_p)/supply
echo "cin_p_ff = $&c_p"
meas tran pb_at when v(pb)=$&half fall=1 td=$&ck8_up
let t1 = pb_at - 10p
let t2 = pb_at + 12p
meas tran q_pb integ i(vipb) from=$&t1 to=$&t2
let c_pb = 1e15*abs(q_pb)/supply
echo "cin_pb_ff = $&c_pb"
meas tran even_at when v(even)=$&half rise=1 td=$&ck8_up
let t1 = even_at - 10p
let t2 = even_at + 12p
meas tran q_even integ i(vieven) from=$&t1 to=$&t2
let c_even = 1e15*abs(q_even)/supply
echo "cin_even_ff = $&c_even"
meas tran outp_at when v(outp)=$&half rise=1 td=$&ck8_up
let t1 = outp_at - 10p
let t2 = outp_at + 12p
meas tran q_outp integ i(vioutp) from=$&t1 to=$&t2
let c_outp = 1e15*abs(q_outp)/supply
echo "cin_outp_ff = $&c_outp"


* time the ckr tap of the code 0 copy
meas tran ckr0_up when v(ckr0)=$&half rise=1 td=$&ckr_up
let tap_ps = 1e12*(ckr0_up - ckr_up)
set tapvalue = $&tap_ps

set d0value = $&d0_rise_ps
set widthvalue = $&p_width_ps
linearize v(diff) v(diff0) v(ckr) v(outp) v(outn)
let step = 0.5p
let d0 = $d0value*1p
let width = $widthvalue*1p
let tap = $tapvalue*1p
compose bits values 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0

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
let errors0 = 0
let j = 4
while j < 66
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
  let kw0 = kw + floor(tap/step)
  let kb0 = kb + floor(tap/step)
  if (v(diff0)[kw0] gt 0) ne cur
    let errors0 = errors0 + 1
  end
  if (v(diff0)[kb0] gt 0) ne cur
    let errors0 = errors0 + 1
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
let bits_checked = 62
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
echo "bit_errors_code0 = $&errors0"
quit
.endc
.end
