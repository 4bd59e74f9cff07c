# writes circuits/tx_mux2.sp
import os, sys
from common import Netlist

netlist = Netlist()
out, dev, cap = netlist.lines, netlist.device, netlist.wire
cfg = dict(clk=24, dummy=4, latch=2, drive=4, cinv=6, top=40, mid=20, data=20)
for a in sys.argv[1:]:
    k, v = a.split("=")
    cfg[k] = int(v)

def inv(name, a, y, fin, why, whyp="same strength as the nmos", wire=True):
    dev(f"{name}_n", y, a, "vss", "n", fin, why)
    dev(f"{name}_p", y, a, "vdd", "p", fin, whyp)
    if wire:
        cap(y)

def nlatch(tag, d, ck, q, fin, why):
    a, s1, s2 = f"{tag}_a", f"{tag}_s1", f"{tag}_s2"
    dev(f"{tag}_p1", a, d, "vdd", "p", fin, why)
    dev(f"{tag}_n1", a, ck, s1, "n", fin, why)
    dev(f"{tag}_n2", s1, d, "vss", "n", fin, why)
    dev(f"{tag}_p2", q, a, "vdd", "p", fin, why)
    dev(f"{tag}_n3", q, ck, s2, "n", fin, why)
    dev(f"{tag}_n4", s2, a, "vss", "n", fin, why)
    for n in (a, s1, s2, q):
        cap(n)

def output_gate(y, halves):
    """Drive y with the inverse of the data of the state that early and late select."""
    top, mid, data = cfg["top"], cfg["mid"], cfg["data"]
    for half, gate_n, gate_p, states in halves:
        nmid, pmid = f"{y}_n{half}", f"{y}_p{half}"
        dev(f"{y}_n{half}", y, gate_n, nmid, "n", top, "opens the state on early, twice the mid width so early loads like late")
        dev(f"{y}_p{half}", y, gate_p, pmid, "p", top, "opens the state on early, twice the mid width so early loads like late")
        cap(nmid); cap(pmid)
        for name, late_n, late_p, bit in states:
            ns, ps = f"{y}_{name}n", f"{y}_{name}p"
            dev(f"{y}_{name}n1", nmid, late_n, ns, "n", mid, "closes or holds the state on late")
            dev(f"{y}_{name}n2", ns, bit, "vss", "n", data, "data, static while the state lasts")
            dev(f"{y}_{name}p1", pmid, late_p, ps, "p", mid, "closes or holds the state on late")
            dev(f"{y}_{name}p2", ps, bit, "vdd", "p", data, "data, static while the state lasts")
            cap(ns); cap(ps)

L = ["* tx_mux2: half-rate mux with complement window", "",
     ".subckt tx_mux2 even odd ckr ckrb ckc ckcb outp outn vdd vss", ""]

c, d = cfg["clk"], cfg["dummy"]
out.append("* buffer the two clocks")
out.append("* ckc lags ckr by the complement width. Both pairs see the same two inverter")
out.append("* gates and their buffers the same stack gates, so the lag reaches the output intact.")
inv("early", "ckrb", "early", c, "drives four stack gates a side, about 9 fF")
inv("earlyb", "ckr", "earlyb", c, "drives four stack gates a side, about 9 fF")
inv("late", "ckcb", "late", c, "drives four stack gates a side, about 9 fF")
inv("lateb", "ckc", "lateb", c, "drives four stack gates a side, about 9 fF")
inv("lk", "ckrb", "lk", d, "clocks four latches, second load on ckrb")
inv("lkb", "ckr", "lkb", d, "clocks three latches, second load on ckr")
inv("dumc", "ckcb", "dumc", d, "second load on ckcb, matches ckrb")
inv("dumcb", "ckc", "dumcb", d, "second load on ckc, matches ckr")
out.append("")
f, g = cfg["latch"], cfg["drive"]
out.append("* retime even to e1 (held while ckr is high) and e2 (held while ckr is low)")
nlatch("he1", "even", "lk", "he1q", f, "drives one latch")
nlatch("le1", "he1q", "lkb", "e1", g, "drives a stack pair, a latch and an inverter")
nlatch("he2", "e1", "lk", "e2", g, "drives a stack pair and an inverter")
out.append("")
out.append("* retime odd to o1 (held while ckr is low) and o2 (held while ckr is high)")
nlatch("ho1", "odd", "lk", "ho1q", f, "drives one latch")
nlatch("lo1", "ho1q", "lkb", "lo1q", f, "drives one latch")
nlatch("ho2", "lo1q", "lk", "o1", g, "drives a stack pair, a latch and an inverter")
nlatch("lo2", "o1", "lkb", "o2", g, "drives a stack pair and an inverter")
out.append("")
out.append("* complement the retimed bits")
for sig in ("e1", "e2", "o1", "o2"):
    inv(f"{sig}n", sig, f"{sig}n", cfg["cinv"], "drives one stack pair, settles within a quarter period")
out.append("")
out.append("* select by (early, late) at the outputs")
out.append("* The complement exists only as the overlap of early and late in these stacks, so")
out.append("* a short window moves charge onto the driver input instead of dying in a gate.")
out.append("* early high and late low gives NOT o2, both high e1, early low and late high")
out.append("* NOT e2, both low o1. The switch on early sits next to the output, so a toggle")
out.append("* and the start of a complement are the same edge.")
for y, bits in (("outp", ("o2", "e1n", "e2", "o1n")), ("outn", ("o2n", "e1", "e2n", "o1"))):
    output_gate(y, [("h", "early", "earlyb", [("a", "lateb", "late", bits[0]), ("b", "late", "lateb", bits[1])]),
                    ("l", "earlyb", "early", [("c", "late", "lateb", bits[2]), ("d", "lateb", "late", bits[3])])])

netlist.write(os.environ.get("MUXOUT", "circuits/tx_mux2.sp"), L, "tx_mux2", __file__)
