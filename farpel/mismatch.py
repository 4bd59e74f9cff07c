"""Comparator and termination offsets of the model from one short mismatch run"""

import argparse
import json
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from farpel import lane, sim
from farpel.offset import seed_cells
from farpel.tables import LINE_OHMS, PERIOD, TERM_OUT_OHMS, comparator_clock, deck_head, trim_pins

ROOT = sim.ROOT
SEEDS = tuple(range(1, 21))
CODES = (31, 32)
PAD_F = 150e-15
OUTPUT_F = 1.5e-15

# The run starts from zero with the supplies up. An operating point of the 42 comparators
# took gmin stepping, and source stepping at ss: even with the SR latches guided by
# nodesets, 643 Newton iterations at tt and 2385 at ff, about 50 and 150 CPU seconds. The
# first two clock periods settle the comparators and decide nothing: the trim bias, which
# starts at zero, is then within 2.5 mV of where the clock holds it (20 mV after one).
SETTLE_PERIODS = 2

# Successive approximation. From the third period on, the input starts at zero and moves
# by FIRST_STEP_V, FIRST_STEP_V / 2, ... against each decision. The threshold lies between
# the highest input decided low and the lowest decided high, and is taken as the middle
# of that bracket. Seven decisions from 16 mV test inputs up to 31.5 mV either way, which
# covers an offset of 4 sigma at ss (4 x 6.3 mV) plus a matched threshold of up to 3 mV at
# code 31 or 32, and end within 0.25 mV of the threshold. That is a twentieth of the
# offset sigma and a sixth of the smallest trim step (1.54 mV at ff); it adds about
# 0.15 mV rms to a seed's threshold, well under 1 % of the variance of the offsets and
# carry errors.
FIRST_STEP_V = 16e-3
DECISIONS = 7

# The input moves in a window of the precharge phase, after the SR latch has taken the
# decision of the evaluation before it. A decision is read from q inside the window, and
# the input it was made on just before the clock edge.
WINDOW = (95e-12, 110e-12)
READ_DECISION = 100e-12
READ_INPUT = 20e-12
# a decision counts only with q within this share of vdd of a rail
RAIL_SHARE = 0.15
# Maximum time step of the run. Against runs at 0.5 ps (5 seeds, 0.06 mV searches, tt), a
# 2 ps step moved single thresholds by up to 0.6 mV and 1.5 ps by up to 0.4 mV, most of
# them by about 0.1 mV; 1 ps takes about 40 % more time points than 1.5 ps.
MAX_STEP = 1.5e-12


class MismatchError(RuntimeError):
    pass


def note(text):
    print(f"[mismatch] {text}", file=sys.stderr, flush=True)


def reach(first=FIRST_STEP_V, decisions=DECISIONS):
    """Largest input the search tests: the sum of the steps ahead of its last decision."""
    return first * (2 - 0.5 ** (decisions - 2))


def resolution(first=FIRST_STEP_V, decisions=DECISIONS):
    """Half the width of the last bracket, the most by which the middle of it can miss the threshold."""
    return first * 0.5 ** (decisions - 1)


def stop_time(decisions=DECISIONS):
    """The run ends just after the last decision is read."""
    return (SETTLE_PERIODS + decisions - 1) * PERIOD + READ_DECISION + 2e-12


def copy_names(seeds=SEEDS):
    """(name, cell, code) of every comparator copy: the matched pair first, then each seed's pair."""
    names = [(f"m{code}", "rx_cmp", code) for code in CODES]
    for seed in seeds:
        names += [(f"s{seed}c{code}", f"rx_cmp_s{seed}e", code) for code in CODES]
    return names


def term_names(seeds=SEEDS):
    """(name, cell) of every termination copy: the matched one first."""
    return [("m", "rx_term")] + [(f"s{seed}", f"rx_term_s{seed}") for seed in seeds]


def build_deck(header, netlist, vdd, seeds=SEEDS, first=FIRST_STEP_V, decisions=DECISIONS, max_step=MAX_STEP):
    """One transient: every seed's termination at rest and its even comparator searched at codes 31 and 32."""
    text = sim.netlist_text(netlist)
    cells = "\n\n".join(seed_cells(text, seed)[0] for seed in seeds)
    lines = deck_head(f"mismatch, seeds {seeds[0]} to {seeds[-1]}", header, netlist)
    lines += ["", "* mismatched copies: every device with its own delvtrand", cells, ""]
    lines += [
        "* terminations on, calibration short off",
        "Vten term_en 0 {vdd}",
        "Vtenb term_enb 0 0",
        "Vcal cal 0 0",
        "Vcalb cal_b 0 {vdd}",
        "Vcm cm 0 {vdd/2}",
    ]
    lines += comparator_clock(vdd)
    lines += [
        "",
        f"* after each decision the input moves by {first * 1e3:g} mV, {first * 500:g} mV, ... against",
        "* the sign of q, during a window in the precharge phase. The window is a raised",
        "* cosine of unit area, smooth at both ends, so that the integration takes its",
        "* area whatever steps it picks.",
        f".param period={PERIOD:.5e} cm={vdd / 2}",
        f".func sar_step(q) {{-{first:g}*pow(0.5,floor(time/period)-{SETTLE_PERIODS})"
        f"*u(time-{SETTLE_PERIODS}*period)*tanh(40*(q-vdd/2))}}",
        f".param wstart={WINDOW[0]:.4e} wlength={WINDOW[1] - WINDOW[0]:.4e}",
        ".func phase() {time-period*floor(time/period)}",
        ".func sar_window() {u(phase()-wstart)*u(wstart+wlength-phase())"
        "*(1-cos(6.283185307*(phase()-wstart)/wlength))/wlength}",
    ]

    # terminations: both pads at vdd/2 behind the line's DC resistance, outputs open
    for name, cell in term_names(seeds):
        lines += [
            "",
            f"* termination {name}",
            f"Rtp_{name} cm pp_{name} {LINE_OHMS}",
            f"Rtn_{name} cm pn_{name} {LINE_OHMS}",
            f"Cpp_{name} pp_{name} 0 {PAD_F:.3e}",
            f"Cpn_{name} pn_{name} 0 {PAD_F:.3e}",
            f"Xterm_{name} pp_{name} pn_{name} term_en term_enb cal cal_b tp_{name} tn_{name} vdd 0 {cell}",
        ]

    # comparators: a searching source behind the termination's output resistance
    for name, cell, code in copy_names(seeds):
        lines += [
            "",
            f"* comparator {name}",
            f"Cacc_{name} acc_{name} 0 1p",
            f"Racc_{name} acc_{name} 0 1e12",
            f"Bacc_{name} 0 acc_{name} i=1p*sar_step(v(q_{name}))*sar_window()",
            f"Bp_{name} sp_{name} 0 v={{cm}}+v(acc_{name})/2",
            f"Bn_{name} sn_{name} 0 v={{cm}}-v(acc_{name})/2",
            f"Rp_{name} sp_{name} inp_{name} {TERM_OUT_OHMS}",
            f"Rn_{name} sn_{name} inn_{name} {TERM_OUT_OHMS}",
            f"Xck_{name} ck_src ck_{name} vdd clock_inv",
            f"X_{name} inp_{name} inn_{name} ck_{name} {trim_pins(code)} q_{name} qb_{name} vdd 0 {cell}",
            f"Cq_{name} q_{name} 0 {OUTPUT_F:.3e}",
            f"Cqb_{name} qb_{name} 0 {OUTPUT_F:.3e}",
        ]

    names = [name for name, _, _ in copy_names(seeds)]
    saves = [f"v(ck_{names[0]})"] + [f"v(acc_{name}) v(q_{name})" for name in names]
    saves += [f"v(tp_{name}) v(tn_{name})" for name, _ in term_names(seeds)]
    lines += [
        "",
        "* no operating point: the run starts from zero with the supplies up, and the first",
        f"* {SETTLE_PERIODS} clock periods settle it",
        ".options method=gear",
        f".save {' '.join(saves)}",
        f".tran 2p {stop_time(decisions):.5e} 0 {max_step:.3e} uic",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bracket(inputs, decisions):
    """The highest input decided low and the lowest decided high, or None on a side with no such input."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    low = float(inputs[~decisions].max()) if (~decisions).any() else None
    high = float(inputs[decisions].min()) if decisions.any() else None
    return low, high


def search_result(time, acc, q, vdd, first=FIRST_STEP_V, decisions=DECISIONS, name="comparator"):
    """Threshold of one comparator from its inputs and decisions, with the search checked.

    Every decision must sit at a rail when it is read, and the decisions must not all
    point one way, which would leave the threshold at or beyond the end of the range.
    The inputs decided low must all lie below those decided high, and the bracket
    between them must have closed to the search's resolution.
    """
    if time[-1] < stop_time(decisions) - 1e-12:
        raise MismatchError(f"{name}: the run ended at {time[-1] * 1e12:.1f} ps, before the last decision")
    periods = np.arange(SETTLE_PERIODS, SETTLE_PERIODS + decisions) * PERIOD
    levels = np.interp(periods + READ_DECISION, time, q)
    unresolved = np.abs(levels - vdd / 2) < (0.5 - RAIL_SHARE) * vdd
    if unresolved.any():
        raise MismatchError(f"{name}: decisions {np.nonzero(unresolved)[0].tolist()} were not at a rail when read")
    high = levels > vdd / 2
    inputs = np.interp(periods + READ_INPUT, time, acc)
    below, above = bracket(inputs, high)
    if below is None or above is None:
        raise MismatchError(f"{name}: every decision was {'high' if high[0] else 'low'}, so the threshold lies "
                            f"at or beyond the {reach(first, decisions) * 1e3:.2f} mV reach of the search")
    if below >= above:
        raise MismatchError(f"{name}: an input of {below * 1e3:.3f} mV was decided low and one of "
                            f"{above * 1e3:.3f} mV high")
    if above - below > 2.5 * resolution(first, decisions):
        raise MismatchError(f"{name}: the search closed to {(above - below) * 1e3:.3f} mV, not to "
                            f"{2 * resolution(first, decisions) * 1e3:.3f} mV")
    return (below + above) / 2, (above - below) / 2, [int(flag) for flag in high]


def from_raw(data, vdd, seeds=SEEDS, first=FIRST_STEP_V, decisions=DECISIONS):
    """Thresholds at codes 31 and 32 and termination outputs of the matched copies and every seed."""
    time = data["time"]
    needed = [f"v({kind}_{name})" for name, _, _ in copy_names(seeds) for kind in ("acc", "q")]
    needed += [f"v(t{side}_{name})" for name, _ in term_names(seeds) for side in "pn"]
    missing = [name for name in needed if name not in data]
    if missing:
        raise MismatchError(f"the run has no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    thresholds, halves, decisions_of = {}, {}, {}
    for name, _, _ in copy_names(seeds):
        thresholds[name], halves[name], decisions_of[name] = search_result(
            time, data[f"v(acc_{name})"], data[f"v(q_{name})"], vdd, first, decisions, name)

    # the terminations have no moving input, so their outputs hold the operating point;
    # the last tenth of the run shows that they do
    keep = time >= 0.9 * time[-1]
    terms = {}
    for name, _ in term_names(seeds):
        out = data[f"v(tp_{name})"] - data[f"v(tn_{name})"]
        if np.ptp(out[keep]) > 50e-6:
            raise MismatchError(f"termination {name}: the output difference moves by "
                                f"{np.ptp(out[keep]) * 1e6:.0f} uV at rest")
        terms[name] = float(np.mean(out[keep]))

    return {
        "seeds": list(seeds),
        "codes": list(CODES),
        "matched_threshold_v": {str(code): thresholds[f"m{code}"] for code in CODES},
        "threshold_v": {str(code): [thresholds[f"s{seed}c{code}"] for seed in seeds] for code in CODES},
        "matched_term_v": terms["m"],
        "term_v": [terms[f"s{seed}"] for seed in seeds],
        "decisions": decisions_of,
        "first_step_v": first,
        "search_decisions": decisions,
        "reach_v": reach(first, decisions),
        "resolution_v": resolution(first, decisions),
        "bracket_worst_v": max(halves.values()),
    }


def measure(corner, workdir, header=None, netlist=None, seeds=SEEDS):
    """Run the deck at one corner and return the thresholds and termination outputs."""
    started = clock.process_time()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(header or sim.header_path(corner, workdir))
    netlist = Path(netlist or lane.netlist_path(workdir))
    vdd = sim.corners()[corner]["vdd"]
    deck = workdir / "mismatch.sp"
    deck.write_text(build_deck(header, netlist, vdd, seeds))
    note(f"{len(seeds)} seeds at {corner}, {DECISIONS} decisions from {FIRST_STEP_V * 1e3:g} mV")
    _, cpu = sim.run(deck, workdir, raw="mismatch.raw")
    result = from_raw(sim.read_raw(workdir / "mismatch.raw"), vdd, seeds)
    result["corner"] = corner
    result["ngspice_cpu_seconds"] = round(cpu, 1)
    result["cpu_seconds"] = round(cpu + clock.process_time() - started, 1)
    return result


def main(argv=None):
    from farpel import tables

    parser = argparse.ArgumentParser(prog="farpel.mismatch")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "mismatch" / args.corner).resolve()
    result = measure(args.corner, workdir)
    (workdir / "mismatch.json").write_text(json.dumps(result, indent=1))
    table = tables.offset_table(result)
    printed = {
        "seeds": table["seeds"],
        "sigma_cmp_mv": round(table["sigma_cmp_v"] * 1e3, 3),
        "sigma_carry_mv": round(table["sigma_carry_v"] * 1e3, 3),
        "sigma_term_mv": round(table["sigma_term_v"] * 1e3, 3),
        "mean_carry_error_mv": round(float(np.mean(table["carry_error_v"])) * 1e3, 3),
        "carry_worst_mv": round(table["carry_worst_v"] * 1e3, 3),
        "matched_threshold_31_mv": round(result["matched_threshold_v"]["31"] * 1e3, 3),
        "matched_threshold_32_mv": round(result["matched_threshold_v"]["32"] * 1e3, 3),
        "matched_term_mv": round(result["matched_term_v"] * 1e3, 4),
        "resolution_mv": round(result["resolution_v"] * 1e3, 4),
        "reach_mv": round(result["reach_v"] * 1e3, 3),
        "threshold_worst_mv": round(max(abs(value) for code in CODES
                                        for value in result["threshold_v"][str(code)]) * 1e3, 3),
        "cpu_seconds": result["cpu_seconds"],
    }
    for name, value in printed.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
