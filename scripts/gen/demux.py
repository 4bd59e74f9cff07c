# writes circuits/rx_demux8.sp
import os, sys
from common import device_line, wire_line, write_generated

cfg = dict(dstages=6, gpfin=3, wbfin=4, wlfin=6)
for a in sys.argv[1:]:
    k, v = a.split("=")
    cfg[k] = int(v)

out = []
w = out.append

def cap(net):
    w(wire_line(net))

def dev(name, kind, d, g, s, nf, why):
    w(device_line(name, d, g, s, kind, nf, why))

def inv(name, a, y, nf, why):
    dev(name + "n", "n", y, a, "vss", nf, why)
    dev(name + "p", "p", y, a, "vdd", nf, why)
    cap(y)

def clocked(p, a, y, on_p, on_n, why_data, why_clock):
    # clocked inverter, clock devices next to the output so a floating output shares no charge
    dev(f"{p}pd", "p", f"{p}p", a, "vdd", 1, why_data)
    dev(f"{p}pc", "p", y, on_p, f"{p}p", 1, why_clock)
    dev(f"{p}nc", "n", y, on_n, f"{p}n", 1, why_clock)
    dev(f"{p}nd", "n", f"{p}n", a, "vss", 1, why_data)
    cap(f"{p}p"); cap(f"{p}n"); cap(y)

w("* farpel receive demultiplexer")
w(".subckt rx_demux8 d ck8 ck8b ck4 ck2 ck1 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss")
w("")
w("* delay and invert ck8 into the shift clock")
w("* Nine stages put the shift edge about 48 ps after the falling edge of ck8 at tt. ck8b is")
w("* not used.")
prev = "ck8"
for k in range(1, 10):
    net = "sck" if k == 9 else f"dl{k}"
    if k == 9:
        inv(f"dl{k}", prev, net, 3, "drives 16 clock gates and the sckb inverter")
    elif k == 1:
        inv(f"dl{k}", prev, net, 1, "one gate load on ck8")
    elif k == 7:
        inv(f"dl{k}", prev, net, 1, "delay stage, minimum, also times the capture pulse")
    elif k == 8:
        inv(f"dl{k}", prev, net, 1, "fanout of 3 into the clock driver")
    else:
        inv(f"dl{k}", prev, net, 1, "delay stage, minimum")
    prev = net
inv("sb", "sck", "sckb", 3, "drives 16 clock gates of the shift register and the flop clock")
w("")
w("* delay d by six stages like those of the shift clock")
w("* The shift edge grows from 48 to about 68 ps after ck8 falls at ss, while the next")
w("* comparator decision still comes a fixed half period later, so undelayed d held for only")
w("* about 5 ps after the shift edge at ss. Stages that track the clock chain keep each bit")
w("* sampled near its middle at every corner.")
src = "d"
for k in range(1, cfg["dstages"] + 1):
    net = "dshift" if k == cfg["dstages"] else f"dd{k}"
    inv(f"dd{k}", src, net, 1, "one gate load on d" if k == 1 else "delay stage, minimum")
    src = net
w("")
sr = []
for k in range(8):
    p = f"s{k}"
    if k == 0:
        w("* shift in on the rising edge of sck, newest bit in stage 0")
    else:
        w(f"* shift stage {k}")
    first = "light load on the d delay" if k == 0 else "input, light load on the stage before"
    clocked(f"{p}m", src, f"{p}m", "sck", "sckb", first, "clock gate, minimum")
    clocked(f"{p}s", f"{p}m", f"{p}q", "sckb", "sck", "drives the next stage and a buffer", "clock gate, minimum")
    inv(f"{p}b", f"{p}q", f"{p}b", 1, "keeps the capture gate off the floating shift node")
    sr.append(f"{p}b")
    src = f"{p}q"
    w("")
w("* open the window while ck1 is high and ck2 and ck4 are low")
w("* ck2 and ck1 last moved on the rising edge of ck4 one ckd period earlier, so the window")
w("* opens on a falling ck4 edge alone, once per ck1 period, and stays open for one ckd period.")
inv("k1i", "ck1", "ck1n", 1, "one gate load on ck1")
dev("gp1", "p", "gm1", "ck1n", "vdd", cfg["gpfin"], "three-high stack, sets where the window opens against fck")
dev("gp2", "p", "gm2", "ck2", "gm1", cfg["gpfin"], "three-high stack, sets where the window opens against fck")
dev("gp3", "p", "window", "ck4", "gm2", cfg["gpfin"], "next to the output so the ck4 edge is fastest")
dev("gn1", "n", "window", "ck1n", "vss", 1, "closes the window, minimum")
dev("gn2", "n", "window", "ck2", "vss", 1, "closes the window, minimum")
dev("gn3", "n", "window", "ck4", "vss", 1, "closes the window, minimum")
cap("gm1"); cap("gm2"); cap("window")
w("")
w("* sample the window on the copy's own shift clock")
w("* A master-slave flop takes the window on each rising edge of fck, which is sck two stages")
w("* late. The window lasts one ckd period, so exactly one fck edge of each copy falls inside")
w("* it, and the two copies take it half a period apart. The capture then follows that copy's")
w("* own shift by half a period at every corner, whatever the divider delay. (One capture")
w("* edge for both copies left the even copy short of setup at slow conditions and the odd")
w("* copy short of hold at fast ones.) The window opens a fixed time after ck4 falls while sck")
w("* moves more with the corner: taken on sck itself, the window opened 13 ps ahead of the odd")
w("* copy's edge at ff and 30 ps at ss, so the two stages of fck centre it over the corners.")
inv("fa", "sckb", "fck", 1, "delays the flop clock, minimum")
inv("fb", "fck", "fckb", 1, "complement of the flop clock, minimum")
clocked("em", "window", "enm", "fck", "fckb", "light load on the window gate", "clock gate, minimum")
clocked("es", "enm", "ens", "fckb", "fck", "drives one inverter", "clock gate, minimum")
inv("eb", "ens", "enb", 1, "keeps the capture gate off the floating flop node")
w("")
w("* capture while the flop holds the window and dl7 is low")
w("* dl7 is sck two stages early, so the capture pulse ends before the shift edge that ends")
w("* it and the slave of the capture register closes before the new shift reaches it. The")
w("* flop output changes after a rising fck edge, while dl7 is high and the pulse is off.")
dev("cp1", "p", "cpm", "enb", "vdd", 2, "series pair, the edge is set by dl7")
dev("cp2", "p", "capn", "dl7", "cpm", 2, "next to the output so the dl7 edge is fastest")
dev("cn1", "n", "capn", "enb", "vss", 1, "ends the pulse when the window was not taken")
dev("cn2", "n", "capn", "dl7", "vss", 1, "ends the pulse on the dl7 edge")
cap("cpm"); cap("capn")
inv("wb", "capn", "loadb", cfg["wbfin"], "drives 24 capture gate fins and wl")
inv("wl", "loadb", "load", cfg["wlfin"], "drives 24 capture gate fins")
w("")
for k in range(8):
    i = 7 - k
    p = f"o{i}"
    mx, my, x, y = f"{p}mx", f"{p}my", f"{p}x", f"{p}y"
    w(f"* hold q{i} from stage {k}")
    dev(f"{p}m1", "n", mx, "loadb", sr[k], 1, "master gate, minimum")
    dev(f"{p}m2", "p", mx, "load", sr[k], 1, "master gate, minimum")
    cap(mx)
    inv(f"{p}mi", mx, my, 1, "master inverter, minimum")
    dev(f"{p}s1", "n", x, "load", my, 1, "slave gate, minimum")
    dev(f"{p}s2", "p", x, "loadb", my, 1, "slave gate, minimum")
    cap(x)
    inv(f"{p}a", x, y, 1, "storage inverter, minimum")
    inv(f"{p}b", y, f"q{i}", 2, "drives the word register input")
    dev(f"{p}f1", "n", x, "loadb", f"q{i}", 1, "feedback gate, minimum")
    dev(f"{p}f2", "p", x, "load", f"q{i}", 1, "feedback gate, minimum")
    w("")
w(".ends rx_demux8")
write_generated(os.environ.get("DEMUXOUT", "circuits/rx_demux8.sp"), "\n".join(out) + "\n", __file__)
