"""Complement responses through the transmitter"""

import sys
import time as clock
from pathlib import Path

import numpy as np

from farpel import lane, pwm, sim, waves

UI = pwm.UI

# Line bits of one slot, UI 0 first. Each slot carries one complement of a one (UI 3)
# and one of a zero (UI 9), six UIs apart and between toggles, so that a slot's pad
# waveform less that of a code-0 slot is the response to one complement at a time.
PATTERN = (1, 0, 1, 1, 0, 1, 0, 1, 0, 0, 1, 0)
COMPLEMENTS = (3, 9)
CLEAN_TOGGLES = (6, 7)

# The first code-0 slot takes the start-up, the second is the reference.
CODES = (0, 8, 11, 14, 17, 20, 23, 26, 29, 31)
REFERENCE_SLOT = 1

# pad response kept from the data edge on
RESPONSE_LENGTH = 5.5 * UI
RESPONSE_GRID = 1e-12

# the last slot's second complement needs its whole response inside the run
TAIL = RESPONSE_LENGTH - (len(PATTERN) - COMPLEMENTS[-1]) * UI + 20e-12


class ComplementError(ValueError):
    pass


def note(text):
    print(f"[complement] {text}", file=sys.stderr, flush=True)


def slot_codes():
    return [0] + list(CODES)


def build_deck(header, netlist):
    return pwm.build_deck(header, netlist, slot_codes(), PATTERN, pwm.lane_far_end(), saves=("v(rxp)", "v(rxn)"),
                          tail=TAIL)


def toggles():
    return [k for k in range(len(PATTERN)) if PATTERN[k] != PATTERN[k - 1]]


def analyse(data, vdd):
    """Equivalent width at the driver input and pad response of every complement, against the reference slot."""
    time = data["time"]
    codes = slot_codes()
    drive = data["v(outp)"] - data["v(outn)"]
    pads = data["v(rxp)"] - data["v(rxn)"]
    edges = pwm.ui_edges(time, data["v(ck8)"], vdd, len(codes), PATTERN)
    crossings = waves.crossings(time, drive, 0.0)
    directed = {1: waves.crossings(time, drive, 0.0, -1), 0: waves.crossings(time, drive, 0.0, +1)}
    lag = pwm.edge_lag(edges[REFERENCE_SLOT, toggles()], crossings)

    def delay(slot):
        return float(np.mean([pwm.nearest(crossings, edges[slot, k] + lag, 10e-12) - edges[slot, k]
                              for k in CLEAN_TOGGLES]))

    # bits late in every UI of the reference slot
    for k, bit in enumerate(PATTERN):
        value = np.interp(edges[REFERENCE_SLOT, k] + lag + 0.85 * UI, time, drive)
        if (value > 0) != bool(bit):
            raise ComplementError(f"reference slot, UI {k}: the driver input carries {int(value > 0)}, pattern {bit}")

    reference = delay(REFERENCE_SLOT)
    grid = np.arange(0.0, RESPONSE_LENGTH, RESPONSE_GRID)
    rows = []
    for slot, code in enumerate(codes):
        if slot <= REFERENCE_SLOT:
            continue
        own = delay(slot)
        shift = edges[slot, 0] - edges[REFERENCE_SLOT, 0] + own - reference
        widths, responses, bases, starts = [], [], [], []
        for k in COMPLEMENTS:
            bit = PATTERN[k]
            edge = edges[slot, k] + own
            found = directed[bit]
            found = found[(found > edge - 5e-12) & (found < edge + 0.9 * UI)]
            if found.size:
                starts.append(found[0] - edge)
            start, stop = edge - 0.35 * UI, edges[slot, k + 1] + own + 0.5 * UI
            widths.append(pwm.equivalent_width(time, drive, start, stop, vdd, -vdd, shift=shift, bit=bit))
            responses.append(np.interp(edge + grid, time, pads))
            bases.append(np.interp(edge - shift + grid, time, pads))
        rows.append({
            "code": code,
            "toggle_delay_s": own,
            "width_s": float(np.mean(widths)),
            "widths_s": widths,
            "delta_s": float(np.mean(starts)) if len(starts) == len(COMPLEMENTS) else None,
            "pad_v": responses,
            "base_pad_v": bases,
        })
    return {"lag_s": lag, "reference_delay_s": reference, "time_s": grid, "rows": rows}


def measure(corner, workdir, header=None, netlist=None):
    """Pad responses of the complements of CODES, through tx_pwm, tx_mux2, tx_driver, route and rx_term."""
    started = clock.process_time()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(header) if header else sim.header_path(corner, workdir)
    netlist = Path(netlist) if netlist else lane.netlist_path(workdir)
    vdd = sim.corners()[corner]["vdd"]
    note(f"{corner}: codes {', '.join(str(code) for code in CODES)} in one run")
    deck = workdir / "complement.sp"
    deck.write_text(build_deck(header, netlist))
    _, cpu = sim.run(deck, workdir, raw="complement.raw")
    data = sim.read_raw(workdir / "complement.raw")
    result = analyse(data, vdd)
    (workdir / "complement.raw").unlink()

    # equivalent widths of every code, between the measured ones
    measured = [0] + [row["code"] for row in result["rows"]]
    widths = [0.0] + [row["width_s"] for row in result["rows"]]
    if np.any(np.diff(widths) <= 0):
        raise ComplementError(f"the equivalent widths do not rise with the code: {widths}")
    result["codes"] = measured
    result["c_s"] = np.interp(np.arange(32), measured, widths)
    deltas = [row["delta_s"] for row in result["rows"] if row["delta_s"] is not None]
    if not deltas:
        raise ComplementError("no complement crosses the driver input, so Delta has no edge to compare")
    result["delta_s"] = float(np.mean(deltas))
    result["latency_s"] = result["reference_delay_s"]
    result["cpu_seconds"] = round(cpu + clock.process_time() - started, 1)
    return result
