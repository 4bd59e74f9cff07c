"""Logic bench on Icarus"""

import argparse
import ast
import contextlib
import json
import multiprocessing
import os
import sys
import time
from collections import defaultdict
from pathlib import Path

from farpel import sim, wakeup

ROOT = wakeup.ROOT
MODULE = "logic_cases"
JOBS = 4
PENDING = ROOT / "signoff" / "pending"
PENDING_KEY = "logic_case:"
LINK_SEED = "FARPEL_LINK_SEED"

# CPU seconds of each case run alone, used only to share the cases out
CASE_SECONDS = {
    "train_tt": 71,
    "train_ss": 67,
    "train_ff": 76,
    "beyond_trim_high": 17,
    "beyond_trim_low": 15,
    "eye_split": 84,
    "eye_two_copies": 78,
    "eye_two_copies_narrow": 83,
    "word_offsets": 136,
    "skew_lead_lag": 116,
    "tie_wider_eye": 55,
    "widest_copy": 55,
    "reset_after_wakeup": 132,
    "restart_after_wakeup": 137,
    "reset_outputs": 12,
    "clock_off": 10,
    "beyond_trim_high_ff": 17,
    "beyond_trim_low_ff": 15,
    "cause_cal_timeout": 10,
    "cause_no_eye": 60,
    "cause_align_timeout": 60,
    "cause_check_timeout": 60,
    "cause_lane_order": 60,
    "cause_check_errors": 60,
    "train_timeout_retry": 80,
    "skip_after_wakeup": 30,
    "partner_reset": 30,
    "partner_late": 65,
    "partner_reset_pulse": 120,
    "cause_partner_timeout": 28,
    "cause_lane_stopped": 28,
    "cause_partner_lost": 28,
    "margin_scan": 55,
    "scan_hold_in_done": 70,
    "scan_start_busy": 90,
    "sideband_timing": 90,
    "retime_jitter": 35,
    "retime_slow_lanes": 22,
    "retime_fast_lanes": 20,
}
UNKNOWN_CASE_SECONDS = 80


def note(text):
    print(f"[logic] {text}", file=sys.stderr, flush=True)


def listed_cases(path=None):
    """Names of the cocotb tests in the case module, in the order they are written."""
    path = Path(path or wakeup.BENCH / f"{MODULE}.py")
    if not path.is_file():
        raise wakeup.WakeupError(f"{path} is missing")
    try:
        tree = ast.parse(path.read_text())
    except SyntaxError as failure:
        raise wakeup.WakeupError(f"{path.name} does not parse: {failure}") from failure
    names = []
    for node in tree.body:
        if not isinstance(node, (ast.AsyncFunctionDef, ast.FunctionDef)):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if isinstance(target, ast.Attribute) and target.attr == "test" and getattr(target.value, "id", None) == "cocotb":
                names.append(node.name)
    if not names:
        raise wakeup.WakeupError(f"{path.name} holds no cases")
    return names


def pending_cases(path=None):
    """Cases listed in signoff/pending as known misses, with their reasons.

    A listing is a line `logic_case:NAME`, two spaces and the reason. Any other key is left to
    its own owner, and a logic_case line in another form stops the bench.
    """
    path = Path(path or PENDING)
    if not path.is_file():
        raise wakeup.WakeupError(f"{path} is missing")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(PENDING_KEY):
            continue
        key, separator, reason = line.partition("  ")
        name = key[len(PENDING_KEY):]
        if not separator or not name.isidentifier() or not reason.strip():
            raise wakeup.WakeupError(f"{path.name} line {number} is not 'logic_case:NAME  reason': {line!r}")
        if name in listed:
            raise wakeup.WakeupError(f"{path.name} line {number} lists {name} a second time")
        listed[name] = reason.strip()
    return listed


def tally(listed, pending, names):
    """Failures, listed misses and a printed line for each case and each stale listing.

    A listed case that misses counts only as a listed miss. One that passes, or a listed
    name that is no case, counts as a failure, because its listing is stale.
    """
    failures, misses, lines = 0, 0, []
    for name, verdict, message in listed:
        line = f"{name}: {verdict}" + (f" ({message})" if message else "")
        if name in pending and verdict == "miss":
            misses += 1
            line = f"{name}: listed miss ({message}), listed because {pending[name]}"
        elif name in pending and verdict == "pass":
            failures += 1
            line = f"{name}: pass, but signoff/pending still lists it as a miss"
        elif verdict != "pass":
            failures += 1
        lines.append(line)
    for name in pending:
        if name not in names:
            failures += 1
            lines.append(f"{name}: listed in signoff/pending but there is no such case")
    return failures, misses, lines


def share(names, jobs):
    """Split the cases over the workers by their known cost, each worker keeping the listed order.

    The longest case goes first to the least loaded worker, ties to the earlier case and the
    lower worker, so the split depends only on the names and the count.
    """
    order = {name: index for index, name in enumerate(names)}
    loads = [0] * max(1, min(jobs, len(names)))
    shares = [[] for _ in loads]
    for name in sorted(names, key=lambda name: (-CASE_SECONDS.get(name, UNKNOWN_CASE_SECONDS), order[name])):
        worker = loads.index(min(loads))
        shares[worker].append(name)
        loads[worker] += CASE_SECONDS.get(name, UNKNOWN_CASE_SECONDS)
    return [sorted(part, key=order.get) for part in shares]


def record_list(path):
    """Every record the cases wrote to path as they finished, in file order."""
    records = []
    if not path.is_file():
        return records
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError as failure:
            raise wakeup.WakeupError(f"{path.name} line {number} does not parse: {failure}") from failure
        if not isinstance(record, dict) or not isinstance(record.get("case"), str):
            raise wakeup.WakeupError(f"{path.name} line {number} names no case")
        records.append(record)
    return records


def read_records(path):
    """The record each case writes as it finishes, by case name."""
    return {record["case"]: record for record in record_list(path)}


def merge(names, outcomes):
    """One result and one record a case from the workers' (results, records) pairs.

    A case that ran in no worker, ran more than once, wrote more than one record or was not
    asked for comes back as an error without its record.
    """
    results, ran, records, written = {}, defaultdict(list), {}, defaultdict(list)
    for worker, (cases, worker_records) in enumerate(outcomes):
        for case in cases:
            results[case["name"]] = case
            ran[case["name"]].append(f"run{worker}")
        for record in worker_records:
            records[record["case"]] = record
            written[record["case"]].append(f"run{worker}")

    merged = []
    strays = [name for name in (*ran, *written) if name not in names]
    for name in [*names, *dict.fromkeys(strays)]:
        places = ", ".join(ran[name] + written[name])
        if name not in names:
            message = f"the case was not asked for but left results in {places}"
        elif not ran[name] and not written[name]:
            message = "the case ran in no worker"
        elif not ran[name]:
            message = f"the case left a record in {places} but no result"
        elif len(ran[name]) > 1:
            message = f"the case ran {len(ran[name])} times, in {', '.join(ran[name])}"
        elif len(written[name]) > 1:
            message = f"the case wrote {len(written[name])} records, in {', '.join(written[name])}"
        else:
            merged.append(results[name])
            continue
        merged.append({"name": name, "status": "error", "message": message})
        records.pop(name, None)
    return merged, records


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


def work(simulator, build_dir, run_dir, names):
    """Run each case of one worker in a simulation of its own and keep the results."""
    results = []
    try:
        for name in names:
            results += wakeup.simulate(simulator, build_dir, MODULE, {"FARPEL_RESULTS": run_dir / "cases.jsonl"},
                                       testcase=name, test_dir=run_dir)
    except wakeup.WakeupError as failure:
        note(f"{run_dir.name} can't run: {failure}")
        sys.exit(1)
    (run_dir / "results.json").write_text(json.dumps(results, indent=1))


def run_workers(simulator, build_dir, workdir, shares):
    """Fork one worker a share and collect each worker's results and records, or None if one failed."""
    context = multiprocessing.get_context("fork")
    workers = []
    for index, names in enumerate(shares):
        run_dir = workdir / f"run{index}"
        run_dir.mkdir(parents=True, exist_ok=True)
        for stale in ("cases.jsonl", "results.json", f"{MODULE}.results.xml"):
            with contextlib.suppress(FileNotFoundError):
                (run_dir / stale).unlink()
        note(f"{run_dir.name} takes {', '.join(names)}")
        workers.append((run_dir, context.Process(target=work, args=(simulator, build_dir, run_dir, names))))

    # start them with nothing left in the buffers to copy
    sys.stdout.flush()
    sys.stderr.flush()
    for _, process in workers:
        process.start()
    for _, process in workers:
        process.join()

    outcomes = []
    failed = False
    for run_dir, process in workers:
        if process.exitcode != 0:
            note(f"{run_dir.name} ended with exit code {process.exitcode}")
            failed = True
            continue
        path = run_dir / "results.json"
        try:
            results = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as failure:
            note(f"{run_dir.name} left no readable {path.name}: {failure}")
            failed = True
            continue
        outcomes.append((results, record_list(run_dir / "cases.jsonl")))
    return None if failed else outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpel.logic_bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--case", help="run only the named cases, comma separated")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel Icarus runs (default {JOBS})")
    parser.add_argument("--link-seed", type=int,
                        help=f"seed of the model link in train_tt, train_ss and train_ff (default 1, or {LINK_SEED})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    # The runner hands the whole environment to every Icarus run, where the corner cases read it.
    if args.link_seed is not None:
        os.environ[LINK_SEED] = str(args.link_seed)
    if os.environ.get(LINK_SEED, "").strip() not in ("", "1"):
        note(f"train_tt, train_ss and train_ff run on link seed {os.environ[LINK_SEED].strip()}")
    workdir = Path(args.dir or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = sim.cpu_now()
    wall = time.monotonic()

    # committed corner tables
    for corner in wakeup.CORNERS:
        path = wakeup.TABLES / f"{corner}.json"
        if not path.is_file():
            note(f"{path} is missing")
            return 2
    note(f"the model runs on the committed corner tables in {wakeup.TABLES.relative_to(ROOT)}, "
         f"written by their generator, not on tables measured in this run")

    # cases asked for, and the misses listed as known
    try:
        names = listed_cases()
        pending = pending_cases(PENDING)
    except wakeup.WakeupError as failure:
        note(f"the logic bench can't run: {failure}")
        return 2
    every_case = list(names)
    if args.case is not None:
        asked = list(dict.fromkeys(name.strip() for name in args.case.split(",") if name.strip()))
        unknown = [name for name in asked if name not in names]
        if unknown or not asked:
            note(f"no such case: {', '.join(unknown) or repr(args.case)}")
            return 2
        names = [name for name in names if name in asked]

    # build once, then run the shares
    build_dir = workdir / "icarus"
    shares = share(names, args.jobs)
    try:
        note(f"building the RTL and the harness in {build_dir}")
        simulator = wakeup.build(build_dir)
        note(f"running {len(names)} cases in {len(shares)} workers, one Icarus run a case")
        outcomes = run_workers(simulator, build_dir, workdir, shares)
    except wakeup.WakeupError as failure:
        note(f"the logic bench can't run: {failure}")
        return 2
    if outcomes is None:
        note("the logic bench can't run: a worker failed")
        return 2
    cases, records = merge(names, outcomes)

    # list the cases
    listed = verdicts(cases, records)
    failures, listed_misses, lines = tally(listed, pending, every_case)
    for line in lines:
        print(f"[logic] {line}", file=sys.stderr)
    crashed = [name for name, verdict, _ in listed if verdict == "error"]

    reset = records.get("reset_outputs")
    unknown = None if reset is None else reset["figures"].get("reset_unknown_outputs")
    if unknown is None and args.case is None:
        note("the reset case gave no count of unknown outputs")
        crashed.append("reset_outputs")
    (workdir / "summary.json").write_text(json.dumps({"cases": listed, "pending": pending, "records": records,
                                                       "shares": shares}, indent=1))
    note(f"{len(listed)} cases in {time.monotonic() - wall:.0f} s wall")

    print(f"failures = {failures}")
    print(f"listed_misses = {listed_misses}")
    print(f"cases = {len(listed)}")
    print(f"reset_unknown_outputs = {'none' if unknown is None else unknown}")
    print(f"cpu_seconds = {sim.cpu_now() - started:.1f}")
    if crashed:
        note(f"cases that crashed: {', '.join(crashed)}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
