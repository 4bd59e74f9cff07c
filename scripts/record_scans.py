#!/usr/bin/env python3
"""Margin scans recorded on the committed tables"""

# Writes tests/cases/scans/CORNER.json: the wake-up of the logic in Icarus on the committed
# corner tables, as the model bench runs it, and its scans of both comparators of lane 1.

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farpel import wakeup  # noqa: E402

OUT = ROOT / "tests" / "cases" / "scans"
KEPT = ("lane", "side", "phase", "trim", "run_first", "run_last", "refused", "empty", "done", "clocks", "rows")


def note(text):
    print(f"[record_scans] {text}", file=sys.stderr, flush=True)


def source_commit():
    """HEAD, marked when the logic or the benches differ from it."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "rtl", "benches/logic", "farpel"], cwd=ROOT,
                             capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def record(corner, workdir):
    table_path = wakeup.TABLES / f"{corner}.json"
    tables = json.loads(table_path.read_text())
    note(f"{corner}: wake-up and scans in {workdir}")
    result = wakeup.run(tables, workdir, seed=1, scan=True)
    if not result.get("scans"):
        raise SystemExit(f"record_scans: the wake-up at {corner} ended without done, so there is no scan")
    wake = json.loads((workdir / "wakeup.json").read_text())
    for scanned in result["scans"]:
        figures = scanned["figures"]
        note(f"{corner} side {scanned['side']}: run {scanned['run_first']} to {scanned['run_last']}, "
             f"width {figures['width_error_pct']}, height {figures['height_error_pct']} "
             f"on {figures['height_ends']} ends")
    return {
        "generated_by": f"python scripts/record_scans.py --corner {corner}",
        "source_commit": source_commit(),
        "corner": corner,
        "tables": table_path.relative_to(ROOT).as_posix(),
        "tables_digest": tables.get("source_digest"),
        "seed": 1,
        "lane_params": wake["lane_params"],
        "lanes": wake["lanes"],
        "words": wake["scan_words"],
        "scans": [{key: scanned[key] for key in KEPT} for scanned in result["scans"]],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="record_scans")
    parser.add_argument("--corner", action="append", choices=wakeup.CORNERS,
                        help="corner to record (every corner by default)")
    parser.add_argument("--dir", default=str(ROOT / "build" / "record_scans"))
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in args.corner or wakeup.CORNERS:
        recorded = record(corner, Path(args.dir).resolve() / corner)
        path = OUT / f"{corner}.json"
        path.write_text(json.dumps(recorded, indent=1) + "\n")
        note(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
