* tx_ser16 testbench
.include {HEADER}
.include {ROOT}/circuits/tx_ser16.sp
.include {ROOT}/circuits/tx_clkdiv.sp

.param t8=200p clkedge=10p dataedge=15p ck1delay=115p launch=150p
vdd vdd 0 {vdd}
vser vser 0 {vdd}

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
Xdiv ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdd 0 tx_clkdiv

* words 0x3040, 0x4F14, 0x5734, 0xFFFF, 0x0000, 0x5555 after 0xCFBF
* (the first three are PRBS7, x^7+x^6+1, all-ones seed, bit 0 first)
* ck1 first rises about ck1delay after ck8 edge 4; word m is launched by ck1
* rising edge m and settles launch later.
vd0 sd0 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd0 sd0 d0 vdd regbuf
vd1 sd1 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd1 sd1 d1 vdd regbuf
vd2 sd2 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd2 sd2 d2 vdd regbuf
vd3 sd3 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd3 sd3 d3 vdd regbuf
vd4 sd4 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd4 sd4 d4 vdd regbuf
vd5 sd5 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+2500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+2500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd5 sd5 d5 vdd regbuf
vd6 sd6 0 pwl(0 {vdd*1} {t8+500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd6 sd6 d6 vdd regbuf
vd7 sd7 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd7 sd7 d7 vdd regbuf
vd8 sd8 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd8 sd8 d8 vdd regbuf
vd9 sd9 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd9 sd9 d9 vdd regbuf
vd10 sd10 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd10 sd10 d10 vdd regbuf
vd11 sd11 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+2500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+2500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd11 sd11 d11 vdd regbuf
vd12 sd12 0 pwl(0 {vdd*1} {t8+500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+2500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+2500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd12 sd12 d12 vdd regbuf
vd13 sd13 0 pwl(0 {vdd*1} {t8+500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd13 sd13 d13 vdd regbuf
vd14 sd14 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+1500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+5500p+ck1delay+launch+dataedge/2} {vdd*0})
Xd14 sd14 d14 vdd regbuf
vd15 sd15 0 pwl(0 {vdd*0} {t8+500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+500p+ck1delay+launch+dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch-dataedge/2} {vdd*1} {t8+3500p+ck1delay+launch+dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch-dataedge/2} {vdd*0} {t8+4500p+ck1delay+launch+dataedge/2} {vdd*1})
Xd15 sd15 d15 vdd regbuf

* serialiser, each output loaded by the 0.2 fF tx_mux2 input
* Zero-volt sources on the inputs measure their charge.
vick1 ck1 ck1_in 0
vick1b ck1b ck1b_in 0
vick2 ck2 ck2_in 0
vick2b ck2b ck2b_in 0
vick4 ck4 ck4_in 0
vick4b ck4b ck4b_in 0
vid0 d0 d0_in 0
Xdut d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0_in ck1_in ck1b_in ck2_in ck2b_in ck4_in ck4b_in ck8 ck8b even odd vser 0 tx_ser16
Ceven even 0 0.2f
Codd odd 0 0.2f

.tran 0.5p 7775p
.csparam t8={t8}
.csparam supply={vdd}

.control
run
let half = supply/2

* time the clocks from the first ck8 rising edge after reset
meas tran release when v(rst)=$&half fall=1
meas tran ck8_edge when v(ck8)=$&half rise=1 td=$&release
meas tran ck1_edge when v(ck1)=$&half rise=1 td=$&ck8_edge
meas tran ck2_edge when v(ck2)=$&half rise=1 td=$&ck8_edge
meas tran ck4_edge when v(ck4)=$&half rise=1 td=$&ck8_edge
let ck1_ps = 1e12*(ck1_edge - ck8_edge)
let ck2_ps = 1e12*(ck2_edge - ck8_edge)
let ck4_ps = 1e12*(ck4_edge - ck8_edge)
echo "ck4_after_ck8_ps = $&ck4_ps"
echo "ck2_after_ck8_ps = $&ck2_ps"
echo "ck1_after_ck8_ps = $&ck1_ps"

* measure the input capacitance from the charge of one edge
meas tran ck1_at when v(ck1)=$&half rise=1 td=$&ck8_edge
let t1 = ck1_at - 20p
let t2 = ck1_at + 40p
meas tran q_ck1 integ i(vick1) from=$&t1 to=$&t2
let c_ck1 = 1e15*abs(q_ck1)/supply
echo "cin_ck1_ff = $&c_ck1"
meas tran ck1b_at when v(ck1b)=$&half fall=1 td=$&ck8_edge
let t1 = ck1b_at - 20p
let t2 = ck1b_at + 40p
meas tran q_ck1b integ i(vick1b) from=$&t1 to=$&t2
let c_ck1b = 1e15*abs(q_ck1b)/supply
echo "cin_ck1b_ff = $&c_ck1b"
meas tran ck2_at when v(ck2)=$&half rise=1 td=$&ck8_edge
let t1 = ck2_at - 20p
let t2 = ck2_at + 40p
meas tran q_ck2 integ i(vick2) from=$&t1 to=$&t2
let c_ck2 = 1e15*abs(q_ck2)/supply
echo "cin_ck2_ff = $&c_ck2"
meas tran ck2b_at when v(ck2b)=$&half fall=1 td=$&ck8_edge
let t1 = ck2b_at - 20p
let t2 = ck2b_at + 40p
meas tran q_ck2b integ i(vick2b) from=$&t1 to=$&t2
let c_ck2b = 1e15*abs(q_ck2b)/supply
echo "cin_ck2b_ff = $&c_ck2b"
meas tran ck4_at when v(ck4)=$&half rise=1 td=$&ck8_edge
let t1 = ck4_at - 20p
let t2 = ck4_at + 40p
meas tran q_ck4 integ i(vick4) from=$&t1 to=$&t2
let c_ck4 = 1e15*abs(q_ck4)/supply
echo "cin_ck4_ff = $&c_ck4"
meas tran ck4b_at when v(ck4b)=$&half fall=1 td=$&ck8_edge
let t1 = ck4b_at - 20p
let t2 = ck4b_at + 40p
meas tran q_ck4b integ i(vick4b) from=$&t1 to=$&t2
let c_ck4b = 1e15*abs(q_ck4b)/supply
echo "cin_ck4b_ff = $&c_ck4b"
meas tran d0_at when v(d0)=$&half rise=1 td=$&ck8_edge
let t1 = d0_at - 20p
let t2 = d0_at + 40p
meas tran q_d0 integ i(vid0) from=$&t1 to=$&t2
let c_d0 = 1e15*abs(q_d0)/supply
echo "cin_d0_ff = $&c_d0"

* measure the supply over whole words from the first word's ck1 edge
let t1 = ck1_edge
let t2 = ck1_edge + 5n
meas tran q_ser integ i(vser) from=$&t1 to=$&t2
let energy = -1e15*q_ser*supply/(16*5)
echo "energy_fj_per_bit = $&energy"

linearize v(even) v(odd)
let step = 0.5p

* time every even and odd edge from the ck8 rising edge before it
let lo = 1
let hi = 0
let k = 0
while k < 48
  let k0 = floor((t8 + (4 + 7 + k)*125p)/step)
  foreach stream even odd
    let seg = v($stream)[k0,k0+250]
    let first = seg[0] gt supply/2
    if (seg[250] gt supply/2) ne first
      if first
        let n = mean(seg gt supply/2)*length(seg)
      else
        let n = mean(seg lt supply/2)*length(seg)
      end
      let va = seg[n-1] - supply/2
      let vb = seg[n] - supply/2
      let dt = (n - 1)*step + step*va/(va - vb)
      let lo = min(lo, dt)
      let hi = max(hi, dt)
    end
  end
  let k = k + 1
end
let lo_ps = 1e12*lo
let hi_ps = 1e12*hi
echo "output_edge_after_ck8_min_ps = $&lo_ps"
echo "output_edge_after_ck8_max_ps = $&hi_ps"

* compare even and odd with the words 105 ps after the ck8 edge that launches each bit
compose expect values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
let m = 0
while m < 6
  let j = 0
  while j < 8
    let t = t8 + (4 + 8*m + 7 + j)*125p + 105p
    let k = floor(t/step + 0.5)
    if (v(even)[k] gt supply/2) ne expect[16*m + 2*j]
      let errors = errors + 1
    end
    if (v(odd)[k] gt supply/2) ne expect[16*m + 2*j + 1]
      let errors = errors + 1
    end
    let j = j + 1
  end
  let m = m + 1
end
let bits = 16*6
echo "bits_checked = $&bits"
echo "bit_errors = $&errors"
quit
.endc
.end
