# writes benches/blocks/rx_sdelay_tb.sp
from common import write_generated

# Hold every code for five periods, so the measured edge leaves the line (d(63) is
# about 430 ps at ss) before the next code change.
PERIODS = 5
RAMP, HOLD, CHANGE = PERIODS * 125e-12, PERIODS * 125e-12, 40e-12
EDGE = 20e-12
ramp = list(range(64))
steps = list(range(63, 30, -4))         # 63 59 ... 31
t_ramp_end = CHANGE + 64 * RAMP
t_end = t_ramp_end + len(steps) * HOLD

def bit_pwl(bit):
    pts = [(0.0, None)]
    times = [CHANGE + k * RAMP for k in range(64)] + [t_ramp_end + m * HOLD for m in range(len(steps))]
    codes = ramp + steps
    prev = (codes[0] >> bit) & 1
    out = [f"0 {'{vdd}' if not prev else 0}"]   # the bench inverter flips the level
    for t, code in zip(times[1:], codes[1:]):
        level = (code >> bit) & 1
        if level != prev:
            a, b = t - EDGE / 2, t + EDGE / 2
            out.append(f"{a*1e12:.0f}p {'{vdd}' if not prev else 0}")
            out.append(f"{b*1e12:.0f}p {'{vdd}' if not level else 0}")
            prev = level
    return out

L = []
w = L.append
w("rx_sdelay testbench")
w("")
w(".include {HEADER}")
w(".include {ROOT}/circuits/rx_sdelay.sp")
w(".include {ROOT}/circuits/rx_cmp.sp")
w("")
w(".param wirescale=1")
w("")
w("* supplies, the delay line on its own source")
w("vdd vdd 0 {vdd}")
w("vdut vdut 0 {vdd}")
w("vhi hi 0 {vdd}")
w("")
w("* 8 GHz pair through a driver and one spine section")
w("vcka cka 0 pulse({vdd} 0 55p 10p 10p 52.5p 125p)")
w("vckb ckbin 0 pulse(0 {vdd} 55p 10p 10p 52.5p 125p)")
w("Ndrvan ckdrv cka 0 0 nmos_lvt l=20n nfin=6")
w("Ndrvap ckdrv cka vdd vdd pmos_lvt l=20n nfin=7")
w("Ndrvbn ckbdrv ckbin 0 0 nmos_lvt l=20n nfin=6")
w("Ndrvbp ckbdrv ckbin vdd vdd pmos_lvt l=20n nfin=7")
w("Rspa ckdrv cktap {10*rspread}")
w("Cspa cktap 0 {3f*cspread}")
w("Rspb ckbdrv ckbtap {10*rspread}")
w("Cspb ckbtap 0 {3f*cspread}")
w("vick cktap ck 0")
w("vickb ckbtap ckb 0")
w("")
w(f"* codes 0 to 63 for {RAMP*1e12:.0f} ps each, then 63 down to 31 in steps of 4 every {HOLD*1e12:.0f} ps")
for bit in range(6):
    pts = bit_pwl(bit)
    w(f"vcode{bit} ncode{bit} 0 pwl(" + pts[0])
    for i in range(1, len(pts), 8):
        w("+ " + " ".join(pts[i:i+8]))
    w("+ )")
w("")
w("* drive the code pins from inverters")
for bit in range(6):
    w(f"Ncode{bit}n code{bit} ncode{bit} 0 0 nmos_lvt l=20n nfin=1")
    w(f"Ncode{bit}p code{bit} ncode{bit} vdd vdd pmos_lvt l=20n nfin=1")
w("")
w("Xdut ck ckb code5 code4 code3 code2 code1 code0 ckd ckdb vdut 0 rx_sdelay")
w("")
w("* even and odd comparators at trim code 32")
w("vcmpp cmpp 0 0.36")
w("vcmpn cmpn 0 0.34")
w("Xcmpe cmpp cmpn ckd hi 0 0 0 0 0 qe qeb vdd 0 rx_cmp")
w("Xcmpo cmpp cmpn ckdb hi 0 0 0 0 0 qo qob vdd 0 rx_cmp")
w("")
w("* rx_clkdiv and two rx_demux8 clock pins")
w("Cckd ckd 0 0.6f")
w("Cckdb ckdb 0 0.6f")
w("")
w(f""".control
set noaskquit
save ck ckb ckd ckdb i(vdut) i(vick) v(vdd)
tran 1p {(t_end + 20e-12)*1e12:.0f}p
let half = 0.5*v(vdd)[0]
let period = 125p

echo "measuring d(code) on the ramp"
let dly = vector(64)
let skew = vector(64)
let k = 0
while k < 64
  let n = {PERIODS}*k + 2
  meas tran tck when v(ck)=$&half rise=$&n
  meas tran tckd when v(ckd)=$&half rise=$&n
  meas tran tckdb when v(ckdb)=$&half fall=$&n
  let dly[k] = (tckd - tck)*1e12
  let skew[k] = (tckdb - tckd)*1e12
  let k = k + 1
end

let step = vector(63)
let k = 0
let reversals = 0
while k < 63
  let step[k] = dly[k+1] - dly[k]
  if step[k] le 0
    let reversals = reversals + 1
  end
  let k = k + 1
end
let range_ps = dly[63] - dly[0]
let mean_step_ps = range_ps/63
let max_step_ps = vecmax(step)
let min_step_ps = vecmin(step)
let step_ratio = max_step_ps/mean_step_ps
let skew_max_ps = vecmax(abs(skew))

let k = 0
while k < 64
  let dk = dly[k]
  let sk = skew[k]
  echo "d_$&k = $&dk ps   ckdb skew $&sk ps"
  let k = k + 1
end
let k = 0
while k < 63
  let k1 = k + 1
  let sk = step[k]
  echo "step_$&k1 = $&sk ps"
  let k = k + 1
end

echo "measuring the held codes"
let m = 0
while m < {len(steps)}
  let code = 63 - 4*m
  let t0 = {t_ramp_end*1e12:.0f}p + m*{HOLD*1e12:.0f}p
  let n = {64 * PERIODS + 2} + {PERIODS}*m
  meas tran tr when v(ck)=$&half rise=$&n
  meas tran tf when v(ck)=$&half fall=$&n
  meas tran tdr when v(ckd)=$&half rise=$&n
  meas tran tdf when v(ckd)=$&half fall=$&n
  let dh = (tdr - tr)*1e12
  let duty_in = (tf - tr - period/2)*1e12
  let duty = (tdf - tdr - period/2)*1e12
  let t1 = t0 + {(PERIODS - 2) * 125}p
  let t2 = t0 + {PERIODS * 125}p
  meas tran q integ i(vdut) from=$&t1 to=$&t2
  let e_fj = -q*2*half/2*1e15
  echo "held code $&code: d = $&dh ps, ckd duty error = $&duty ps (ck $&duty_in ps), energy = $&e_fj fJ/period"
  let m = m + 1
end

echo "measuring the clock input charge"
let t1 = {t_ramp_end*1e12:.0f}p + 130p
let t2 = t1 + 60p
meas tran qin integ i(vick) from=$&t1 to=$&t2
let cin_ck_ff = qin/(2*half)*1e15

echo "measuring half periods under 4-code steps"
let minhigh = 1
let minlow = 1
let r = {64 * PERIODS + 1}
while r < {64 * PERIODS + 1 + len(steps) * PERIODS - 5}
  let r1 = r + 1
  meas tran ta when v(ckd)=$&half rise=$&r
  meas tran tb when v(ckd)=$&half fall=$&r
  meas tran tc when v(ckd)=$&half rise=$&r1
  if tb - ta lt minhigh
    let minhigh = tb - ta
  end
  if tc - tb lt minlow
    let minlow = tc - tb
  end
  let r = r + 1
end
let step_min_high_ps = minhigh*1e12
let step_min_low_ps = minlow*1e12

echo "range_ps = $&range_ps"
echo "mean_step_ps = $&mean_step_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "step_ratio = $&step_ratio"
echo "reversals = $&reversals"
echo "skew_max_ps = $&skew_max_ps"
echo "cin_ck_ff = $&cin_ck_ff"
echo "step_min_high_ps = $&step_min_high_ps"
echo "step_min_low_ps = $&step_min_low_ps"
.endc

.end""")
write_generated("benches/blocks/rx_sdelay_tb.sp", "\n".join(L) + "\n", __file__)
