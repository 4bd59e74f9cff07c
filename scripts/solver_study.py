"""Solver settings against 0.25 ps references"""

import argparse
import concurrent.futures
import json
import re
import shutil
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from farpel import bench, lane, model, sim, tables, wakeup  # noqa: E402

CORNERS = ("tt_0p70v_25c", "ss_0p665v_105c", "ff_0p735v_0c")

# method, and the maximum step as a bound (reference) or a factor on the deck's own step
SETTINGS = {
    "gear1": None,
    "gear0.25": ("gear", "bound", 0.25e-12),
    "trap0.25": ("trap", "bound", 0.25e-12),
    "trap1.5": ("trap", "factor", 1.5),
    "trap2": ("trap", "factor", 2.0),
}
TABLE_SETTINGS = ("gear0.25", "trap0.25", "trap1.5", "trap2")
LANE_SETTINGS = ("gear1", "gear0.25", "trap0.25", "trap1.5", "trap2")

# lane 0's codes that the sign-off run of be85dd6 recorded (README), for --codes signoff
SIGNOFF_CODES = {
    "tt_0p70v_25c": {"pw_code": 15, "phase_code": 41, "trim_even": 31, "trim_odd": 31},
    "ss_0p665v_105c": {"pw_code": 15, "phase_code": 10, "trim_even": 31, "trim_odd": 31},
    "ff_0p735v_0c": {"pw_code": 23, "phase_code": 35, "trim_even": 31, "trim_odd": 31},
}
# the figures that every lane run must give; a run without one of them failed
LANE_KEYS = ("bits_checked", "bit_errors", "aggressor_edges", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
             "cpu_seconds")

# a cut lane: three lead words and three checked words
LANE_CUT = {"words": 6, "checked_words": 3}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
ACTIVE = {"setting": None}
original_run = sim.run


def note(text):
    print(f"[solver] {text}", file=sys.stderr, flush=True)


def spice_value(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not found:
        raise ValueError(f"cannot read {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def rewrite(text, setting):
    """The deck with its integration method and maximum step replaced."""
    method, kind, amount = setting
    lines = text.splitlines()
    out, has_method = [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".options") and "method=" in low:
            line = re.sub(r"method=\w+", f"method={method}", line, flags=re.I)
            has_method = True
        if low.startswith(".tran"):
            tokens = line.split()
            uic = [t for t in tokens[1:] if t.lower() == "uic"]
            values = [t for t in tokens[1:] if t.lower() != "uic"]
            tstep, tstop = spice_value(values[0]), spice_value(values[1])
            written = spice_value(values[3]) if len(values) > 3 else min(tstep, tstop / 50)
            maximum = min(written, amount) if kind == "bound" else written * amount
            line = f".tran {min(tstep, maximum):.4e} {tstop:.5e} 0 {maximum:.4e} {' '.join(uic)}".rstrip()
            if not has_method:
                out.append(f".options method={method}")
                has_method = True
        out.append(line)
    return "\n".join(out) + "\n"


# Every bench writes its deck and then calls sim.run, so the setting under test is applied
# there, to the deck file, without a switch in the benches.
def patched_run(deck_path, workdir, raw=None):
    setting = SETTINGS[ACTIVE["setting"]] if ACTIVE["setting"] else None
    if setting:
        path = Path(deck_path)
        path.write_text(rewrite(path.read_text(), setting))
    return original_run(deck_path, workdir, raw=raw)


sim.run = patched_run


def table_job(setting, corner, name, folder):
    ACTIVE["setting"] = setting
    started = clock.monotonic()
    result = tables.worker(name, corner, folder)
    note(f"table {name} {setting} {corner} done in {clock.monotonic() - started:.0f} s wall, {result[2]} CPU s")
    return result


def lane_job(setting, corner, codes, folder, wirescale=1, cut=True):
    ACTIVE["setting"] = setting
    started = clock.monotonic()
    figures, detail = lane.run_lane(corner, folder, codes, settings=LANE_CUT if cut else None, keep_raw=False,
                                    wirescale=wirescale)
    missing = [key for key in LANE_KEYS if key not in figures]
    if missing:
        raise RuntimeError(f"lane {setting} {corner} gave no {', '.join(missing)}")
    # each run's figures in its own folder as soon as it ends, so a later failure keeps them
    record = {"setting": setting, "corner": corner, "codes": codes, "ngspice": shutil.which("ngspice"),
              "wall_seconds": round(clock.monotonic() - started), "figures": figures, "detail": detail}
    (Path(folder) / "run.json").write_text(json.dumps(record, indent=1, default=str))
    note(f"lane {setting} {corner} done, {figures['cpu_seconds']} CPU s, {record['wall_seconds']} s wall")
    return figures, detail


def committed_tables(corner):
    return json.loads((ROOT / "tests" / "cases" / "tables" / f"{corner}.json").read_text())


def model_figures(table, folder, lane_runs):
    """The model bench's figures from one set of tables, and its eye on each cut lane's bits."""
    result = wakeup.run(table, folder / "wakeup", seed=bench.SEED)
    codes = bench.lane0_codes(result)
    figures = {
        "training_time_us": round(result["training_time_us"], 3),
        "lanes_trained": int(result["lanes_trained"]),
        "timing_margin_ui": round(model.timing_margin_ui(table, codes["pw_code"]), 3),
        "codes": codes,
        "model_eye": {},
    }
    for setting, (lane_figures, detail) in lane_runs.items():
        height, width = model.eye(
            table, detail["sent"], lane_figures["pw_code"], first=detail["start"], count=detail["checked"],
            aggressor_bits=detail["aggressor_bits"], aggressor_delay_s=detail["aggressor_delay_s"],
        )
        figures["model_eye"][setting] = {"height_mv": round(height * 1e3, 2), "width_ui": round(width, 3)}
    return figures


# rows read from the cut lane and the model: figure, limit kind, limit, corners it binds at
LANE_ROWS = (
    ("bit_errors", "max", 0, CORNERS),
    ("eye_height_mv", "min", 50, ("ss_0p665v_105c",)),
    ("eye_width_ui", "min", 0.5, ("ss_0p665v_105c",)),
    ("eye_width_ui", "min", 0.6, ("tt_0p70v_25c",)),
    ("energy_pj_per_bit", "max", 1.2, ("tt_0p70v_25c",)),
    ("model_height_error_pct", "max", 20, CORNERS),
    ("model_width_error_pct", "max", 20, CORNERS),
)
MODEL_ROWS = (
    ("training_time_us", "max", 10, CORNERS),
    ("lanes_trained", "min", 8, CORNERS),
    ("timing_margin_ui", "min", 0.3, CORNERS),
)
CLOCK_ROWS = (
    ("swing_pct", "min", 90, CORNERS),
    ("duty_error_ps", "max", 3, CORNERS),
)
REFERENCES = ("gear0.25", "trap0.25")
CANDIDATES = ("gear1", "trap1.5", "trap2")


def lane_figures(report, corner, setting):
    """The cut lane's figures at one setting, with the model error on the committed tables."""
    figures = dict(report["lane"][corner][setting])
    model_set = report["tables"][corner]["gear1"]
    eye = model_set["model_eye"][setting]
    figures["model_height_error_pct"] = abs(eye["height_mv"] - figures["eye_height_mv"]) / abs(figures["eye_height_mv"]) * 100
    figures["model_width_error_pct"] = abs(eye["width_ui"] - figures["eye_width_ui"]) / abs(figures["eye_width_ui"]) * 100
    return figures


def judge(rows, figures_of, corners):
    """Markdown rows: references, their agreement, each candidate's distance and the quarter margin."""
    lines = []
    verdict = {candidate: True for candidate in CANDIDATES}
    for figure, kind, limit, binding in rows:
        for corner in corners:
            if corner not in binding:
                continue
            values = {setting: figures_of(corner, setting) for setting in REFERENCES + CANDIDATES}
            values = {key: value.get(figure) if value else None for key, value in values.items()}
            if None in (values[REFERENCES[0]], values[REFERENCES[1]]):
                lines.append(f"| {figure} | {corner} | reference missing |")
                verdict = {candidate: False for candidate in CANDIDATES}
                continue
            reference = values[REFERENCES[0]]
            agreement = abs(values[REFERENCES[1]] - reference)
            margin = reference - limit if kind == "min" else limit - reference
            quarter = margin / 4
            cells = [f"{values[setting]:.4g}" if values[setting] is not None else "failed" for setting in REFERENCES]
            for candidate in CANDIDATES:
                value = values[candidate]
                if value is None:
                    cells.append("failed")
                    verdict[candidate] = False
                    continue
                miss = abs(value - reference)
                good = miss <= quarter and agreement <= quarter
                verdict[candidate] &= good
                cells.append(f"{value:.4g} ({miss:.3g}{'' if good else ', out'})")
            lines.append(f"| {figure} | {corner} | " + " | ".join(cells) + f" | {quarter:.3g} |")
    return lines, verdict


def summary(top):
    report = json.loads((top / "report.json").read_text())
    corners = list(report["lane"])
    head = "| figure | corner | " + " | ".join(REFERENCES + CANDIDATES) + " | quarter margin |"
    rule = "|" + "---|" * (len(REFERENCES) + len(CANDIDATES) + 3)

    def lane_of(corner, setting):
        return lane_figures(report, corner, setting) if setting in report["lane"][corner] else None

    def model_of(corner, setting):
        return report["tables"][corner].get(setting)

    print("Cut lane, model error on the committed tables\n")
    lines, lane_verdict = judge(LANE_ROWS, lane_of, corners)
    print("\n".join([head, rule] + lines))
    print("\nModel from each setting's tables\n")
    lines, model_verdict = judge(MODEL_ROWS, model_of, corners)
    print("\n".join([head, rule] + lines))
    print("\nCPU seconds")
    for corner in corners:
        lane_cpu = {s: report["lane"][corner][s]["cpu_seconds"] for s in report["lane"][corner]}
        table_cpu = {s: round(sum(v["cpu_seconds"].values()), 1) for s, v in report["tables"][corner].items()}
        print(f"{corner}: lane {lane_cpu}, tables {table_cpu}")
        codes = {s: v["codes"] for s, v in report["tables"][corner].items()}
        print(f"{corner}: trained lane 0 codes {codes}")
    def table_of(corner, setting):
        if setting == "gear1":
            return committed_tables(corner)
        path = top / "tables" / setting / f"{corner}.json"
        return json.loads(path.read_text()) if path.is_file() else None

    def clock_of(corner, setting):
        table = table_of(corner, setting)
        return table["clock"] if table else None

    print("\nClock path in the data state, from the tables' clock worker\n")
    lines, clock_verdict = judge(CLOCK_ROWS, clock_of, corners)
    print("\n".join([head, rule] + lines))

    # table entries against the gear reference, largest difference
    print("\nTable entries, largest difference from gear at 0.25 ps")
    for corner in corners:
        reference = table_of(corner, "gear0.25")
        if not reference:
            continue
        for setting in ("trap0.25",) + CANDIDATES:
            table = table_of(corner, setting)
            if not table:
                continue
            pairs = {
                "pwm c_s (ps)": (reference["pwm"]["c_s"], table["pwm"]["c_s"], 1e12),
                "sdelay d_even_s (ps)": (reference["sdelay"]["d_even_s"], table["sdelay"]["d_even_s"], 1e12),
                "sdelay d_odd_s (ps)": (reference["sdelay"]["d_odd_s"], table["sdelay"]["d_odd_s"], 1e12),
                "cmp threshold_v (mV)": (reference["cmp"]["threshold_v"], table["cmp"]["threshold_v"], 1e3),
                "complement pad_v (mV)": (reference["complement"]["pad_v"], table["complement"]["pad_v"], 1e3),
                "step victim_pad_v (mV)": (reference["step"]["victim_pad_v"], table["step"]["victim_pad_v"], 1e3),
            }
            text = []
            for label, (first, second, scale) in pairs.items():
                first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
                size = min(first.size, second.size)
                text.append(f"{label} {np.max(np.abs(first.flat[:size] - second.flat[:size])) * scale:.3g}")
            print(f"{corner} {setting}: " + ", ".join(text))

    print(f"\naccepted for the clock bench: {[c for c, ok in clock_verdict.items() if ok]}")
    print(f"\naccepted for the lane: {[c for c, ok in lane_verdict.items() if ok]}")
    print(f"accepted for the tables: {[c for c, ok in model_verdict.items() if ok]}")
    if report.get("failures"):
        print(f"failed runs: {report['failures']}")


# The lane bench's figures at ss and ff in the sign-off run of be85dd6 (README), whole lane,
# trapezoidal at 1.5 ps on the ngspice that CI runs, with the model's errors on that run's tables.
SIGNOFF_LANE = {
    "ss_0p665v_105c": {"bits_checked": 128, "bit_errors": 0, "aggressor_edges": 72, "eye_height_mv": 381.75,
                       "eye_width_ui": 0.785, "model_height_error_pct": 2.49, "model_width_error_pct": 10.68,
                       "energy_pj_per_bit": 0.2968, "model_eye_height_mv": 391.24, "model_eye_width_ui": 0.701,
                       "cpu_seconds": 552},
    "ff_0p735v_0c": {"bits_checked": 128, "bit_errors": 0, "aggressor_edges": 73, "eye_height_mv": 652.04,
                     "eye_width_ui": 0.928, "model_height_error_pct": 0.45, "model_width_error_pct": 6.41,
                     "energy_pj_per_bit": 0.5851, "model_eye_height_mv": 654.96, "model_eye_width_ui": 0.869,
                     "cpu_seconds": 573},
}
# the lane bench's rows from signoff/farpel.limits.toml: the cut lane's rows and the whole lane's counts
WHOLE_LANE_ROWS = (
    ("bits_checked", "min", 127, CORNERS),
    ("aggressor_edges", "min", 50, CORNERS),
) + LANE_ROWS


def whole_lane_run(folder, table):
    """One reference run's figures from its run.json, with the model's eye on the committed tables."""
    record = json.loads((folder / "run.json").read_text())
    figures, detail = dict(record["figures"]), record["detail"]
    height, width = model.eye(
        table, detail["sent"], figures["pw_code"], first=detail["start"], count=detail["checked"],
        aggressor_bits=detail["aggressor_bits"], aggressor_delay_s=detail["aggressor_delay_s"],
    )
    figures["model_eye_height_mv"] = round(height * 1e3, 2)
    figures["model_eye_width_ui"] = round(width, 3)
    # as the lane bench takes them
    figures["model_height_error_pct"] = round(bench.error_pct(height * 1e3, figures["eye_height_mv"]), 2)
    figures["model_width_error_pct"] = round(bench.error_pct(width, figures["eye_width_ui"]), 2)
    figures["ngspice"] = record["ngspice"]
    figures["wall_seconds"] = record["wall_seconds"]
    return figures


def log_problems(folder):
    """Lines of a run's ngspice log that mark an aborted or failed run."""
    path = folder / "lane.log"
    if not path.is_file():
        return ["no ngspice log"]
    keys = ("timestep too small", "aborted", "error", "fatal")
    return [line for line in path.read_text().splitlines() if any(key in line.lower() for key in keys)]


def lane_signoff(top):
    """The whole-lane references at ss and ff against each other and the sign-off's trapezoidal 1.5 ps figures."""
    verdicts = {}
    for corner in SIGNOFF_LANE:
        table = committed_tables(corner)
        runs = {}
        for setting in REFERENCES:
            folder = top / "lane" / setting / corner
            problems = log_problems(folder) if folder.is_dir() else ["not run"]
            if (folder / "run.json").is_file() and not problems:
                runs[setting] = whole_lane_run(folder, table)
            else:
                print(f"{corner} {setting}: no figures ({'; '.join(problems[:3]) or 'no run.json'})")
        signoff = SIGNOFF_LANE[corner]
        print(f"\n{corner}, whole lane, codes {SIGNOFF_CODES[corner]}\n")
        print("| figure | gear 0.25 ps | trap 0.25 ps | sign-off trap 1.5 ps | limit | margin | quarter margin "
              "| references apart | sign-off from gear, trap | within |")
        print("|---|---|---|---|---|---|---|---|---|---|")
        good = len(runs) == len(REFERENCES)
        for figure, kind, limit, binding in WHOLE_LANE_ROWS:
            if corner not in binding:
                continue
            values = [runs.get(setting, {}).get(figure) for setting in REFERENCES] + [signoff[figure]]
            cells = [f"{value:g}" if value is not None else "none" for value in values]
            if None in values:
                print(f"| {figure} | " + " | ".join(cells) + f" | {kind} {limit:g} | | | | | no |")
                good = False
                continue
            gear, trap, given = values
            margin = gear - limit if kind == "min" else limit - gear
            quarter = margin / 4
            apart = abs(trap - gear)
            miss = (abs(given - gear), abs(given - trap))
            within = apart <= quarter and max(miss) <= quarter
            good &= within
            print(f"| {figure} | " + " | ".join(cells) + f" | {kind} {limit:g} | {margin:.4g} | {quarter:.4g} "
                  f"| {apart:.4g} | {miss[0]:.4g}, {miss[1]:.4g} | {'yes' if within else 'no'} |")
        for figure in ("eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "model_eye_height_mv",
                       "model_eye_width_ui", "cpu_seconds", "wall_seconds", "ngspice"):
            cells = [str(runs.get(setting, {}).get(figure, "none")) for setting in REFERENCES]
            print(f"{figure}: {', '.join(cells)}, sign-off {signoff.get(figure, '')}")
        verdicts[corner] = good
    print(f"\ntrapezoidal at 1.5 ps within a quarter of every row's margin of both references: {verdicts}")
    return 0 if all(verdicts.values()) else 1


def wire2x_study(top, jobs):
    """The cut lane with every wire load of rx_term and rx_cmp doubled, at ss, at every setting."""
    corner = "ss_0p665v_105c"
    result = wakeup.run(committed_tables(corner), top / "codes" / corner, seed=bench.SEED)
    codes = bench.lane0_codes(result)
    runs, failures = {}, {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(lane_job, setting, corner, codes, top / setting, 2): setting for setting in LANE_SETTINGS}
        for future in concurrent.futures.as_completed(futures):
            try:
                runs[futures[future]] = future.result()[0]
            except Exception as error:
                failures[futures[future]] = str(error)
    (top / "report.json").write_text(json.dumps({"codes": codes, "lane": runs, "failures": failures}, indent=1))
    reference = runs.get("gear0.25", {})
    for setting, figures in runs.items():
        note(f"{setting}: " + ", ".join(f"{key} {figures[key]} ({figures[key] - reference.get(key, float('nan')):+.4g})"
                                         for key in ("eye_height_mv", "eye_width_ui", "bit_errors", "cpu_seconds")))
    return 0


def mixed_study(top, jobs):
    """The model's figures from tables with every worker but sdelay trapezoidal at 1.5 times its step.

    The sdelay worker failed at ff with trapezoidal integration, so its gear result from the
    committed tables takes its place. At ss the trapezoidal reference has no tables, because
    its mismatch run failed, so the gear reference stands alone there.
    """
    names = [name for name in tables.WORKERS if name != "sdelay"]
    parts = {corner: {} for corner in CORNERS}
    cpu = {corner: {} for corner in CORNERS}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(table_job, "trap1.5", corner, name, top / "mixed" / corner / name): (corner, name)
                   for corner in CORNERS for name in names}
        for future in concurrent.futures.as_completed(futures):
            corner, _ = futures[future]
            name, result, seconds = future.result()
            parts[corner][name] = result
            cpu[corner][name] = seconds
    report = {}
    for corner in CORNERS:
        committed = committed_tables(corner)
        parts[corner]["sdelay"] = committed["sdelay"]
        cpu[corner]["sdelay"] = committed["cpu_seconds"]["sdelay"]
        sets = {"mixed": tables.resample_steps(tables.assemble(corner, parts[corner], cpu[corner])), "gear1": committed}
        for setting in REFERENCES:
            path = top / "tables" / setting / f"{corner}.json"
            if path.is_file():
                sets[setting] = json.loads(path.read_text())
        if "trap0.25" not in sets:
            note(f"{corner}: no trapezoidal reference tables")
        report[corner] = {}
        for setting, table in sets.items():
            result = wakeup.run(table, top / "mixed-model" / setting / corner, seed=bench.SEED)
            codes = bench.lane0_codes(result)
            report[corner][setting] = {
                "training_time_us": round(result["training_time_us"], 3),
                "lanes_trained": int(result["lanes_trained"]),
                "timing_margin_ui": round(model.timing_margin_ui(table, codes["pw_code"]), 3),
                "codes": codes,
                "clock": {key: table["clock"][key] for key in ("swing_pct", "duty_error_ps")},
                "cpu_seconds": round(sum(table["cpu_seconds"].values()), 1),
            }
            note(f"{corner} {setting}: {report[corner][setting]}")
    (top / "mixed.json").write_text(json.dumps(report, indent=1))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="solver_study")
    parser.add_argument("--dir", default=str(ROOT / "build" / "solver"))
    parser.add_argument("--jobs", type=int, default=7)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--summary", action="store_true", help="print the comparison of a finished study")
    parser.add_argument("--wire2x", action="store_true", help="the cut lane with doubled wire loads at ss only")
    parser.add_argument("--lane-only", action="store_true", help="the cut lane alone, its model eye on the committed tables")
    parser.add_argument("--full-lane", action="store_true", help="the lane bench's whole lane in place of the cut one")
    parser.add_argument("--settings", default=",".join(LANE_SETTINGS), help="lane settings to run, comma-separated")
    parser.add_argument("--codes", choices=("tables", "signoff"), default="tables",
                        help="lane 0's codes trained on the committed tables, or those the sign-off run recorded")
    parser.add_argument("--lane-signoff", action="store_true",
                        help="the whole-lane references at ss and ff against the sign-off's trapezoidal 1.5 ps figures")
    parser.add_argument("--mixed", action="store_true",
                        help="tables trapezoidal at 1.5 times the step but the sdelay worker gear, after a study")
    args = parser.parse_args(argv)
    top = Path(args.dir).resolve()
    if args.summary:
        summary(top)
        return 0
    if args.lane_signoff:
        return lane_signoff(top)
    if args.wire2x:
        return wire2x_study(top, args.jobs)
    if args.mixed:
        return mixed_study(top, args.jobs)
    corners = args.corners.split(",")

    lane_settings = args.settings.split(",")
    unknown = [setting for setting in lane_settings if setting not in SETTINGS]
    if unknown:
        parser.error(f"unknown settings {unknown}")
    note(f"ngspice {shutil.which('ngspice')}")

    # lane 0's codes from the committed tables, as the benches train them today, or the sign-off's
    codes = {}
    for corner in corners:
        if args.codes == "signoff":
            codes[corner] = dict(SIGNOFF_CODES[corner])
        else:
            result = wakeup.run(committed_tables(corner), top / "codes" / corner, seed=bench.SEED)
            codes[corner] = bench.lane0_codes(result)
        note(f"{corner}: lane 0 codes {codes[corner]} ({args.codes})")

    # every run as its own job, longest first
    jobs = []
    for corner in corners:
        for setting in lane_settings:
            weight = 3200 if setting.endswith("0.25") else 800
            jobs.append((weight, "lane", setting, corner, None))
        for setting in () if args.lane_only else TABLE_SETTINGS:
            for name in tables.WORKERS:
                base = committed_tables(corner)["cpu_seconds"][name]
                weight = base * (4 if setting.endswith("0.25") else 0.7)
                jobs.append((weight, "table", setting, corner, name))
    jobs.sort(key=lambda job: -job[0])

    lane_runs = {corner: {} for corner in corners}
    table_parts = {(setting, corner): {} for setting in TABLE_SETTINGS for corner in corners}
    table_cpu = {(setting, corner): {} for setting in TABLE_SETTINGS for corner in corners}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for _, kind, setting, corner, name in jobs:
            if kind == "lane":
                folder = top / "lane" / setting / corner
                futures[pool.submit(lane_job, setting, corner, codes[corner], folder, 1, not args.full_lane)] = (
                    kind, setting, corner, name)
            else:
                folder = top / "tables" / setting / corner / name
                futures[pool.submit(table_job, setting, corner, name, folder)] = (kind, setting, corner, name)
        failures = {}
        for future in concurrent.futures.as_completed(futures):
            kind, setting, corner, name = futures[future]
            try:
                outcome = future.result()
            except Exception as error:
                failures[f"{kind} {setting} {corner} {name or ''}".strip()] = str(error)
                note(f"{kind} {setting} {corner} {name or ''} failed: {error}")
                continue
            if kind == "lane":
                lane_runs[corner][setting] = outcome
            else:
                worker_name, result, cpu = outcome
                table_parts[(setting, corner)][worker_name] = result
                table_cpu[(setting, corner)][worker_name] = cpu

    # the model's figures from each set of tables
    report = {"codes": codes, "codes_from": args.codes, "ngspice": shutil.which("ngspice"), "failures": failures,
              "lane": {}, "tables": {}}
    for corner in corners:
        report["lane"][corner] = {setting: figures for setting, (figures, _) in lane_runs[corner].items()}
        sets = {"gear1": committed_tables(corner)}
        for setting in TABLE_SETTINGS:
            if len(table_parts[(setting, corner)]) < len(tables.WORKERS):
                continue
            parts, cpu = table_parts[(setting, corner)], table_cpu[(setting, corner)]
            sets[setting] = tables.resample_steps(tables.assemble(corner, parts, cpu))
            (top / "tables" / setting / f"{corner}.json").write_text(json.dumps(sets[setting]))
        report["tables"][corner] = {}
        for setting, table in sets.items():
            figures = model_figures(table, top / "model" / setting / corner, lane_runs[corner])
            figures["cpu_seconds"] = table["cpu_seconds"]
            report["tables"][corner][setting] = figures
            note(f"{corner} {setting}: {figures['lanes_trained']} lanes, {figures['training_time_us']} us, "
                 f"margin {figures['timing_margin_ui']} UI, codes {figures['codes']}")
    (top / "report.json").write_text(json.dumps(report, indent=1, default=str))
    note(f"report in {top / 'report.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
