# writes circuits/tx_pwm.sp
from common import device_line, wire_line, write_generated

L = []
nets = []
def dev(name, typ, d, g, s, nf, why):
    L.append(device_line(name, d, g, s, typ, nf, why))
def net(*n):
    for x in n:
        if x not in nets:
            nets.append(x)
def inv(name, i, o, k, why, kp=None):
    dev(name + "n", "n", o, i, "vss", k, why)
    dev(name + "p", "p", o, i, "vdd", k if kp is None else kp, why)
    net(o)

L.append("* tx_pwm: complement window generator")
L.append(".subckt tx_pwm ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb ckc ckcb vdd vss")
L.append("")
L.append("* buffer the code bits")
for k in range(5):
    inv(f"cb{k}", f"code{k}", f"cb{k}", 2, "static, drives the switch gates")
    inv(f"ct{k}", f"cb{k}", f"ct{k}", 2, "static, drives the switch gates")
L.append("")
L.append("* flag nonzero codes")
prev = "vss"
for k in range(5):
    nxt = "en" if k == 4 else f"en_s{k}"
    dev(f"enn{k}", "n", nxt, f"cb{k}", prev, 3, "static NAND of the inverted bits, five high")
    net(nxt)
    prev = nxt
for k in range(5):
    dev(f"enp{k}", "p", "en", f"cb{k}", "vdd", 2, "static NAND, one leg lifts en within 50 ps")
inv("enb", "en", "enb", 2, "static, drives two selects")
L.append("")

# stage table: driver fins, cross-couple fins, loads (bit, switch fins, nmos cap fins, pmos cap fins, delay)
stages = [
    (4, 1, []),
    (2, 1, [(4, 7, 7, 8, "9.5")]),
    (3, 1, []),
    (5, 2, [(1, 4, 4, 4, "1.9"), (0, 2, 2, 2, "1.0")]),
    (3, 1, []),
    (2, 1, [(3, 7, 7, 8, "8.2")]),
    (3, 1, [(2, 4, 4, 4, "3.3")]),
    (2, 1, [(4, 7, 7, 7, "9.2")]),
    (3, 1, []),
    (12, 3, []),
]
drv_why = {
    0: "buffers the clock input",
    1: "weak driver, the first bit 4 load sets the delay",
    2: "restores the edge between the bit 4 and bit 0/1 nodes",
    3: "strong driver keeps the bit 0 step near 1 ps",
    4: "keeps the bit 3 stage off the bit 0/1 node",
    5: "weak driver, the bit 3 load sets the delay",
    6: "weak driver, the bit 2 load sets the delay",
    7: "weak driver, the second bit 4 load sets the delay",
    8: "restores the edge ahead of the output stage",
    9: "drives the ckr and ckc selectors",
}
xc_why = {0: "a quarter of the driver", 1: "averages the rise and fall of the bit 4 node", 2: "a third of the driver",
          3: "a third of the driver", 4: "a third of the driver", 5: "averages the rise and fall of the bit 3 node",
          6: "a third of the driver", 7: "averages the rise and fall of the bit 4 node", 8: "a third of the driver",
          9: "a quarter of the driver, aligns the selector inputs"}
titles = {("d", ""): "delay ck8 through the switched loads",
          ("d", "b"): "delay ck8b the same way",
          ("r", ""): "copy the ck8 line with every switch off",
          ("r", "b"): "copy the ck8b line with every switch off"}
for line in ("d", "r"):
    for side, start in (("", "ck8"), ("b", "ck8b")):
        L.append(f"* {titles[(line, side)]}")
        prev = start
        for j, (k, xc, loads) in enumerate(stages, 1):
            node = f"{line}{side}{j}"
            inv(f"{node}", prev, node, k, drv_why[j - 1])
            for bit, ms, mcn, mcp, ps in loads:
                ln = f"{node}_{bit}"
                if line == "d":
                    dev(f"{ln}sn", "n", node, f"ct{bit}", ln, ms, f"bit {bit} switch, about {ps} ps when on")
                    dev(f"{ln}sp", "p", node, f"cb{bit}", ln, ms, f"bit {bit} switch, about {ps} ps when on")
                    dev(f"{ln}z", "n", ln, f"cb{bit}", "vss", 1, "parks the load at vss while the switch is off")
                else:
                    dev(f"{ln}sn", "n", node, "vss", ln, ms, f"held off, copies the bit {bit} switch")
                    dev(f"{ln}sp", "p", node, "vdd", ln, ms, f"held off, copies the bit {bit} switch")
                    dev(f"{ln}z", "n", ln, "vdd", "vss", 1, "parks the load at vss, copies the delayed line at code 0")
                dev(f"{ln}cn", "n", "vss", ln, "vss", mcn, f"bit {bit} gate load")
                dev(f"{ln}cp", "p", "vdd", ln, "vdd", mcp, f"bit {bit} gate load" + (", one fin more trims the weight" if mcp != mcn else ""))
                net(ln)
            prev = node
        L.append("")
    L.append("* cross-couple the two phases" if line == "d" else "* cross-couple the replica phases")
    for j, (k, xc, loads) in enumerate(stages, 1):
        a, b = f"{line}{j}", f"{line}b{j}"
        inv(f"{a}k", b, a, xc, xc_why[j - 1])
        inv(f"{b}k", a, b, xc, xc_why[j - 1])
    L.append("")

N = len(stages)
r, rb, d, db = f"r{N}", f"rb{N}", f"d{N}", f"db{N}"
ks, ksp, kd, kdp = 6, 7, 6, 7
L.append("* take ckr from the replica line")
L.append(f"* Every output node has one live and one idle two-high branch, so {r} and {d} see")
L.append("* equal loads and ckr and ckc leave through identical stages.")
for node, line, other in (("kn", r, d), ("kbn", rb, db)):
    dev(f"{node}_n1", "n", node, line, f"{node}_s", ks, "two high like the ckc selector")
    dev(f"{node}_n2", "n", f"{node}_s", "vdd", "vss", ks, "always on, copies the code-0 select")
    dev(f"{node}_p1", "p", node, line, f"{node}_u", ksp, "two high like the ckc selector, one fin more than the nmos matches the edges")
    dev(f"{node}_p2", "p", f"{node}_u", "vss", "vdd", ksp, "always on, copies the code-0 select")
    dev(f"{node}_n3", "n", node, other, f"{node}_t", kd, "idle branch, loads the delayed line like the replica")
    dev(f"{node}_n4", "n", f"{node}_t", "vss", "vss", kd, "always off")
    dev(f"{node}_p3", "p", node, other, f"{node}_v", kdp, "idle branch, loads the delayed line like the replica")
    dev(f"{node}_p4", "p", f"{node}_v", "vdd", "vdd", kdp, "always off")
    net(node, f"{node}_s", f"{node}_u", f"{node}_t", f"{node}_v")
L.append("")
L.append("* take ckc from the delayed line, or from the replica at code 0")
L.append("* At code 0 ckc and ckr come from the same node, so no window opens whatever the")
L.append("* mismatch between the two lines.")
for node, line, other in (("kc", d, r), ("kbc", db, rb)):
    dev(f"{node}_n1", "n", node, line, f"{node}_s", ks, "delayed branch, live for codes 1 to 31")
    dev(f"{node}_n2", "n", f"{node}_s", "en", "vss", ks, "code-0 select, static")
    dev(f"{node}_p1", "p", node, line, f"{node}_u", ksp, "delayed branch, one fin more than the nmos matches the edges")
    dev(f"{node}_p2", "p", f"{node}_u", "enb", "vdd", ksp, "code-0 select, static")
    dev(f"{node}_n3", "n", node, other, f"{node}_t", kd, "replica branch, live at code 0")
    dev(f"{node}_n4", "n", f"{node}_t", "enb", "vss", kd, "code-0 select, static")
    dev(f"{node}_p3", "p", node, other, f"{node}_v", kdp, "replica branch, live at code 0")
    dev(f"{node}_p4", "p", f"{node}_v", "en", "vdd", kdp, "code-0 select, static")
    net(node, f"{node}_s", f"{node}_u", f"{node}_t", f"{node}_v")
L.append("")
L.append("* drive the outputs")
for node, port in (("kn", "ckr"), ("kbn", "ckrb"), ("kc", "ckc"), ("kbc", "ckcb")):
    inv(port, node, port, 10, "drives two tx_mux2 inverters, about 3.2 fF")
L.append("")
L.append("* add the wire loads")
for n in nets:
    L.append(wire_line(n))
L.append(".ends tx_pwm")
write_generated("circuits/tx_pwm.sp", "\n".join(L) + "\n", __file__)
