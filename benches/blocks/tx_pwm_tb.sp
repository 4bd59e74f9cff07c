* tx_pwm testbench
.include {HEADER}
.include {ROOT}/circuits/tx_pwm.sp
.include {ROOT}/circuits/tx_mux2.sp

.param slot=250p start=360p edge=10p
vdd vdd 0 {vdd}
vpwm vddpwm 0 {vdd}
vmux vddmux 0 {vdd}

* drive ck8 through a sized inverter from 10 ps source edges
vck cks 0 pulse(0 {vdd} 100p {edge} {edge} 52.5p 125p)
vckb cksb 0 pulse({vdd} 0 100p {edge} {edge} 52.5p 125p)
Nsrcn ck8 cks 0 0 nmos_lvt l=20n nfin=8
Nsrcp ck8 cks vdd vdd pmos_lvt l=20n nfin=8
Nsrcbn ck8b cksb 0 0 nmos_lvt l=20n nfin=8
Nsrcbp ck8b cksb vdd vdd pmos_lvt l=20n nfin=8

* load each clock phase like the tx_clkdiv input (0.37 fF)
Nldn 0 ck8 0 0 nmos_lvt l=20n nfin=4
Nldp vdd ck8 vdd vdd pmos_lvt l=20n nfin=4
Nldbn 0 ck8b 0 0 nmos_lvt l=20n nfin=4
Nldbp vdd ck8b vdd vdd pmos_lvt l=20n nfin=4

* step the code 0 to 31, one 250 ps slot a code, behind 1 kohm
vc0 cs0 0 pulse(0 {vdd} {start+slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vc1 cs1 0 pulse(0 {vdd} {start+2*slot-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vc2 cs2 0 pulse(0 {vdd} {start+4*slot-edge/2} {edge} {edge} {4*slot-edge} {8*slot})
vc3 cs3 0 pulse(0 {vdd} {start+8*slot-edge/2} {edge} {edge} {8*slot-edge} {16*slot})
vc4 cs4 0 pulse(0 {vdd} {start+16*slot-edge/2} {edge} {edge} {16*slot-edge} {32*slot})
Rc0 cs0 code0 1k
Rc1 cs1 code1 1k
Rc2 cs2 code2 1k
Rc3 cs3 code3 1k
Rc4 cs4 code4 1k

* load the outputs with tx_mux2, even held high and odd low
X1 ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb p pb vddpwm 0 tx_pwm
Xmux vddmux 0 ckr ckrb p pb outp outn vddmux 0 tx_mux2
Coutp outp 0 1f
Coutn outn 0 1f

* start from zero with a weak shunt on every node, because the operating point of
* tx_mux2 with tx_pwm does not converge reliably, and give the first 360 ps to settle
.option rshunt=1e11
.tran 1p 8400p uic
.save v(vdd) v(ck8) v(ckr) v(ckrb) v(p) v(pb) v(x1.r6) v(x1.d6) v(x1.rb6) v(x1.db6) i(vpwm)

.control
run
meas tran vsup avg v(vdd) from=200p to=300p
let half = vsup/2
let ccross = vector(32)
let cwidth = vector(32)
let carea = vector(32)
let cbarea = vector(32)
let pmax = vector(32)
let code = 0
while code < 32
  * measure the ck8 rising edge 60 ps into the slot and the falling edge after it
  let tslot = 360e-12 + code*250e-12
  let tfind = tslot + 20e-12
  meas tran tr8 when v(ck8)=$&half rise=1 td=$&tfind
  meas tran tf8 when v(ck8)=$&half fall=1 td=$&tr8
  meas tran tckr when v(ckr)=$&half rise=1 td=$&tr8
  meas tran tckf when v(ckr)=$&half fall=1 td=$&tf8
  meas tran tckbf when v(ckrb)=$&half fall=1 td=$&tr8
  meas tran tckbr when v(ckrb)=$&half rise=1 td=$&tf8

  * delayed and replica crossings, both phases and both edges
  meas tran trr when v(x1.r6)=$&half rise=1 td=$&tr8
  meas tran tdr when v(x1.d6)=$&half rise=1 td=$&tr8
  meas tran trf when v(x1.r6)=$&half fall=1 td=$&tf8
  meas tran tdf when v(x1.d6)=$&half fall=1 td=$&tf8
  meas tran tbrf when v(x1.rb6)=$&half fall=1 td=$&tr8
  meas tran tbdf when v(x1.db6)=$&half fall=1 td=$&tr8
  meas tran tbrr when v(x1.rb6)=$&half rise=1 td=$&tf8
  meas tran tbdr when v(x1.db6)=$&half rise=1 td=$&tf8
  let offset = (tdr - trr + tdf - trf + tbdf - tbrf + tbdr - tbrr)/4
  if code = 0
    let offset0 = offset
    let d0rise = (trr - tr8)*1e12
    let d0fall = (trf - tf8)*1e12
    let ckrrise = (tckr - tr8)*1e12
    let ckrfall = (tckf - tf8)*1e12
    let ckrbfall = (tckbf - tr8)*1e12
    let ckrbrise = (tckbr - tf8)*1e12
  end
  let ccross[$&code] = (offset - offset0)*1e12

  * width at half swing, equivalent width and peak of p over both pulses
  let w1 = tckr - 10e-12
  let w2 = tckf - 10e-12
  let w3 = tckf + 60e-12
  meas tran pk1 max v(p) from=$&w1 to=$&w2
  meas tran pk2 max v(p) from=$&w2 to=$&w3
  let wd1 = 0
  let wd2 = 0
  if pk1 > half + 0.01
    meas tran tu1 when v(p)=$&half rise=1 td=$&w1
    meas tran td1 when v(p)=$&half fall=1 td=$&tu1
    let wd1 = td1 - tu1
  end
  if pk2 > half + 0.01
    meas tran tu2 when v(p)=$&half rise=1 td=$&w2
    meas tran td2 when v(p)=$&half fall=1 td=$&tu2
    let wd2 = td2 - tu2
  end
  meas tran ap1 integ v(p) from=$&w1 to=$&w3
  meas tran ab1 integ v(pb) from=$&w1 to=$&w3
  let pk = pk1
  if pk2 > pk1
    let pk = pk2
  end
  let cwidth[$&code] = (wd1 + wd2)/2*1e12
  let carea[$&code] = ap1/vsup/2*1e12
  let cbarea[$&code] = (vsup*(w3 - w1) - ab1)/vsup/2*1e12
  let pmax[$&code] = pk

  * supply charge over one ck8 period
  let e1 = tr8 + 125e-12
  meas tran qpwm integ i(vpwm) from=$&tr8 to=$&e1
  let energy = -qpwm*vsup*1e15

  let cc = ccross[$&code]
  let cw = cwidth[$&code]
  let ca = carea[$&code]
  let cb = cbarea[$&code]
  echo "code_$&code c_cross_ps = $&cc c_width_ps = $&cw c_area_ps = $&ca pb_area_ps = $&cb p_peak_v = $&pk energy_fj = $&energy"

  * opening skew where p reaches full swing
  if pk > 0.7*vsup
    meas tran tpr1 when v(p)=$&half rise=1 td=$&w1
    meas tran tpr2 when v(p)=$&half rise=1 td=$&w2
    meas tran tpbf when v(pb)=$&half fall=1 td=$&w1
    meas tran tpf1 when v(p)=$&half fall=1 td=$&tpr1
    meas tran tpbr when v(pb)=$&half rise=1 td=$&tpbf
    let skr = (tpr1 - tckr)*1e12
    let skf = (tpr2 - tckf)*1e12
    let skb = (tpbf - tckr)*1e12
    let skc = (tpbr - tpf1)*1e12
    echo "code_$&code skew_p_ckr_rise_ps = $&skr skew_p_ckr_fall_ps = $&skf skew_pb_ckr_rise_ps = $&skb skew_pb_p_close_ps = $&skc"
  end
  let code = code + 1
end

* steps of the crossing, width and area figures
let maxstep = 0
let minstep = 100
let reversals = 0
let wmaxstep = 0
let wreversals = 0
let amaxstep = 0
let areversals = 0
let firstfull = -1
let k = 1
while k < 32
  let km = k - 1
  let st = ccross[$&k] - ccross[$&km]
  let wst = cwidth[$&k] - cwidth[$&km]
  let ast = carea[$&k] - carea[$&km]
  if st > maxstep
    let maxstep = st
  end
  if st < minstep
    let minstep = st
  end
  if st le 0
    let reversals = reversals + 1
  end
  if wst > wmaxstep
    let wmaxstep = wst
  end
  if wst < -0.05
    let wreversals = wreversals + 1
  end
  if ast > amaxstep
    let amaxstep = ast
  end
  if ast < -0.05
    let areversals = areversals + 1
  end
  if firstfull < 0
    if pmax[$&k] > 0.95*vsup
      let firstfull = k
    end
  end
  let k = k + 1
end
let c31 = ccross[31]
let w0 = cwidth[0]
let p0 = pmax[0]
echo "c31_ps = $&c31"
echo "max_step_ps = $&maxstep"
echo "min_step_ps = $&minstep"
echo "reversals = $&reversals"
echo "width_max_step_ps = $&wmaxstep"
echo "width_reversals = $&wreversals"
echo "area_max_step_ps = $&amaxstep"
echo "area_reversals = $&areversals"
echo "first_full_swing_code = $&firstfull"
echo "code0_width_ps = $&w0"
echo "code0_p_peak_v = $&p0"
echo "d0_rise_ps = $&d0rise"
echo "d0_fall_ps = $&d0fall"
echo "ckr_rise_after_ck8_rise_ps = $&ckrrise"
echo "ckr_fall_after_ck8_fall_ps = $&ckrfall"
echo "ckrb_fall_after_ck8_rise_ps = $&ckrbfall"
echo "ckrb_rise_after_ck8_fall_ps = $&ckrbrise"
.endc
.end
