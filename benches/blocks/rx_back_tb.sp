* rx_clkdiv and rx_demux8 testbench
.include {HEADER}
.include {ROOT}/circuits/rx_demux8.sp
.include {ROOT}/circuits/rx_clkdiv.sp

vdd vdd 0 {vdd}
veven veven 0 {vdd}
vodd vodd 0 {vdd}
vdiv vdiv 0 {vdd}

* bench inverters standing in for the delay line, the reset driver and the comparator latches
.subckt clkbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
Cy y 0 0.15f
.ends clkbuf
.subckt divbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
Cy y 0 0.15f
.ends divbuf
.subckt latchbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=1
Cy y 0 0.15f
.ends latchbuf

* sampling clock, ckd rising near 208 ps and every 125 ps after
* The sources are inverted, so each falls where its buffered clock rises.
vckd ckdsrc 0 pulse({vdd} 0 195p 10p 10p 52.5p 125p)
vckdb ckdbsrc 0 pulse({vdd} 0 257.5p 10p 10p 52.5p 125p)
Xckd ckdsrc ckd vdd clkbuf
Xckdb ckdbsrc ckdb vdd clkbuf
Cckd ckd 0 2f
Cckdb ckdb 0 2f

* divider under reset
* rst is high from the start, falls 62 ps after ckd edge 5 and again 62 ps after ckd edge 113,
* and is high in between from ckd edge 100. The second release is three ckd periods off the
* first word boundary.
vrst rstsrc 0 pwl(0 0 882.0p 0 892.0p {vdd} 12757.0p {vdd} 12767.0p 0 14382.0p 0 14392.0p {vdd})
Xrst rstsrc rst vdd divbuf
Xdiv ckd ckdb rst ck4 ck4b ck2 ck2b ck1 ck1b vdiv 0 rx_clkdiv

* load the divider outputs with wire, and ck1 also with the word clock of the logic
Cck4 ck4 0 1f
Cck2 ck2 0 1f
Cck1 ck1 0 3f
Cck4b ck4b 0 1f
Cck2b ck2b 0 1f
Cck1b ck1b 0 1f

* comparator outputs
* PRBS7 (x^7 + x^6 + 1, all-ones seed) with bit 2k on de and bit 2k+1 on do. Each bit
* starts 10, 30 or 50 ps after its own clock edge at the pins (ckd for de, ckdb for do),
* drawn with seed 7. The source times are 5 ps later to make up for the faster data inverter.
vde desrc 0 pwl(
+ 0.0p {vdd} 624.1p {vdd} 634.1p 0 709.8p 0 719.8p {vdd} 999.1p {vdd} 1009.1p 0 1084.8p 0
+ 1094.8p {vdd} 1374.1p {vdd} 1384.1p 0 1624.1p 0 1634.1p {vdd} 1709.8p {vdd} 1719.8p 0
+ 1959.8p 0 1969.8p {vdd} 2104.8p {vdd} 2114.8p 0 2229.8p 0 2239.8p {vdd} 2334.8p {vdd}
+ 2344.8p 0 2584.8p 0 2594.8p {vdd} 2749.1p {vdd} 2759.1p 0 3209.8p 0 3219.8p {vdd}
+ 3334.8p {vdd} 3344.8p 0 3624.1p 0 3634.1p {vdd} 3999.1p {vdd} 4009.1p 0 4229.8p 0
+ 4239.8p {vdd} 4334.8p {vdd} 4344.8p 0 4459.8p 0 4469.8p {vdd} 4749.1p {vdd} 4759.1p 0
+ 4834.8p 0 4844.8p {vdd} 4979.8p {vdd} 4989.8p 0 5374.1p 0 5384.1p {vdd} 5459.8p {vdd}
+ 5469.8p 0 5874.1p 0 5884.1p {vdd} 6084.8p {vdd} 6094.8p 0 6374.1p 0 6384.1p {vdd}
+ 6624.1p {vdd} 6634.1p 0 6709.8p 0 6719.8p {vdd} 6854.8p {vdd} 6864.8p 0 6959.8p 0
+ 6969.8p {vdd} 7124.1p {vdd} 7134.1p 0 7249.1p 0 7259.1p {vdd} 7334.8p {vdd} 7344.8p 0
+ 8249.1p 0 8259.1p {vdd} 8979.8p {vdd} 8989.8p 0 9104.8p 0 9114.8p {vdd} 9709.8p {vdd}
+ 9719.8p 0 9979.8p 0 9989.8p {vdd} 10499.1p {vdd} 10509.1p 0 10604.8p 0 10614.8p {vdd}
+ 10729.8p {vdd} 10739.8p 0 10874.1p 0 10884.1p {vdd} 11249.1p {vdd} 11259.1p 0 11709.8p 0
+ 11719.8p {vdd} 11979.8p {vdd} 11989.8p 0 12084.8p 0 12094.8p {vdd} 12499.1p {vdd} 12509.1p 0
+ 12624.1p 0 12634.1p {vdd} 12729.8p {vdd} 12739.8p 0 12999.1p 0 13009.1p {vdd} 13249.1p {vdd}
+ 13259.1p 0 13604.8p 0 13614.8p {vdd} 13709.8p {vdd} 13719.8p 0 13834.8p 0 13844.8p {vdd}
+ 13979.8p {vdd} 13989.8p 0 14104.8p 0 14114.8p {vdd} 14374.1p {vdd} 14384.1p 0 14979.8p 0
+ 14989.8p {vdd} 15124.1p {vdd} 15134.1p 0 15249.1p 0 15259.1p {vdd} 15749.1p {vdd} 15759.1p 0
+ 16104.8p 0 16114.8p {vdd} 16479.8p {vdd} 16489.8p 0 16584.8p 0 16594.8p {vdd} 16834.8p {vdd}
+ 16844.8p 0 16979.8p 0 16989.8p {vdd} 17209.8p {vdd} 17219.8p 0 17459.8p 0 17469.8p {vdd}
+ 17624.1p {vdd} 17634.1p 0 17854.8p 0 17864.8p {vdd} 17979.8p {vdd} 17989.8p 0 18104.8p 0
+ 18114.8p {vdd} 18209.8p {vdd} 18219.8p 0 18479.8p 0 18489.8p {vdd} 18604.8p {vdd} 18614.8p 0
+ 19104.8p 0 19114.8p {vdd} 19249.1p {vdd} 19259.1p 0 19499.1p 0 19509.1p {vdd} 19874.1p {vdd}
+ 19884.1p 0 20084.8p 0 20094.8p {vdd} 20209.8p {vdd} 20219.8p 0 20334.8p 0 20344.8p {vdd}
+ 20584.8p {vdd} 20594.8p 0 20709.8p 0 20719.8p {vdd} 20874.1p {vdd} 20884.1p 0 21229.8p 0
+ 21239.8p {vdd} 21374.1p {vdd} 21384.1p 0 21729.8p 0 21739.8p {vdd} 21959.8p {vdd} 21969.8p 0
+ 22249.1p 0 22259.1p {vdd} 22499.1p {vdd} 22509.1p 0 22624.1p 0 22634.1p {vdd} 22729.8p {vdd}
+ 22739.8p 0 22834.8p 0 22844.8p {vdd} 22999.1p {vdd} 23009.1p 0 23124.1p 0 23134.1p {vdd}
+ 23249.1p {vdd} 23259.1p 0 24124.1p 0 24134.1p {vdd})
vdo dosrc 0 pwl(
+ 0.0p {vdd} 1022.3p {vdd} 1032.3p 0 1147.3p 0 1157.3p {vdd} 1811.6p {vdd} 1821.6p 0 2022.3p 0
+ 2032.3p {vdd} 2561.6p {vdd} 2571.6p 0 2647.3p 0 2657.3p {vdd} 2792.3p {vdd} 2802.3p 0
+ 2936.6p 0 2946.6p {vdd} 3272.3p {vdd} 3282.3p 0 3811.6p 0 3821.6p {vdd} 4042.3p {vdd}
+ 4052.3p 0 4186.6p 0 4196.6p {vdd} 4522.3p {vdd} 4532.3p 0 4647.3p 0 4657.3p {vdd}
+ 4792.3p {vdd} 4802.3p 0 5042.3p 0 5052.3p {vdd} 5292.3p {vdd} 5302.3p 0 5647.3p 0
+ 5657.3p {vdd} 5811.6p {vdd} 5821.6p 0 5917.3p 0 5927.3p {vdd} 6061.6p {vdd} 6071.6p 0
+ 6167.3p 0 6177.3p {vdd} 6436.6p {vdd} 6446.6p 0 7061.6p 0 7071.6p {vdd} 7167.3p {vdd}
+ 7177.3p 0 7272.3p 0 7282.3p {vdd} 7811.6p {vdd} 7821.6p 0 8147.3p 0 8157.3p {vdd}
+ 8561.6p {vdd} 8571.6p 0 8667.3p 0 8677.3p {vdd} 8917.3p {vdd} 8927.3p 0 9022.3p 0
+ 9032.3p {vdd} 9311.6p {vdd} 9321.6p 0 9542.3p 0 9552.3p {vdd} 9686.6p {vdd} 9696.6p 0
+ 9936.6p 0 9946.6p {vdd} 10022.3p {vdd} 10032.3p 0 10147.3p 0 10157.3p {vdd} 10292.3p {vdd}
+ 10302.3p 0 10522.3p 0 10532.3p {vdd} 10647.3p {vdd} 10657.3p 0 11186.6p 0 11196.6p {vdd}
+ 11272.3p {vdd} 11282.3p 0 11542.3p 0 11552.3p {vdd} 11897.3p {vdd} 11907.3p 0 12186.6p 0
+ 12196.6p {vdd} 12292.3p {vdd} 12302.3p 0 12417.3p 0 12427.3p {vdd} 12667.3p {vdd} 12677.3p 0
+ 12792.3p 0 12802.3p {vdd} 12897.3p {vdd} 12907.3p 0 13272.3p 0 13282.3p {vdd} 13417.3p {vdd}
+ 13427.3p 0 13772.3p 0 13782.3p {vdd} 14061.6p {vdd} 14071.6p 0 14272.3p 0 14282.3p {vdd}
+ 14561.6p {vdd} 14571.6p 0 14667.3p 0 14677.3p {vdd} 14811.6p {vdd} 14821.6p 0 14897.3p 0
+ 14907.3p {vdd} 15061.6p {vdd} 15071.6p 0 15147.3p 0 15157.3p {vdd} 15292.3p {vdd} 15302.3p 0
+ 16167.3p 0 16177.3p {vdd} 16936.6p {vdd} 16946.6p 0 17022.3p 0 17032.3p {vdd} 17647.3p {vdd}
+ 17657.3p 0 17936.6p 0 17946.6p {vdd} 18436.6p {vdd} 18446.6p 0 18561.6p 0 18571.6p {vdd}
+ 18667.3p {vdd} 18677.3p 0 18811.6p 0 18821.6p {vdd} 19186.6p {vdd} 19196.6p 0 19647.3p 0
+ 19657.3p {vdd} 19936.6p {vdd} 19946.6p 0 20022.3p 0 20032.3p {vdd} 20397.3p {vdd} 20407.3p 0
+ 20542.3p 0 20552.3p {vdd} 20647.3p {vdd} 20657.3p 0 20897.3p 0 20907.3p {vdd} 21147.3p {vdd}
+ 21157.3p 0 21522.3p 0 21532.3p {vdd} 21686.6p {vdd} 21696.6p 0 21792.3p 0 21802.3p {vdd}
+ 21917.3p {vdd} 21927.3p 0 22061.6p 0 22071.6p {vdd} 22272.3p {vdd} 22282.3p 0 22936.6p 0
+ 22946.6p {vdd} 23061.6p {vdd} 23071.6p 0 23186.6p 0 23196.6p {vdd} 23686.6p {vdd} 23696.6p 0
+ 24061.6p 0 24071.6p {vdd} 24397.3p {vdd} 24407.3p 0 24561.6p 0 24571.6p {vdd})
Xde desrc de vdd latchbuf
Xdo dosrc do vdd latchbuf

Xeven de ckd ckdb ck4 ck2 ck1 qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 veven 0 rx_demux8
Xodd do ckdb ckd ck4 ck2 ck1 qo7 qo6 qo5 qo4 qo3 qo2 qo1 qo0 vodd 0 rx_demux8

* word register inputs, a flop and its route each
Cqe0 qe0 0 2f
Cqe1 qe1 0 2f
Cqe2 qe2 0 2f
Cqe3 qe3 0 2f
Cqe4 qe4 0 2f
Cqe5 qe5 0 2f
Cqe6 qe6 0 2f
Cqe7 qe7 0 2f
Cqo0 qo0 0 2f
Cqo1 qo1 0 2f
Cqo2 qo2 0 2f
Cqo3 qo3 0 2f
Cqo4 qo4 0 2f
Cqo5 qo5 0 2f
Cqo6 qo6 0 2f
Cqo7 qo7 0 2f

.control
* start from zero to release the divider from an arbitrary state
tran 1p 24.9n uic
echo progress: transient done, checking words

compose even_bits values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0
compose odd_bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
meas tran tckd0 when v(ckd)=$&half rise=1
meas tran tckdb0 when v(ckdb)=$&half rise=1

* time the divider and the comparator outputs
meas tran trel1 when v(rst)=$&half fall=1
meas tran trel2 when v(rst)=$&half fall=2
meas tran tedge when v(ckd)=$&half rise=1 td=$&trel1
meas tran t4 when v(ck4)=$&half rise=1 td=$&trel1
meas tran t2 when v(ck2)=$&half rise=1 td=$&trel1
meas tran t1 when v(ck1)=$&half rise=1 td=$&trel1
let ck4_first = t4 - tedge
let ck2_first = t2 - tedge
let ck1_first = t1 - tedge
let later = trel1 + 2n
meas tran t4r when v(ck4)=$&half rise=1 td=$&later
meas tran t4f when v(ck4)=$&half fall=1 td=$&later
meas tran t2r when v(ck2)=$&half rise=1 td=$&later
meas tran t1r when v(ck1)=$&half rise=1 td=$&later
let ck4_rise = t4r - tckd0 - floor((t4r - tckd0) / 125p) * 125p
let ck4_fall = t4f - tckd0 - floor((t4f - tckd0) / 125p) * 125p
let ck2_rise = t2r - tckd0 - floor((t2r - tckd0) / 125p) * 125p
let ck1_rise = t1r - tckd0 - floor((t1r - tckd0) / 125p) * 125p
let d_min = 1
let d_max = 0
let j = 1
while j <= 30
  meas tran td when v(de)=$&half cross=$&j
  let k = floor((td - tckd0) / 125p)
  let tau = td - tckd0 - k * 125p
  let d_min = tau lt d_min ? tau : d_min
  let d_max = tau gt d_max ? tau : d_max
  meas tran td when v(do)=$&half cross=$&j
  let k = floor((td - tckdb0) / 125p)
  let tau = td - tckdb0 - k * 125p
  let d_min = tau lt d_min ? tau : d_min
  let d_max = tau gt d_max ? tau : d_max
  let j = j + 1
end

* compare every word with the bits sent, at three strobes around ck1 rising
* ck1 rises on the first ckd edge after a release and every eight edges after it. At the ck1
* rising edge on ckd edge n, even qi holds the bit of ckd edge n-12+i and odd qi
* the bit of the ckdb edge after ckd edge n-13+i. The first word after each release still
* holds an old word, so words 2 to 12 after the first release and 2 to 11 after the second
* are checked. The q edges are timed from the previous ck1 rising edge, so only words whose
* predecessor was also checked are timed.
let words = 0
let errors = 0
let dq_min = 1
let dq_max = 0
let lat_min = 1
let lat_max = 0
meas tran tfirst1 when v(ck1)=$&half rise=1 td=$&trel1
meas tran tfirst2 when v(ck1)=$&half rise=1 td=$&trel2
let first1 = floor((trel1 - tckd0) / 125p) + 1
let first2 = floor((trel2 - tckd0) / 125p) + 1
let word = 2
while word <= 23
  if word ne 13
    let after = tfirst1 + (word - 1.5) * 1n
    let n = first1 + (word - 1) * 8
    if word gt 13
      let after = tfirst2 + (word - 13.5) * 1n
      let n = first2 + (word - 13) * 8
    end
    meas tran tw when v(ck1)=$&half rise=1 td=$&after
    let after = after - 1n
    meas tran tp when v(ck1)=$&half rise=1 td=$&after
    let moved = (word ne 2) and (word ne 14)
    let i = 0
    while i < 8
      let ke = n - 12 + i
      let ko = n - 13 + i
      let we = even_bits[ke]
      let wo = odd_bits[ko]
      foreach offset -400e-12 0 300e-12
        let ts = tw + $offset
        meas tran qv find v(qe$&i) at=$&ts
        if (qv gt half) ne we
          let errors = errors + 1
          echo mismatch: word $&word even q$&i at $&ts
        end
        meas tran qv find v(qo$&i) at=$&ts
        if (qv gt half) ne wo
          let errors = errors + 1
          echo mismatch: word $&word odd q$&i at $&ts
        end
      end
      if moved
        if even_bits[ke - 8] ne we
          meas tran tq when v(qe$&i)=$&half cross=1 td=$&tp
          let dq = tq - tp
          let lat = tq - tckd0 - ke * 125p
          let dq_min = dq lt dq_min ? dq : dq_min
          let dq_max = dq gt dq_max ? dq : dq_max
          let lat_min = lat lt lat_min ? lat : lat_min
          let lat_max = lat gt lat_max ? lat : lat_max
        end
        if odd_bits[ko - 8] ne wo
          meas tran tq when v(qo$&i)=$&half cross=1 td=$&tp
          let dq = tq - tp
          let lat = tq - tckdb0 - ko * 125p
          let dq_min = dq lt dq_min ? dq : dq_min
          let dq_max = dq gt dq_max ? dq : dq_max
          let lat_min = lat lt lat_min ? lat : lat_min
          let lat_max = lat gt lat_max ? lat : lat_max
        end
      end
      let i = i + 1
    end
    let words = words + 1
    echo progress: word $&word checked, errors so far $&errors
  end
  let word = word + 1
end

* time the shift and capture edges of both copies against their inputs
* Edges repeat every ckd period, so each input crossing is taken modulo 125 ps from one
* clock edge. Setup is the time from a crossing to the next edge, hold from an edge to
* the next crossing, the worst over the run after the first release.
let period = 125p
foreach copy even odd
  meas tran tsck when v(x{$copy}.sck)=$&half rise=1 td=$&later
  meas tran tload when v(x{$copy}.load)=$&half rise=1 td=$&later
  meas tran tclose when v(x{$copy}.load)=$&half fall=1 td=$&later
  let shift_setup = period
  let shift_hold = period
  let capture_setup = period
  let capture_hold = period
  let capture_close = period

  * shift clock against the delayed d
  let j = 1
  while j <= 40
    meas tran td when v(x{$copy}.dshift)=$&half cross=$&j td=$&later
    let tau = td - tsck - floor((td - tsck) / period) * period
    let shift_hold = tau lt shift_hold ? tau : shift_hold
    let shift_setup = (period - tau) lt shift_setup ? (period - tau) : shift_setup
    let j = j + 1
  end

  * capture edge against the stage buffers, and the end of the capture pulse against the
  * first stage buffer to move after it (the slave of the capture register must close first)
  foreach stage 0 1 2 3 4 5 6 7
    let j = 1
    while j <= 16
      meas tran ts when v(x{$copy}.s{$stage}b)=$&half cross=$&j td=$&later
      let tau = ts - tload - floor((ts - tload) / period) * period
      let capture_hold = tau lt capture_hold ? tau : capture_hold
      let capture_setup = (period - tau) lt capture_setup ? (period - tau) : capture_setup
      let tau = ts - tclose - floor((ts - tclose) / period) * period
      let capture_close = tau lt capture_close ? tau : capture_close
      let j = j + 1
    end
  end

  * window against the rising fck edges at which the flop takes it
  * For each window edge, the time since the last rising fck edge and the time to the next.
  meas tran tfck when v(x{$copy}.fck)=$&half rise=1 td=$&later
  let window_rise_after = period
  let window_rise_before = period
  let window_fall_after = period
  let window_fall_before = period
  let j = 1
  while j <= 8
    meas tran tw when v(x{$copy}.window)=$&half rise=$&j td=$&later
    let tau = tw - tfck - floor((tw - tfck) / period) * period
    let window_rise_after = tau lt window_rise_after ? tau : window_rise_after
    let window_rise_before = (period - tau) lt window_rise_before ? (period - tau) : window_rise_before
    meas tran tw when v(x{$copy}.window)=$&half fall=$&j td=$&later
    let tau = tw - tfck - floor((tw - tfck) / period) * period
    let window_fall_after = tau lt window_fall_after ? tau : window_fall_after
    let window_fall_before = (period - tau) lt window_fall_before ? (period - tau) : window_fall_before
    let j = j + 1
  end
  let flop_setup_ps = window_rise_before * 1e12
  let flop_hold_ps = window_fall_after * 1e12
  let flop_early_ps = window_rise_after * 1e12
  let flop_late_ps = window_fall_before * 1e12
  echo {$copy}_window_rise_before_fck_ps = $&flop_setup_ps
  echo {$copy}_window_rise_after_fck_ps = $&flop_early_ps
  echo {$copy}_window_fall_before_fck_ps = $&flop_late_ps
  echo {$copy}_window_fall_after_fck_ps = $&flop_hold_ps

  * end of the capture pulse against the first new bit at each slave input, in word periods
  let slave_close = 1n
  foreach bit 0 1 2 3 4 5 6 7
    let j = 1
    while j <= 6
      meas tran tm when v(x{$copy}.o{$bit}my)=$&half cross=$&j td=$&later
      let tau = tm - tclose - floor((tm - tclose) / 1n) * 1n
      let slave_close = tau lt slave_close ? tau : slave_close
      let j = j + 1
    end
  end
  let slave_close_ps = slave_close * 1e12
  echo {$copy}_capture_close_to_slave_input_ps = $&slave_close_ps

  let sck_after = (tsck - tckd0 - floor((tsck - tckd0) / period) * period) * 1e12
  let load_after = (tload - tckd0 - floor((tload - tckd0) / period) * period) * 1e12
  let shift_setup_ps = shift_setup * 1e12
  let shift_hold_ps = shift_hold * 1e12
  let capture_setup_ps = capture_setup * 1e12
  let capture_hold_ps = capture_hold * 1e12
  let capture_close_ps = capture_close * 1e12
  echo {$copy}_sck_rise_after_ckd_ps = $&sck_after
  echo {$copy}_load_rise_after_ckd_ps = $&load_after
  echo {$copy}_shift_setup_ps = $&shift_setup_ps
  echo {$copy}_shift_hold_ps = $&shift_hold_ps
  echo {$copy}_capture_setup_ps = $&capture_setup_ps
  echo {$copy}_capture_hold_ps = $&capture_hold_ps
  echo {$copy}_capture_close_to_stage_ps = $&capture_close_ps
end

* average the supply over eight words
let after = tfirst1 + 2.5n
meas tran tfrom when v(ck1)=$&half rise=1 td=$&after
let after = tfirst1 + 10.5n
meas tran tto when v(ck1)=$&half rise=1 td=$&after
meas tran i_even avg i(veven) from=$&tfrom to=$&tto
meas tran i_odd avg i(vodd) from=$&tfrom to=$&tto
meas tran i_div avg i(vdiv) from=$&tfrom to=$&tto

let ck4_first_ps = ck4_first * 1e12
let ck2_first_ps = ck2_first * 1e12
let ck1_first_ps = ck1_first * 1e12
let ck4_rise_ps = ck4_rise * 1e12
let ck4_fall_ps = ck4_fall * 1e12
let ck2_rise_ps = ck2_rise * 1e12
let ck1_rise_ps = ck1_rise * 1e12
let d_min_ps = d_min * 1e12
let d_max_ps = d_max * 1e12
let dq_min_ps = dq_min * 1e12
let dq_max_ps = dq_max * 1e12
let lat_min_ps = lat_min * 1e12
let lat_max_ps = lat_max * 1e12
let power_even_uw = -i_even * vsup * 1e6
let power_odd_uw = -i_odd * vsup * 1e6
let power_div_uw = -i_div * vsup * 1e6
let energy_fj_per_bit = -(i_even + i_odd + i_div) * vsup / 16e9 * 1e15
echo words_checked = $&words
echo bit_errors = $&errors
echo ck4_first_after_release_ps = $&ck4_first_ps
echo ck2_first_after_release_ps = $&ck2_first_ps
echo ck1_first_after_release_ps = $&ck1_first_ps
echo ck4_rise_after_ckd_ps = $&ck4_rise_ps
echo ck4_fall_after_ckd_ps = $&ck4_fall_ps
echo ck2_rise_after_ckd_ps = $&ck2_rise_ps
echo ck1_rise_after_ckd_ps = $&ck1_rise_ps
echo d_delay_min_ps = $&d_min_ps
echo d_delay_max_ps = $&d_max_ps
echo q_change_after_ck1_min_ps = $&dq_min_ps
echo q_change_after_ck1_max_ps = $&dq_max_ps
echo latency_min_ps = $&lat_min_ps
echo latency_max_ps = $&lat_max_ps
echo power_even_uw = $&power_even_uw
echo power_odd_uw = $&power_odd_uw
echo power_div_uw = $&power_div_uw
echo energy_fj_per_bit = $&energy_fj_per_bit
.endc
.end
