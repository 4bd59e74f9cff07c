"""Logic through the ORFS asap7 flow"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_TCL = ROOT / "flow" / "corner_timing.tcl"
DESIGN = "farpel_logic"
PLATFORM = "asap7"
VARIANT = "base"
CORES = 8

# ORFS targets of each stage, in order
# The final report is made without the GDS of `make finish`, which no figure needs.
STAGES = {
    "synth": ["synth"],
    "floorplan": ["floorplan"],
    "place": ["place"],
    "cts": ["cts"],
    "grt": ["grt"],
    "route": ["route"],
    "report": ["{logs}/6_report.log", "{results}/6_final.sdc"],
}

# Metrics only at the end
# Every metrics report times power at both corners, about a CPU minute each time, and only the
# last one gives figures.
STAGE_VARIABLES = {stage: ["SKIP_REPORT_METRICS=1"] for stage in STAGES if stage != "report"}

# Liberty of each timing corner, as the platform names them
CORNER_LIBS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

# Environment that the flow may see
KEPT_ENV = ("PATH", "HOME", "USER", "LOGNAME", "LANG", "LC_ALL", "TMPDIR", "TZ")


class FlowError(Exception):
    pass


def note(text):
    print(f"[flow] {text}", file=sys.stderr, flush=True)


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_env():
    env = {name: os.environ[name] for name in KEPT_ENV if name in os.environ}
    env["FLOW_HOME"] = str(flow_home())
    # OpenROAD's OpenMP threads sleep while they wait instead of spinning, so that the
    # flow's CPU seconds are work and the benches beside it keep their cores.
    env["OMP_WAIT_POLICY"] = "PASSIVE"
    return env


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def make_args(run_dir):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run_dir}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}"]


def run_logged(command, log, env, what):
    """Run a command with its output in a log, and return its CPU and wall seconds."""
    cpu_start = cpu_children()
    wall_start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    cpu = cpu_children() - cpu_start
    wall = time.monotonic() - wall_start
    if result.returncode != 0:
        raise FlowError(f"{what} failed (exit {result.returncode}), see {log}")
    return cpu, wall


def make_variable(run_dir, name, env):
    result = subprocess.run(make_args(run_dir) + [f"print-{name}"], capture_output=True, text=True,
                            env=env)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not match or not match.group(1).strip():
        raise FlowError(f"the flow does not give {name}")
    return match.group(1).split()


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return metrics[key]


def fast_power(report):
    """Total power in W at the fast corner, from the final report's power table."""
    try:
        text = report.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {report}: {error}") from error
    section = text.partition("finish report_power")[2]
    fast = section.partition("Corner: fast")[2]
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", fast, re.M)
    if not section or not fast or not match:
        raise FlowError(f"{report} gives no power at the fast corner")
    return float(match.group(1))


def derate_pct(sdc):
    """The derate that the routed design's SDC sets, early and late alike."""
    try:
        text = sdc.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {sdc}: {error}") from error
    factors = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        value = float(words[-1]) if len(words) > 2 else None
        for kind in ("-early", "-late"):
            if kind in words:
                factors.setdefault(kind, set()).add(value)
    early, late = factors.get("-early", set()), factors.get("-late", set())
    if len(early) != 1 or len(late) != 1:
        raise FlowError(f"{sdc} does not set one early and one late derate")
    early_pct = (1 - early.pop()) * 100
    late_pct = (late.pop() - 1) * 100
    if abs(early_pct - late_pct) > 1e-6:
        raise FlowError(f"{sdc} derates early by {early_pct:g} % and late by {late_pct:g} %")
    return round(late_pct, 6)


# Untimed figures of each corner, and the clocks that must be found on ports
UNTIMED = ("unclocked_pins", "unconstrained_endpoints", "clocks")
CLOCK_PORTS = ("clk",) + tuple(f"lane_ck1[{lane}]" for lane in range(8))
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "cell_count", "register_count") + UNTIMED


def timing_report(log, corner):
    """Figures of one corner's OpenSTA log, and why it leaves logic untimed (None if it does not).

    A log with an error, a missing or repeated figure line, or a clock count that its clock_port
    lines contradict raises FlowError.
    """
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {log}: {error}") from error
    if re.search(r"^Error", text, re.M):
        raise FlowError(f"OpenSTA at {corner} reported an error, see {log}")
    values = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.M):
        if name in values:
            raise FlowError(f"OpenSTA at {corner} printed {name} twice, see {log}")
        try:
            values[name] = int(value) if name in UNTIMED else float(value)
        except ValueError as error:
            raise FlowError(f"OpenSTA at {corner} printed {name} {value}, see {log}") from error
    for name in TIMING_FIGURES:
        if name not in values:
            raise FlowError(f"OpenSTA at {corner} printed no {name}, see {log}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[name]) > 1e6:
            raise FlowError(f"OpenSTA at {corner} timed no path for {name}, see {log}")
    clock_ports = {}
    for clock, port in re.findall(r"^clock_port (\S+) (\S+)$", text, re.M):
        clock_ports.setdefault(clock, set()).add(port)
    if len(clock_ports) != values["clocks"]:
        raise FlowError(f"OpenSTA at {corner} printed {values['clocks']} clocks but "
                        f"{len(clock_ports)} on ports, see {log}")

    problems = []
    if values["unclocked_pins"] != 0:
        problems.append(f"{values['unclocked_pins']} unclocked register clock pins")
    if values["unconstrained_endpoints"] != 0:
        problems.append(f"{values['unconstrained_endpoints']} unconstrained endpoints")
    found = set().union(*clock_ports.values())
    missing = [port for port in CLOCK_PORTS if port not in found]
    if missing:
        problems.append(f"no clock on {', '.join(missing)}")
    if values["clocks"] != len(CLOCK_PORTS):
        problems.append(f"{values['clocks']} clocks on ports, not {len(CLOCK_PORTS)}")
    reason = f"OpenSTA at {corner}: {'; '.join(problems)}, see {log}" if problems else None
    return values, reason


def corner_timing(run_dir, results, corner, libraries, env):
    out = run_dir / "timing" / corner
    out.mkdir(parents=True, exist_ok=True)
    timing_env = dict(env, TIMING_LIBS=" ".join(libraries), TIMING_RESULTS=str(results),
                      TIMING_DESIGN=DESIGN)
    log = out / "timing.log"
    sta = flow_home().parent / "tools" / "install" / "OpenROAD" / "bin" / "sta"
    cpu, wall = run_logged([str(sta), "-no_splash", "-exit", str(TIMING_TCL)], log, timing_env,
                           f"OpenSTA at {corner}")
    values, reason = timing_report(log, corner)
    excepted = len(re.findall(r"^excepted_endpoint ", log.read_text(), re.M))
    if excepted:
        note(f"{excepted} endpoints at {corner} are bounded or cut by the SDC's exceptions")
    return values, reason, cpu, wall


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()
    run_dir = Path(args.dir or ROOT / "build" / "flow").resolve()

    env = flow_env()
    if not (flow_home() / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home()}")

    # Start from an empty run folder, so that make skips no stage
    for name in ("logs", "objects", "reports", "results", "timing", "make"):
        shutil.rmtree(run_dir / name, ignore_errors=True)
    (run_dir / "make").mkdir(parents=True)
    note(f"run folder {run_dir}")

    stem = f"{PLATFORM}/{DESIGN}/{VARIANT}"
    logs = run_dir / "logs" / stem
    results = run_dir / "results" / stem
    reports = run_dir / "reports" / stem
    cpu_start = cpu_children()
    wall_start = time.monotonic()
    times = {}

    # Run the flow one stage at a time
    for stage in STAGES:
        note(f"{stage} started")
        targets = [target.format(logs=logs, results=results) for target in STAGES[stage]]
        command = make_args(run_dir) + STAGE_VARIABLES.get(stage, []) + targets
        cpu, wall = run_logged(command, run_dir / "make" / f"{stage}.log", env, f"flow stage {stage}")
        times[stage] = (cpu, wall)
        note(f"{stage} done in {wall:.0f} s, {cpu:.0f} CPU s")

    # Time the routed design at each corner on its own
    timing = {}
    untimed = []
    timing_cpu = timing_wall = 0.0
    for corner, variable in CORNER_LIBS.items():
        libraries = make_variable(run_dir, variable, env)
        note(f"timing at {corner}")
        timing[corner], reason, cpu, wall = corner_timing(run_dir, results, corner, libraries, env)
        if reason:
            untimed.append(reason)
        timing_cpu += cpu
        timing_wall += wall
    times["timing"] = (timing_cpu, timing_wall)
    cpu_total = cpu_children() - cpu_start
    wall_total = time.monotonic() - wall_start
    note(f"timing done in {timing_wall:.0f} s, {timing_cpu:.0f} CPU s")

    # Read the flow's own reports
    route_json = logs / "5_2_route.json"
    route = read_json(route_json)
    violations = metric(route, "detailedroute__route__drc_errors", route_json)
    drc_report = reports / "5_route_drc.rpt"
    try:
        listed = drc_report.read_text().count("violation type:")
    except OSError as error:
        raise FlowError(f"cannot read {drc_report}: {error}") from error
    if listed != violations:
        raise FlowError(f"{drc_report} lists {listed} violations, the route metrics {violations}")
    final_json = logs / "6_report.json"
    final = read_json(final_json)
    die_area = metric(final, "finish__design__die__area", final_json)
    core_area = metric(final, "finish__design__core__area", final_json)
    power_w = fast_power(reports / "6_finish.rpt")
    if timing["slow"]["cell_count"] != timing["fast"]["cell_count"]:
        raise FlowError("the two corners read different cell counts")

    figures = {
        "route_violations": violations,
        "setup_slack_slow_ns": timing["slow"]["setup_slack_ns"],
        "hold_slack_slow_ns": timing["slow"]["hold_slack_ns"],
        "setup_slack_fast_ns": timing["fast"]["setup_slack_ns"],
        "hold_slack_fast_ns": timing["fast"]["hold_slack_ns"],
        "derate_pct": derate_pct(results / "6_final.sdc"),
        **{f"{name}_{corner}": timing[corner][name] for corner in CORNER_LIBS for name in UNTIMED},
        "die_area_um2": die_area,
        "core_area_um2": core_area,
        "cell_count": int(timing["slow"]["cell_count"]),
        "register_count": int(timing["slow"]["register_count"]),
        "power_mw": power_w * 1e3,
    }
    for stage, (cpu, wall) in times.items():
        figures[f"{stage}_cpu_seconds"] = round(cpu, 1)
        figures[f"{stage}_wall_seconds"] = round(wall, 1)
    figures["cpu_seconds"] = round(cpu_total, 1)
    figures["wall_seconds"] = round(wall_total, 1)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # Fail on untimed logic only now, so that its figures are printed
    if untimed:
        raise FlowError("; ".join(untimed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
