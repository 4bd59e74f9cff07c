# writes circuits/tx_ser16.sp
from common import Netlist

netlist = Netlist()
out, dev, cap = netlist.lines, netlist.device, netlist.wire

def platch(tag, d, ck, q, why):
    # transparent while ck is low
    a, s1, s2 = f"{tag}_a", f"{tag}_s1", f"{tag}_s2"
    dev(f"{tag}_p1", s1, d, "vdd", "p", 1, why)
    dev(f"{tag}_p2", a, ck, s1, "p", 1, why)
    dev(f"{tag}_n1", a, d, "vss", "n", 1, why)
    dev(f"{tag}_p3", s2, a, "vdd", "p", 1, why)
    dev(f"{tag}_p4", q, ck, s2, "p", 1, why)
    dev(f"{tag}_n2", q, a, "vss", "n", 1, why)
    for n in (a, s1, s2, q):
        cap(n)

def tristate(tag, d, on, onb, z, fin, why):
    # z = NOT d while on is high, floating while on is low
    s1, s2 = f"{tag}_u", f"{tag}_w"
    dev(f"{tag}_p1", s1, d, "vdd", "p", fin, why)
    dev(f"{tag}_p2", z, onb, s1, "p", fin, why)
    dev(f"{tag}_n1", z, on, s2, "n", fin, why)
    dev(f"{tag}_n2", s2, d, "vss", "n", fin, why)
    cap(s1); cap(s2)

def label(net):
    return net

def stage(tag, first, second, ck, ckb, z, rate, why):
    out.append("")
    out.append(f"* merge {label(first)} and {label(second)}")
    platch(f"{tag}_s", second, ck, f"{tag}_sq", f"minimum size, {rate} latch")
    tristate(f"{tag}_f", first, ckb, ck, z, 1, why)
    tristate(f"{tag}_h", f"{tag}_sq", ck, ckb, z, 1, why)
    cap(z)

lines = []
ports = " ".join(f"d{i}" for i in range(15, -1, -1))
lines.append("* tx_ser16: 16:2 serialiser")
lines.append("")
lines.append(f".subckt tx_ser16 {ports} ck1 ck1b ck2 ck2b ck4 ck4b ck8 ck8b even odd vdd vss")

out.append("")
out.append("* ck8 and ck8b stay unconnected because tx_mux2 retimes even and odd on ckr.")
out.append("")
out.append("* A stage drives its first input while its clock is low and its second while")
out.append("* the clock is high, holding the second in a latch that closes on the rising")
out.append("* edge. The first input needs no latch because the stage before it changes")
out.append("* only after that rising edge. Every stage inverts, so w and y are inverted.")
out.append("")
out.append("* serialise 16:8 on ck1")
for k in range(8):
    stage(f"a{k}", f"d{k}", f"d{k+8}", "ck1", "ck1b", f"w{k}", "1 GHz", "minimum size, 1 GHz mux into two stage-2 gates")
out.append("")
out.append("* serialise 8:4 on ck2")
for k in range(4):
    stage(f"b{k}", f"w{k}", f"w{k+4}", "ck2", "ck2b", f"x{k}", "2 GHz", "minimum size, 2 GHz mux into two stage-3 gates")
out.append("")
out.append("* serialise 4:2 on ck4")
for k in range(2):
    stage(f"c{k}", f"x{k}", f"x{k+2}", "ck4", "ck4b", f"y{k}", "4 GHz", "minimum size, drives only the output inverter")
out.append("")
out.append("* drive even and odd")
dev("even_n", "even", "y0", "vss", "n", 2, "drives the 0.2 fF tx_mux2 input and its wire")
dev("even_p", "even", "y0", "vdd", "p", 2, "matches the nmos edge")
dev("odd_n", "odd", "y1", "vss", "n", 2, "drives the 0.2 fF tx_mux2 input and its wire")
dev("odd_p", "odd", "y1", "vdd", "p", 2, "matches the nmos edge")
cap("even"); cap("odd")

netlist.write("circuits/tx_ser16.sp", lines, "tx_ser16", __file__)
