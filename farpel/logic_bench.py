"""Logic bench on Icarus"""

import argparse
import contextlib
import json
import os
import resource
import sys
import time
from pathlib import Path

from farpel import wakeup

ROOT = wakeup.ROOT


def note(text):
    print(f"[logic] {text}", file=sys.stderr, flush=True)


def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_records(path):
    """The record each case writes as it finishes, by case name."""
    records = {}
    if not path.is_file():
        return records
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            records[record["case"]] = record
        except (json.JSONDecodeError, KeyError, TypeError) as failure:
            raise wakeup.WakeupError(f"{path.name} line {number} does not parse: {failure}") from failure
    return records


def verdicts(cases, records):
    """Pass, miss or error for each case; a case that failed without its record crashed."""
    listed = []
    for case in cases:
        record = records.get(case["name"])
        if case["status"] == "pass" and record is not None and not record["failures"]:
            listed.append((case["name"], "pass", ""))
        elif record is not None and record["failures"]:
            listed.append((case["name"], "miss", "; ".join(record["failures"])))
        else:
            listed.append((case["name"], "error", case["message"] or "the case ended without its record"))
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpel.logic_bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--case", help="run only the named cases, comma separated")
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = cpu_now()
    wall = time.monotonic()

    # committed corner tables
    for corner in wakeup.CORNERS:
        path = wakeup.TABLES / f"{corner}.json"
        if not path.is_file():
            note(f"{path} is missing")
            return 2
    note(f"the model runs on the committed corner tables in {wakeup.TABLES.relative_to(ROOT)}, "
         f"written by their generator, not on tables measured in this run")

    # build and run every case
    build_dir = workdir / "icarus"
    record_path = workdir / "cases.jsonl"
    with contextlib.suppress(FileNotFoundError):
        record_path.unlink()
    try:
        note(f"building the RTL and the harness in {build_dir}")
        simulator = wakeup.build(build_dir)
        note("running the cases, one Icarus run")
        cases = wakeup.simulate(simulator, build_dir, "logic_cases", {"FARPEL_RESULTS": record_path},
                                testcase=args.case)
        records = read_records(record_path)
    except wakeup.WakeupError as failure:
        note(f"the logic bench can't run: {failure}")
        return 2

    # list the cases
    listed = verdicts(cases, records)
    for name, verdict, message in listed:
        print(f"[logic] {name}: {verdict}" + (f" ({message})" if message else ""), file=sys.stderr)
    failures = sum(verdict != "pass" for _, verdict, _ in listed)
    crashed = [name for name, verdict, _ in listed if verdict == "error"]

    reset = records.get("reset_outputs")
    unknown = None if reset is None else reset["figures"].get("reset_unknown_outputs")
    if unknown is None and args.case is None:
        note("the reset case gave no count of unknown outputs")
        crashed.append("reset_outputs")
    (workdir / "summary.json").write_text(json.dumps({"cases": listed, "records": records}, indent=1))
    note(f"{len(listed)} cases in {time.monotonic() - wall:.0f} s wall")

    print(f"failures = {failures}")
    print(f"cases = {len(listed)}")
    print(f"reset_unknown_outputs = {'none' if unknown is None else unknown}")
    print(f"cpu_seconds = {cpu_now() - started:.1f}")
    if crashed:
        note(f"cases that crashed: {', '.join(crashed)}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
