# writes benches/blocks/tx_clkdiv_tb.sp and benches/blocks/rx_clkdiv_tb.sp
import random
from common import write_generated

def bench(name, loads, path, why):
    random.seed(1)
    ic = []
    for inst in ("x3", "x4", "x5"):
        nodes = [f"{inst}.{n}{s}" for s in ("4", "2", "1") for n in ("a", "b", "q", "w")]
        nodes += [f"r{inst[1]}_ck{s}{b}" for s in ("4", "2", "1") for b in ("", "b")]
        vals = [random.choice(["0", "{vdd}"]) for _ in nodes]
        ic.append(".ic " + " ".join(f"v({n})={v}" for n, v in zip(nodes, vals)))
    L = f"""* {name} testbench
.include {{HEADER}}
.include {{ROOT}}/circuits/{name}.sp

vdd vdd 0 {{vdd}}
vdiv vdddiv 0 {{vdd}}

* drive ck8 through a sized inverter from 10 ps source edges, rising near 168 ps + k*125 ps
vck cks 0 pulse(0 {{vdd}} 100p 10p 10p 52.5p 125p)
vckb cksb 0 pulse({{vdd}} 0 100p 10p 10p 52.5p 125p)
Nsrcn ck8 cks 0 0 nmos_lvt l=20n nfin=8
Nsrcp ck8 cks vdd vdd pmos_lvt l=20n nfin=8
Nsrcbn ck8b cksb 0 0 nmos_lvt l=20n nfin=8
Nsrcbp ck8b cksb vdd vdd pmos_lvt l=20n nfin=8

* assert reset at 600 ps with the clock running, release it 32 ps after the ck8
* rising edge at 1543 ps (rst) or 28 ps before the one at 1668 ps (rst2)
vrs rsn 0 pwl(0 {{vdd}} 590p {{vdd}} 600p 0 1570p 0 1580p {{vdd}})
vrs2 rsn2 0 pwl(0 {{vdd}} 590p {{vdd}} 600p 0 1635p 0 1645p {{vdd}})
Nrstn rst rsn 0 0 nmos_lvt l=20n nfin=4
Nrstp rst rsn vdd vdd pmos_lvt l=20n nfin=4
Nrst2n rst2 rsn2 0 0 nmos_lvt l=20n nfin=4
Nrst2p rst2 rsn2 vdd vdd pmos_lvt l=20n nfin=4

* place the main copy on its own supply, a copy released in the low phase and three copies from random states
X1 ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdddiv 0 {name}
X2 ck8 ck8b rst2 l_ck4 l_ck4b l_ck2 l_ck2b l_ck1 l_ck1b vdd 0 {name}
X3 ck8 ck8b rst r3_ck4 r3_ck4b r3_ck2 r3_ck2b r3_ck1 r3_ck1b vdd 0 {name}
X4 ck8 ck8b rst r4_ck4 r4_ck4b r4_ck2 r4_ck2b r4_ck1 r4_ck1b vdd 0 {name}
X5 ck8 ck8b rst r5_ck4 r5_ck4b r5_ck2 r5_ck2b r5_ck1 r5_ck1b vdd 0 {name}

* start three copies from fixed random states (seed 1)
""" + "\n".join(ic) + "\n\n* load every output with the estimate of its next stage\n* " + why + "\n"
    for prefix in ("", "l_", "r3_", "r4_", "r5_"):
        for net, c in loads:
            L += f"C{prefix}{net} {prefix}{net} 0 {c}\n"
    L += """
* Start from the .ic states with uic. The operating point with the random states
* pinned does not converge at 0.665 V.
.tran 1p 3000p uic
.save v(ck8) v(vdd) v(rst) v(rst2) i(vdiv)
+ v(ck4) v(ck4b) v(ck2) v(ck2b) v(ck1) v(ck1b) v(l_ck4) v(l_ck2) v(l_ck1)
+ v(r3_ck4) v(r3_ck2) v(r3_ck1) v(r4_ck4) v(r4_ck2) v(r4_ck1) v(r5_ck4) v(r5_ck2) v(r5_ck1)

.control
run
meas tran vsup avg v(vdd) from=0 to=100p
let half = vsup/2

* find the reset release and the ck8 rising edges after it
meas tran trel when v(rst)=$&half fall=1 td=1000p
meas tran trel2 when v(rst2)=$&half fall=1 td=1000p
meas tran e1 when v(ck8)=$&half rise=1 td=$&trel
meas tran e2 when v(ck8)=$&half rise=2 td=$&trel
meas tran e3 when v(ck8)=$&half rise=3 td=$&trel
meas tran e5 when v(ck8)=$&half rise=5 td=$&trel
let setup = (e1 - trel)*1e12
let setup2 = (e1 - trel2)*1e12
echo "release_to_next_ck8_rise_ps = $&setup"
echo "release2_to_next_ck8_rise_ps = $&setup2"

* time the first rising edge of each output from ck8 edge 1
meas tran f4 when v(ck4)=$&half rise=1 td=$&trel
meas tran f2 when v(ck2)=$&half rise=1 td=$&trel
meas tran f1 when v(ck1)=$&half rise=1 td=$&trel
let d4 = (f4 - e1)*1e12
let d2 = (f2 - e1)*1e12
let d1 = (f1 - e1)*1e12
echo "ck4_first_rise_after_ck8_edge1_ps = $&d4"
echo "ck2_first_rise_after_ck8_edge1_ps = $&d2"
echo "ck1_first_rise_after_ck8_edge1_ps = $&d1"
meas tran g4 when v(l_ck4)=$&half rise=1 td=$&trel2
meas tran g1 when v(l_ck1)=$&half rise=1 td=$&trel2
let dl4 = (g4 - e1)*1e12
let dl1 = (g1 - e1)*1e12
echo "low_phase_release_ck4_first_rise_after_ck8_edge1_ps = $&dl4"
echo "low_phase_release_ck1_first_rise_after_ck8_edge1_ps = $&dl1"

* time every output edge from the ck8 rising edge that causes it
meas tran t4r when v(ck4)=$&half rise=1 td=$&e1
meas tran t4bf when v(ck4b)=$&half fall=1 td=$&e1
meas tran t4f when v(ck4)=$&half fall=1 td=$&e2
meas tran t4br when v(ck4b)=$&half rise=1 td=$&e2
meas tran t2r when v(ck2)=$&half rise=1 td=$&e1
meas tran t2bf when v(ck2b)=$&half fall=1 td=$&e1
meas tran t2f when v(ck2)=$&half fall=1 td=$&e3
meas tran t2br when v(ck2b)=$&half rise=1 td=$&e3
meas tran t1r when v(ck1)=$&half rise=1 td=$&e1
meas tran t1bf when v(ck1b)=$&half fall=1 td=$&e1
meas tran t1f when v(ck1)=$&half fall=1 td=$&e5
meas tran t1br when v(ck1b)=$&half rise=1 td=$&e5
let a = (t4r - e1)*1e12
let b = (t4bf - e1)*1e12
let c = (t4f - e2)*1e12
let d = (t4br - e2)*1e12
echo "ck4_rise_ps = $&a ck4b_fall_ps = $&b ck4_fall_ps = $&c ck4b_rise_ps = $&d"
let a = (t2r - e1)*1e12
let b = (t2bf - e1)*1e12
let c = (t2f - e3)*1e12
let d = (t2br - e3)*1e12
echo "ck2_rise_ps = $&a ck2b_fall_ps = $&b ck2_fall_ps = $&c ck2b_rise_ps = $&d"
let a = (t1r - e1)*1e12
let b = (t1bf - e1)*1e12
let c = (t1f - e5)*1e12
let d = (t1br - e5)*1e12
echo "ck1_rise_ps = $&a ck1b_fall_ps = $&b ck1_fall_ps = $&c ck1b_rise_ps = $&d"
let s4 = (t4bf - t4r)*1e12
let s4f = (t4br - t4f)*1e12
let s2 = (t2bf - t2r)*1e12
let s2f = (t2br - t2f)*1e12
let s1 = (t1bf - t1r)*1e12
let s1f = (t1br - t1f)*1e12
echo "skew_ck4b_ck4_ps = $&s4 $&s4f"
echo "skew_ck2b_ck2_ps = $&s2 $&s2f"
echo "skew_ck1b_ck1_ps = $&s1 $&s1f"

* check the division
meas tran p4 trig v(ck4) val=$&half rise=2 td=$&trel targ v(ck4) val=$&half rise=3 td=$&trel
meas tran p2 trig v(ck2) val=$&half rise=1 td=$&trel targ v(ck2) val=$&half rise=2 td=$&trel
meas tran p1 trig v(ck1) val=$&half rise=1 td=$&trel targ v(ck1) val=$&half fall=1 td=$&trel
let p4 = p4*1e12
let p2 = p2*1e12
let p1 = p1*1e12
echo "ck4_period_ps = $&p4"
echo "ck2_period_ps = $&p2"
echo "ck1_high_time_ps = $&p1"

* check that reset holds the outputs low, two ck8 periods after it is asserted
let h1 = 850e-12
let h2 = trel - 5e-12
meas tran hold4 max v(ck4) from=$&h1 to=$&h2
meas tran hold2 max v(ck2) from=$&h1 to=$&h2
meas tran hold1 max v(ck1) from=$&h1 to=$&h2
let worst = 0
foreach copy r3_ r4_ r5_
  foreach out ck4 ck2 ck1
    meas tran hr max v($copy$out) from=$&h1 to=$&h2
    if hr > worst
      let worst = hr
    end
  end
end
echo "reset_hold_max_v = $&hold4 $&hold2 $&hold1"
echo "reset_hold_random_copies_max_v = $&worst"

* compare the random-start copies with the main copy edge for edge
let drift = 0
foreach out ck4 ck2 ck1
  meas tran mr when v($out)=$&half rise=1 td=$&trel
  meas tran mf when v($out)=$&half fall=1 td=$&trel
  foreach copy r3_ r4_ r5_
    meas tran cr when v($copy$out)=$&half rise=1 td=$&trel
    meas tran cf when v($copy$out)=$&half fall=1 td=$&trel
    let dr = abs(cr - mr)*1e12
    let df = abs(cf - mf)*1e12
    if dr > drift
      let drift = dr
    end
    if df > drift
      let drift = df
    end
  end
end
echo "random_copies_max_edge_offset_ps = $&drift"

* integrate the supply of the main copy over one ck1 period
let q0 = e1 + 250e-12
let q1 = q0 + 1000e-12
meas tran qdiv integ i(vdiv) from=$&q0 to=$&q1
let energy = -qdiv*vsup/8*1e15
let power = -qdiv*vsup/1e-9*1e6
echo "energy_per_ck8_period_fj = $&energy"
echo "power_uw = $&power"
.endc
.end
"""
    write_generated(path, L, __file__)

bench("tx_clkdiv", [("ck4", "0.57f"), ("ck4b", "0.42f"), ("ck2", "0.88f"), ("ck2b", "0.52f"), ("ck1", "1.34f"), ("ck1b", "0.85f")], "benches/blocks/tx_clkdiv_tb.sp",
      "(the tx_ser16 clock pins as its bench measures them, plus 0.3 fF of route)")
bench("rx_clkdiv", [("ck4", "0.54f"), ("ck2", "0.8f"), ("ck1", "0.54f")], "benches/blocks/rx_clkdiv_tb.sp",
      "(the ck4, ck2 and ck1 pins of two rx_demux8, 0.12, 0.25 and 0.12 fF each, plus 0.3 fF of route;\n* ck4b, ck2b and ck1b are not used outside the block)")
