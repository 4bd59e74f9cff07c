# writes circuits/tx_clkdiv.sp and circuits/rx_clkdiv.sp
from common import wire_line, write_generated

def stage(out, clk, sz):
    a, b, q, w = f"a{out}", f"b{out}", f"q{out}", f"w{out}"
    ck, ckb = f"ck{out}", f"ck{out}b"
    freq = {"4": "ck8", "2": "ck4", "1": "ck2"}[out]
    qnc = 2 if out == "4" else 3
    why_qnc = "keeps the ck8 input at its measured 0.37 fF" if out == "4" else "same as the stacked partner"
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
        f"N{q}pb {q} {b} vdd vdd pmos_lvt l=20n nfin=5  $ single device, sets the rising edge of {q}",
        f"N{q}nc {q} {clk} {q}m vss nmos_lvt l=20n nfin={qnc}  $ {why_qnc}",
        f"N{q}nb {q}m {b} vss vss nmos_lvt l=20n nfin=3  $ balances the falling edge of {q} with the rising one",
        f"N{q}nr {q} rst vss vss nmos_lvt l=20n nfin=1  $ static reset holds {q} low with the clock running",
    ]
    L.append("")
    L.append(f"* drive {ck} and {ckb}")
    L += [
        f"N{w}n {w} {q} vss vss nmos_lvt l=20n nfin=4  $ isolates the dynamic node {q}, fanout of about 3",
        f"N{w}p {w} {q} vdd vdd pmos_lvt l=20n nfin=4  $ isolates the dynamic node {q}, fanout of about 3",
        f"N{ck}n {ck} {w} vss vss nmos_lvt l=20n nfin={sz['n']}  $ {sz['why']}",
        f"N{ck}p {ck} {w} vdd vdd pmos_lvt l=20n nfin={sz['n'] + 1}  $ one fin over the nmos evens the two {ck} edges",
        f"N{ckb}n {ckb} vdd {w} vss nmos_lvt l=20n nfin={sz['gate']}  $ {sz['whyb']}",
        f"N{ckb}p {ckb} vss {w} vdd pmos_lvt l=20n nfin={sz['gate']}  $ {sz['whyb']}",
        f"N{ck}xn {ck} {ckb} vss vss nmos_lvt l=20n nfin=1  $ weak cross-couple aligns {ck} and {ckb}",
        f"N{ck}xp {ck} {ckb} vdd vdd pmos_lvt l=20n nfin=1  $ weak cross-couple aligns {ck} and {ckb}",
        f"N{ckb}xn {ckb} {ck} vss vss nmos_lvt l=20n nfin=1  $ weak cross-couple aligns {ck} and {ckb}",
        f"N{ckb}xp {ckb} {ck} vdd vdd pmos_lvt l=20n nfin=1  $ weak cross-couple aligns {ck} and {ckb}",
    ]
    nets = [a, f"{a}m1", f"{a}m2", b, f"{b}m", q, f"{q}m", w, ck, ckb]
    return L, nets

def write(name, title, sizes, path):
    L = [f"* {title}", f".subckt {name} ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdd vss", ""]
    L.append("* Under reset a is held low, so b stays high and the q pull-up stays off without a")
    L.append("* series reset device. Each output is an inverter from w and its complement a pass")
    L.append("* gate from w, so both come one stage after w.")
    L.append("")
    nets = []
    for out, clk in (("4", "ck8"), ("2", "ck4"), ("1", "ck2")):
        s, n = stage(out, clk, sizes[out])
        L += s + [""]
        nets += n
    L.append("* balance the ck8 pair")
    L.append("Nck8bn vss ck8b vss vss nmos_lvt l=20n nfin=4  $ one fin under the nmos gates on ck8, matches the measured 0.37 fF")
    L.append("Nck8bp vdd ck8b vdd vdd pmos_lvt l=20n nfin=4  $ matches the pmos gates on ck8")
    L.append("")
    L.append("* add the wire loads")
    for n in nets:
        L.append(wire_line(n))
    L.append(f".ends {name}")
    write_generated(path, "\n".join(L) + "\n", __file__)

tx = {
    "4": dict(n=5, gate=2, why="next stage and tx_ser16 ck4 pin, about 1.1 fF with route", whyb="tx_ser16 ck4b pin, about 0.6 fF with route"),
    "2": dict(n=5, gate=2, why="next stage and tx_ser16 ck2 pin, about 1.4 fF with route", whyb="tx_ser16 ck2b pin, about 0.7 fF with route"),
    "1": dict(n=6, gate=2, why="tx_ser16 ck1 pin, about 1.5 fF with route", whyb="tx_ser16 ck1b pin, about 1 fF with route"),
}
rx = {
    "4": dict(n=5, gate=1, why="next stage and two rx_demux8 ck4 pins, about 1.1 fF with route", whyb="wire load only, minimum size"),
    "2": dict(n=5, gate=1, why="next stage and two rx_demux8 ck2 pins, about 1.3 fF with route", whyb="wire load only, minimum size"),
    "1": dict(n=5, gate=1, why="two rx_demux8 ck1 pins, about 0.7 fF with route", whyb="wire load only, minimum size"),
}
write("tx_clkdiv", "tx_clkdiv: divide-by-2 chain", tx, "circuits/tx_clkdiv.sp")
write("rx_clkdiv", "rx_clkdiv: divide-by-2 chain", rx, "circuits/rx_clkdiv.sp")
