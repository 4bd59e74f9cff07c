# writes circuits/rx_sdelay.sp
from common import device_line, wire_line, write_generated

SEG_SW, SEG_LD, B1_LD, B0_LD = 2, 6, 4, 5
PLAN = ["b0", "-", "b1a", "b1b", "-", "Da", "Db"] + [f"s{k}{half}" for k in range(1, 16) for half in "ab"] + ["-", "-"]
L = []
w = L.append

def dev(name, d, g, s, kind, nfin, why):
    w(device_line(name, d, g, s, kind, nfin, why))

def inv(name, a, y, n, p, why):
    dev(name + "n", y, a, "vss", "n", n, why)
    dev(name + "p", y, a, "vdd", "p", p, why)

def wire(net):
    w(wire_line(net))

def nor2(name, a, b, y):
    dev(name + "na", y, a, "vss", "n", 1, "static decode")
    dev(name + "nb", y, b, "vss", "n", 1, "static decode")
    dev(name + "pa", name + "m", a, "vdd", "p", 1, "static decode")
    dev(name + "pb", y, b, name + "m", "p", 1, "static decode")
    wire(name + "m"); wire(y)

def nand2(name, a, b, y):
    dev(name + "pa", y, a, "vdd", "p", 1, "static decode")
    dev(name + "pb", y, b, "vdd", "p", 1, "static decode")
    dev(name + "na", y, a, name + "m", "n", 1, "static decode")
    dev(name + "nb", name + "m", b, "vss", "n", 1, "static decode")
    wire(name + "m"); wire(y)

def aoi21(name, a, b, c, y):
    dev(name + "na", y, a, name + "m", "n", 1, "static decode")
    dev(name + "nb", name + "m", b, "vss", "n", 1, "static decode")
    dev(name + "nc", y, c, "vss", "n", 1, "static decode")
    dev(name + "pc", name + "u", c, "vdd", "p", 1, "static decode")
    dev(name + "pa", y, a, name + "u", "p", 1, "static decode")
    dev(name + "pb", y, b, name + "u", "p", 1, "static decode")
    wire(name + "m"); wire(name + "u"); wire(y)

def tgload(name, node, y, en, enb, sw, ld, why_sw, why_ld):
    dev(name + "sn", node, en, y, "n", sw, why_sw)
    dev(name + "sp", node, enb, y, "p", sw, why_sw)
    dev(name + "ln", "vss", y, "vss", "n", ld, why_ld)
    dev(name + "lp", "vdd", y, "vdd", "p", ld, why_ld)
    if enb != "vss":
        dev(name + "k", y, enb, "vss", "n", 1, "holds an idle load at vss, so no node floats")
    wire(y)

w("* farpel sampling delay line")
w("")
w(".subckt rx_sdelay ck ckb code5 code4 code3 code2 code1 code0 ckd ckdb vdd vss")
w("")
w("* invert the code bits that need both polarities")
for bit in (5, 1, 0):
    inv(f"inv_c{bit}", f"code{bit}", f"c{bit}b", 1, 1, "static")
    wire(f"c{bit}b")
w("")
w("* count code5..code4 and code3..code2, hiK and midK high for a count of K or more")
for grp, hb, lb in (("hi", 5, 4), ("mid", 3, 2)):
    nor2(f"or_{grp}", f"code{hb}", f"code{lb}", f"{grp}1b")
    inv(f"inv_{grp}1", f"{grp}1b", f"{grp}1", 1, 1, "static decode")
    wire(f"{grp}1")
    nand2(f"and_{grp}", f"code{hb}", f"code{lb}", f"{grp}3b")
    inv(f"inv_{grp}3", f"{grp}3b", f"{grp}3", 1, 1, "static decode")
    wire(f"{grp}3")
w("")
w("* decode the thermometer, tKb low for 4*hi + mid >= K")
TB = {4: "hi1b", 8: "c5b", 12: "hi3b"}
TT = {4: "hi1", 8: "code5", 12: "hi3"}
for k in range(1, 16):
    i, j = divmod(k, 4)
    if j == 0:
        continue
    midj = {1: "mid1", 2: "code3", 3: "mid3"}[j]
    if i == 0:
        nor2(f"th{k}", "hi1", midj, f"t{k}b")
    elif i == 3:
        nand2(f"th{k}", "hi3", midj, f"t{k}b")
    else:
        aoi21(f"th{k}", {1: "hi1", 2: "code5"}[i], midj, {1: "code5", 2: "hi3"}[i], f"t{k}b")
    TB[k] = f"t{k}b"
w("")
w("* drive the nmos side of the segment switches")
for k in range(1, 16):
    if k % 4:
        inv(f"inv_t{k}", f"t{k}b", f"t{k}", 1, 1, "static decode")
        wire(f"t{k}")
        TT[k] = f"t{k}"
w("")

last = len(PLAN)
for side, cin, pre, out in (("a", "ck", "s", "ckd"), ("b", "ckb", "sb", "ckdb")):
    w(f"* enter the {cin} line")
    inv(f"{side}in", cin, f"{pre}0", 2, 3, "about 0.3 fF on each spine tap")
    wire(f"{pre}0")
    labels = {PLAN.index("b0") + 1: "load code0 and code1, apart from each other",
              PLAN.index("Da") + 1: "load a dummy segment ahead of segment 1",
              PLAN.index("s1a") + 1: "switch the thermometer segments, each split over two stages",
              PLAN.index("s15b") + 2: "isolate segment 15 from the buffers"}
    for k, item in enumerate(PLAN, start=1):
        node = f"{pre}{k}"
        if k in labels:
            w("")
            w(f"* {labels[k]}")
        if item == "-":
            inv(f"{side}st{k}", f"{pre}{k-1}", node, 2, 3, "unloaded, keeps neighbouring loads apart")
        else:
            inv(f"{side}st{k}", f"{pre}{k-1}", node, 2, 3, "loaded stage, pmos wider for equal rise and fall")
        wire(node)
        if item == "b0":
            tgload(f"{side}bit0", node, f"{pre}yb0", "code0", "c0b", 1, B0_LD, "one fin", "one code step")
        elif item in ("b1a", "b1b"):
            tgload(f"{side}bit1{item[2]}", node, f"{pre}yb1{item[2]}", "code1", "c1b", 1, B1_LD,
                   "one fin", "half of two code steps, one half on each edge direction")
        elif item in ("Da", "Db"):
            tgload(f"{side}dummy{item[1]}", node, f"{pre}yd{item[1]}", "vdd", "vss", SEG_SW, SEG_LD,
                   "always on", "loaded neighbour for segment 1, as every later segment has")
        elif item.startswith("s"):
            seg, half = int(item[1:-1]), item[-1]
            tgload(f"{side}seg{seg}{half}", node, f"{pre}y{seg}{half}", TT[seg], TB[seg], SEG_SW, SEG_LD,
                   "switch RC well below the edge time",
                   "half of four code steps, so no node is slow enough to narrow a shortened pulse")
    w("")
    w("* buffer the output")
    inv(f"{side}buf1", f"{pre}{last}", f"{pre}{last+1}", 3, 4, "taper, ratio trims the ckd duty cycle")
    wire(f"{pre}{last+1}")
    inv(f"{side}buf2", f"{pre}{last+1}", out, 5, 5, "drives the 4.5 fF comparator clock and the divider and demux pins, equal fins centre the duty cycle on that load")
    wire(out)
    w("")
w("* cross-couple the two sides at the input and at the outputs")
for name, a, b, why in (("in", "s0", "sb0", "weak against the input stages"), ("out", "ckd", "ckdb", "weak against the output buffers")):
    inv(f"x{name}a", a, b, 1, 1, why)
    inv(f"x{name}b", b, a, 1, 1, why)
w("")
w(".ends rx_sdelay")
write_generated("circuits/rx_sdelay.sp", "\n".join(L) + "\n", __file__)
