# writes circuits/tx_clkdiv.sp and circuits/rx_clkdiv.sp
from common import write_generated

def stage(out, clk, sz, first):
    a, b, q, w, u, v = f"a{out}", f"b{out}", f"q{out}", f"w{out}", f"u{out}", f"v{out}"
    ck, ckb = f"ck{out}", f"ck{out}b"
    freq = {"4": "ck8", "2": "ck4", "1": "ck2"}[out]
    L = []
    L.append(f"* toggle {ck} on every rising edge of {clk}")
    L += [
        f"N{a}pq {a}m1 {q} vdd vdd pmos_lvt l=20n nfin=2  $ three-high pull-up still settles {a} within half a {freq} period",
        f"N{a}pr {a}m2 rst {a}m1 vdd pmos_lvt l=20n nfin=2  $ cuts the {a} pull-up under reset",
        f"N{a}pc {a} {clk} {a}m2 vdd pmos_lvt l=20n nfin=2  $ clocked device next to the output",
        f"N{a}nq {a} {q} vss vss nmos_lvt l=20n nfin=1  $ discharges {a} only after {b} has evaluated",
        f"N{a}nr {a} rst vss vss nmos_lvt l=20n nfin=1  $ static reset of {a}",
        f"N{b}pc {b} {clk} vdd vdd pmos_lvt l=20n nfin=2  $ precharge",
        f"N{b}na {b} {a} {b}m vss nmos_lvt l=20n nfin=3  $ fast discharge shortens the rising edge of {q}",
        f"N{b}nc {b}m {clk} vss vss nmos_lvt l=20n nfin=3  $ same as the stacked partner",
        f"N{q}pb {q}m1 {b} vdd vdd pmos_lvt l=20n nfin=3  $ wider than the pull-down, balances the two {q} edges",
        f"N{q}pr {q} rst {q}m1 vdd pmos_lvt l=20n nfin=3  $ series reset device, same width",
        f"N{q}nc {q} {clk} {q}m2 vss nmos_lvt l=20n nfin=2  $ clocked device next to the output",
        f"N{q}nb {q}m2 {b} vss vss nmos_lvt l=20n nfin=2  $ same as the stacked partner",
        f"N{q}nr {q} rst vss vss nmos_lvt l=20n nfin=1  $ static reset holds {q} low with the clock running",
    ]
    L.append("")
    L.append(f"* split {q} into two phases")
    k1 = sz["k1"]
    L += [
        f"N{w}n {w} {q} vss vss nmos_lvt l=20n nfin=4  $ isolates the dynamic node {q}",
        f"N{w}p {w} {q} vdd vdd pmos_lvt l=20n nfin=4  $ isolates the dynamic node {q}",
        f"N{u}n {u} {w} vss vss nmos_lvt l=20n nfin={k1}  $ drives the {ckb} output stage",
        f"N{u}p {u} {w} vdd vdd pmos_lvt l=20n nfin={k1}  $ drives the {ckb} output stage",
        f"N{v}n {v} vdd {w} vss nmos_lvt l=20n nfin={k1}  $ pass gate matched to the inverter delay",
        f"N{v}p {v} vss {w} vdd pmos_lvt l=20n nfin={k1}  $ pass gate matched to the inverter delay",
        f"N{u}xn {u} {v} vss vss nmos_lvt l=20n nfin=2  $ weak cross-couple aligns {u} and {v}",
        f"N{u}xp {u} {v} vdd vdd pmos_lvt l=20n nfin=2  $ weak cross-couple aligns {u} and {v}",
        f"N{v}xn {v} {u} vss vss nmos_lvt l=20n nfin=2  $ weak cross-couple aligns {u} and {v}",
        f"N{v}xp {v} {u} vdd vdd pmos_lvt l=20n nfin=2  $ weak cross-couple aligns {u} and {v}",
    ]
    L.append("")
    L.append("* drive the outputs")
    L += [
        f"N{ck}n {ck} {v} vss vss nmos_lvt l=20n nfin={sz['k3']}  $ {sz['why']}",
        f"N{ck}p {ck} {v} vdd vdd pmos_lvt l=20n nfin={sz['k3']}  $ {sz['why']}",
        f"N{ckb}n {ckb} {u} vss vss nmos_lvt l=20n nfin={sz['k3b']}  $ {sz['whyb']}",
        f"N{ckb}p {ckb} {u} vdd vdd pmos_lvt l=20n nfin={sz['k3b']}  $ {sz['whyb']}",
    ]
    nets = [a, f"{a}m1", f"{a}m2", b, f"{b}m", q, f"{q}m1", f"{q}m2", w, u, v, ck, ckb]
    return L, nets

def write(name, title, sizes, path):
    L = [f"* {title}", f".subckt {name} ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdd vss", ""]
    nets = []
    for out, clk in (("4", "ck8"), ("2", "ck4"), ("1", "ck2")):
        s, n = stage(out, clk, sizes[out], out == "4")
        L += s + [""]
        nets += n
    L.append("* balance the ck8 pair")
    L.append("Nck8bn vss ck8b vss vss nmos_lvt l=20n nfin=4  $ one fin under the nmos gates on ck8, matches the measured 0.37 fF")
    L.append("Nck8bp vdd ck8b vdd vdd pmos_lvt l=20n nfin=4  $ matches the pmos gates on ck8")
    L.append("")
    L.append("* add the wire loads")
    for n in nets:
        L.append(f"C{n} {n} vss {{0.15f*cspread}}")
    L.append(f".ends {name}")
    write_generated(path, "\n".join(L) + "\n", __file__)

tx = {
    "4": dict(k1=8, k3=16, k3b=16, why="about 8 TSPC clock inputs of tx_ser16, 10.6 fF", whyb="same load as ck4"),
    "2": dict(k1=8, k3=16, k3b=16, why="about 8 TSPC clock inputs of tx_ser16, 10.6 fF", whyb="same load as ck2"),
    "1": dict(k1=10, k3=24, k3b=24, why="about 16 TSPC clock inputs and the word clock, 20 fF", whyb="same load as ck1"),
}
rx = {
    "4": dict(k1=8, k3=24, k3b=1, why="two rx_demux8, about 16 TSPC clock inputs, 20 fF", whyb="wire load only, minimum size"),
    "2": dict(k1=8, k3=24, k3b=1, why="two rx_demux8, about 16 TSPC clock inputs, 20 fF", whyb="wire load only, minimum size"),
    "1": dict(k1=8, k3=24, k3b=1, why="two rx_demux8 and the word clock, 22 fF", whyb="wire load only, minimum size"),
}
write("tx_clkdiv", "tx_clkdiv: divide-by-2 chain", tx, "circuits/tx_clkdiv.sp")
write("rx_clkdiv", "rx_clkdiv: divide-by-2 chain", rx, "circuits/rx_clkdiv.sp")
