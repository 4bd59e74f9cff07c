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

    Returns the text and the (device, nfin, shift) list.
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
            shift = float(draw.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins[0])))
            shifts.append((fields[0], fins[0], shift))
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
    one_fin = [shift * np.sqrt(fins) for seed in seeds for _, fins, shift in shifts[seed]]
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
        "vt_sigma_1fin_mv": SIGMA_ONE_FIN * 1e3,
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
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "offset" / args.corner).resolve()
    if args.short_alone is not None:
        for name, value in short_alone(args.corner, workdir, args.short_alone).items():
            print(f"{name} = {value}")
        return 0
    started = sim.cpu_now()
    wall = time.monotonic()
    result = measure(args.corner, workdir, seeds=args.seeds, jobs=args.jobs)
    (workdir / "offset.json").write_text(json.dumps(result, indent=1))
    printed = figures(result)
    printed["cpu_seconds"] = round(sim.cpu_now() - started, 1)
    note(f"offset bench at {args.corner}: {time.monotonic() - wall:.0f} s wall")
    for name, value in printed.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
