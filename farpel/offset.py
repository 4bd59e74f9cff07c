"""farpel offset bench"""

import argparse
import concurrent.futures
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from farpel import lane, sim
from farpel.tables import LINE_OHMS, PERIOD, UI, trim_pins

ROOT = sim.ROOT
SEEDS = 20
SIGMA_ONE_FIN = 15e-3
JOBS = 4

# trials of the offset_cal search: a trim is held from the operating point, so one
# period settles the clock and the next two are counted
SETTLE_PERIODS = 1
DECISIONS = 2
TRIALS = 8

# data-state threshold search at the source behind driver and line
SAR_FIRST_V = 16e-3
SAR_STEPS = 11

PAD_F = 150e-15
OUTPUT_F = 1.5e-15
SIDES = ("even", "odd")

# threshold sweep of the drawn devices of SIGMA_SEEDS
# Draws smaller than MIN_DRAW are left out, because a device's one-fin sigma is its
# shift over its draw and a small draw magnifies the sweep's own error.
SIGMA_SEEDS = (1,)
SIGMA_VDS = 0.05
SIGMA_CURRENT = 100e-9
SIGMA_STEP = 0.5e-3
SIGMA_RELTOL = 1e-6
MIN_DRAW = 0.5


class OffsetError(RuntimeError):
    pass


def note(text):
    print(f"[offset] {text}", file=sys.stderr, flush=True)


# mismatched copies

def subckt(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not found:
        raise OffsetError(f"no subcircuit {name} in the netlist")
    return found.group(0)


def mismatched(body, name, draw):
    """A copy of one subcircuit under a new name, with a drawn delvtrand on every device.

    Returns the text and the (device, nfin, standard normal draw, shift) list.
    """
    lines = body.replace("\n+", " ").splitlines()
    header = lines[0].split()
    header[1] = name
    out = [" ".join(header)]
    shifts = []
    for line in lines[1:]:
        code = line.split("$")[0].rstrip()
        fields = code.split()
        if fields and fields[0][0].upper() in "NM":
            fins = [int(field.split("=")[1]) for field in fields if field.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise OffsetError(f"no nfin on {fields[0]} in {header[1]}")
            # Scale the standard draw by the sigma first, as Generator.normal does,
            # so that every written delvtrand keeps its bits.
            standard = float(draw.standard_normal())
            shift = float(SIGMA_ONE_FIN / np.sqrt(fins[0]) * standard)
            shifts.append((fields[0], fins[0], standard, shift))
            out.append(f"{code} delvtrand={shift:.6e}")
        elif code.strip():
            out.append(code)
    out[-1] = f".ends {name}"
    return "\n".join(out), shifts


def seed_cells(text, seed):
    """rx_term and the two rx_cmp of one seed, each device with its own draw."""
    draw = np.random.default_rng([7001, seed])
    term, term_shifts = mismatched(subckt(text, "rx_term"), f"rx_term_s{seed}", draw)
    even, even_shifts = mismatched(subckt(text, "rx_cmp"), f"rx_cmp_s{seed}e", draw)
    odd, odd_shifts = mismatched(subckt(text, "rx_cmp"), f"rx_cmp_s{seed}o", draw)
    return "\n\n".join((term, even, odd)), term_shifts + even_shifts + odd_shifts


# threshold sigma of the drawn devices

def drawn_devices(text, seeds=SIGMA_SEEDS):
    """Every device line of the seeds' copies, with its cell, fins, draw and written delvtrand."""
    devices = []
    for seed in seeds:
        cells, shifts = seed_cells(text, seed)
        lines, cell = [], None
        for line in cells.splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                cell = fields[1]
            elif fields[0][0].upper() in "NM":
                lines.append((cell, fields))
        if len(lines) != len(shifts):
            raise OffsetError(f"seed {seed}: {len(lines)} device lines for {len(shifts)} draws")
        for (cell, fields), (device, fins, standard, shift) in zip(lines, shifts):
            written = [field for field in fields if field.lower().startswith("delvtrand=")]
            if fields[0] != device or len(written) != 1 or len(fields) < 7:
                raise OffsetError(f"seed {seed}: {cell} {fields[0]} does not match its draw for {device}")
            polarity = fields[5].lower()[:4]
            if polarity not in ("nmos", "pmos"):
                raise OffsetError(f"seed {seed}: {cell} {device} has model {fields[5]}, neither nmos nor pmos")
            devices.append({
                "seed": seed, "cell": cell, "device": device, "fins": fins, "polarity": polarity,
                "draw": standard, "delvtrand_v": float(written[0].split("=", 1)[1]),
                "drawn": " ".join(fields[5:]),
                "twin": " ".join(field for field in fields[5:] if field not in written),
            })
    return devices


def sigma_deck(header, vdd, devices):
    """The drawn devices and one matched twin for each distinct line, under one gate sweep.

    Returns the deck and each device's twin number.
    """
    lines = [
        "farpel offset, threshold shift of the drawn devices",
        f'.include "{header}"',
        f".options reltol={SIGMA_RELTOL:g} vntol=1e-9",
        "",
        "* pmos gates and drains are mirrored below ground, sources and bulks at ground",
        "Vgate gate_nmos 0 0",
        "Egate gate_pmos 0 gate_nmos 0 -1",
        f"Vdrain_nmos drain_nmos 0 {SIGMA_VDS}",
        f"Vdrain_pmos drain_pmos 0 {-SIGMA_VDS}",
    ]
    twins, numbers, saves = {}, [], ["v(gate_nmos)"]
    for index, device in enumerate(devices):
        key = (device["polarity"], device["twin"])
        if key not in twins:
            twins[key] = len(twins)
        numbers.append(twins[key])
        polarity = device["polarity"]
        lines += [
            f"* {device['cell']} {device['device']}, {device['fins']} fins, draw {device['draw']:.4f}",
            f"Vd{index} drain_{polarity} d{index} 0",
            f"Nd{index} d{index} gate_{polarity} 0 0 {device['drawn']}",
        ]
        saves.append(f"i(vd{index})")
    lines += ["", "* matched twins"]
    for (polarity, twin), number in twins.items():
        lines += [f"Vt{number} drain_{polarity} t{number} 0", f"Nt{number} t{number} gate_{polarity} 0 0 {twin}"]
        saves.append(f"i(vt{number})")
    lines += ["", f".save {' '.join(saves)}", f".dc Vgate 0 {vdd:.4f} {SIGMA_STEP:g}", ".end"]
    return "\n".join(lines) + "\n", numbers


def crossing(gate, current, target):
    """Gate voltage at which the current first reaches target, interpolated in log current.

    Returns the voltage and its precision: the linear interpolation error bound from the
    local curvature of log current, plus the solver's relative current tolerance.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 5:
        raise OffsetError(f"a sweep of {gate.size} gate points and {current.size} currents")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))) or np.any(np.diff(gate) <= 0):
        raise OffsetError("the gate sweep is not finite and rising")
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] < 2 or above[0] > gate.size - 2:
        raise OffsetError(f"the current does not cross {target:.3e} A inside the sweep")
    index = above[0] - 1
    window = current[index - 1:index + 3]
    if np.any(window <= 0) or np.any(np.diff(window) <= 0):
        raise OffsetError(f"the current is not positive and rising at {gate[index]:.4f} V")
    log = np.log(window)
    step = gate[index + 1] - gate[index]
    slope = (log[2] - log[1]) / step
    value = gate[index] + (np.log(target) - log[1]) / slope
    curvature = np.max(np.abs(np.diff(log, 2))) / step ** 2
    return float(value), float((curvature * step ** 2 / 8 + SIGMA_RELTOL) / slope)


def sigma_rows(data, devices, numbers):
    """Each drawn device's threshold shift against its twin, from the sweep."""
    gate = data.get("v(gate_nmos)")
    if gate is None:
        raise OffsetError("the threshold sweep has no gate vector")
    sign = {"nmos": 1.0, "pmos": -1.0}
    twins = {}
    rows = []
    for index, (device, number) in enumerate(zip(devices, numbers)):
        names = (f"i(vd{index})", f"i(vt{number})")
        missing = [name for name in names if name not in data]
        if missing:
            raise OffsetError(f"the threshold sweep lacks {', '.join(missing)} ({device['cell']} {device['device']})")
        target = SIGMA_CURRENT * device["fins"]
        drawn, drawn_error = crossing(gate, sign[device["polarity"]] * data[names[0]], target)
        if number not in twins:
            twins[number] = crossing(gate, sign[device["polarity"]] * data[names[1]], target)
        twin, twin_error = twins[number]
        rows.append({
            "seed": device["seed"], "cell": device["cell"], "device": device["device"],
            "polarity": device["polarity"], "fins": device["fins"], "draw": device["draw"],
            "delvtrand_v": device["delvtrand_v"], "threshold_v": drawn, "twin_v": twin,
            "shift_v": drawn - twin, "precision_v": drawn_error + twin_error,
        })
    return rows


def sigma_figures(rows):
    """One-fin threshold sigma from the measured shifts.

    Each device gives its shift times the root of its fins over the size of its draw.
    """
    if not rows:
        raise OffsetError("no measured devices")
    if any(not {"fins", "draw", "shift_v", "precision_v"} <= set(row) for row in rows):
        raise OffsetError("a measured device lacks its fins, draw, shift or precision")
    fins = np.array([row["fins"] for row in rows], dtype=float)
    draws = np.abs(np.array([row["draw"] for row in rows], dtype=float))
    shifts = np.abs(np.array([row["shift_v"] for row in rows], dtype=float))
    precision = np.array([row["precision_v"] for row in rows], dtype=float)
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(precision)) and np.all(np.isfinite(draws))):
        raise OffsetError("a measured shift or draw is not a number")
    if np.any(fins < 1) or np.any(draws < MIN_DRAW):
        raise OffsetError(f"every device needs a fin and a draw of at least {MIN_DRAW} in size")
    one_fin = shifts * np.sqrt(fins) / draws
    resolution = precision * np.sqrt(fins) / draws

    # Round the mean to 0.1 mV, because the limit row is exactly 15 mV. A mean within
    # 50 uV of 15 mV prints as 15.0.
    return {
        "vt_sigma_1fin_mv": round(float(np.mean(one_fin)) * 1e3, 1),
        "vt_sigma_1fin_spread_mv": round(float(np.max(one_fin) - np.min(one_fin)) * 1e3, 4),
        "vt_sigma_1fin_resolution_mv": round(float(np.max(resolution)) * 1e3, 4),
        "vt_sigma_devices": len(rows),
    }


def sigma_measure(corner, workdir, header=None, netlist=None, seeds=SIGMA_SEEDS):
    """Threshold shifts of the drawn devices of some seeds, in one ngspice sweep."""
    started = time.process_time()
    folder = Path(workdir).resolve() / "sigma"
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header or sim.header_path(corner, folder))
    netlist = Path(netlist or lane.netlist_path(folder))
    vdd = sim.corners()[corner]["vdd"]
    devices = [device for device in drawn_devices(sim.netlist_text(netlist), seeds)
               if abs(device["draw"]) >= MIN_DRAW]
    kinds = {(device["polarity"], device["fins"]) for device in devices}
    if {polarity for polarity, _ in kinds} != {"nmos", "pmos"} or len(kinds) < 4:
        raise OffsetError(f"the drawn devices of seeds {seeds} cover too few kinds: {sorted(kinds)}")
    text, numbers = sigma_deck(header, vdd, devices)
    data, cpu = run(folder, "sigma", text)
    rows = sigma_rows(data, devices, numbers)
    return {"rows": rows, "cpu_seconds": round(cpu + time.process_time() - started, 2)}


# decks

def deck(header, cells, vdd, seeds, state, trims, follow=None, wirescale=1):
    """Copies of the seeds in one state.

    state is "cal" (the calibration state: short on, drivers off), "hard" (the same with
    the pads also tied by a bench short, so the short alone sets what each side sees) or
    "data" (short off, a source behind driver and line resistance). follow names the comparator ("even" or "odd") whose decisions steer the source.
    """
    lines = [
        f"farpel offset, {state} state, seeds {seeds[0]} to {seeds[-1]}",
        f'.include "{header}"',
        f".param wirescale={wirescale}",
        "",
        cells,
        "",
        "Vdd vdd 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vten term_en 0 {vdd}",
        "Vtenb term_enb 0 0",
        f"Vcal cal 0 {'0' if state == 'data' else '{vdd}'}",
        f"Vcalb cal_b 0 {'{vdd}' if state == 'data' else '0'}",
        "",
        "* comparator clocks, 10 ps source edges through an inverter at every comparator",
        f"Vck ck_src 0 pulse({vdd} 0 20p 10p 10p 52.5p {PERIOD:.5e})",
        f"Vckb ckb_src 0 pulse(0 {vdd} 20p 10p 10p 52.5p {PERIOD:.5e})",
        ".subckt offset_clock_inv a y vdd",
        "Nn y a 0 0 nmos_lvt l=20n nfin=8",
        "Np y a vdd vdd pmos_lvt l=20n nfin=10",
        "Cy y 0 0.15f",
        ".ends offset_clock_inv",
    ]
    if follow:
        # The source moves by 16 mV, 8 mV, ... against the followed decision, in a
        # window of that comparator's precharge phase.
        shift = 0.0 if follow == "even" else UI
        lines += [
            "",
            f".param period={PERIOD:.5e} lag={shift:.5e}",
            f".func sar_step(q) {{-{SAR_FIRST_V}*pow(0.5,floor((time-lag)/period)-1)*u(time-lag-period)*tanh(40*(q-vdd/2))}}",
            ".func sar_window() {u(time-lag-period*floor((time-lag)/period)-95p)"
            "*u(110p-time+lag+period*floor((time-lag)/period))/15p}",
        ]
    saves = [f"v(cke_{seeds[0]})", f"v(cko_{seeds[0]})"]
    for seed in seeds:
        lines += [
            "",
            f"* seed {seed}",
            f"Xterm_{seed} pp_{seed} pn_{seed} term_en term_enb cal cal_b tp_{seed} tn_{seed} vdd 0 rx_term_s{seed}",
            f"Cpp_{seed} pp_{seed} 0 {PAD_F:.3e}",
            f"Cpn_{seed} pn_{seed} 0 {PAD_F:.3e}",
            f"Xcke_{seed} ck_src cke_{seed} vdd offset_clock_inv",
            f"Xcko_{seed} ckb_src cko_{seed} vdd offset_clock_inv",
            f"Xcmpe_{seed} tp_{seed} tn_{seed} cke_{seed} {trim_pins(trims[seed, 'even'])} qe_{seed} qeb_{seed} vdd 0 rx_cmp_s{seed}e",
            f"Xcmpo_{seed} tp_{seed} tn_{seed} cko_{seed} {trim_pins(trims[seed, 'odd'])} qo_{seed} qob_{seed} vdd 0 rx_cmp_s{seed}o",
            f"Cqe_{seed} qe_{seed} 0 {OUTPUT_F:.3e}",
            f"Cqeb_{seed} qeb_{seed} 0 {OUTPUT_F:.3e}",
            f"Cqo_{seed} qo_{seed} 0 {OUTPUT_F:.3e}",
            f"Cqob_{seed} qob_{seed} 0 {OUTPUT_F:.3e}",
        ]
        if state == "hard":
            lines.append(f"Rhard_{seed} pp_{seed} pn_{seed} 1")
        if state == "data":
            level = "{vdd/2+v(acc_%d)/2}" % seed, "{vdd/2-v(acc_%d)/2}" % seed
            lines += [
                f"Bsp_{seed} sp_{seed} 0 v={level[0]}",
                f"Bsn_{seed} sn_{seed} 0 v={level[1]}",
                f"Rsp_{seed} sp_{seed} pp_{seed} {LINE_OHMS}",
                f"Rsn_{seed} sn_{seed} pn_{seed} {LINE_OHMS}",
                f"Cacc_{seed} acc_{seed} 0 1p",
                f"Racc_{seed} acc_{seed} 0 1e12",
            ]
            if follow:
                q = "qe" if follow == "even" else "qo"
                lines.append(f"Bacc_{seed} 0 acc_{seed} i=1p*sar_step(v({q}_{seed}))*sar_window()")
            saves.append(f"v(acc_{seed})")
        saves += [f"v(tp_{seed})", f"v(tn_{seed})", f"v(qe_{seed})", f"v(qo_{seed})"]
    periods = SAR_STEPS + 2 if follow else SETTLE_PERIODS + DECISIONS + 1
    lines += ["", f".save {' '.join(saves)}", f".tran 2p {periods * PERIOD + 30e-12:.5e}", ".end"]
    return "\n".join(lines) + "\n"


def rising_edges(data, node, vdd):
    time = data["time"]
    level = data[node] - vdd / 2
    edges = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    return np.array([time[i] - level[i] * (time[i + 1] - time[i]) / (level[i + 1] - level[i]) for i in edges])


def decisions(data, clock, seed, side, vdd, count):
    """Each evaluation's result, read from q just before the next evaluation."""
    edges = rising_edges(data, f"v(ck{side[0]}_{clock})", vdd)
    if edges.size < count + 1:
        raise OffsetError(f"the {side} comparator clock gave {edges.size} rising edges, {count + 1} needed")
    q = data[f"v(q{side[0]}_{seed})"]
    return [bool(np.interp(edge + PERIOD - 8e-12, data["time"], q) > vdd / 2) for edge in edges[:count]], edges


def run(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    _, cpu = sim.run(path, folder, raw=f"{name}.raw")
    data = sim.read_raw(Path(folder) / f"{name}.raw")
    return data, cpu


# the offset_cal search on transistors

def offset_cal(keys, decide):
    """Binary search and range test of offset_cal over every comparator at once.

    decide(trims) runs one trial and returns each comparator's majority, True where its
    input is above the threshold of the trim it was given.
    Returns the final codes, the range errors and each comparator's (trim, majority) trials.
    """
    code = {key: 0 for key in keys}
    trim = {key: 32 for key in keys}
    below_ok = {}
    range_error = {key: False for key in keys}
    history = {key: [] for key in keys}
    for trial in range(TRIALS):
        majority = decide(dict(trim))
        for key in keys:
            history[key].append((trim[key], int(majority[key])))

            # keep the search bit while the input is still above the threshold
            kept = trim[key] if majority[key] else code[key]
            if trial < 6:
                code[key] = kept
            if trial < 5:
                trim[key] = kept | (16 >> trial)
            elif trial == 5:
                trim[key] = 0
            elif trial == 6:
                below_ok[key] = majority[key]
                trim[key] = 63
            else:
                trim[key] = code[key]
                range_error[key] = (not below_ok[key]) or bool(majority[key])
    return code, range_error, history


def search(folder, header, cells, vdd, seeds, state, wirescale):
    """offset_cal on the copies, a run a trial, with rx_term's outputs before the first trial."""
    keys = [(seed, side) for seed in seeds for side in SIDES]
    tally = {"trial": 0, "flicker": 0, "cpu": 0.0}
    start = {}

    def decide(trims):
        name = f"{state}_trial{tally['trial']}"
        data, seconds = run(folder, name, deck(header, cells, vdd, seeds, state, trims, wirescale=wirescale))
        tally["cpu"] += seconds
        majority = {}
        for seed, side in keys:
            results, edges = decisions(data, seeds[0], seed, side, vdd, SETTLE_PERIODS + DECISIONS)
            counted = results[SETTLE_PERIODS:]
            tally["flicker"] += int(len(set(counted)) > 1)
            majority[seed, side] = sum(counted) > len(counted) / 2
            if tally["trial"] == 0 and side == "even":
                start[seed] = float(np.interp(edges[0] - 3e-12, data["time"],
                                              data[f"v(tp_{seed})"] - data[f"v(tn_{seed})"]))
        tally["trial"] += 1
        return majority

    code, range_error, history = offset_cal(keys, decide)
    return code, range_error, history, start, tally["flicker"], tally["cpu"]


def threshold(folder, header, cells, vdd, seeds, trims, side, wirescale, name):
    """Source difference at which one comparator of every seed flips, and rx_term's outputs there."""
    data, cpu = run(folder, name, deck(header, cells, vdd, seeds, "data", trims, follow=side, wirescale=wirescale))
    clock = f"v(ck{side[0]}_{seeds[0]})"
    edges = rising_edges(data, clock, vdd)
    if edges.size < SAR_STEPS + 1:
        raise OffsetError(f"{name}: {edges.size} clock edges, {SAR_STEPS + 1} needed")
    result = {}
    for seed in seeds:
        out = data[f"v(tp_{seed})"] - data[f"v(tn_{seed})"]
        acc = data[f"v(acc_{seed})"]
        zero = float(np.interp(edges[0] - 3e-12, data["time"], out))
        last = float(np.interp(edges[-1] - 3e-12, data["time"], out))
        source = float(np.interp(edges[-1] - 3e-12, data["time"], acc))
        if not np.isfinite([zero, last, source]).all():
            raise OffsetError(f"{name}: seed {seed} gives a threshold or rx_term output that is not a number")

        # A search that ends at its range limit found no flip inside it; its residual is
        # then a lower bound, kept and counted as saturated.
        saturated = abs(source) > 2 * SAR_FIRST_V * 0.98
        if saturated:
            note(f"{name}: seed {seed} {side} needs more than the search range at the source")
        result[seed] = {"term_v": zero, "threshold_v": last, "source_v": source, "saturated": saturated}
    return result, cpu


def group(seeds, corner, folder, wirescale, netlist_file, header, state="cal"):
    """Trim and residual of a group of seeds, in one folder."""
    started = time.process_time()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = sim.corners()[corner]["vdd"]
    text = sim.netlist_text(netlist_file)
    parts, shifts = [], {}
    for seed in seeds:
        cells, drawn = seed_cells(text, seed)
        parts.append(cells)
        shifts[seed] = drawn
    cells = "\n\n".join(parts)

    # calibration state, then data state at the trims found
    code, range_error, history, cal_out, flicker, cpu = search(folder, header, cells, vdd, seeds, state, wirescale)
    found = {}
    for side in SIDES:
        result, seconds = threshold(folder, header, cells, vdd, seeds, code, side, wirescale, f"data_{side}")
        cpu += seconds
        found[side] = result

    rows = []
    for seed in seeds:
        for side in SIDES:
            measured = found[side][seed]
            rows.append({
                "seed": seed,
                "side": side,
                "trim": code[seed, side],
                "range_error": bool(range_error[seed, side]),
                "residual_v": measured["threshold_v"] - measured["term_v"],
                "threshold_v": measured["threshold_v"],
                "term_v": measured["term_v"],
                "term_cal_v": cal_out[seed],
                "source_v": measured["source_v"],
                "saturated": measured["saturated"],
                "trials": history[seed, side],
            })
    one_fin = [shift * np.sqrt(fins) for seed in seeds for _, fins, _, shift in shifts[seed]]
    return {"rows": rows, "flicker": flicker, "one_fin_v": one_fin,
            "cpu_seconds": round(cpu + time.process_time() - started, 1)}


def measure(corner, workdir, wirescale=1, seeds=SEEDS, jobs=JOBS, header=None, netlist=None):
    """Every seed trimmed and measured, in parallel groups of seeds."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(header or sim.header_path(corner, workdir))
    netlist = Path(netlist or lane.netlist_path(workdir))
    numbers = list(range(1, seeds + 1))
    groups = [numbers[index::jobs] for index in range(jobs) if numbers[index::jobs]]
    note(f"{seeds} seeds at {corner}, wirescale {wirescale}, in {len(groups)} groups")
    rows, one_fin, flicker, cpu, failures = [], [], 0, 0.0, []
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(groups)) as pool:
        futures = {pool.submit(group, members, corner, workdir / f"group{index}", wirescale, netlist, header): index
                   for index, members in enumerate(groups)}
        for future in concurrent.futures.as_completed(futures):
            try:
                result = future.result()
            except Exception as error:
                failures.append(f"group {futures[future]}: {error}")
                continue
            rows += result["rows"]
            one_fin += result["one_fin_v"]
            flicker += result["flicker"]
            cpu += result["cpu_seconds"]
            note(f"group {futures[future]} took {result['cpu_seconds']} CPU seconds")
    if failures:
        raise OffsetError("offset groups failed:\n" + "\n".join(failures))
    rows.sort(key=lambda row: (row["seed"], row["side"]))
    return {"corner": corner, "wirescale": wirescale, "rows": rows, "one_fin_v": one_fin,
            "flicker": flicker, "cpu_seconds": round(cpu, 1)}


def figures(result):
    """The bench's printed figures from the per-comparator rows."""
    rows = result["rows"]
    residual = np.array([row["residual_v"] for row in rows])
    trims = np.array([row["trim"] for row in rows])
    terms = np.array([row["term_v"] for row in rows if row["side"] == "even"])
    seeds = len({row["seed"] for row in rows})
    if seeds < 2 or terms.size != seeds or len(rows) != 2 * seeds:
        raise OffsetError(f"{len(rows)} comparator rows over {seeds} seeds; every seed needs both comparators")
    return {
        "residual_worst_mv": round(float(np.max(np.abs(residual))) * 1e3, 3),
        "residual_sigma_mv": round(float(np.std(residual, ddof=1)) * 1e3, 3),
        "seeds": seeds,
        "comparators": len(rows),
        "vt_sigma_1fin_drawn_mv": round(float(np.std(result["one_fin_v"], ddof=1)) * 1e3, 2),
        "trim_min": int(trims.min()),
        "trim_max": int(trims.max()),
        "trim_sigma_codes": round(float(np.std(trims, ddof=1)), 2),
        "range_errors": int(sum(row["range_error"] for row in rows)),
        "saturated": int(sum(row.get("saturated", False) for row in rows)),
        "decision_flicker": int(result["flicker"]),
        "term_sigma_mv": round(float(np.std(terms, ddof=1)) * 1e3, 3),
    }


def short_alone(corner, workdir, seed):
    """One seed calibrated in the calibration state and with the pads tied by a bench short."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = sim.header_path(corner, workdir)
    netlist = lane.netlist_path(workdir)
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        runs = {state: pool.submit(group, [seed], corner, workdir / state, 1, netlist, header, state)
                for state in ("cal", "hard")}
        results = {state: run.result() for state, run in runs.items()}
    printed = {"seed": seed}
    for state, label in (("cal", "designed"), ("hard", "short_alone")):
        rows = {row["side"]: row for row in results[state]["rows"]}
        printed[f"{label}_term_cal_mv"] = round(rows["even"]["term_cal_v"] * 1e3, 3)
        for side in SIDES:
            printed[f"{label}_trim_{side}"] = rows[side]["trim"]
            printed[f"{label}_residual_{side}_mv"] = round(rows[side]["residual_v"] * 1e3, 3)
    printed["term_data_mv"] = round(rows["even"]["term_v"] * 1e3, 3)
    printed["cpu_seconds"] = round(sum(result["cpu_seconds"] for result in results.values()), 1)
    (workdir / "short_alone.json").write_text(json.dumps(results, indent=1))
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpel.offset")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--short-alone", type=int, metavar="SEED", default=None,
                        help="calibrate one seed in the calibration state and with a hard short, and compare")
    parser.add_argument("--sigma", action="store_true",
                        help="measure only the threshold shifts of the drawn devices")
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "offset" / args.corner).resolve()
    if args.sigma:
        started = sim.cpu_now()
        sigma = sigma_measure(args.corner, workdir)
        (workdir / "sigma.json").write_text(json.dumps(sigma, indent=1))
        printed = sigma_figures(sigma["rows"])
        printed["cpu_seconds"] = round(sim.cpu_now() - started, 2)
        for name, value in printed.items():
            print(f"{name} = {value}")
        return 0
    if args.short_alone is not None:
        for name, value in short_alone(args.corner, workdir, args.short_alone).items():
            print(f"{name} = {value}")
        return 0
    started = sim.cpu_now()
    wall = time.monotonic()

    # measure the drawn thresholds first, so that a broken device line fails before the long runs
    sigma = sigma_measure(args.corner, workdir)
    note(f"threshold sweep of {len(sigma['rows'])} drawn devices took {sigma['cpu_seconds']} CPU seconds")

    result = measure(args.corner, workdir, seeds=args.seeds, jobs=args.jobs)
    result["sigma"] = sigma
    (workdir / "offset.json").write_text(json.dumps(result, indent=1))
    printed = figures(result)
    printed.update(sigma_figures(sigma["rows"]))
    printed["cpu_seconds"] = round(sim.cpu_now() - started, 1)
    note(f"offset bench at {args.corner}: {time.monotonic() - wall:.0f} s wall")
    for name, value in printed.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
