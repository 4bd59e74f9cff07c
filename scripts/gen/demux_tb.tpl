* rx_demux8 testbench
.include {HEADER}
.include {ROOT}/circuits/rx_demux8.sp

vdd vdd 0 {vdd}
veven veven 0 {vdd}
vodd vodd 0 {vdd}

* bench inverters standing in for the delay line, the divider and the comparator latches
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

* divider stand-in
* ck4, ck2 and ck1 toggle 15, 30 and 45 ps after the ckd edge that moves them. They are held
* low as in reset until ckd edge 4, forced low again 80 ps after edge 100, and released at
* edge 111, three ckd periods off the first word boundary. Set divshift to move all three
* (the words stay correct from -15 to +30 ps and fail at -20 and +35 ps).
.param divshift=0
@DIVIDER@
Xck4 ck4src ck4 vdd divbuf
Xck2 ck2src ck2 vdd divbuf
Xck1 ck1src ck1 vdd divbuf
Cck4 ck4 0 1f
Cck2 ck2 0 1f
Cck1 ck1 0 1f

* comparator outputs
* PRBS7 (x^7 + x^6 + 1, all-ones seed) with bit 2k on de and bit 2k+1 on do. Each bit
* starts 10, 30 or 50 ps after its own clock edge at the pins (ckd for de, ckdb for do),
* drawn with seed 7. The source times are 4 ps later to make up for the faster data inverter.
@DATA@
Xde desrc de vdd latchbuf
Xdo dosrc do vdd latchbuf

* probe the even instance's input pins
vpd de dpin 0
vpck8 ckd ck8pin 0
vpck4 ck4 ck4pin 0
vpck2 ck2 ck2pin 0
vpck1 ck1 ck1pin 0

Xeven dpin ck8pin ckdb ck4pin ck2pin ck1pin qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 veven 0 rx_demux8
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
* start from zero, because the operating point of this deck does not converge
tran 1p 24.7n uic
echo progress: transient done, checking words

@BITS@
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
meas tran tckd0 when v(ckd)=$&half rise=1
meas tran tckdb0 when v(ckdb)=$&half rise=1

* time the stand-in clocks and the comparator outputs
meas tran ck4_delay trig v(ckd) val=$&half rise=21 targ v(ck4) val=$&half cross=17
meas tran ck1_delay trig v(ckd) val=$&half rise=21 targ v(ck1) val=$&half rise=3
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
* At the ck1 rising edge on ckd edge n, even qi holds the bit of ckd edge n-12+i and odd qi
* the bit of the ckdb edge after ckd edge n-13+i. Words 3 to 13 come after the first
* release and words 15 to 24 after the second. Word 14 still holds the last word before it.
* The q edges are timed from the previous ck1 rising edge, so only words whose predecessor
* was also checked are timed.
let words = 0
let errors = 0
let dq_min = 1
let dq_max = 0
let lat_min = 1
let lat_max = 0
let word = 3
while word <= 24
  if word ne 14
    meas tran tw when v(ck1)=$&half rise=$&word
    let prev = word - 1
    meas tran tp when v(ck1)=$&half rise=$&prev
    let n = floor((tw - tckd0) / 125p)
    let moved = (word ne 3) and (word ne 15)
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

* time the shift clock, the capture pulse and the window inside the instances
* For each copy: rising sck (shift) to rising load (capture), falling load to the next
* rising sck, and each window edge against the rising fck edges at which the flop takes it.
meas tran tsck_even when v(xeven.sck)=$&half rise=1 td=5n
let before = tsck_even - 80p
meas tran tck8_fall when v(ckd)=$&half fall=1 td=$&before
let sck_delay = tsck_even - tck8_fall
foreach copy even odd
  meas tran tload when v(x{$copy}.load)=$&half rise=3
  let before = tload - 125p
  meas tran tsck when v(x{$copy}.sck)=$&half rise=1 td=$&before
  meas tran tend when v(x{$copy}.load)=$&half fall=1 td=$&tload
  meas tran tnext when v(x{$copy}.sck)=$&half rise=1 td=$&tload
  let shift_to_capture_ps = (tload - tsck) * 1e12
  let capture_end_to_shift_ps = (tnext - tend) * 1e12
  echo {$copy}_shift_to_capture_ps = $&shift_to_capture_ps
  echo {$copy}_capture_end_to_shift_ps = $&capture_end_to_shift_ps
  meas tran tfck when v(x{$copy}.fck)=$&half rise=1 td=2n
  let rise_after = 125p
  let rise_before = 125p
  let fall_after = 125p
  let fall_before = 125p
  let j = 1
  while j <= 8
    meas tran tw when v(x{$copy}.window)=$&half rise=$&j td=2n
    let tau = tw - tfck - floor((tw - tfck) / 125p) * 125p
    let rise_after = tau lt rise_after ? tau : rise_after
    let rise_before = (125p - tau) lt rise_before ? (125p - tau) : rise_before
    meas tran tw when v(x{$copy}.window)=$&half fall=$&j td=2n
    let tau = tw - tfck - floor((tw - tfck) / 125p) * 125p
    let fall_after = tau lt fall_after ? tau : fall_after
    let fall_before = (125p - tau) lt fall_before ? (125p - tau) : fall_before
    let j = j + 1
  end
  let rise_before_ps = rise_before * 1e12
  let rise_after_ps = rise_after * 1e12
  let fall_before_ps = fall_before * 1e12
  let fall_after_ps = fall_after * 1e12
  echo {$copy}_window_rise_before_fck_ps = $&rise_before_ps
  echo {$copy}_window_rise_after_fck_ps = $&rise_after_ps
  echo {$copy}_window_fall_before_fck_ps = $&fall_before_ps
  echo {$copy}_window_fall_after_fck_ps = $&fall_after_ps
end
let tcq_min = 1
let tcq_max = 0
let j = 1
while j <= 20
  meas tran tsq when v(xeven.s0q)=$&half cross=$&j td=2n
  let k = floor((tsq - tsck_even) / 125p)
  let tcq = tsq - tsck_even - k * 125p
  let tcq_min = tcq lt tcq_min ? tcq : tcq_min
  let tcq_max = tcq gt tcq_max ? tcq : tcq_max
  let j = j + 1
end

* measure pin charge over one rising edge of each input
meas tran tr when v(ck8pin)=$&half rise=30
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpck8) from=$&lo to=$&hi
let cin_ck8 = abs(qpin) / vsup * 1e15
meas tran tr when v(ck4pin)=$&half rise=12
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpck4) from=$&lo to=$&hi
let cin_ck4 = abs(qpin) / vsup * 1e15
meas tran tr when v(ck2pin)=$&half rise=6
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpck2) from=$&lo to=$&hi
let cin_ck2 = abs(qpin) / vsup * 1e15
meas tran tr when v(ck1pin)=$&half rise=4
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpck1) from=$&lo to=$&hi
let cin_ck1 = abs(qpin) / vsup * 1e15
meas tran tr when v(dpin)=$&half rise=12
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpd) from=$&lo to=$&hi
let cin_d = abs(qpin) / vsup * 1e15

* average the supply over eight words
meas tran tfrom when v(ck1)=$&half rise=4
meas tran tto when v(ck1)=$&half rise=12
meas tran i_even avg i(veven) from=$&tfrom to=$&tto
meas tran i_odd avg i(vodd) from=$&tfrom to=$&tto

let ck4_delay_ps = ck4_delay * 1e12
let ck1_delay_ps = ck1_delay * 1e12
let d_min_ps = d_min * 1e12
let d_max_ps = d_max * 1e12
let dq_min_ps = dq_min * 1e12
let dq_max_ps = dq_max * 1e12
let lat_min_ps = lat_min * 1e12
let lat_max_ps = lat_max * 1e12
let sck_delay_ps = sck_delay * 1e12
let tcq_min_ps = tcq_min * 1e12
let tcq_max_ps = tcq_max * 1e12
let power_even_uw = -i_even * vsup * 1e6
let power_odd_uw = -i_odd * vsup * 1e6
let energy_fj_per_bit = -(i_even + i_odd) * vsup / 16e9 * 1e15
echo words_checked = $&words
echo bit_errors = $&errors
echo ck4_delay_ps = $&ck4_delay_ps
echo ck1_delay_ps = $&ck1_delay_ps
echo d_delay_min_ps = $&d_min_ps
echo d_delay_max_ps = $&d_max_ps
echo q_change_after_ck1_min_ps = $&dq_min_ps
echo q_change_after_ck1_max_ps = $&dq_max_ps
echo latency_min_ps = $&lat_min_ps
echo latency_max_ps = $&lat_max_ps
echo sck_after_ck8_fall_ps = $&sck_delay_ps
echo shift_clock_to_q_min_ps = $&tcq_min_ps
echo shift_clock_to_q_max_ps = $&tcq_max_ps
echo cin_d_ff = $&cin_d
echo cin_ck8_ff = $&cin_ck8
echo cin_ck4_ff = $&cin_ck4
echo cin_ck2_ff = $&cin_ck2
echo cin_ck1_ff = $&cin_ck1
echo power_even_uw = $&power_even_uw
echo power_odd_uw = $&power_odd_uw
echo energy_fj_per_bit = $&energy_fj_per_bit
.endc
.end
