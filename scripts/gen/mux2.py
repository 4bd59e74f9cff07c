# writes circuits/tx_mux2.sp
import os, sys
from common import Netlist

netlist = Netlist()
out, dev, cap = netlist.lines, netlist.device, netlist.wire
cfg = dict(sel=4, outfin=12, latch=2, n3=2, n3n=6, n2n=4, n2p=2, nrn=3, nrp=6, cinv=2, cc=3)
for a in sys.argv[1:]:
    k, v = a.split("=")
    cfg[k] = int(v)

def inv(name, a, y, fin, why, whyp="same strength as the nmos", wire=True):
    dev(f"{name}_n", y, a, "vss", "n", fin, why)
    dev(f"{name}_p", y, a, "vdd", "p", fin, whyp)
    if wire:
        cap(y)

def nlatch(tag, d, ck, q, why):
    a, s1, s2 = f"{tag}_a", f"{tag}_s1", f"{tag}_s2"
    f = cfg["latch"]
    dev(f"{tag}_p1", a, d, "vdd", "p", f, why)
    dev(f"{tag}_n1", a, ck, s1, "n", f, why)
    dev(f"{tag}_n2", s1, d, "vss", "n", f, why)
    dev(f"{tag}_p2", q, a, "vdd", "p", f, why)
    dev(f"{tag}_n3", q, ck, s2, "n", f, why)
    dev(f"{tag}_n4", s2, a, "vss", "n", f, why)
    for n in (a, s1, s2, q):
        cap(n)

def nand3(tag, a, b, c, y, why, whyp):
    m1, m2 = f"{tag}_m1", f"{tag}_m2"
    fn, fp = cfg["n3n"], cfg["n3"]
    dev(f"{tag}_na", y, a, m1, "n", fn, why)
    dev(f"{tag}_nb", m1, b, m2, "n", fn, why)
    dev(f"{tag}_nc", m2, c, "vss", "n", fn, why)
    dev(f"{tag}_pa", y, a, "vdd", "p", fp, whyp)
    dev(f"{tag}_pb", y, b, "vdd", "p", fp, whyp)
    dev(f"{tag}_pc", y, c, "vdd", "p", fp, whyp)
    cap(m1); cap(m2); cap(y)

def nand2(tag, a, b, y, fn, fp, why, whyp):
    m = f"{tag}_m"
    dev(f"{tag}_na", y, a, m, "n", fn, why)
    dev(f"{tag}_nb", m, b, "vss", "n", fn, why)
    dev(f"{tag}_pa", y, a, "vdd", "p", fp, whyp)
    dev(f"{tag}_pb", y, b, "vdd", "p", fp, whyp)
    cap(m); cap(y)

def nor2(tag, a, b, y, fn, fp, why, whyp):
    m = f"{tag}_m"
    dev(f"{tag}_pa", y, a, m, "p", fp, whyp)
    dev(f"{tag}_pb", m, b, "vdd", "p", fp, whyp)
    dev(f"{tag}_na", y, a, "vss", "n", fn, why)
    dev(f"{tag}_nb", y, b, "vss", "n", fn, why)
    cap(m); cap(y)

L = ["* tx_mux2: half-rate mux with complement window", "",
     ".subckt tx_mux2 even odd ckr ckrb p pb outp outn vdd vss", ""]

s = cfg["sel"]
out.append("* buffer the selects and the latch clock")
out.append("* Every select port sees the same two inverter gates, so tx_pwm drives four")
out.append("* equal loads and ckr and p stay aligned inside the mux.")
inv("selr", "ckrb", "r", s, "drives four phase-gate inputs, about 2 fF")
inv("selrb", "ckr", "rb", s, "drives four phase-gate inputs, about 2 fF")
inv("selq", "pb", "q", s, "drives four phase-gate inputs, about 2 fF")
inv("selqb", "p", "qb", s, "drives four phase-gate inputs, about 2 fF")
inv("lk", "ckrb", "lk", s, "clocks four latches, second load on ckrb")
inv("lkb", "ckr", "lkb", s, "clocks three latches, second load on ckr")
inv("dumq", "pb", "dumq", s, "second load on pb, matches ckrb")
inv("dumqb", "p", "dumqb", s, "second load on p, matches ckr")
out.append("")
out.append("* retime even to e1 (held while ckr is high) and e2 (held while ckr is low)")
nlatch("he1", "even", "lk", "he1q", "same cell as the latches that drive the phase gates")
nlatch("le1", "he1q", "lkb", "e1", "2 fins settle the phase-gate inputs 20 ps after the clock")
nlatch("he2", "e1", "lk", "e2", "2 fins settle the phase-gate inputs 20 ps after the clock")
out.append("")
out.append("* retime odd to o1 (held while ckr is low) and o2 (held while ckr is high)")
nlatch("ho1", "odd", "lk", "ho1q", "same cell as the latches that drive the phase gates")
nlatch("lo1", "ho1q", "lkb", "lo1q", "same cell as the latches that drive the phase gates")
nlatch("ho2", "lo1q", "lk", "o1", "2 fins settle the phase-gate inputs 20 ps after the clock")
nlatch("lo2", "o1", "lkb", "o2", "2 fins settle the phase-gate inputs 20 ps after the clock")
out.append("")
out.append("* complement the retimed bits")
for sig in ("e1", "e2", "o1", "o2"):
    inv(f"{sig}n", sig, f"{sig}n", cfg["cinv"], "drives two phase-gate inputs")
out.append("")
out.append("* gate each state of (ckr, p) onto both sides")
out.append("* At a ckr edge p opens with it, so the output moves from one phase gate to the")
out.append("* complement gate of the same bit whether the next bit repeats or toggles.")
legs = [("a", "r", "qb", "e1", "e1n", "pass the even bit while ckr is high and p low"),
        ("b", "r", "q", "o2n", "o2", "pass the complement of the odd bit while ckr and p are high"),
        ("c", "rb", "qb", "o1", "o1n", "pass the odd bit while ckr and p are low"),
        ("d", "rb", "q", "e2n", "e2", "pass the complement of the even bit while ckr is low and p high")]
for name, s1, s2, dx, dxb, what in legs:
    out.append(f"* {what}")
    nand3(f"kp{name}", s1, s2, dx, f"kp{name}", "three in series, three times the pmos", "drives one NAND2 input")
    nand3(f"kn{name}", s1, s2, dxb, f"kn{name}", "three in series, three times the pmos", "drives one NAND2 input")
out.append("")
out.append("* merge the phases into x (NOT outp) and xb (NOT outn)")
for side in ("p", "n"):
    nand2(f"h{side}", f"k{side}a", f"k{side}b", f"h{side}", cfg["n2n"], cfg["n2p"], "two in series, twice the pmos", "drives one NOR2 input")
    nand2(f"l{side}", f"k{side}c", f"k{side}d", f"l{side}", cfg["n2n"], cfg["n2p"], "two in series, twice the pmos", "drives one NOR2 input")
    x = "x" if side == "p" else "xb"
    nor2(f"m{side}", f"h{side}", f"l{side}", x, cfg["nrn"], cfg["nrp"], "drives the output inverter", "two in series, twice the nmos")
if cfg["cc"]:
    out.append("")
    out.append("* align x and xb")
    out.append("* On every edge the rising output follows a phase gate that opens and the")
    out.append("* falling one a gate that closes, which is about 9 ps faster. Tie x and xb")
    out.append("* with a cross-coupled pair so the late side follows the early one. Six fins")
    out.append("* would latch x and xb.")
    inv("ccp", "x", "xb", cfg["cc"], "about the NOR2 nmos, pulls the late side along", wire=False)
    inv("ccn", "xb", "x", cfg["cc"], "about the NOR2 nmos, pulls the late side along", wire=False)
out.append("")
out.append("* drive the outputs")
o = cfg["outfin"]
inv("outp", "x", "outp", o, "drives the tx_driver input, 2.6 fF")
inv("outn", "xb", "outn", o, "drives the tx_driver input, 2.6 fF")

netlist.write(os.environ.get("MUXOUT", "circuits/tx_mux2.sp"), L, "tx_mux2", __file__)
