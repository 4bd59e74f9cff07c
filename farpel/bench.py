"""farpel model and lane benches"""

import argparse
import concurrent.futures
import json
import os
import sys
import time
from pathlib import Path

from farpel import lane, model, offset, sim, tables, wakeup
from farpel.scan import SIDES

ROOT = sim.ROOT
SEED = 1


def note(text):
    print(f"[bench] {text}", file=sys.stderr, flush=True)


def error_pct(model_value, transistor_value):
    """Model against transistors as a share of the transistor figure.

    A closed transistor eye has a negative height; the error is then taken against its
    size, so a model that calls it open is far off rather than a crash.
    """
    if transistor_value == 0:
        raise sim.SimError("the transistor figure is zero, so agreement has no base")
    return abs(model_value - transistor_value) / abs(transistor_value) * 100.0


def lane0_codes(result):
    first = result["lanes"][0]
    return {key: int(first[key]) for key in ("pw_code", "phase_code", "trim_even", "trim_odd")}


def run_model(corner, workdir, scan=False):
    """Block tables, the logic's wake-up on the model, its margin scan if asked, and the model's own figures."""
    figures = {}

    # measure the blocks as parallel workers in this bench's own folder
    started = sim.cpu_now()
    table = tables.measure(corner, workdir / "tables")
    figures["tables_cpu_seconds"] = round(sim.cpu_now() - started, 1)
    for name, seconds in table["cpu_seconds"].items():
        figures[f"tables_{name}_cpu_seconds"] = seconds
    note(f"tables at {corner} took {figures['tables_cpu_seconds']} CPU seconds")

    # train eight lanes with the logic
    started = sim.cpu_now()
    result = wakeup.run(table, workdir / "wakeup", seed=SEED, scan=scan)
    figures["wakeup_cpu_seconds"] = round(sim.cpu_now() - started, 1)
    figures["training_time_us"] = round(result["training_time_us"], 3)
    figures["lanes_trained"] = int(result["lanes_trained"])
    codes = lane0_codes(result)
    note(f"wake-up: {figures['lanes_trained']} lanes trained in {figures['training_time_us']} us, lane 0 {codes}")

    # estimate the timing margin of lane 0
    figures["timing_margin_ui"] = round(model.timing_margin_ui(table, codes["pw_code"]), 3)
    for key, value in codes.items():
        figures[f"lane0_{key}"] = value
    if scan and result.get("scans"):
        figures.update(scan_figures(result["scans"]))
    elif scan:
        # the scan rows then have no figure and fail, while the wake-up's own rows still print
        note("no margin scans: the wake-up did not end in done")
    (workdir / "model.json").write_text(json.dumps({"figures": figures, "wakeup": result}, indent=1, default=str))
    return table, codes, figures


def scan_figures(scans):
    """Both margin scans against the model's own eye, each side under its own names and the worse under the row's.

    A side with no width or height leaves its own figure out, and the row's figure too, so
    that the row fails. scan_width_worst_odd and scan_height_worst_odd say which comparator
    the row's figure, or the missing one, belongs to (0 even, 1 odd).
    """
    by_side = {SIDES[int(scanned["side"])]: scanned for scanned in scans}
    first = scans[0]
    figures = {"scan_lane": first["lane"], "scan_phase": first["phase"],
               "scan_clipped_rows": sum(scanned["figures"]["clipped_rows"] for scanned in scans)}

    # each comparator under its own names
    for side, scanned in by_side.items():
        compared = scanned["figures"]
        if scanned["refused"] or scanned["empty"]:
            note(f"the {side} margin scan was {'refused' if scanned['refused'] else 'empty'}, so it gives no figures")
        for name in ("trim", "run_first", "run_last", "clocks"):
            figures[f"scan_{side}_{name}"] = scanned[name]
        for name in ("height_rows_lower", "height_rows_upper", "height_ends", "clipped_ends", "clipped_rows",
                     "missed_rows"):
            figures[f"scan_{side}_{name}"] = compared[name]
        for name in ("band_height_mv", "model_band_height_mv", "width_error_pct", "height_error_pct"):
            if compared[name] is None:
                note(f"the {side} margin scan gives no {name}")
            else:
                figures[f"scan_{side}_{name}"] = round(compared[name], 2)

    # the worse comparator for each row
    for name, flag in (("width_error_pct", "scan_width_worst_odd"), ("height_error_pct", "scan_height_worst_odd")):
        missing = [side for side in SIDES if by_side.get(side, {}).get("figures", {}).get(name) is None]
        if missing:
            figures[flag] = SIDES.index(missing[0])
            note(f"the {missing[0]} margin scan has no {name}, so model.scan_{name} is left out")
            continue
        values = [by_side[side]["figures"][name] for side in SIDES]
        worst = 1 if values[1] > values[0] else 0
        figures[flag] = worst
        figures[f"scan_{name}"] = round(values[worst], 2)
    return figures


def run_transistor_lane(corner, workdir, table, codes):
    """The whole transistor lane at lane 0's trained codes, and the model's eye on the same bits."""
    figures, detail = lane.run_lane(corner, workdir / "lane", codes, keep_raw=False, solver=lane.TRAP)
    figures["lane_cpu_seconds"] = figures.pop("cpu_seconds")
    height, width = model.eye(
        table, detail["sent"], codes["pw_code"],
        first=detail["start"], count=detail["checked"],
        aggressor_bits=detail["aggressor_bits"], aggressor_delay_s=detail["aggressor_delay_s"],
    )
    figures["model_eye_height_mv"] = round(height * 1e3, 2)
    figures["model_eye_width_ui"] = round(width, 3)
    (workdir / "lane.json").write_text(json.dumps(figures, indent=1))
    figures["model_height_error_pct"] = round(error_pct(height * 1e3, figures["eye_height_mv"]), 2)
    if figures["eye_width_ui"] > 0:
        figures["model_width_error_pct"] = round(error_pct(width, figures["eye_width_ui"]), 2)
    else:
        # a closed transistor eye has no width to scale by, so the miss is taken as a share of one UI
        figures["model_width_error_pct"] = round(abs(width) * 100.0, 2)
    return figures


def run_wire2x(corner, workdir, table, codes):
    """The transistor lane and the offset copies with every wire load of rx_term and rx_cmp doubled."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        lane_run = pool.submit(lane.run_lane, corner, workdir / "lane", codes, keep_raw=False, wirescale=2,
                               solver=lane.TRAP)
        offset_run = pool.submit(offset.measure, corner, workdir / "offset", wirescale=2)
        lane_figures, _ = lane_run.result()
        offsets = offset_run.result()
    offset_figures = offset.figures(offsets)
    figures = {
        "eye_height_mv": lane_figures["eye_height_mv"],
        "eye_width_ui": lane_figures["eye_width_ui"],
        "bit_errors": lane_figures["bit_errors"],
        "bits_checked": lane_figures["bits_checked"],
        "lane_cpu_seconds": lane_figures["cpu_seconds"],
        "offset_residual_worst_mv": offset_figures["residual_worst_mv"],
        "offset_range_errors": offset_figures["range_errors"],
        "offset_saturated": offset_figures["saturated"],
        "offset_trim_min": offset_figures["trim_min"],
        "offset_trim_max": offset_figures["trim_max"],
        "offset_cpu_seconds": offsets["cpu_seconds"],
    }
    (workdir / "wire2x.json").write_text(json.dumps({"lane": lane_figures, "offset": offset_figures}, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpel.bench")
    parser.add_argument("stage", choices=("model", "lane", "wire2x"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / args.stage / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = sim.cpu_now()
    wall = time.monotonic()

    table, codes, model_figures = run_model(args.corner, workdir, scan=args.stage == "model")
    if args.stage == "model":
        figures = model_figures
    elif args.stage == "wire2x":
        figures = {key: value for key, value in model_figures.items() if key.endswith("cpu_seconds")}
        figures.update({f"lane0_{key}": value for key, value in codes.items()})
        figures.update(run_wire2x(args.corner, workdir, table, codes))
    else:
        figures = {key: value for key, value in model_figures.items() if key.endswith("cpu_seconds")}
        figures.update(run_transistor_lane(args.corner, workdir, table, codes))

    figures["cpu_seconds"] = round(sim.cpu_now() - started, 1)
    note(f"{args.stage} bench at {args.corner}: {time.monotonic() - wall:.0f} s wall")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
