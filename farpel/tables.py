"""Block tables of the lane model"""

import argparse
import concurrent.futures
import importlib
import json
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from farpel import complement as complements, digest, lane, pwm, sim, waves

ROOT = sim.ROOT
UI = 62.5e-12
PERIOD = 2 * UI

# the driver's 60 ohm and the route's 123 ohm at DC, per side
LINE_OHMS = 183.0
# rx_term output resistance seen by the comparator inputs
TERM_OUT_OHMS = 75.0

STEP_START = 100e-12
STEP_LENGTH = 1.5e-9
STEP_GRID = 0.5e-12
TABLE_GRID = 1e-12
DATA_EDGE = 12e-12
SOURCE_CURRENT = 0.5e-3
SOURCE_EDGE = 5e-12

TRIM_CODES = (0, 1, 2, 4, 8, 16, 31, 32, 33, 48, 63)
SAR_PERIODS = 14
APERTURE_OFFSETS = np.arange(-8e-12, 33e-12, 1e-12)
APERTURE_SWING = 0.1
# the comparator clock pin rises about this long after the source edge starts
CLOCK_PIN_DELAY = 8e-12


class TableError(RuntimeError):
    pass


def note(text):
    print(f"[tables] {text}", file=sys.stderr, flush=True)


def deck_head(title, header, netlist, extra=()):
    lines = [f"farpel tables, {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in extra]
    lines += [".param wirescale=1", "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}"]
    return lines


def levels_pwl(times, values, edge):
    """PWL of a waveform that ramps to values[i] over `edge` from times[i]."""
    points = [(0.0, values[0])]
    for when, value in zip(times[1:], values[1:]):
        points.append((when, points[-1][1]))
        points.append((when + edge, value))
    return " ".join(f"{t:.5e} {v:.6g}" for t, v in points)


def trim_pins(code):
    return " ".join("hi" if (code >> bit) & 1 else "0" for bit in reversed(range(6)))


# driver and route

def step_deck(header, netlist, stepping, vdd):
    """Victim or aggressor driver steps up and back down, the other pair holds low."""
    rise = STEP_START
    fall = STEP_START + STEP_LENGTH
    stop = fall + STEP_LENGTH
    lines = deck_head(f"{stepping} step through driver and route", header, netlist,
                      [ROOT / "channel" / "route.sp"])
    lines += [
        "",
        "* enables",
        "Voe oe 0 {vdd}",
        "Voeb oeb 0 0",
        "Vten term_en 0 {vdd}",
        "Vtenb term_enb 0 0",
        "Vcal cal 0 0",
        "Vcalb cal_b 0 {vdd}",
    ]
    moving = f"pwl(0 0 {rise:.5e} 0 {rise + DATA_EDGE:.5e} {vdd} {fall:.5e} {vdd} {fall + DATA_EDGE:.5e} 0)"
    moving_b = f"pwl(0 {vdd} {rise:.5e} {vdd} {rise + DATA_EDGE:.5e} 0 {fall:.5e} 0 {fall + DATA_EDGE:.5e} {vdd})"
    still, still_b = "dc 0", "dc {vdd}"
    victim = (moving, moving_b) if stepping == "victim" else (still, still_b)
    aggressor = (moving, moving_b) if stepping == "aggressor" else (still, still_b)
    lines += [
        "",
        "* driver inputs from 100 ohm with 12 ps edges, as the lane bench drives its aggressor",
        f"Vinp inp_src 0 {victim[0]}",
        f"Vinn inn_src 0 {victim[1]}",
        f"Vagp agp_src 0 {aggressor[0]}",
        f"Vagn agn_src 0 {aggressor[1]}",
        "Rinp inp_src inp 100",
        "Rinn inn_src inn 100",
        "Ragp agp_src agp 100",
        "Ragn agn_src agn 100",
        "",
        "* drivers, route, terminations",
        "Xdrv inp inn oe oeb txp txn vdd 0 tx_driver",
        "Xadrv agp agn oe oeb atxp atxn vdd 0 tx_driver",
        "Xroute txp txn atxp atxn rxp rxn arxp arxn route_lane",
        "Xterm rxp rxn term_en term_enb cal cal_b tp tn vdd 0 rx_term",
        "Xaterm arxp arxn term_en term_enb cal cal_b atp atn vdd 0 rx_term",
        "",
        "* Both comparators load rx_term with their clocks held low. A running clock",
        "* would print its kickback into the step, and every shifted copy would repeat it.",
        f"Xcmpe tp tn 0 {trim_pins(32)} qe qeb vdd 0 rx_cmp",
        f"Xcmpo tp tn 0 {trim_pins(32)} qo qob vdd 0 rx_cmp",
        "Cqe qe 0 1.5f",
        "Cqeb qeb 0 1.5f",
        "Cqo qo 0 1.5f",
        "Cqob qob 0 1.5f",
        "",
        ".options method=gear",
        ".save v(inp) v(inn) v(agp) v(agn) v(txp) v(txn) v(rxp) v(rxn) v(tp) v(tn)",
        f".tran 0.5p {stop:.5e} 0 1p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def source_deck(header, netlist, vdd):
    """Far-end impedance of driver and route: the victim driver holds a one and the pads take a current step."""
    lines = deck_head("far-end impedance of driver and route", header, netlist, [ROOT / "channel" / "route.sp"])
    lines += [
        "",
        "* enables",
        "Voe oe 0 {vdd}",
        "Voeb oeb 0 0",
        "Vten term_en 0 {vdd}",
        "Vtenb term_enb 0 0",
        "Vcal cal 0 0",
        "Vcalb cal_b 0 {vdd}",
        "",
        "* static driver inputs from 100 ohm",
        "Vinp inp_src 0 dc {vdd}",
        "Vinn inn_src 0 dc 0",
        "Vagp agp_src 0 dc 0",
        "Vagn agn_src 0 dc {vdd}",
        "Rinp inp_src inp 100",
        "Rinn inn_src inn 100",
        "Ragp agp_src agp 100",
        "Ragn agn_src agn 100",
        "",
        "* drivers and route; the victim pads carry no termination",
        "Xdrv inp inn oe oeb txp txn vdd 0 tx_driver",
        "Xadrv agp agn oe oeb atxp atxn vdd 0 tx_driver",
        "Xroute txp txn atxp atxn rxp rxn arxp arxn route_lane",
        "Xaterm arxp arxn term_en term_enb cal cal_b atp atn vdd 0 rx_term",
        "",
        "* the current a termination would draw, out of rxp and back into rxn",
        f"Iload rxp rxn pwl(0 0 {STEP_START:.5e} 0 {STEP_START + SOURCE_EDGE:.5e} {SOURCE_CURRENT})",
        "",
        ".options method=gear",
        ".save v(rxp) v(rxn)",
        f".tran 0.5p {STEP_START + STEP_LENGTH:.5e} 0 1p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def source_from_raw(data):
    """Differential voltage drop per ampere of load current, from the middle of the current ramp."""
    time = data["time"]
    pads = data["v(rxp)"] - data["v(rxn)"]
    start = STEP_START + SOURCE_EDGE / 2
    grid = np.arange(0.0, STEP_LENGTH - 20e-12, STEP_GRID)
    if start + grid[-1] > time[-1]:
        raise TableError("the source impedance run ended early")
    impedance = -(np.interp(start + grid, time, pads) - np.interp(STEP_START - 1e-12, time, pads)) / SOURCE_CURRENT
    if impedance[-1] <= 0 or np.any(np.diff(impedance[grid > 50e-12]) < -0.5):
        raise TableError("the far-end impedance of driver and route does not settle upwards")
    return grid, impedance


def step_from_raw(data, driver):
    """Average of the rising step and the negated falling step, from the driver input crossing."""
    time = data["time"]
    drive = data[f"v({driver}p)"] - data[f"v({driver}n)"]
    pads = data["v(rxp)"] - data["v(rxn)"]
    out = data["v(tp)"] - data["v(tn)"]
    rises = waves.crossings(time, drive, 0.0, +1)
    falls = waves.crossings(time, drive, 0.0, -1)
    if rises.size != 1 or falls.size != 1:
        raise TableError(f"the {driver} driver input crossed {rises.size} times up and {falls.size} down, not once")
    grid = np.arange(0.0, STEP_LENGTH - 20e-12, STEP_GRID)
    if falls[0] + grid[-1] > time[-1]:
        raise TableError("the step run ended before the falling step settled")
    result = {"input_delay": float(np.mean([rises[0] - STEP_START, falls[0] - STEP_START - STEP_LENGTH]) - DATA_EDGE / 2)}
    for name, wave in (("pad", pads), ("out", out)):
        up = np.interp(rises[0] + grid, time, wave) - np.interp(rises[0], time, wave)
        down = np.interp(falls[0] + grid, time, wave) - np.interp(falls[0], time, wave)
        result[name] = (up - down) / 2
        result[name + "_asymmetry"] = float(np.max(np.abs(up + down)) / 2)
    return grid, result


# rx_term

def term_dc_deck(header, netlist, vdd):
    """Differential sweep at the pads through the DC resistance of driver and line, with and without the short."""
    lines = deck_head("rx_term DC transfer and input current", header, netlist)
    lines += [
        "",
        "Vdm dm 0 0",
        "Vten term_en 0 {vdd}",
        "Vtenb term_enb 0 0",
        "Vcal_on cal_on 0 {vdd}",
        "Vcal_onb cal_onb 0 0",
    ]
    for copy, cal, cal_b in (("op", "0", "hi"), ("cal", "cal_on", "cal_onb")):
        lines += [
            "",
            f"* copy {copy}",
            f"Esp_{copy} sp_{copy} 0 vol='vdd/2+v(dm)/2'",
            f"Esn_{copy} sn_{copy} 0 vol='vdd/2-v(dm)/2'",
            f"Vip_{copy} sp_{copy} mp_{copy} 0",
            f"Vin_{copy} sn_{copy} mn_{copy} 0",
            f"Rsp_{copy} mp_{copy} pp_{copy} {LINE_OHMS}",
            f"Rsn_{copy} mn_{copy} pn_{copy} {LINE_OHMS}",
            f"Xterm_{copy} pp_{copy} pn_{copy} term_en term_enb {cal} {cal_b} op_{copy} on_{copy} vdd 0 rx_term",
            f"Xcmpe_{copy} op_{copy} on_{copy} 0 {trim_pins(32)} qe_{copy} qeb_{copy} vdd 0 rx_cmp",
            f"Xcmpo_{copy} op_{copy} on_{copy} 0 {trim_pins(32)} qo_{copy} qob_{copy} vdd 0 rx_cmp",
        ]
    span = 1.3 * vdd
    lines += [
        "",
        ".save v(pp_op) v(pn_op) v(op_op) v(on_op) i(vip_op) i(vin_op)"
        " v(pp_cal) v(pn_cal) i(vip_cal) i(vin_cal)",
        f".dc Vdm {-span:.4f} {span:.4f} 0.005",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def term_step_deck(header, netlist, vdd):
    """A small differential step through the same resistances, for the output pole."""
    lines = deck_head("rx_term small step", header, netlist)
    lines += [
        "",
        "Vten term_en 0 {vdd}",
        "Vtenb term_enb 0 0",
        f"Vsp sp 0 pwl(0 {vdd / 2} 50p {vdd / 2} 60p {vdd / 2 + 0.01})",
        f"Vsn sn 0 pwl(0 {vdd / 2} 50p {vdd / 2} 60p {vdd / 2 - 0.01})",
        f"Rsp sp pp {LINE_OHMS}",
        f"Rsn sn pn {LINE_OHMS}",
        "Xterm pp pn term_en term_enb 0 hi op on vdd 0 rx_term",
        f"Xcmpe op on 0 {trim_pins(32)} qe qeb vdd 0 rx_cmp",
        f"Xcmpo op on 0 {trim_pins(32)} qo qob vdd 0 rx_cmp",
        "",
        ".options method=gear",
        ".save v(pp) v(pn) v(op) v(on)",
        ".tran 0.25p 400p 0 0.25p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lowpass(time, value, tau):
    """One-pole response on a uniform grid, exact for a piecewise-constant input."""
    step = time[1] - time[0]
    keep = np.exp(-step / tau)
    out = np.empty_like(value)
    out[0] = value[0]
    for index in range(1, len(value)):
        out[index] = keep * out[index - 1] + (1 - keep) * value[index]
    return out


def fit_pole(time, pads, out, transfer_pad, transfer_out):
    """Output pole: the tau that best maps F(pad) onto the output after the step."""
    grid = np.arange(time[0], time[-1], 0.25e-12)
    pad = np.interp(grid, time, pads)
    target = np.interp(grid, time, out)
    static = np.interp(pad, transfer_pad, transfer_out)
    window = grid > 45e-12
    best = None
    for tau in np.arange(0.25e-12, 40e-12, 0.25e-12):
        error = float(np.sum((lowpass(grid, static, tau) - target)[window] ** 2))
        if best is None or error < best[0]:
            best = (error, tau)
    if best[1] >= 39e-12:
        raise TableError("the rx_term output pole lies outside the fitted range")
    swing = np.ptp(target[window])
    residual = np.sqrt(best[0] / np.count_nonzero(window))
    return best[1], residual / swing if swing > 0 else np.inf


# rx_cmp

def comparator_clock(vdd):
    """The comparator bench clock: 10 ps source edges through an inverter at every comparator."""
    return [
        f"Vck ck_src 0 pulse({vdd} 0 20p 10p 10p 52.5p {PERIOD:.5e})",
        ".subckt clock_inv a y vdd",
        "Nn y a 0 0 nmos_lvt l=20n nfin=8",
        "Np y a vdd vdd pmos_lvt l=20n nfin=10",
        "Cy y 0 0.15f",
        ".ends clock_inv",
    ]


def comparator(name, code, vdd):
    return [
        f"Rp_{name} sp_{name} inp_{name} {TERM_OUT_OHMS}",
        f"Rn_{name} sn_{name} inn_{name} {TERM_OUT_OHMS}",
        f"Xck_{name} ck_src ck_{name} vdd clock_inv",
        f"X_{name} inp_{name} inn_{name} ck_{name} {trim_pins(code)} q_{name} qb_{name} vdd 0 rx_cmp",
        f"Cq_{name} q_{name} 0 1.5f",
        f"Cqb_{name} qb_{name} 0 1.5f",
    ]


def threshold_deck(header, netlist, vdd):
    """Successive approximation of each trim code's threshold, one comparator a code."""
    lines = deck_head("rx_cmp threshold against trim", header, netlist)
    lines += comparator_clock(vdd)
    lines += [
        "",
        "* after each decision the input moves by 64 mV, 32 mV, ... against the sign of q,",
        "* during a window in the precharge phase",
        f".param period={PERIOD:.5e} cm={vdd / 2}",
        ".func sar_step(q) {-64m*pow(0.5,floor(time/period)-1)*u(time-period)*tanh(40*(q-vdd/2))}",
        ".func sar_window() {u(time-period*floor(time/period)-95p)*u(110p-time+period*floor(time/period))/15p}",
    ]
    for code in TRIM_CODES:
        name = f"c{code}"
        lines += [
            "",
            f"Cacc_{name} acc_{name} 0 1p",
            f"Racc_{name} acc_{name} 0 1e12",
            f"Bacc_{name} 0 acc_{name} i=1p*sar_step(v(q_{name}))*sar_window()",
            f"Bp_{name} sp_{name} 0 v={{cm}}+v(acc_{name})/2",
            f"Bn_{name} sn_{name} 0 v={{cm}}-v(acc_{name})/2",
        ]
        lines += comparator(name, code, vdd)
    saves = " ".join(f"v(acc_c{code})" for code in TRIM_CODES)
    saves += " v(ck_c32) v(x_c32.dp) v(x_c32.dn)"
    lines += ["", f".save {saves}", f".tran 0.5p {SAR_PERIODS * PERIOD:.5e}", ".end"]
    return "\n".join(lines) + "\n"


def timing_plan():
    """Input steps of the aperture copies, one a clock period."""
    return [(offset, APERTURE_SWING) for offset in APERTURE_OFFSETS]


def timing_deck(header, netlist, vdd):
    """Aperture from input steps at swept offsets to the clock."""
    aperture = timing_plan()
    lines = deck_head("rx_cmp aperture", header, netlist)
    lines += comparator_clock(vdd)

    # the input crosses zero at the swept offset and returns in precharge
    for name, sign in (("up", 1.0), ("down", -1.0)):
        times, values = [0.0], [-sign * APERTURE_SWING / 2]
        for index, (offset, swing) in enumerate(aperture, start=1):
            edge = index * PERIOD + 25e-12 + CLOCK_PIN_DELAY + offset - 5e-12
            times += [edge, index * PERIOD + 100e-12]
            values += [sign * swing / 2, -sign * swing / 2]
        lines += [
            "",
            f"Vp_{name} sp_{name} 0 pwl({levels_pwl(times, [vdd / 2 + v for v in values], 10e-12)})",
            f"Vn_{name} sn_{name} 0 pwl({levels_pwl(times, [vdd / 2 - v for v in values], 10e-12)})",
        ]
        lines += comparator(name, 32, vdd)
    saves = []
    for name in ("up", "down"):
        saves += [f"v(ck_{name})", f"v(inp_{name})", f"v(inn_{name})", f"v(q_{name})"]
    lines += ["", f".save {' '.join(saves)}", f".tran 0.5p {(len(aperture) + 2) * PERIOD:.5e}", ".end"]
    return "\n".join(lines) + "\n"


def clock_edges(time, clk, vdd, count):
    edges = waves.crossings(time, clk, vdd / 2, +1)
    if edges.size < count:
        raise TableError(f"the comparator clock gave {edges.size} rising edges, {count} needed")
    return edges


def aperture_from_raw(data, vdd):
    """Offset of the input crossing from the clock crossing at which the decision flips."""
    time = data["time"]
    aperture = timing_plan()
    flips = []
    for name, sign in (("up", 1.0), ("down", -1.0)):
        edges = clock_edges(time, data[f"v(ck_{name})"], vdd, len(aperture))
        differential = data[f"v(inp_{name})"] - data[f"v(inn_{name})"]
        crossings = waves.crossings(time, differential, 0.0, +1 if sign > 0 else -1)
        offsets, decisions = [], []
        for index in range(1, len(aperture) + 1):
            edge = edges[np.argmin(np.abs(edges - (index * PERIOD + 25e-12 + CLOCK_PIN_DELAY)))]
            near = crossings[np.abs(crossings - edge) < 50e-12]
            if near.size != 1:
                raise TableError(f"aperture copy {name}: no single input crossing near clock edge {index}")
            offsets.append(near[0] - edge)
            late = np.interp(edge + 55e-12, time, data[f"v(q_{name})"]) > vdd / 2
            decisions.append(late if sign > 0 else not late)
        offsets = np.array(offsets)
        decisions = np.array(decisions, dtype=bool)

        # an early step is seen and a late one is not, with one flip between them
        if not decisions[0] or decisions[-1]:
            raise TableError(f"aperture copy {name}: the decision does not flip inside the swept offsets")
        changes = np.nonzero(decisions[:-1] != decisions[1:])[0]
        if changes.size != 1:
            raise TableError(f"aperture copy {name}: the decision flips {changes.size} times")
        flip = changes[0]
        flips.append(float((offsets[flip] + offsets[flip + 1]) / 2))
    return float(np.mean(flips)), flips


def sar_decisions(data, vdd):
    """Input and regeneration time of every decision of the code-32 search.

    The latch nodes are read instead of q, because the SR latch hides a decision that
    repeats the last one.
    """
    time = data["time"]
    edges = clock_edges(time, data["v(ck_c32)"], vdd, SAR_PERIODS - 1)
    split = np.abs(data["v(x_c32.dp)"] - data["v(x_c32.dn)"])
    resolved = waves.crossings(time, split, vdd / 2, +1)
    inputs, delays = [], []
    for edge in edges[1:]:
        inputs.append(float(np.interp(edge, time, data["v(acc_c32)"])))
        found = resolved[(resolved > edge) & (resolved < edge + UI)]
        delays.append(float(found[0] - edge) if found.size else np.inf)
    return np.array(inputs), np.array(delays)


def resolution_limit(inputs, delays):
    """Smallest input decided within the evaluation half period, from the regeneration law t = a - tau ln|v|."""
    resolved = np.isfinite(delays) & (np.abs(inputs) > 0)
    if np.count_nonzero(resolved) < 3:
        raise TableError("fewer than three test levels resolved, so the regeneration fit has no base")
    log_level = np.log(np.abs(inputs[resolved]))
    slope, intercept = np.polyfit(log_level, delays[resolved], 1)
    tau = -slope
    if tau <= 0:
        raise TableError(f"the decision time does not grow as the input falls (slope {slope:.3g} s)")
    limit = float(np.exp((intercept - UI) / tau))
    smallest = float(np.min(np.abs(inputs[resolved])))
    return limit, tau, smallest


def threshold_table(measured):
    """Thresholds of all 64 codes: binary weights from the single-bit codes, corrected to every measured code."""
    base = measured[0]
    weights = [measured[1 << bit] - base for bit in range(6)]
    codes = np.arange(64)
    binary = np.array([base + sum(weights[bit] for bit in range(6) if (code >> bit) & 1) for code in codes])
    known = np.array(sorted(measured))
    residual = np.array([measured[code] - binary[code] for code in known])
    return binary + np.interp(codes, known, residual)


# mismatch

def offset_table(result):
    """Offsets and carry errors of every seed from the mismatch run (farpel/mismatch.py).

    A comparator's offset is its threshold at trim code 31 less that of the matched
    comparator in the same run, its carry error is its step from code 31 to 32 less the
    matched comparator's step, and a termination's offset is its output difference at
    rest less the matched termination's. The sigmas are sample deviations over the seeds.
    """
    try:
        seeds = [int(seed) for seed in result["seeds"]]
        matched = [float(result["matched_threshold_v"][str(code)]) for code in (31, 32)]
        at31, at32 = (np.asarray(result["threshold_v"][str(code)], dtype=float) for code in (31, 32))
        term = np.asarray(result["term_v"], dtype=float)
        term_matched = float(result["matched_term_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"the mismatch run's result is incomplete or garbled: {error!r}") from None
    if len(seeds) < 2 or len(set(seeds)) != len(seeds):
        raise TableError(f"the mismatch run needs two or more distinct seeds, not {seeds}")
    for name, values in (("threshold at code 31", at31), ("threshold at code 32", at32), ("termination", term)):
        if values.ndim != 1 or values.size != len(seeds):
            raise TableError(f"the mismatch run gave {values.size} values of the {name} for {len(seeds)} seeds")
    if not (np.all(np.isfinite(np.concatenate([at31, at32, term, matched]))) and np.isfinite(term_matched)):
        raise TableError("the mismatch run holds non-finite values")

    offsets = at31 - matched[0]
    carries = (at32 - at31) - (matched[1] - matched[0])
    terms = term - term_matched
    return {
        "seeds": len(seeds),
        "sigma_cmp_v": float(np.std(offsets, ddof=1)),
        "sigma_term_v": float(np.std(terms, ddof=1)),
        "sigma_carry_v": float(np.std(carries, ddof=1)),
        "cmp_offset_v": offsets.tolist(),
        "carry_error_v": carries.tolist(),
        "term_offset_v": terms.tolist(),
        "carry_worst_v": float(carries[np.argmax(np.abs(carries))]),
        "matched_threshold_v": matched,
    }


# workers

def run_deck(folder, name, text, raw=True):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    _, cpu = sim.run(deck, folder, raw=f"{name}.raw" if raw else None)
    data = sim.read_raw(folder / f"{name}.raw") if raw else None
    return data, cpu


def worker(name, corner, folder):
    """One block measurement in its own folder; returns (name, result, CPU seconds)."""
    started = clock.process_time()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = sim.header_path(corner, folder)
    netlist = lane.netlist_path(folder)
    vdd = sim.corners()[corner]["vdd"]
    cpu = 0.0

    if name in ("victim", "aggressor"):
        data, cpu = run_deck(folder, name, step_deck(header, netlist, name, vdd))
        grid, steps = step_from_raw(data, "in" if name == "victim" else "ag")
        result = {
            "time_s": grid,
            "pad_v": steps["pad"],
            "out_v": steps["out"],
            "asymmetry_v": steps["pad_asymmetry"],
            "input_delay_s": steps["input_delay"],
        }

    elif name == "source":
        data, cpu = run_deck(folder, name, source_deck(header, netlist, vdd))
        grid, impedance = source_from_raw(data)
        result = {"time_s": grid, "impedance_ohm": impedance}

    elif name == "term":
        data, cpu_dc = run_deck(folder, "term_dc", term_dc_deck(header, netlist, vdd))
        pads = data["v(pp_op)"] - data["v(pn_op)"]
        out = data["v(op_op)"] - data["v(on_op)"]
        current = (data["i(vip_op)"] - data["i(vin_op)"]) / 2
        pads_cal = data["v(pp_cal)"] - data["v(pn_cal)"]
        current_cal = (data["i(vip_cal)"] - data["i(vin_cal)"]) / 2
        if np.any(np.diff(pads) <= 0) or np.any(np.diff(pads_cal) <= 0):
            raise TableError("the pad voltage of the rx_term sweep is not monotonic")
        step, cpu_step = run_deck(folder, "term_step", term_step_deck(header, netlist, vdd))
        tau, misfit = fit_pole(step["time"], step["v(pp)"] - step["v(pn)"], step["v(op)"] - step["v(on)"],
                               pads, out)
        cpu = cpu_dc + cpu_step
        result = {
            "pad_v": pads,
            "out_v": out,
            "current_a": current,
            "pad_cal_v": pads_cal,
            "current_cal_a": current_cal,
            "pole_s": tau,
            "pole_misfit": misfit,
        }

    elif name == "threshold":
        data, cpu = run_deck(folder, name, threshold_deck(header, netlist, vdd))
        end = SAR_PERIODS * PERIOD - 1e-12
        measured = {code: float(np.interp(end, data["time"], data[f"v(acc_c{code})"])) for code in TRIM_CODES}
        inputs, delays = sar_decisions(data, vdd)
        result = {"measured_v": measured, "levels_v": inputs, "decision_s": delays}

    elif name == "timing":
        data, cpu = run_deck(folder, name, timing_deck(header, netlist, vdd))
        aperture, flips = aperture_from_raw(data, vdd)
        result = {"aperture_s": aperture, "aperture_flips_s": flips}

    elif name == "mismatch":
        result = importlib.import_module("farpel.mismatch").measure(corner, folder, header=header, netlist=netlist)
        cpu = float(result["cpu_seconds"])

    elif name in PAD_WORKERS:
        result = pwm.run_pad((corner, folder, header, netlist, 1, PAD_WORKERS.index(name)))
        cpu = float(result["cpu_seconds"])

    elif name in ("complement", "sdelay", "clock"):
        module = importlib.import_module(f"farpel.{name}")
        options = {"codes": module.TABLE_CODES} if name == "sdelay" else {}
        result = module.measure(corner, folder, header=header, netlist=netlist, **options)
        cpu = float(result.get("cpu_seconds", 0.0))

    else:
        raise TableError(f"no worker {name}")

    cpu_seconds = cpu + clock.process_time() - started
    return name, jsonable(result), round(cpu_seconds, 1)


def jsonable(value):
    if isinstance(value, dict):
        return {str(key): jsonable(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [jsonable(item) for item in value]
    if isinstance(value, np.ndarray):
        return [jsonable(item) for item in value.tolist()]
    if isinstance(value, (np.floating, float)):
        value = float(value)
        if not np.isfinite(value):
            return None
        return float(f"{value:.6g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


# workers that live in modules of their own, imported when they run
WORKER_MODULES = ("mismatch", "complement", "sdelay", "clock")

# the parts of the pwmpad bench's stepped sweep of a one at the pad, a worker each
PAD_WORKERS = tuple(f"pad{index}" for index in range(len(pwm.PAD_PARTS)))

# longest first, so the pool stays busy
WORKERS = (*PAD_WORKERS, "complement", "sdelay", "clock", "mismatch", "threshold", "timing", "victim", "aggressor",
           "term", "source")


def assemble(corner, results, cpu):
    """The model's tables from the workers' results."""
    vdd = sim.corners()[corner]["vdd"]
    term = results["term"]
    victim = results["victim"]
    aggressor = results["aggressor"]
    complement = results["complement"]

    # thresholds and resolution
    measured = {int(code): value for code, value in results["threshold"]["measured_v"].items()}
    thresholds = threshold_table(measured)
    timing = results["timing"]
    search = results["threshold"]
    levels = np.array(search["levels_v"], dtype=float) - measured[32]
    delays = np.array([np.inf if value is None else value for value in search["decision_s"]])
    resolution, regeneration, smallest = resolution_limit(levels, delays)
    steps = np.diff(thresholds)


    tables = {
        "corner": corner,
        "vdd": vdd,
        "ui_s": UI,
        "step": {
            "time_s": victim["time_s"],
            "victim_pad_v": victim["pad_v"],
            "victim_out_v": victim["out_v"],
            "crosstalk_pad_v": np.interp(victim["time_s"], aggressor["time_s"], aggressor["pad_v"]),
            "edge_asymmetry_v": victim["asymmetry_v"],
            "input_delay_s": aggressor["input_delay_s"],
            "source_ohm": np.interp(victim["time_s"], results["source"]["time_s"], results["source"]["impedance_ohm"]),
        },
        "term": {
            "pad_v": term["pad_v"],
            "out_v": term["out_v"],
            "current_a": term["current_a"],
            "pad_cal_v": term["pad_cal_v"],
            "current_cal_a": term["current_cal_a"],
            "pole_s": term["pole_s"],
            "pole_misfit": term["pole_misfit"],
            "line_ohm": LINE_OHMS,
        },
        "cmp": {
            "threshold_v": thresholds,
            "threshold_measured_v": {str(code): value for code, value in measured.items()},
            "trim_step_v": float((thresholds[63] - thresholds[0]) / 63),
            "trim_max_step_v": float(steps.max()),
            "trim_reversals": int(np.count_nonzero(steps <= 0)),
            "resolution_v": resolution,
            "smallest_resolved_v": smallest,
            "regeneration_s": regeneration,
            "aperture_s": timing["aperture_s"],
            "aperture_flips_s": timing["aperture_flips_s"],
        },
        "offset": offset_table(results["mismatch"]),
        # c(code) is the equivalent width at the pad, as the pwmpad bench takes it, for every code
        "pwm": {
            "c_s": pwm.merge_pad([results[name] for name in PAD_WORKERS])["c_s"],
            "codes": list(range(32)),
            "c_driver_input_s": complement["c_s"],
            "delta_s": complement["delta_s"],
            "latency_s": complement["latency_s"],
        },
        "complement": {
            "time_s": complement["time_s"],
            "codes": complement["codes"],
            "bits": [complements.PATTERN[k] for k in complements.COMPLEMENTS],
            "pattern": list(complements.PATTERN),
            "uis": list(complements.COMPLEMENTS),
            "pad_v": [row["pad_v"] for row in complement["rows"]],
            "base_pad_v": [row["base_pad_v"] for row in complement["rows"]],
        },
        "sdelay": results["sdelay"],
        "clock": results["clock"],
        "cpu_seconds": cpu,
    }
    return jsonable(tables)


def resample_steps(tables):
    """Put the step and dip responses on the TABLE_GRID, which keeps the table files small."""
    step = tables["step"]
    time = np.asarray(step["time_s"], dtype=float)
    grid = np.arange(0.0, time[-1] + TABLE_GRID / 2, TABLE_GRID)
    for key in ("victim_pad_v", "victim_out_v", "crosstalk_pad_v", "source_ohm"):
        step[key] = jsonable(np.interp(grid, time, np.asarray(step[key], dtype=float)))
    step["time_s"] = jsonable(grid)
    return tables


def write_tables(path, tables):
    """One top-level key a line, so the command that made the file stays on its second line."""
    lines = [f" {json.dumps(key)}: {json.dumps(value, separators=(',', ':'))}" for key, value in tables.items()]
    Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")


def measure(corner, workdir, jobs=None, workers=WORKERS):
    """Run every block measurement as parallel workers and write workdir/tables.json."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = {}
    cpu = {}
    todo = list(workers)
    jobs = jobs or min(len(todo), os.cpu_count() or 1) or 1
    note(f"{len(todo)} workers at {corner}, {jobs} at a time")

    # run the workers, and let every one finish before a failure is reported
    failures = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(worker, name, corner, workdir / name): name for name in todo}
        for future in concurrent.futures.as_completed(futures):
            try:
                name, result, seconds = future.result()
            except Exception as error:
                failures.append(f"{futures[future]}: {error}")
                note(f"worker {futures[future]} failed: {error}")
                continue
            results[name] = result
            cpu[name] = seconds
            note(f"{name} took {seconds} CPU seconds")
    if failures:
        raise TableError(f"{len(failures)} of {len(todo)} block measurements failed at {corner}:\n" + "\n".join(failures))

    tables = resample_steps(assemble(corner, results, cpu))
    tables["cpu_seconds_total"] = round(sum(cpu.values()), 1)
    write_tables(workdir / "tables.json", tables)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpel.tables")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--dir", default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "tables" / args.corner)
    tables = measure(args.corner, workdir, args.jobs)
    print(f"cpu_seconds = {tables['cpu_seconds_total']}", flush=True)
    if args.out:
        out = Path(args.out)
        stamp = {
            "generated_by": f"python -m farpel.tables --corner {args.corner} --out {out.as_posix()}",
            "source_digest": digest.tables_digest(args.corner),
        }
        tables = {**stamp, **tables}
        out.parent.mkdir(parents=True, exist_ok=True)
        write_tables(out, tables)
        note(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
