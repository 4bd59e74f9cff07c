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
X1 ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb ckc ckcb vddpwm 0 tx_pwm
Xmux vddmux 0 ckr ckrb ckc ckcb outp outn vddmux 0 tx_mux2
Coutp outp 0 2.6f
Coutn outn 0 2.6f

* start from zero with a weak shunt on every node, because the operating point of
* tx_mux2 with tx_pwm does not converge reliably, and give the first 360 ps to settle
.option rshunt=1e11
.tran 1p 8400p uic
.save v(vdd) v(ck8) v(ckr) v(ckrb) v(ckc) v(ckcb) i(vpwm)

.control
run
meas tran vsup avg v(vdd) from=200p to=300p
let half = vsup/2
let ccross = vector(32)
let code = 0
while code < 32
  * find the ck8 edges 20 ps into the slot
  let tslot = 360e-12 + code*250e-12
  let tfind = tslot + 20e-12
  meas tran tr8 when v(ck8)=$&half rise=1 td=$&tfind
  meas tran tf8 when v(ck8)=$&half fall=1 td=$&tr8

  * time ckr and ckc on both edges of both phases
  * At the slow corner ckc can lag ck8 by more than a period, so each ckc edge is
  * searched from just before its ckr edge.
  meas tran trr when v(ckr)=$&half rise=1 td=$&tr8
  meas tran trf when v(ckr)=$&half fall=1 td=$&tf8
  meas tran tbrf when v(ckrb)=$&half fall=1 td=$&tr8
  meas tran tbrr when v(ckrb)=$&half rise=1 td=$&tf8
  let from1 = trr - 5e-12
  let from2 = trf - 5e-12
  let from3 = tbrf - 5e-12
  let from4 = tbrr - 5e-12
  meas tran tcr when v(ckc)=$&half rise=1 td=$&from1
  meas tran tcf when v(ckc)=$&half fall=1 td=$&from2
  meas tran tbcf when v(ckcb)=$&half fall=1 td=$&from3
  meas tran tbcr when v(ckcb)=$&half rise=1 td=$&from4
  let window = (tcr - trr + tcf - trf + tbcf - tbrf + tbcr - tbrr)/4*1e12
  let ccross[$&code] = window
  if code = 0
    let d0rise = (trr - tr8)*1e12
    let d0fall = (trf - tf8)*1e12
    let d0brise = (tbrr - tf8)*1e12
    let d0bfall = (tbrf - tr8)*1e12
  end

  * supply charge over one ck8 period
  let e1 = tr8 + 125e-12
  meas tran qpwm integ i(vpwm) from=$&tr8 to=$&e1
  let energy = -qpwm*vsup*1e15
  echo "code_$&code ckc_after_ckr_ps = $&window energy_fj = $&energy"
  let code = code + 1
end

* steps of the window
let maxstep = 0
let minstep = 100
let reversals = 0
let k = 1
while k < 32
  let km = k - 1
  let st = ccross[$&k] - ccross[$&km]
  if st > maxstep
    let maxstep = st
  end
  if st < minstep
    let minstep = st
  end
  if st le 0
    let reversals = reversals + 1
  end
  let k = k + 1
end
let c0 = ccross[0]
let c31 = ccross[31]
echo "c0_ps = $&c0"
echo "c31_ps = $&c31"
echo "max_step_ps = $&maxstep"
echo "min_step_ps = $&minstep"
echo "reversals = $&reversals"
echo "ckr_rise_after_ck8_rise_ps = $&d0rise"
echo "ckr_fall_after_ck8_fall_ps = $&d0fall"
echo "ckrb_rise_after_ck8_fall_ps = $&d0brise"
echo "ckrb_fall_after_ck8_rise_ps = $&d0bfall"
quit
.endc
.end
