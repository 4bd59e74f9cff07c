# writes circuits/rx_demux8.sp
import os, sys
from common import device_line, wire_line, write_generated

cfg = dict(dstages=6, gpfin=3, wbfin=2, wlfin=6)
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
    elif k == 8:
        inv(f"dl{k}", prev, net, 1, "fanout of 3 into the clock driver")
    else:
        inv(f"dl{k}", prev, net, 1, "delay stage, minimum")
    prev = net
inv("sb", "sck", "sckb", 3, "drives 16 clock gates of the shift register")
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
w("* open the capture window while ck1 is high and ck2 and ck4 are low")
w("* ck2 and ck1 last moved on the rising edge of ck4 one ckd period earlier, so the window")
w("* opens on ck4 alone and comes once per ck1 period. The stack and the loadb driver are")
w("* sized to put the capture edge about 23 ps after ck4 falls at tt. At ss the even copy")
w("* needs that time to settle its newest shift, and at ff the odd copy's next shift leaves")
w("* only about 8 ps of hold after it.")
inv("k1i", "ck1", "ck1n", 1, "one gate load on ck1")
dev("gp1", "p", "gm1", "ck1n", "vdd", cfg["gpfin"], "three-high stack, sets the capture edge with wb")
dev("gp2", "p", "gm2", "ck2", "gm1", cfg["gpfin"], "three-high stack, sets the capture edge with wb")
dev("gp3", "p", "window", "ck4", "gm2", cfg["gpfin"], "next to the output so the ck4 edge is fastest")
dev("gn1", "n", "window", "ck1n", "vss", 1, "closes the window, not timing critical")
dev("gn2", "n", "window", "ck2", "vss", 1, "closes the window, not timing critical")
dev("gn3", "n", "window", "ck4", "vss", 1, "closes the window, not timing critical")
cap("gm1"); cap("gm2"); cap("window")
inv("wb", "window", "loadb", cfg["wbfin"], "drives wl, sized for the capture edge")
inv("wl", "loadb", "load", cfg["wlfin"], "drives 24 capture gate fins, sets the capture edge")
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
