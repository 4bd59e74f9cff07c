"""Sampling delay against code"""

import argparse
import json
import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from farpel import lane, sim, waves

ROOT = sim.ROOT
PERIOD = 125e-12
UI = PERIOD / 2
CODES = 64
SPINE_TAPS = 8
SETTLE = 60e-12
CODE_EDGE = 20e-12
MARGIN = 15e-12
START = 1.2e-9
PROBE_RUN = 1.8e-9
LEVEL = ("0", "{vdd}")

# Stage nodes of each line, odd so that all of them rise with ck, closer at the head
# where the binary loads sit.
PROBES = (3, 5, 9, 13, 17, 21, 25, 29, 33, 39)

# The model tables simulate only these codes, which hold every binary step of the first
# and last segments and two codes of the middle one, and fit_codes fills in the rest.
# At tt and ss this took 25 to 28 % of the full sweep's CPU, and the filled-in delays
# lay within 0.3 ps of the full sweep.
TABLE_CODES = (0, 1, 2, 3, 32, 35, 60, 61, 62, 63)
# simulated beside the table codes but kept out of the fit, one inside each unmeasured stretch
HELD_OUT_CODES = (17, 46)

# largest misfit at a simulated code before the fill-in is refused
FIT_LIMIT = 1e-12


def note(text):
    print(f"[sdelay] {text}", file=sys.stderr, flush=True)


class MeasureError(sim.SimError):
    pass


# deck

def code_sources(schedule):
    """The six code pins through one-fin inverters; schedule is a list of (time, code), the first at 0.

    The sources carry the complement, because the pin inverter flips it.
    """
    lines = []
    for bit in range(6):
        level = schedule[0][1] >> bit & 1
        points = [f"0 {LEVEL[1 - level]}"]
        for when, code in schedule[1:]:
            new = code >> bit & 1
            if new != level:
                points.append(f"{when - CODE_EDGE / 2:.4e} {LEVEL[1 - level]}")
                points.append(f"{when + CODE_EDGE / 2:.4e} {LEVEL[1 - new]}")
                level = new
        lines.append(f"Vcode{bit} ncode{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Ncode{bit}n code{bit} ncode{bit} 0 0 nmos_lvt l=20n nfin=1")
        lines.append(f"Ncode{bit}p code{bit} ncode{bit} vdd vdd pmos_lvt l=20n nfin=1")
    return lines


def spine(prefix, source):
    """Eight sections of 10 ohm and 3 fF as in clock.sp; taps 1 to 7 carry input-stage copies."""
    lines = []
    previous = source
    for tap in range(1, SPINE_TAPS + 1):
        node = f"{prefix}{tap}"
        lines.append(f"R{node} {previous} {node} {{10*rspread}}")
        lines.append(f"C{node} {node} 0 {{3f*cspread}}")
        previous = node
    for tap in range(1, SPINE_TAPS):
        lines += input_stage(f"{prefix}{tap}", f"{prefix}in{tap}")
    return lines


def input_stage(tap, name):
    """A copy of the rx_sdelay input inverter and the first stage it drives."""
    return [
        f"N{name}n {name} {tap} 0 0 nmos_lvt l=20n nfin=2",
        f"N{name}p {name} {tap} vdd vdd pmos_lvt l=20n nfin=3",
        f"N{name}ln {name}o {name} 0 0 nmos_lvt l=20n nfin=2",
        f"N{name}lp {name}o {name} vdd vdd pmos_lvt l=20n nfin=3",
        f"C{name} {name} 0 {{0.3f*cspread}}",
        f"C{name}o {name}o 0 {{0.3f*cspread}}",
    ]


def lane_loads(ckd, ckdb):
    """What the lane hangs on ckd and ckdb: two rx_cmp, rx_clkdiv and the demultiplexer clock pins."""
    return [
        "* comparators at trim 32 on a small static input",
        "Vinp cmpp 0 {vdd/2+10m}",
        "Vinn cmpn 0 {vdd/2-10m}",
        f"Xcmpe cmpp cmpn {ckd} vdd 0 0 0 0 0 qe qeb vdd 0 rx_cmp",
        f"Xcmpo cmpp cmpn {ckdb} vdd 0 0 0 0 0 qo qob vdd 0 rx_cmp",
        "",
        "* word clock divider, reset released once the clock runs",
        f"Vrst rst_src 0 pwl(0 {{vdd}} {START / 2:.4e} {{vdd}} {START / 2 + 15e-12:.4e} 0)",
        "Rrst rst_src rst 200",
        f"Xdiv {ckd} {ckdb} rst ck4 ck4b ck2 ck2b ck1 ck1b vdd 0 rx_clkdiv",
        "",
        "* demultiplexers, with their first clock stage in place of the whole block",
        *demux_clock_stage(ckd, "dme"),
        *demux_clock_stage(ckdb, "dmo"),
        "Cck4 ck4 0 2f",
        "Cck2 ck2 0 2f",
        "Cck1 ck1 0 2f",
    ]


def demux_clock_stage(pin, name):
    return [
        f"N{name}n {name} {pin} 0 0 nmos_lvt l=20n nfin=1",
        f"N{name}p {name} {pin} vdd vdd pmos_lvt l=20n nfin=1",
        f"N{name}ln {name}o {name} 0 0 nmos_lvt l=20n nfin=1",
        f"N{name}lp {name}o {name} vdd vdd pmos_lvt l=20n nfin=1",
        f"C{name} {name} 0 {{0.15f*cspread}}",
    ]


def probe_names():
    names = ["v(tap8)", "v(tapb8)", "v(ckd)", "v(ckdb)"]
    names += [f"v(xdly.s{k})" for k in PROBES] + [f"v(xdly.sb{k})" for k in PROBES]
    return names


def build_deck(header, netlist, schedule, stop):
    vdd = "{vdd}"
    lines = [
        "farpel rx_sdelay, delay against code",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param wirescale=1",
        "",
        "* supplies",
        f"Vdd vdd 0 {vdd}",
        f"Vdly vdd_dly 0 {vdd}",
        "",
        "* 8 GHz at the clock rx_term output, 80 mV a side from 100 ohm",
        "Vsinp sinp 0 sin({vdd/2} 80m 8g 0 0 0)",
        "Vsinn sinn 0 sin({vdd/2} 80m 8g 0 0 180)",
        "Rsinp sinp inp 100",
        "Rsinn sinn inn 100",
        "Xamp inp inn ck ckb vdd 0 clk_rx_amp",
        "",
        "* spine",
        *spine("tap", "ck"),
        *spine("tapb", "ckb"),
        "",
        "* this lane's delay line on the last tap",
        *code_sources(schedule),
        "Xdly tap8 tapb8 code5 code4 code3 code2 code1 code0 ckd ckdb vdd_dly 0 rx_sdelay",
        "",
        *lane_loads("ckd", "ckdb"),
        "",
        "* The operating point of the self-biased amplifier and the gate loads of the",
        "* line fails to converge at some codes and corners, so the run starts from zero",
        "* with the supplies up, as the lane bench does, and settles before the windows.",
        ".options method=gear rshunt=1e12 klu",
        f".save {' '.join(probe_names())}",
        f".tran 1p {stop:.4e} 0 1p uic",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# edges

def next_after(edges, when):
    """First edge at or after when."""
    index = np.searchsorted(edges, when)
    if index >= edges.size:
        raise MeasureError(f"no edge after {when:.4e} s")
    return edges[index]


def chain(start, stages):
    """Follow one edge from start through each stage's rising crossings in turn; return every crossing.

    Every stage delays the edge by less than a period, so the next crossing is the same edge.
    """
    times = []
    when = start
    for edges in stages:
        following = next_after(edges, when)
        if following - when >= PERIOD:
            raise MeasureError(f"a stage took {following - when:.3e} s, more than a period")
        when = following
        times.append(when)
    return times


def switched_nodes(old, new):
    """Line nodes whose load changes between two codes.

    Code bit 0 loads node 1, bit 1 nodes 3 and 4, and thermometer segment m nodes 6 + 2m and 7 + 2m.
    """
    nodes = []
    if (old ^ new) & 1:
        nodes.append(1)
    if (old ^ new) & 2:
        nodes += [3, 4]
    low, high = sorted((old >> 2, new >> 2))
    for m in range(low + 1, high + 1):
        nodes += [6 + 2 * m, 7 + 2 * m]
    return nodes


def clear_stage(old, new):
    """Index into the probe chain that an edge must have passed before the code changes from old to new."""
    furthest = max(switched_nodes(old, new))
    for index, node in enumerate(PROBES):
        if node > furthest:
            return index
    return len(PROBES)


def rising(data, name, vdd):
    if name not in data:
        raise MeasureError(f"{name} is missing from the results")
    return waves.crossings(data["time"], data[name], vdd / 2, +1)


def line_edges(data, vdd):
    """Rising crossings of the inputs, the probed stage nodes and the outputs of both lines."""
    edges = {key: rising(data, f"v({key})", vdd) for key in ("tap8", "tapb8", "ckd", "ckdb")}
    line_a = [rising(data, f"v(xdly.s{k})", vdd) for k in PROBES] + [edges["ckd"]]
    line_b = [rising(data, f"v(xdly.sb{k})", vdd) for k in PROBES] + [edges["ckdb"]]
    falling = waves.crossings(data["time"], data["v(tap8)"], vdd / 2, -1)
    return edges, falling, line_a, line_b


def window_delays(edges, falling, line_a, line_b, change, following):
    """d_even and d_odd of the code applied at change.

    The ck edges used are those whose preceding edge in the same line entered after the
    code had settled, because a newly switched load disturbs its node for a while.
    following is (time, stage) of the next change, or None after the last code.
    """
    first_fall = next_after(falling, change + SETTLE)
    rise = next_after(edges["tap8"], first_fall)
    rise_b = next_after(edges["tapb8"], rise)
    if rise_b - rise >= PERIOD:
        raise MeasureError("ckb did not rise within a period of ck")
    times_a = chain(rise, line_a)
    times_b = chain(rise_b, line_b)
    if following is not None:
        when, stage = following
        if max(times_a[stage], times_b[stage]) > when - CODE_EDGE / 2:
            raise MeasureError(f"the code at {change:.4e} s changed under an edge still in the line")
    return times_a[-1] - rise, times_b[-1] - rise


def summary(d_even, d_odd):
    """The worst of the two lines for each row."""
    figures = {}
    steps = [np.diff(np.asarray(d, dtype=float)) for d in (d_even, d_odd)]
    if any(s.size != CODES - 1 for s in steps):
        raise MeasureError("a delay for every one of the 64 codes is needed")
    figures["reversals"] = int(max(np.count_nonzero(s <= 0) for s in steps))
    figures["range_ps"] = float(min(d[-1] - d[0] for d in (d_even, d_odd)) * 1e12)
    figures["max_step_ps"] = float(max(s.max() for s in steps) * 1e12)
    figures["min_step_ps"] = float(min(s.min() for s in steps) * 1e12)
    figures["range_ui"] = figures["range_ps"] / (UI * 1e12)
    return figures


# runs

def probe_run(corner, workdir, header, netlist):
    """Code 63 held: the phase of ck at the last tap and the longest delay of the b line."""
    vdd = sim.corners()[corner]["vdd"]
    deck = workdir / "sdelay_probe.sp"
    deck.write_text(build_deck(header, netlist, [(0.0, CODES - 1)], PROBE_RUN))
    log, cpu = sim.run(deck, workdir, raw="sdelay_probe.raw")
    data = sim.read_raw(workdir / "sdelay_probe.raw")
    edges, falling, line_a, line_b = line_edges(data, vdd)
    late = falling[falling > 0.75 * START]
    if late.size < 3:
        raise MeasureError("ck at the last tap did not settle in the probe run")
    phase = float(late[-1] % PERIOD)

    # the latest edge that leaves the b line inside the run
    passing = None
    for start in edges["tapb8"][edges["tapb8"] > 0.75 * START]:
        try:
            passing = [when - start for when in chain(start, line_b)]
        except MeasureError:
            break
    if passing is None:
        raise MeasureError("no edge left the b line in the probe run")
    return phase, passing, cpu


def schedule_for(phase, passing, codes=None):
    """Change times of the codes in turn (all 64 by default), each a whole number of periods after the last.

    A code is held until the measured edges have passed every load that the next code
    switches, judged from the b line at code 63 in the probe run.
    """
    codes = list(range(CODES)) if codes is None else list(codes)
    changes = [START + (phase - 3e-12 - START - SETTLE) % PERIOD]
    for index, code in enumerate(codes):
        stage = clear_stage(code, codes[index + 1]) if index + 1 < len(codes) else len(PROBES)
        needed = SETTLE + 3e-12 + PERIOD + passing[stage] + CODE_EDGE / 2 + MARGIN
        changes.append(changes[-1] + max(2, math.ceil(needed / PERIOD)) * PERIOD)
    schedule = [(0.0, codes[0])] + list(zip(changes[1:len(codes)], codes[1:]))
    return changes, schedule


# fill-in

def check_codes(codes):
    """The codes as a list, if they are a usable subset for fit_codes."""
    codes = [int(code) for code in codes]
    if codes != sorted(set(codes)):
        raise MeasureError(f"codes must be ascending without repeats, not {codes}")
    if not codes or codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasureError("the codes must include 0 and 63")
    known = structure(codes)[codes]
    if np.linalg.matrix_rank(known) < known.shape[1]:
        raise MeasureError(f"codes {codes} do not determine the segment delays and bit weights")
    return codes


def structure(codes):
    """Columns of the line model at all 64 codes, for a fit to the given codes.

    The thermometer part is interpolated linearly between the segments that hold one of
    the codes. The bit 0 and bit 1 weights may drift linearly along the line, and one
    more term takes both bits set together.
    """
    knots = sorted({code >> 2 for code in codes})
    rows = []
    for code in range(CODES):
        segment, bit0, bit1 = code >> 2, code & 1, code >> 1 & 1
        drift = (segment - 7.5) / 15
        row = [np.interp(segment, knots, np.eye(len(knots))[k]) for k in range(len(knots))]
        row += [bit0, bit1, bit0 * bit1, bit0 * drift, bit1 * drift]
        rows.append(row)
    return np.array(rows)


def fit_codes(codes, delays):
    """Delays at all 64 codes from those at the simulated codes, and the largest misfit there."""
    codes = check_codes(codes)
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (len(codes),):
        raise MeasureError(f"{delays.size} delays for {len(codes)} codes")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("a delay to fit is not a number")
    model = structure(codes)
    known = model[codes]
    weights = np.linalg.lstsq(known, delays, rcond=None)[0]
    misfit = float(np.abs(known @ weights - delays).max())
    return model @ weights, misfit


def check_held_out(codes, delays, held_codes, held_delays, limit=FIT_LIMIT):
    """Largest miss of the fit to codes at measured codes it was not given.

    A misfit at the fitted codes cannot show a segment that departs from the straight
    line between the knots, so the fill-in is refused when any held-out code misses by
    more than limit.
    """
    codes = check_codes(codes)
    held_codes = [int(code) for code in held_codes]
    held_delays = np.asarray(held_delays, dtype=float)
    if not held_codes:
        raise MeasureError("no held-out codes to check the fit against")
    if held_delays.shape != (len(held_codes),):
        raise MeasureError(f"{held_delays.size} delays for {len(held_codes)} held-out codes")
    if not (np.all(np.isfinite(held_delays)) and np.all(np.isfinite(np.asarray(delays, dtype=float)))):
        raise MeasureError("a fitted or held-out delay is not a number")
    if len(set(held_codes)) != len(held_codes) or not all(0 <= code < CODES for code in held_codes):
        raise MeasureError(f"held-out codes must be distinct codes 0 to 63, not {held_codes}")
    if set(held_codes) & set(codes):
        raise MeasureError(f"codes {sorted(set(held_codes) & set(codes))} are both fitted and held out")

    # compare the fill-in with each held-out code
    table, _ = fit_codes(codes, delays)
    misses = table[held_codes] - held_delays
    worst = int(np.argmax(np.abs(misses)))
    if abs(misses[worst]) > limit:
        raise MeasureError(
            f"the fill-in misses held-out code {held_codes[worst]} by {misses[worst] * 1e12:+.2f} ps"
        )
    return float(abs(misses[worst]))


def measure(corner, workdir, header=None, netlist=None, codes=None, held_out=HELD_OUT_CODES):
    """d_even and d_odd at every code, simulated at each code or, given codes, fitted from those.

    A fit is checked against the held-out codes, simulated in the same ramp.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(header) if header else sim.header_path(corner, workdir)
    netlist = Path(netlist) if netlist else lane.netlist_path(workdir)
    vdd = sim.corners()[corner]["vdd"]
    sweep = codes is None
    fitted = None if sweep else check_codes(codes)
    held_out = [] if sweep else sorted(int(code) for code in held_out)
    codes = list(range(CODES)) if sweep else sorted(set(fitted) | set(held_out))
    started = clock.process_time()

    # find the clock phase and the longest delay
    note(f"probe run at {corner}, code 63 held")
    phase, passing, cpu_probe = probe_run(corner, workdir, header, netlist)
    changes, schedule = schedule_for(phase, passing, codes)
    note(f"ck falls at {phase * 1e12:.1f} ps in each period, b line at code 63 {passing[-1] * 1e12:.1f} ps")

    # step through the codes in one transient
    stop = changes[-1]
    deck = workdir / "sdelay.sp"
    deck.write_text(build_deck(header, netlist, schedule, stop))
    note(f"ramp run of {stop * 1e9:.2f} ns over {len(codes)} codes")
    log, cpu_ramp = sim.run(deck, workdir, raw="sdelay.raw")
    data = sim.read_raw(workdir / "sdelay.raw")

    # read the delays
    edges, falling, line_a, line_b = line_edges(data, vdd)
    d_even, d_odd = [], []
    for index, code in enumerate(codes):
        following = None
        if index + 1 < len(codes):
            following = (changes[index + 1], clear_stage(code, codes[index + 1]))
        even, odd = window_delays(edges, falling, line_a, line_b, changes[index], following)
        d_even.append(even)
        d_odd.append(odd)
    (workdir / "sdelay.raw").unlink()
    (workdir / "sdelay_probe.raw").unlink()

    if sweep:
        figures = summary(d_even, d_odd)
        figures["d_even_s"] = [float(d) for d in d_even]
        figures["d_odd_s"] = [float(d) for d in d_odd]
    else:
        # fill in the table, leaving out the bench rows
        index = {code: position for position, code in enumerate(codes)}
        fit_even = [d_even[index[code]] for code in fitted]
        fit_odd = [d_odd[index[code]] for code in fitted]
        even_table, even_misfit = fit_codes(fitted, fit_even)
        odd_table, odd_misfit = fit_codes(fitted, fit_odd)
        misfit = max(even_misfit, odd_misfit)
        note(f"fit over {len(fitted)} codes, largest misfit {misfit * 1e12:.3f} ps")
        if misfit > FIT_LIMIT:
            raise MeasureError(f"the line model misses a simulated code by {misfit * 1e12:.2f} ps")

        # check the fill-in at the held-out codes
        held_miss = 0.0
        if held_out:
            held_miss = max(
                check_held_out(fitted, fit_even, held_out, [d_even[index[code]] for code in held_out]),
                check_held_out(fitted, fit_odd, held_out, [d_odd[index[code]] for code in held_out]),
            )
            note(f"fill-in misses held-out codes {held_out} by at most {held_miss * 1e12:.3f} ps")
        figures = {
            "d_even_s": [float(d) for d in even_table],
            "d_odd_s": [float(d) for d in odd_table],
            "measured_codes": fitted,
            "measured_even_s": [float(d) for d in fit_even],
            "measured_odd_s": [float(d) for d in fit_odd],
            "fit_misfit_ps": round(misfit * 1e12, 3),
            "held_out_codes": held_out,
            "held_out_miss_ps": round(held_miss * 1e12, 3),
        }
    figures["simulated_ns"] = round(stop * 1e9, 2)
    figures["cpu_seconds"] = round(cpu_probe + cpu_ramp + clock.process_time() - started, 1)
    (workdir / "sdelay.json").write_text(json.dumps(figures, indent=1))
    return figures


def parse_codes(text):
    if text == "table":
        return list(TABLE_CODES)
    try:
        return [int(code) for code in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of codes: {text}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpel.sdelay")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", type=parse_codes,
                        help="simulate only these codes (comma separated, or 'table' for TABLE_CODES) and fit the rest")
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "sdelay" / args.corner)
    try:
        figures = measure(args.corner, workdir, codes=args.codes)
    except sim.SimError as error:
        print(f"sdelay bench failed: {error}", file=sys.stderr)
        return 1

    # print the table, then the rows
    simulated = set(figures.get("measured_codes", range(CODES)))
    for code, (even, odd) in enumerate(zip(figures["d_even_s"], figures["d_odd_s"])):
        mark = "" if code in simulated else " (fitted)"
        print(f"code {code:2d}: d_even {even * 1e12:7.2f} ps, d_odd {odd * 1e12:7.2f} ps{mark}")
    names = ("reversals", "range_ps", "max_step_ps", "min_step_ps", "range_ui")
    if args.codes is not None:
        names = ("fit_misfit_ps",)
    for name in (*names, "simulated_ns", "cpu_seconds"):
        value = figures[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
