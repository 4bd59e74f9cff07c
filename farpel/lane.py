"""farpel lane bench"""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

from farpel import bits as bitcheck
from farpel import eye, prbs, sim, waves

ROOT = sim.ROOT
UI = 62.5e-12
PERIOD = 2 * UI
WORD = 16 * UI
LEVELS = ["tx.sp", "rx.sp", "clock.sp", "lane.sp"]
CODE_NAMES = ("pw_code", "phase_code", "trim_even", "trim_odd")
# integration method and maximum step (ps) of the lane deck
GEAR = ("gear", 1.0)
# Trapezoidal at 1.5 ps runs the lane and wire2x benches' transistor lanes, where it lay within
# a quarter of every row's margin of gear and trapezoidal references at 0.25 ps.
TRAP = ("trap", 1.5)
# PRBS15 seed of the aggressor. Only 128 bits are checked, and some PRBS15 stretches of that
# length hold fewer than 50 edges, so the seed is one whose every 128-bit window starting
# in its first 100 bits holds 60 to 72 edges.
AGGRESSOR_SEED = 0x27
# a one-fin inverter and its wire, from the rx_sdelay input stage
SDELAY_INPUT_F = 0.3e-15


def note(text):
    print(f"[lane] {text}", file=sys.stderr, flush=True)


def leaf_cells():
    with open(ROOT / "signoff" / "farpel.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


BEHAVIOURAL = ROOT / "benches" / "behavioural" / "leaves.sp"


def behavioural_text(cells):
    """The stand-ins of the named leaves, with their helper subcircuits."""
    text = BEHAVIOURAL.read_text()
    subckts = re.findall(r"^(\.subckt\s+(\w+).*?^\.ends\b.*?$)", text, re.S | re.M)
    models = re.findall(r"^\.model.*$", text, re.M)
    keep = [body for body, name in subckts if name in cells or name not in leaf_cells()]
    return "\n".join(models + keep) + "\n"


def netlist_path(workdir, behavioural=()):
    """$SIGNOFF_NETLIST under signoff, else the leaf netlists straight from circuits/.

    Leaves named in behavioural take their stand-ins instead, for bench work only.
    """
    given = os.environ.get("SIGNOFF_NETLIST")
    if given and not behavioural:
        return Path(given)
    path = Path(workdir) / "cells.spice"
    transistor = [cell for cell in leaf_cells() if cell not in behavioural]
    text = "* leaf cells\n" + "".join(
        f'.include "{ROOT / "circuits" / (cell + ".sp")}"\n' for cell in transistor
    )
    if behavioural:
        text += "* behavioural stand-ins\n" + behavioural_text(behavioural)
    path.write_text(text)
    return path


def check_codes(codes):
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise ValueError(f"lane codes lack {', '.join(missing)}")
    widths = {"pw_code": 5, "phase_code": 6, "trim_even": 6, "trim_odd": 6}
    for name, width in widths.items():
        code_bits(codes[name], width)
    return {name: int(codes[name]) for name in CODE_NAMES}


def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def pwl(times, levels, edge):
    """PWL points of a logic waveform holding levels[i] from times[i]; edges take `edge`."""
    points = [(0.0, levels[0])]
    for when, level, previous in zip(times[1:], levels[1:], levels[:-1]):
        if level != previous:
            points.append((when, previous))
            points.append((when + edge, level))
    return " ".join(f"{t:.4e} {v}" for t, v in points)


def subckt_nets(path, name):
    """Internal nets of a subcircuit by hierarchical name, through the children defined in its file."""
    text = Path(path).read_text().replace("\n+", " ")
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.S | re.M | re.I):
        lines = match.group(2).splitlines()
        ports = {field.lower() for field in lines[0].split() if "=" not in field and field.lower() != "params:"}
        cells[match.group(1).lower()] = (ports, lines[1:])
    if name.lower() not in cells:
        raise sim.SimError(f"no subcircuit {name} in {path}")

    def walk(cell):
        ports, body = cells[cell]
        nets = set()
        for line in body:
            line = line.split("$")[0].split(";")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            fields = line.split()
            kind = fields[0][0]
            if kind in "mn":
                nets.update(fields[1:5])
            elif kind in "rc":
                nets.update(fields[1:3])
            elif kind == "x":
                pins = [field for field in fields[1:] if "=" not in field]
                child = pins.pop()
                if child not in cells:
                    raise sim.SimError(f"{fields[0]} in {cell}: subcircuit {child} is not defined in {path}")
                nets.update(pins)
                nets.update(f"{fields[0]}.{net}" for net in walk(child))
            else:
                raise sim.SimError(f"unexpected line in {cell} of {path}: {line}")
        return nets - ports - {"0", "vdd", "vss"}

    return sorted(walk(name.lower()))


class Stimulus:
    """Clock, reset, word and aggressor sources of one run."""

    def __init__(self, words, first_edge, tx_release, rx_release, word_delay, stop):
        self.words = words
        self.first_edge = first_edge
        self.tx_release = tx_release
        self.rx_release = rx_release
        self.word_delay = word_delay
        self.stop = stop
        self.aggressor_start = first_edge + 30e-12

    def first_word_clock(self):
        # every stage is held at zero, so ck4, ck2 and ck1 rise together on the first ck8 edge after release
        edges = self.first_edge + PERIOD * np.arange(0, 64)
        return edges[edges > self.tx_release][0]

    def word_times(self):
        start = self.first_word_clock() + self.word_delay
        return [0.0] + [start + WORD * index for index in range(len(self.words) - 1)]


def build_deck(header, netlist, codes, stimulus, aggressor_bits, random_start=None, wirescale=1, solver=GEAR):
    vdd = "{vdd}"
    lines = [
        "farpel lane, PRBS7 through route and pads",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "channel" / "route.sp"}"',
    ]
    lines += [f'.include "{ROOT / "circuits" / level}"' for level in LEVELS]
    lines += [
        f".param wirescale={wirescale}",
        "",
        "* supplies measured apart",
        f"Vtx vdd_tx 0 {vdd}",
        f"Vrx vdd_rx 0 {vdd}",
        f"Vck vdd_ck 0 {vdd}",
        f"Vaux vdd_aux 0 {vdd}",
        f"Vagg vdd_agg 0 {vdd}",
        f"Vcfg vdd_cfg 0 {vdd}",
        "",
        "* 8 GHz clock from a 25 ohm source with 10 ps edges",
        f"Vck8 ck8_src 0 pulse(0 {vdd} {stimulus.first_edge - 5e-12:.4e} 10p 10p 52.5p 125p)",
        f"Vck8b ck8b_src 0 pulse({vdd} 0 {stimulus.first_edge - 5e-12:.4e} 10p 10p 52.5p 125p)",
        "Rck8 ck8_src ck8 25",
        "Rck8b ck8b_src ck8b 25",
        "",
        "* resets",
        f"Vrtx rst_tx_src 0 pwl(0 {vdd} {stimulus.tx_release:.4e} {vdd} {stimulus.tx_release + 15e-12:.4e} 0)",
        "Rrtx rst_tx_src rst_tx 200",
        f"Vrrx rst_rx_src 0 pwl(0 {vdd} {stimulus.rx_release:.4e} {vdd} {stimulus.rx_release + 15e-12:.4e} 0)",
        "Rrrx rst_rx_src rst_rx 200",
        "",
        "* words from the TX word register, 200 ohm and 15 ps edges",
    ]
    times = stimulus.word_times()
    for bit in range(16):
        levels = ["{vdd}" if word[bit] else "0" for word in stimulus.words]
        lines.append(f"Vd{bit} d{bit}_src 0 pwl({pwl(times, levels, 15e-12)})")
        lines.append(f"Rd{bit} d{bit}_src d{bit} 200")
        lines.append(f"Cd{bit} d{bit} 0 1f")

    lines += ["", "* aggressor pair, own driver and PRBS15"]
    agg_start = stimulus.aggressor_start
    agg_times = [0.0] + [agg_start + UI * k for k in range(1, len(aggressor_bits))]
    agg_levels = ["{vdd}" if b else "0" for b in aggressor_bits]
    agg_inverse = ["0" if b else "{vdd}" for b in aggressor_bits]
    lines += [
        f"Vaggp agg_inp_src 0 pwl({pwl(agg_times, agg_levels, 12e-12)})",
        f"Vaggn agg_inn_src 0 pwl({pwl(agg_times, agg_inverse, 12e-12)})",
        "Raggp agg_inp_src agg_inp 100",
        "Raggn agg_inn_src agg_inn 100",
        "Xaggdrv agg_inp agg_inn vdd_cfg 0 agg_txp agg_txn vdd_agg 0 tx_driver",
        "Xaggterm agg_rxp agg_rxn vdd_cfg 0 0 vdd_cfg agg_outp agg_outn vdd_aux 0 rx_term",
        "",
        "* configuration",
    ]
    config = {"oe": 1, "oeb": 0, "ck_oe": 1, "ck_oeb": 0, "term_en": 1, "term_enb": 0, "cal": 0, "cal_b": 1}
    for name, level in config.items():
        lines.append(f"V{name} {name} 0 {vdd if level else 0}")
    for prefix, value, width in (
        ("pw", codes["pw_code"], 5),
        ("sd", codes["phase_code"], 6),
        ("te", codes["trim_even"], 6),
        ("to", codes["trim_odd"], 6),
    ):
        for position, level in zip(reversed(range(width)), code_bits(value, width)):
            lines.append(f"V{prefix}{position} {prefix}{position} 0 {vdd if level else 0}")

    lines += ["", "* the lane"]
    ports = (
        " ".join(f"d{bit}" for bit in reversed(range(16)))
        + " ck8 ck8b rst_tx pw4 pw3 pw2 pw1 pw0 oe oeb ck_oe ck_oeb agg_txp agg_txn agg_rxp agg_rxn"
        + " rst_rx term_en term_enb cal cal_b sd5 sd4 sd3 sd2 sd1 sd0"
        + " te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0"
        + " " + " ".join(f"qe{bit}" for bit in reversed(range(8)))
        + " " + " ".join(f"qo{bit}" for bit in reversed(range(8)))
        + " txck1 rxck1 " + " ".join(f"tap{k}" for k in range(1, 8))
        + " " + " ".join(f"tapb{k}" for k in range(1, 8))
        + " vdd_tx vdd_rx vdd_ck 0"
    )
    lines.append(f"Xlane {ports} lane")
    lines += ["", "* word register inputs of the logic"]
    for bit in range(8):
        lines.append(f"Cqe{bit} qe{bit} 0 1f")
        lines.append(f"Cqo{bit} qo{bit} 0 1f")
    lines += ["", "* the other seven lanes' rx_sdelay inputs on the spine, as their input capacitance"]
    for k in range(1, 8):
        lines.append(f"Csd{k} tap{k} 0 {SDELAY_INPUT_F:.3e}")
        lines.append(f"Csdb{k} tapb{k} 0 {SDELAY_INPUT_F:.3e}")

    if random_start is not None:
        lines += ["", f"* divider start states drawn with seed {random_start}"]
        draw = random.Random(random_start)
        netfile = {"xlane.xtx.xdiv": "tx_clkdiv", "xlane.xrx.xdiv": "rx_clkdiv"}
        for path, cell in netfile.items():
            for net in subckt_nets(ROOT / "circuits" / f"{cell}.sp", cell):
                level = "{vdd}" if draw.random() < 0.5 else "0"
                lines.append(f".ic v({path}.{net})={level}")

    saves = [
        "v(xlane.xrx.tp)", "v(xlane.xrx.tn)", "v(xlane.xtx.mp)", "v(xlane.xtx.mn)",
        "v(xlane.xtx.ckr)", "v(rxck1)", "v(txck1)", "v(agg_txp)", "v(agg_txn)",
        "v(xlane.xrx.ckd)", "v(xlane.xrx.ckdb)", "v(xlane.xrx.de)", "v(xlane.xrx.do)", "v(xlane.xrx.ck4)",
        "v(xlane.xrx.xdme.sck)", "v(xlane.xrx.xdmo.sck)",
        "v(xlane.txp)", "v(xlane.txn)", "v(agg_inp)", "v(agg_inn)",
        "i(vtx)", "i(vrx)", "i(vck)",
    ]
    saves += [f"v(qe{bit})" for bit in range(8)] + [f"v(qo{bit})" for bit in range(8)]
    lines += [
        "",
        "* run",
        "* the switched-load nodes of the delay lines float in DC, so the run starts from",
        "* zero with the supplies up and settles before the resets release",
        f".options method={solver[0]} rshunt=1e12 klu",
        f".save {' '.join(saves)}",
        f".tran 0.5p {stimulus.stop:.4e} 0 {solver[1]:g}p uic",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sample(time, value, when):
    return np.interp(when, time, value)


def received_words(data, vdd, sample_delay):
    """Even and odd demultiplexer words at every RX word clock edge."""
    time = data["time"]
    edges = waves.crossings(time, data["v(rxck1)"], vdd / 2, +1)
    edges = edges[edges + sample_delay < time[-1]]
    if edges.size < 4:
        raise sim.SimError(f"RX word clock gave only {edges.size} edges; the dividers did not run")
    for side in "eo":
        for bit in range(8):
            if not np.all(np.isfinite(data[f"v(q{side}{bit})"])):
                raise sim.SimError(f"the word output q{side}{bit} is not a number in places")
    even = np.array(
        [[sample(time, data[f"v(qe{bit})"], t + sample_delay) > vdd / 2 for bit in range(8)] for t in edges]
    ).astype(np.uint8)
    odd = np.array(
        [[sample(time, data[f"v(qo{bit})"], t + sample_delay) > vdd / 2 for bit in range(8)] for t in edges]
    ).astype(np.uint8)
    return edges, even, odd


def edge_lag(time, out, clock_edges, window=5e-12):
    """Delay from a clock edge to the output edge that every clock edge causes.

    Each clock edge moves the pulse-width output, so the lag that finds an output
    crossing after the most clock edges is the mux delay, whatever the window code.
    """
    crossings = waves.crossings(time, out, 0.0)
    lags = np.arange(0.0, UI, 0.5e-12)
    counts = []
    for lag in lags:
        starts = clock_edges + lag - window
        index = np.minimum(np.searchsorted(crossings, starts), crossings.size - 1)
        found = crossings[index]
        counts.append(int(np.count_nonzero((found >= starts) & (found < starts + 2 * window))))
    counts = np.array(counts)

    # centre of the first run of lags that catches the most edges
    first = int(np.argmax(counts))
    last = first
    while last + 1 < counts.size and counts[last + 1] == counts[first]:
        last += 1
    return float((lags[first] + lags[last]) / 2)


def transmitted_bits(time, out, clock_edges, lag, window=5e-12):
    """The bit each UI carries, read just ahead of the output edge of the next clock edge."""
    crossings = waves.crossings(time, out, 0.0)
    levels = []
    for edge in clock_edges:
        found = crossings[(crossings >= edge + lag - window) & (crossings < edge + lag + window)]
        if found.size == 0:
            raise sim.SimError(f"no driver-input edge follows the ckr edge at {edge:.4e} s")
        levels.append(sample(time, out, found[0] - 2e-12) > 0)
    return np.array(levels, dtype=np.uint8)


def line_start(time, differential, checked_bits, earliest, latest, step=UI / 4):
    """Time of checked_bits[0] at the comparator input, from a cross-correlation with NRZ."""
    grid, values = eye.resample(time, differential, step)
    values = values - values.mean()
    per_bit = int(round(UI / step))
    nrz = np.repeat(2.0 * np.asarray(checked_bits, dtype=float) - 1.0, per_bit)
    first = max(0, int(np.ceil((earliest - grid[0]) / step)))
    last = min(len(values) - len(nrz), int((latest - grid[0]) / step))
    if last < first:
        raise sim.SimError("the comparator input is too short for the checked bits")
    score = [float(np.dot(values[lag : lag + len(nrz)], nrz)) for lag in range(first, last + 1)]
    return grid[0] + (first + int(np.argmax(score))) * step


def first_checked_word(edges, settings):
    """Index of the first checked word clock edge: the last checked_words edges are judged."""
    first = edges.size - settings["checked_words"]
    if first < 1:
        raise sim.SimError(
            f"the RX word clock gave {edges.size} words, fewer than the "
            f"{settings['checked_words']} checked and one ahead of them"
        )
    return first


def compare_words(data, sent, vdd, settings):
    """Received bits against those sent, in whichever comparator order matches best.

    This places the checked bits on the line and names the order that the comparators' own
    decisions follow. It gates nothing, because the logic takes one order only (check_words).
    Returns the word clock edges and (start, errors, checked, order). A PRBS repeats, so
    start is the first of the equally good alignments; measure picks the one the timing gives.
    """
    edges, even, odd = received_words(data, vdd, settings["sample_delay"])
    skip = first_checked_word(edges, settings) * 16
    best = None
    for order, (first, second) in (("even_first", (even, odd)), ("odd_first", (odd, even))):
        received = bitcheck.interleave(first.reshape(-1), second.reshape(-1))
        start, errors, checked = bitcheck.align(sent, received, skip)
        if best is None or errors < best[1]:
            best = (start, errors, checked, order)
    return edges, best


WORD_CHECK = ROOT / "benches" / "lane" / "word_check.sv"
WORD_CHECK_RTL = ("farpel_pkg.sv", "retime.sv", "prbs_chk.sv")


def logic_words(even, odd, first_checked, workdir):
    """The demultiplexer words as the logic takes them, through retime and the PRBS7 checker.

    even and odd hold eight bits a row, bit k in column k, for every word clock edge. Icarus
    runs rtl/retime.sv and rtl/prbs_chk.sv on them. Returns the checked words that retime
    delivered, one row of 16 bits a word with bit 0 first, and the bit errors that prbs_chk
    counted over them.
    """
    even = np.asarray(even, dtype=np.uint8)
    odd = np.asarray(odd, dtype=np.uint8)
    if even.shape != odd.shape or even.ndim != 2 or even.shape[1] != 8:
        raise sim.SimError("the even and odd words must be rows of eight bits of one shape")
    words = even.shape[0]
    if not 1 <= first_checked < words:
        raise sim.SimError(f"{words} words leave none to check from word {first_checked}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise sim.SimError(f"{tool} is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # pairs as odd word in the high byte, even word in the low byte
    weights = 1 << np.arange(8)
    lines = [f"{int(o @ weights) << 8 | int(e @ weights):04x}" for e, o in zip(even, odd)]
    (workdir / "pairs.hex").write_text("\n".join(lines) + "\n")

    # compile and run
    sources = [str(ROOT / "rtl" / name) for name in WORD_CHECK_RTL] + [str(WORD_CHECK)]
    build = subprocess.run(["iverilog", "-g2012", "-o", "word_check.vvp", *sources],
                           cwd=workdir, capture_output=True, text=True)
    if build.returncode != 0:
        raise sim.SimError(f"Icarus could not build the word check: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "word_check.vvp", f"+words={words}", f"+first_checked={first_checked}"],
                         cwd=workdir, capture_output=True, text=True)
    (workdir / "word_check.log").write_text(run.stdout + run.stderr)
    failed = [line for line in run.stdout.splitlines() if line.startswith("error:")]
    if run.returncode != 0 or failed:
        raise sim.SimError(f"the word check failed: {' '.join(failed) or run.stderr.strip()}")

    # words in the order retime read them
    read = []
    total = None
    for line in run.stdout.splitlines():
        if match := re.fullmatch(r"word (\d+) ([0-9a-fA-F]{4})", line.strip()):
            read.append((int(match.group(1)), int(match.group(2), 16)))
        elif match := re.fullmatch(r"checked (\d+) words, (\d+) bit errors", line.strip()):
            total = (int(match.group(1)), int(match.group(2)))
        elif "$finish called" not in line:
            raise sim.SimError(f"the word check printed a line that it does not know: {line.strip()!r}")
    if total is None or total[0] != words - first_checked:
        raise sim.SimError("the word check gave no count of the checked words")
    checked = [(index, value) for index, value in read if index >= first_checked]
    if [index for index, _ in checked] != list(range(first_checked, words)):
        raise sim.SimError("retime did not deliver each checked word once and in order")
    delivered = np.array([[(value >> bit) & 1 for bit in range(16)] for _, value in checked], dtype=np.uint8)
    return delivered, total[1]


def check_words(even, odd, sent, first_checked, workdir):
    """Bits of the checked words in the logic's order against those sent.

    Returns (start, errors, checked, checker_errors): the run of sent bits that the delivered
    words match best, the bits that differ from it, and the errors that prbs_chk counted.
    """
    delivered, checker_errors = logic_words(even, odd, first_checked, workdir)
    start, errors, checked = bitcheck.align(sent, delivered.reshape(-1), 0)
    return start, errors, checked, checker_errors


def repeats(sent, start, count):
    """Every start in sent whose count bits equal those from start."""
    sent = bitcheck.check_bits(sent, "sent")
    if start < 0 or count <= 0 or start + count > sent.size:
        raise bitcheck.BitError("the window runs outside the sent stream")
    window = sent[start : start + count]
    return np.array(
        [index for index in range(sent.size - count + 1) if np.array_equal(sent[index : index + count], window)]
    )


def nearest(candidates, estimate):
    candidates = np.asarray(candidates)
    if candidates.size == 0:
        raise sim.SimError("no alignment to choose from")
    return int(candidates[np.argmin(np.abs(candidates - estimate))])


def comparator_eye(data, edges, checked_bits, settings):
    """Eye of the differential comparator input over the checked bits: (height, width, start)."""
    time = data["time"]
    differential = data["v(xlane.xrx.tp)"] - data["v(xlane.xrx.tn)"]

    # the checked bits reach the comparators before the word clock edge that delivers them
    decided = edges[first_checked_word(edges, settings)]
    t0 = line_start(time, differential, checked_bits, decided - 4 * WORD, decided + settings["sample_delay"])
    coarse = t0 - UI / 2
    if coarse < time[0] or coarse + (len(checked_bits) + 1) * UI > time[-1]:
        raise sim.SimError("the checked bits do not lie inside the simulated comparator input")
    return eye.best_eye(time, differential, checked_bits, coarse)


def victim_launch(time, out, clock_edges, lag, sent, estimate, window=5e-12):
    """Time at which sent bit 0 crosses at the driver input, taken back from later data edges.

    Each clock edge launches one bit that reaches the driver input lag later. estimate is a
    rough sent index of the bit on clock_edges[0] and only picks among alignments one PRBS
    period apart. Returns (time, sent index of the bit on clock_edges[0]).
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < 3:
        raise sim.SimError("too few clock edges to read the driver input")

    # read the bit of each UI just ahead of the next launch
    levels = sample(time, out, clock_edges[1:] + lag - 3e-12) > 0
    tx_bits = levels.astype(np.uint8)
    first, errors, _ = bitcheck.align(sent, tx_bits, 0)
    if errors:
        raise sim.SimError(f"the driver input differs from the bits sent in {errors} of {tx_bits.size} UI")
    index = nearest(repeats(sent, first, tx_bits.size), estimate)

    # take every data edge back to bit 0
    crossings = waves.crossings(time, out, 0.0)
    offsets = []
    for position in range(1, tx_bits.size):
        if tx_bits[position] == tx_bits[position - 1]:
            continue
        expected = clock_edges[position] + lag
        found = crossings[(crossings >= expected - window) & (crossings < expected + window)]
        if found.size == 0:
            raise sim.SimError(f"no data edge at the driver input near {expected:.4e} s")
        offsets.append(found[0] - (index + position) * UI)
    if not offsets:
        raise sim.SimError("the driver input carries no data edge")
    return float(np.mean(offsets)), index


def aggressor_launch(time, differential, first_boundary):
    """Time at which aggressor bit 0 crosses at its driver input.

    Bit k leaves the source at first_boundary + k UI, so each crossing is taken back by
    its own whole number of UI and the median is kept.
    """
    crossings = waves.crossings(time, differential, 0.0)
    crossings = crossings[crossings > first_boundary + UI / 2]
    if crossings.size < 2:
        raise sim.SimError("the aggressor driver input does not switch")
    counts = np.round((crossings - first_boundary) / UI)
    return float(first_boundary + np.median(crossings - first_boundary - counts * UI))


def checked_span(edges, first_word):
    """Start, stop and word count of the whole words from the edge ahead of the first checked one."""
    start = edges[first_word - 1]
    words = int(round((edges[-1] - start) / WORD))
    return start, start + words * WORD, words


def energy_figures(data, vdd, start, stop, bits):
    """Energy per bit of the TX, RX and clock supplies between start and stop, in pJ.

    Eight lanes share the forwarded clock, so a lane is charged one eighth of vdd_ck.
    """
    if bits <= 0:
        raise sim.SimError(f"no bits to share the energy over ({bits})")
    per_bit = {}
    for supply in ("vtx", "vrx", "vck"):
        name = f"i({supply})"
        if name not in data:
            raise sim.SimError(f"{name} is missing from the results")
        per_bit[supply] = waves.supply_energy(data["time"], data[name], vdd, start, stop) / bits * 1e12
    return {
        "energy_tx_pj_per_bit": round(per_bit["vtx"], 4),
        "energy_rx_pj_per_bit": round(per_bit["vrx"], 4),
        "energy_clock_share_pj_per_bit": round(per_bit["vck"] / 8, 4),
        "energy_pj_per_bit": round(per_bit["vtx"] + per_bit["vrx"] + per_bit["vck"] / 8, 4),
    }


def measure(data, stimulus, sent, vdd, codes, settings, aggressor_bits, workdir):
    time = data["time"]
    figures = {}

    # compare the last words received, as the logic takes them
    edges, even, odd = received_words(data, vdd, settings["sample_delay"])
    first_word = first_checked_word(edges, settings)
    logic_start, errors, checked, checker_errors = check_words(even, odd, sent, first_word, workdir / "words")
    figures["bits_checked"] = checked
    figures["bit_errors"] = errors
    figures["checker_bits"] = checked
    figures["checker_errors"] = checker_errors

    # the comparators' own order, a diagnosis only
    _, (start, order_errors, _, order) = compare_words(data, sent, vdd, settings)
    note(f"in the logic's order {errors} of {checked} bits differ from those sent and prbs_chk counts "
         f"{checker_errors}; the comparators' decisions match best {order.replace('_', ' ')} "
         f"with {order_errors} (diagnosis, gates nothing)")

    # whole checked words at the word clock
    span_start, span_stop, span_words = checked_span(edges, first_word)

    # launch of the victim bits at the driver input
    out = data["v(xlane.xtx.mp)"] - data["v(xlane.xtx.mn)"]
    ckr_edges = waves.crossings(time, data["v(xlane.xtx.ckr)"], vdd / 2)
    ckr_edges = ckr_edges[(ckr_edges > span_start) & (ckr_edges < span_stop - UI)]
    if ckr_edges.size < 3:
        raise sim.SimError("the TX replica clock does not run through the checked words")
    lag = edge_lag(time, out, ckr_edges)
    word_clock = waves.crossings(time, data["v(txck1)"], vdd / 2, +1)
    word_clock = word_clock[word_clock > stimulus.tx_release]
    if word_clock.size == 0:
        raise sim.SimError("the TX word clock never rose after the reset release")
    # word k reaches the driver input within a few UI of TX word clock edge k
    estimate = (ckr_edges[0] + lag - word_clock[0]) / UI
    victim_zero, _ = victim_launch(time, out, ckr_edges, lag, sent, estimate)

    # eye at the comparator input over the checked bits
    checked_bits = np.asarray(sent[start : start + checked])
    height, width, where = comparator_eye(data, edges, checked_bits, settings)
    figures["eye_height_mv"] = round(height * 1e3, 2)
    figures["eye_width_ui"] = round(width, 3)

    # place the checked bits in the sent stream by their time on the line
    start = nearest(repeats(sent, start, checked), (where - victim_zero) / UI)
    settling = settings["settling_words"] * 16
    if start < settling:
        raise sim.SimError(f"only {start} bits were sent ahead of the checked bits, fewer than {settling}")
    note(f"{checked} bits checked, {errors} errors, sent bit {start} first")

    # aggressor edges during the checked bits
    agg = data["v(agg_txp)"] - data["v(agg_txn)"]
    agg_edges = waves.crossings(time, agg, 0.0)
    figures["aggressor_edges"] = int(np.count_nonzero((agg_edges >= where) & (agg_edges < where + checked * UI)))

    # energy per bit over whole words
    figures.update(energy_figures(data, vdd, span_start, span_stop, span_words * 16))

    # complement skew at the driver input
    if codes["pw_code"] > 0:
        tx_bits = transmitted_bits(time, out, ckr_edges, lag)
        starts = ckr_edges[:-1] + lag - 5e-12
        delta = waves.complement_skew(starts, time, out, tx_bits[:-1], tx_bits[1:], 10e-12)
        figures["driver_input_lag_ps"] = round(lag * 1e12, 1)
        figures["complement_skew_ps"] = round(delta * 1e12, 3)
    figures["pw_code"] = codes["pw_code"]
    figures["phase_code"] = codes["phase_code"]
    figures["trim_even_code"] = codes["trim_even"]
    figures["trim_odd_code"] = codes["trim_odd"]

    # aggressor timing for the model, measured at both driver inputs
    aggressor_input = data["v(agg_inp)"] - data["v(agg_inn)"]
    aggressor_zero = aggressor_launch(time, aggressor_input, stimulus.aggressor_start)
    detail = {
        "sent": [int(bit) for bit in sent],
        "start": start,
        "checked": checked,
        "aggressor_bits": [int(bit) for bit in aggressor_bits],
        "aggressor_delay_s": aggressor_zero - victim_zero,
        "comparator_order": order,
        "logic_start": logic_start,
        "eye_start_s": where,
        "victim_bit0_s": victim_zero,
        "aggressor_bit0_s": aggressor_zero,
    }
    return figures, detail


# 44 to 46 bits are sent ahead of the first checked bit, so 11 words is the shortest run.
# With a 0.8 ns tail the last word clock edge came 0.07 to 0.16 ns before the end at the
# three corners, so the tail is 0.2 ns longer to keep that edge inside when the clocks move.
SETTINGS = {
    "words": 11,
    "checked_words": 8,
    "settling_words": 2,
    "first_edge": 40e-12,
    "tx_release_periods": 2,
    "rx_release": 0.9e-9,
    "word_delay": 300e-12,
    # words are read at the word clock edge, where the logic takes them; rx_demux8's outputs
    # change 440 to 530 ps after it in rx_back_tb.sp at the three corners
    "sample_delay": 0.0,
    "tail": 1.0e-9,
}


def run_lane(corner, workdir, codes, random_start=None, settings=None, keep_raw=True, behavioural=(), wirescale=1,
             solver=GEAR):
    settings = dict(SETTINGS, **(settings or {}))
    codes = check_codes(codes)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = sim.corners()[corner]["vdd"]

    # words run past the end of the simulation, so every received bit has its sent twin
    stimulus_words = prbs.words(prbs.prbs(7, (settings["words"] + 4) * 16))
    tx_release = settings["first_edge"] + settings["tx_release_periods"] * PERIOD + UI
    stop = tx_release + settings["words"] * WORD + settings["tail"]
    stimulus = Stimulus(
        stimulus_words, settings["first_edge"], tx_release, settings["rx_release"],
        settings["word_delay"], stop,
    )
    sent = stimulus_words.reshape(-1)
    aggressor_bits = prbs.prbs(15, int(stop / UI) + 4, seed=AGGRESSOR_SEED)

    header = sim.header_path(corner, workdir)
    netlist = netlist_path(workdir, behavioural)
    deck = workdir / "lane.sp"
    deck.write_text(build_deck(header, netlist, codes, stimulus, aggressor_bits, random_start, wirescale, solver))
    note(f"running the lane at {corner}, {settings['words']} words, codes {codes}, wire loads x{wirescale}, "
         f"{solver[0]} at {solver[1]:g} ps")
    started = clock.process_time()
    log, cpu = sim.run(deck, workdir, raw="lane.raw")
    note(f"ngspice done after {cpu:.0f} CPU seconds, measuring")
    data = sim.read_raw(workdir / "lane.raw")
    figures, detail = measure(data, stimulus, sent, vdd, codes, settings, aggressor_bits, workdir)
    figures["cpu_seconds"] = round(cpu + clock.process_time() - started, 1)
    if not keep_raw:
        (workdir / "lane.raw").unlink()
    return figures, detail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpel.lane")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--pw", type=int, required=True, help="tx_pwm code, 0 to 31")
    parser.add_argument("--phase", type=int, required=True, help="rx_sdelay code, 0 to 63")
    parser.add_argument("--trim-even", type=int, required=True, help="trim of the even comparator, 0 to 63")
    parser.add_argument("--trim-odd", type=int, required=True, help="trim of the odd comparator, 0 to 63")
    parser.add_argument("--random-start", type=int, default=None, help="seed of random divider start states")
    parser.add_argument(
        "--behavioural", nargs="?", const="all", default="",
        help="behavioural stand-ins for all leaves or a comma-separated list, for bench work only",
    )
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "lane" / args.corner)
    codes = {"pw_code": args.pw, "phase_code": args.phase, "trim_even": args.trim_even, "trim_odd": args.trim_odd}
    stand_ins = leaf_cells() if args.behavioural == "all" else [c for c in args.behavioural.split(",") if c]
    figures, detail = run_lane(args.corner, workdir, codes, args.random_start, behavioural=stand_ins)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
