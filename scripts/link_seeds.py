#!/usr/bin/env python3
"""Corner cases of the logic bench on other link seeds"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ("train_tt", "train_ss", "train_ff")
SEEDS = (101, 102, 103, 104)


def note(text):
    print(f"[seeds] {text}", file=sys.stderr, flush=True)


def rows(seed, summary):
    """One row a corner case from the bench's summary of one seed."""
    verdicts = {name: (verdict, message) for name, verdict, message in summary["cases"]}
    found = []
    for name in CASES:
        if name not in verdicts:
            raise ValueError(f"seed {seed}: the summary holds no {name}")
        verdict, message = verdicts[name]
        record = summary["records"].get(name)
        figures = record["figures"] if record else {}
        if record and figures.get("link_seed") != seed:
            raise ValueError(f"seed {seed}: {name} ran on link seed {figures.get('link_seed')}")
        time_us = figures.get("training_time_us")
        fine = figures.get("fine_clocks")
        if verdict == "pass" and (time_us is None or fine is None):
            raise ValueError(f"seed {seed}: {name} passed without its training time or fine-pass clocks")
        sweep = figures.get("sweep") or {}
        offsets = [lane.get("offset") for lane in sweep.values()]
        if verdict == "pass" and (not offsets or None in offsets):
            raise ValueError(f"seed {seed}: {name} passed without a centre offset for every lane")
        worst = max((abs(offset) for offset in offsets if offset is not None), default=None)
        off = [f"lane {lane} phase {entry['phase']}, {entry['offset']:+g}" for lane, entry in sweep.items()
               if entry.get("offset") is not None and abs(entry["offset"]) > 2]
        found.append({"seed": seed, "case": name, "verdict": verdict, "time_us": time_us, "fine": fine, "worst": worst,
                      "off": off, "message": message})
    return found


def table(found):
    """The rows as a fixed-width table, misses and their messages after it."""
    lines = [f"{'seed':>5}  {'case':<9} {'result':<6} {'training us':>11} {'fine clocks':>11} {'worst offset':>12}  "
             f"lanes off centre"]
    for row in found:
        time = "-" if row["time_us"] is None else f"{row['time_us']:.3f}"
        fine = "-" if row["fine"] is None else str(row["fine"])
        worst = "-" if row["worst"] is None else f"{row['worst']:g}"
        lines.append(f"{row['seed']:>5}  {row['case']:<9} {row['verdict']:<6} {time:>11} {fine:>11} {worst:>12}  "
                     f"{'; '.join(row['off']) or '-'}")
    misses = [row for row in found if row["verdict"] != "pass"]
    if misses:
        lines.append("")
        lines += [f"seed {row['seed']} {row['case']} {row['verdict']}: {row['message']}" for row in misses]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="link_seeds")
    parser.add_argument("--seeds", default=",".join(map(str, SEEDS)), help="link seeds, comma separated")
    parser.add_argument("--jobs", type=int, default=2, help="parallel Icarus runs of each seed")
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic-seeds"))
    args = parser.parse_args(argv)
    seeds = [int(seed) for seed in args.seeds.split(",") if seed.strip()]
    if not seeds:
        parser.error("no seeds given")

    # one bench run a seed, each in its own folder
    found = []
    for seed in seeds:
        workdir = Path(args.dir) / f"seed{seed}"
        note(f"seed {seed}: running {', '.join(CASES)} in {workdir}")
        command = [sys.executable, "-m", "farpel.logic_bench", "--case", ",".join(CASES), "--link-seed", str(seed),
                   "--jobs", str(args.jobs), "--dir", str(workdir)]
        code = subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL).returncode
        path = workdir / "summary.json"
        if code not in (0, 1) or not path.is_file():
            note(f"seed {seed}: the bench could not run (exit code {code})")
            return 2
        try:
            found += rows(seed, json.loads(path.read_text()))
        except (ValueError, KeyError, json.JSONDecodeError) as failure:
            note(f"seed {seed}: the summary does not read: {failure}")
            return 2

    text = table(found)
    print(text)
    (Path(args.dir) / "table.txt").write_text(text + "\n")
    misses = sum(row["verdict"] != "pass" for row in found)
    print(f"misses = {misses}")
    print(f"cases = {len(found)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
