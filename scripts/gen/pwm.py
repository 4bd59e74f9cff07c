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
L.append(".subckt tx_pwm ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb p pb vdd vss")
L.append("")
L.append("* buffer the code bits")
for k in range(5):
    inv(f"cb{k}", f"code{k}", f"cb{k}", 2, "static, drives the switch gates")
    inv(f"ct{k}", f"cb{k}", f"ct{k}", 2, "static, drives the switch gates")
L.append("")
L.append("* flag code 0")
prev = "vdd"
for k in range(5):
    nxt = "enb" if k == 4 else f"enb_s{k}"
    dev(f"enbp{k}", "p", nxt, f"ct{k}", prev, 1, "static NOR, minimum size")
    net(nxt)
    prev = nxt
for k in range(5):
    dev(f"enbn{k}", "n", "enb", f"ct{k}", "vss", 1, "static NOR, minimum size")
inv("en", "enb", "en", 1, "static, minimum size")
L.append("")

# stage table: driver fins, cross-couple fins, loads (bit, switch fins, nmos cap fins, pmos cap fins, delay)
stages = [
    (2, 1, [(4, 16, 16, 17, "19.3")]),
    (3, 1, []),
    (5, 2, [(1, 4, 4, 5, "2.6"), (0, 2, 2, 2, "1.35")]),
    (2, 1, [(3, 7, 7, 7, "9.4")]),
    (3, 1, [(2, 6, 6, 6, "5.1")]),
    (12, 3, []),
]
drv_why = {
    0: "weak driver, the bit 4 load sets the delay",
    1: "restores the edge between the bit 4 and bit 0/1 nodes",
    2: "strong driver keeps the bit 0 step near 1.3 ps",
    3: "weak driver, the bit 3 load sets the delay",
    4: "weak driver, the bit 2 load sets the delay",
    5: "drives the window gates and the ckr path",
}
xc_why = {0: "averages the rise and fall of the bit 4 node", 1: "a third of the driver", 2: "a third of the driver",
          3: "averages the rise and fall of the bit 3 node", 4: "a third of the driver", 5: "a quarter of the driver, aligns the window gate inputs"}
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
                else:
                    dev(f"{ln}sn", "n", node, "vss", ln, ms, f"held off, copies the bit {bit} switch")
                    dev(f"{ln}sp", "p", node, "vdd", ln, ms, f"held off, copies the bit {bit} switch")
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
kg, kgp = 8, 9
L.append("* open p while the replica and delayed lines differ")
L.append("* The replica net r6 sits next to the output in every opening stack, so the window opens on the replica edge alone.")
dev("pn_a1", "n", "pn", r, "pn_a", kg, "opens p at a rising r6")
dev("pn_a2", "n", "pn_a", db, "vss", kg, "same as the stacked partner")
dev("pn_b1", "n", "pn", rb, "pn_b", kg, "opens p at a falling r6")
dev("pn_b2", "n", "pn_b", d, "vss", kg, "same as the stacked partner")
dev("pn_c1", "p", "pn", db, "pn_c", kgp, "closes p at a rising d6, one fin more than the nmos matches the edges")
dev("pn_c2", "p", "pn_c", rb, "vdd", kgp, "same as the stacked partner")
dev("pn_d1", "p", "pn", d, "pn_d", kgp, "closes p at a falling d6")
dev("pn_d2", "p", "pn_d", r, "vdd", kgp, "same as the stacked partner")
dev("pn_k", "p", "pn", "en", "vdd", 1, "holds pn high at code 0, outweighs the sliver of two equal edges")
net("pn", "pn_a", "pn_b", "pn_c", "pn_d")
L.append("")
L.append("* open pb the same way")
dev("pbn_a1", "p", "pbn", rb, "pbn_a", kgp, "opens pb at a rising r6")
dev("pbn_a2", "p", "pbn_a", d, "vdd", kgp, "same as the stacked partner")
dev("pbn_b1", "p", "pbn", r, "pbn_b", kgp, "opens pb at a falling r6")
dev("pbn_b2", "p", "pbn_b", db, "vdd", kgp, "same as the stacked partner")
dev("pbn_c1", "n", "pbn", d, "pbn_c", kg, "closes pb at a rising d6")
dev("pbn_c2", "n", "pbn_c", r, "vss", kg, "same as the stacked partner")
dev("pbn_d1", "n", "pbn", db, "pbn_d", kg, "closes pb at a falling d6")
dev("pbn_d2", "n", "pbn_d", rb, "vss", kg, "same as the stacked partner")
dev("pbn_k", "n", "pbn", "enb", "vss", 1, "holds pbn low at code 0")
net("pbn", "pbn_a", "pbn_b", "pbn_c", "pbn_d")
L.append("")
L.append("* copy the opening stacks for ckr and ckrb")
ka, kap = 6, 7
for node, src, what in (("kn", r, "ckr"), ("kbn", rb, "ckrb")):
    dev(f"{node}_n1", "n", node, src, f"{node}_s", ka, f"two fins under the window gate, aligns {what} with the opening of p")
    dev(f"{node}_n2", "n", f"{node}_s", "vdd", "vss", ka, "always on, copies the stacked partner")
    dev(f"{node}_p1", "p", node, src, f"{node}_u", kap, f"two fins under the window gate, aligns {what} with the opening of pb")
    dev(f"{node}_p2", "p", f"{node}_u", "vss", "vdd", kap, "always on, copies the stacked partner")
    dev(f"{node}_dn", "n", node, "vss", f"{node}_s", kg, "off, copies the second window branch")
    dev(f"{node}_dp", "p", node, "vdd", f"{node}_u", kgp, "off, copies the second window branch")
    dev(f"{node}_k", "p", node, "vdd", "vdd", 1, "off, copies the code-0 keeper")
    net(node, f"{node}_s", f"{node}_u")
L.append("")
L.append("* drive the outputs")
inv("p", "pn", "p", 6, "tx_mux2 input, about 1.5 fF")
inv("pb", "pbn", "pb", 6, "tx_mux2 input, about 1.5 fF")
inv("ckr", "kn", "ckr", 6, "tx_mux2 input, about 1.5 fF")
inv("ckrb", "kbn", "ckrb", 6, "tx_mux2 input, about 1.5 fF")
L.append("")
L.append("* add the wire loads")
for n in nets:
    L.append(wire_line(n))
L.append(".ends tx_pwm")
write_generated("circuits/tx_pwm.sp", "\n".join(L) + "\n", __file__)
