rx_sdelay testbench

.include {HEADER}
.include {ROOT}/circuits/rx_sdelay.sp
.include {ROOT}/circuits/rx_cmp.sp

.param wirescale=1

* supplies, the delay line on its own source
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vhi hi 0 {vdd}

* 8 GHz pair through a driver and one spine section
vcka cka 0 pulse(0.7 0 55p 10p 10p 52.5p 125p)
vckb ckbin 0 pulse(0 0.7 55p 10p 10p 52.5p 125p)
Ndrvan ckdrv cka 0 0 nmos_lvt l=20n nfin=6
Ndrvap ckdrv cka vdd vdd pmos_lvt l=20n nfin=7
Ndrvbn ckbdrv ckbin 0 0 nmos_lvt l=20n nfin=6
Ndrvbp ckbdrv ckbin vdd vdd pmos_lvt l=20n nfin=7
Rspa ckdrv cktap {10*rspread}
Cspa cktap 0 {3f*cspread}
Rspb ckbdrv ckbtap {10*rspread}
Cspb ckbtap 0 {3f*cspread}
vick cktap ck 0
vickb ckbtap ckb 0

* codes 0 to 63 for 375 ps each, then 63 down to 31 in steps of 4 every 500 ps
vcode0 ncode0 0 pwl(0 0.7
+ 405p 0.7 425p 0 780p 0 800p 0.7 1155p 0.7 1175p 0 1530p 0 1550p 0.7
+ 1905p 0.7 1925p 0 2280p 0 2300p 0.7 2655p 0.7 2675p 0 3030p 0 3050p 0.7
+ 3405p 0.7 3425p 0 3780p 0 3800p 0.7 4155p 0.7 4175p 0 4530p 0 4550p 0.7
+ 4905p 0.7 4925p 0 5280p 0 5300p 0.7 5655p 0.7 5675p 0 6030p 0 6050p 0.7
+ 6405p 0.7 6425p 0 6780p 0 6800p 0.7 7155p 0.7 7175p 0 7530p 0 7550p 0.7
+ 7905p 0.7 7925p 0 8280p 0 8300p 0.7 8655p 0.7 8675p 0 9030p 0 9050p 0.7
+ 9405p 0.7 9425p 0 9780p 0 9800p 0.7 10155p 0.7 10175p 0 10530p 0 10550p 0.7
+ 10905p 0.7 10925p 0 11280p 0 11300p 0.7 11655p 0.7 11675p 0 12030p 0 12050p 0.7
+ 12405p 0.7 12425p 0 12780p 0 12800p 0.7 13155p 0.7 13175p 0 13530p 0 13550p 0.7
+ 13905p 0.7 13925p 0 14280p 0 14300p 0.7 14655p 0.7 14675p 0 15030p 0 15050p 0.7
+ 15405p 0.7 15425p 0 15780p 0 15800p 0.7 16155p 0.7 16175p 0 16530p 0 16550p 0.7
+ 16905p 0.7 16925p 0 17280p 0 17300p 0.7 17655p 0.7 17675p 0 18030p 0 18050p 0.7
+ 18405p 0.7 18425p 0 18780p 0 18800p 0.7 19155p 0.7 19175p 0 19530p 0 19550p 0.7
+ 19905p 0.7 19925p 0 20280p 0 20300p 0.7 20655p 0.7 20675p 0 21030p 0 21050p 0.7
+ 21405p 0.7 21425p 0 21780p 0 21800p 0.7 22155p 0.7 22175p 0 22530p 0 22550p 0.7
+ 22905p 0.7 22925p 0 23280p 0 23300p 0.7 23655p 0.7 23675p 0
+ )
vcode1 ncode1 0 pwl(0 0.7
+ 780p 0.7 800p 0 1530p 0 1550p 0.7 2280p 0.7 2300p 0 3030p 0 3050p 0.7
+ 3780p 0.7 3800p 0 4530p 0 4550p 0.7 5280p 0.7 5300p 0 6030p 0 6050p 0.7
+ 6780p 0.7 6800p 0 7530p 0 7550p 0.7 8280p 0.7 8300p 0 9030p 0 9050p 0.7
+ 9780p 0.7 9800p 0 10530p 0 10550p 0.7 11280p 0.7 11300p 0 12030p 0 12050p 0.7
+ 12780p 0.7 12800p 0 13530p 0 13550p 0.7 14280p 0.7 14300p 0 15030p 0 15050p 0.7
+ 15780p 0.7 15800p 0 16530p 0 16550p 0.7 17280p 0.7 17300p 0 18030p 0 18050p 0.7
+ 18780p 0.7 18800p 0 19530p 0 19550p 0.7 20280p 0.7 20300p 0 21030p 0 21050p 0.7
+ 21780p 0.7 21800p 0 22530p 0 22550p 0.7 23280p 0.7 23300p 0
+ )
vcode2 ncode2 0 pwl(0 0.7
+ 1530p 0.7 1550p 0 3030p 0 3050p 0.7 4530p 0.7 4550p 0 6030p 0 6050p 0.7
+ 7530p 0.7 7550p 0 9030p 0 9050p 0.7 10530p 0.7 10550p 0 12030p 0 12050p 0.7
+ 13530p 0.7 13550p 0 15030p 0 15050p 0.7 16530p 0.7 16550p 0 18030p 0 18050p 0.7
+ 19530p 0.7 19550p 0 21030p 0 21050p 0.7 22530p 0.7 22550p 0 24530p 0 24550p 0.7
+ 25030p 0.7 25050p 0 25530p 0 25550p 0.7 26030p 0.7 26050p 0 26530p 0 26550p 0.7
+ 27030p 0.7 27050p 0 27530p 0 27550p 0.7 28030p 0.7 28050p 0
+ )
vcode3 ncode3 0 pwl(0 0.7
+ 3030p 0.7 3050p 0 6030p 0 6050p 0.7 9030p 0.7 9050p 0 12030p 0 12050p 0.7
+ 15030p 0.7 15050p 0 18030p 0 18050p 0.7 21030p 0.7 21050p 0 25030p 0 25050p 0.7
+ 26030p 0.7 26050p 0 27030p 0 27050p 0.7 28030p 0.7 28050p 0
+ )
vcode4 ncode4 0 pwl(0 0.7
+ 6030p 0.7 6050p 0 12030p 0 12050p 0.7 18030p 0.7 18050p 0 26030p 0 26050p 0.7
+ 28030p 0.7 28050p 0
+ )
vcode5 ncode5 0 pwl(0 0.7
+ 12030p 0.7 12050p 0 28030p 0 28050p 0.7
+ )

* drive the code pins from inverters
Ncode0n code0 ncode0 0 0 nmos_lvt l=20n nfin=1
Ncode0p code0 ncode0 vdd vdd pmos_lvt l=20n nfin=1
Ncode1n code1 ncode1 0 0 nmos_lvt l=20n nfin=1
Ncode1p code1 ncode1 vdd vdd pmos_lvt l=20n nfin=1
Ncode2n code2 ncode2 0 0 nmos_lvt l=20n nfin=1
Ncode2p code2 ncode2 vdd vdd pmos_lvt l=20n nfin=1
Ncode3n code3 ncode3 0 0 nmos_lvt l=20n nfin=1
Ncode3p code3 ncode3 vdd vdd pmos_lvt l=20n nfin=1
Ncode4n code4 ncode4 0 0 nmos_lvt l=20n nfin=1
Ncode4p code4 ncode4 vdd vdd pmos_lvt l=20n nfin=1
Ncode5n code5 ncode5 0 0 nmos_lvt l=20n nfin=1
Ncode5p code5 ncode5 vdd vdd pmos_lvt l=20n nfin=1

Xdut ck ckb code5 code4 code3 code2 code1 code0 ckd ckdb vdut 0 rx_sdelay

* even and odd comparators at trim code 32
vcmpp cmpp 0 0.36
vcmpn cmpn 0 0.34
Xcmpe cmpp cmpn ckd hi 0 0 0 0 0 qe qeb vdd 0 rx_cmp
Xcmpo cmpp cmpn ckdb hi 0 0 0 0 0 qo qob vdd 0 rx_cmp

* rx_clkdiv and two rx_demux8 clock pins
Cckd ckd 0 0.6f
Cckdb ckdb 0 0.6f

.control
set noaskquit
save ck ckb ckd ckdb i(vdut) i(vick) v(vdd)
tran 1p 28560p
let half = 0.5*v(vdd)[0]
let period = 125p

echo "measuring d(code) on the ramp"
let dly = vector(64)
let skew = vector(64)
let k = 0
while k < 64
  let n = 3*k + 2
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
while m < 9
  let code = 63 - 4*m
  let t0 = 24040p + m*500p
  let n = 194 + 4*m
  meas tran tr when v(ck)=$&half rise=$&n
  meas tran tf when v(ck)=$&half fall=$&n
  meas tran tdr when v(ckd)=$&half rise=$&n
  meas tran tdf when v(ckd)=$&half fall=$&n
  let dh = (tdr - tr)*1e12
  let duty_in = (tf - tr - period/2)*1e12
  let duty = (tdf - tdr - period/2)*1e12
  let t1 = t0 + 250p
  let t2 = t0 + 500p
  meas tran q integ i(vdut) from=$&t1 to=$&t2
  let e_fj = -q*2*half/2*1e15
  echo "held code $&code: d = $&dh ps, ckd duty error = $&duty ps (ck $&duty_in ps), energy = $&e_fj fJ/period"
  let m = m + 1
end

echo "measuring the clock input charge"
let t1 = 24040p + 130p
let t2 = t1 + 60p
meas tran qin integ i(vick) from=$&t1 to=$&t2
let cin_ck_ff = qin/(2*half)*1e15

echo "measuring half periods under 4-code steps"
let minhigh = 1
let minlow = 1
let r = 193
while r < 224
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

.end
