# writes benches/blocks/rx_demux8_tb.sp from demux_tb.tpl
import random, sys
from pathlib import Path
from common import ROOT, write_generated
sys.path.insert(0, str(ROOT))
from farpel.prbs import prbs

T = 125.0           # ckd period (ps)
EDGE = 10.0
T0 = 200.0          # ckd source crossing of edge 0 (ps)
NEDGES = 196

# comparator bits and their delays after the clock edge, seed 7
random.seed(7)
bits = prbs(7, 2 * NEDGES)
even = [int(b) for b in bits[0::2]]
odd = [int(b) for b in bits[1::2]]
tau_even = [random.choice((14.0, 34.0, 53.3)) for _ in range(NEDGES)]
tau_odd = [random.choice((14.0, 34.0, 53.3)) for _ in range(NEDGES)]

# divider stand-in: held low until edge 4, forced low 80 ps after edge 100, released at edge 111
RUNS = [(4, T0 + 100 * T + 80.0), (111, None)]

def data_points(bitlist, taus, offset):
    level = 1 - bitlist[0]
    pts = [(0.0, level)]
    for k in range(1, NEDGES):
        new = 1 - bitlist[k]
        if new != level:
            mid = T0 + offset + k * T + taus[k]
            pts += [(mid - EDGE / 2, level), (mid + EDGE / 2, new)]
            level = new
    return pts

def divider_points(delay, half):
    level = 1
    pts = [(0.0, 1)]
    for release, stop in RUNS:
        k = release
        while True:
            mid = T0 + k * T + delay
            if (stop is not None and mid > stop) or k >= NEDGES:
                break
            new = 1 - level
            pts += [(mid - EDGE / 2, level), (mid + EDGE / 2, new)]
            level = new
            k += half
        if stop is not None and level == 0:
            pts += [(stop - EDGE / 2, 0), (stop + EDGE / 2, 1)]
            level = 1
    return pts

def pwl(name, node, pts, tail=""):
    lines = [f"{name} {node} 0 pwl("]
    row = "+"
    for t, v in pts:
        item = f" {t:.1f}p {'{vdd}' if v else '0'}"
        if len(row) + len(item) > 96:
            lines.append(row)
            row = "+"
        row += item
    lines.append(row + ")" + tail)
    return "\n".join(lines)

divider = "\n".join([
    pwl("vck4", "ck4src", divider_points(15.0, 1), " td={divshift}"),
    pwl("vck2", "ck2src", divider_points(30.0, 2), " td={divshift}"),
    pwl("vck1", "ck1src", divider_points(45.0, 4), " td={divshift}"),
])
data = "\n".join([
    pwl("vde", "desrc", data_points(even, tau_even, 0.0)),
    pwl("vdo", "dosrc", data_points(odd, tau_odd, T / 2)),
])
sent = "\n".join([
    "compose even_bits values " + " ".join(map(str, even)),
    "compose odd_bits values " + " ".join(map(str, odd)),
])

text = (Path(__file__).parent / "demux_tb.tpl").read_text()
text = text.replace("@DIVIDER@", divider).replace("@DATA@", data).replace("@BITS@", sent)
write_generated("benches/blocks/rx_demux8_tb.sp", text, __file__)
