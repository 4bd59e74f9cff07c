"""Crossed corners of the leaf blocks"""

import argparse
import hashlib
import json
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farpel import sim  # noqa: E402

OUT = ROOT / "build" / "crossed"

CROSSINGS = {
    "ss_0p665v_0c": {"process": "ss", "vdd": 0.665, "temp": 0, "rspread": 1.2, "cspread": 1.2},
    "ff_0p665v_105c": {"process": "ff", "vdd": 0.665, "temp": 105, "rspread": 0.8, "cspread": 0.8},
    "ss_0p665v_105c_rc0p8": {"process": "ss", "vdd": 0.665, "temp": 105, "rspread": 0.8, "cspread": 0.8},
    "ff_0p735v_0c_rc1p2": {"process": "ff", "vdd": 0.735, "temp": 0, "rspread": 1.2, "cspread": 1.2},
}

# blocks under redesign run after the rest, on whatever the tree holds by then
LAST = ["tx_pwm", "tx_mux2", "rx_sdelay"]


def figure(figures, name):
    if name not in figures:
        raise KeyError(f"{name} missing")
    return figures[name]


def near(value, target, tolerance):
    return abs(value - target) <= tolerance


def monotonic(values):
    steps = [b - a for a, b in zip(values, values[1:])]
    return all(step > 0 for step in steps) or all(step < 0 for step in steps)


def short_ohm(figures):
    """Calibration short from the pad difference with and without it.

    The rx_term bench pulls the pads apart from 0.45 V and 0.25 V through 1 kohm each.
    """
    def load(difference):
        return 2000 * difference / (0.2 - difference)

    with_short = load(figure(figures, "pad_diff_cal"))
    without = load(figure(figures, "pad_diff_nocal"))
    if with_short >= without:
        return math.inf
    return 1 / (1 / with_short - 1 / without)


# checks per block: (description, test on the figures)
RX_CMP_CODES = [0, 16, 30, 31, 32, 33, 34, 48, 63]
RX_CMP_DELAYS = [f"tq_{edge}_{case}" for case in ("d1", "d5", "d20", "d100", "d5_cm30", "d5_cm40")
                 for edge in ("rise", "fall")]
# A missed or extra ck8 edge moves these by 125 ps, so 10 ps leaves room for duty error only.
CLKDIV_CHECKS = [
    ("ck4 period 250 +-10 ps", lambda f: near(figure(f, "ck4_period_ps"), 250, 10)),
    ("ck2 period 500 +-10 ps", lambda f: near(figure(f, "ck2_period_ps"), 500, 10)),
    ("ck1 high 500 +-10 ps", lambda f: near(figure(f, "ck1_high_time_ps"), 500, 10)),
    ("reset holds outputs below 0.1 V",
     lambda f: max(figure(f, "reset_hold_max_v"), figure(f, "reset_hold_max_v_2"),
                   figure(f, "reset_hold_max_v_3"), figure(f, "reset_hold_random_copies_max_v")) < 0.1),
    ("random starts within 1 ps", lambda f: figure(f, "random_copies_max_edge_offset_ps") < 1),
]
CLKDIV_KEYS = ["ck4_rise_ps", "ck1_rise_ps", "ck4_period_ps", "random_copies_max_edge_offset_ps"]

BLOCKS = {
    "tx_clkdiv": {"bench": "tx_clkdiv_tb.sp", "keys": CLKDIV_KEYS, "checks": CLKDIV_CHECKS},
    "rx_clkdiv": {"bench": "rx_clkdiv_tb.sp", "keys": CLKDIV_KEYS, "checks": CLKDIV_CHECKS},
    "tx_ser16": {
        "bench": "tx_ser16_tb.sp",
        "keys": ["bits_checked", "bit_errors", "output_edge_after_ck8_max_ps"],
        "checks": [
            ("96 bits checked", lambda f: figure(f, "bits_checked") == 96),
            ("no bit errors", lambda f: figure(f, "bit_errors") == 0),
        ],
    },
    "tx_driver": {
        "bench": "tx_driver_tb.sp",
        "keys": ["vpad_high", "vpad_low", "vfar_high", "tpd_rise", "tpd_fall", "rout_up_ohm"],
        "checks": [
            ("pad swing above 0.1 V each way",
             lambda f: figure(f, "vpad_high") > 0.1 and figure(f, "vpad_low") < -0.1),
            ("far end follows", lambda f: figure(f, "vfar_high") > 0),
            ("both delays measured",
             lambda f: 0 < figure(f, "tpd_rise") < 62.5e-12 and 0 < figure(f, "tpd_fall") < 62.5e-12),
        ],
    },
    "rx_term": {
        "bench": "rx_term_tb.sp",
        "keys": ["zin_low_ohm", "zin_8g_ohm", "zin_off_8g_ohm", "ztrans_low_ohm", "short_ohm"],
        "checks": [
            ("input 50 to 200 ohm", lambda f: 50 < figure(f, "zin_low_ohm") < 200),
            ("disabled input 2x higher at 8 GHz",
             lambda f: figure(f, "zin_off_8g_ohm") > 2 * figure(f, "zin_8g_ohm")),
            ("short 160 to 640 ohm", lambda f: 160 < short_ohm(f) < 640),
        ],
    },
    "rx_cmp": {
        "bench": "rx_cmp_tb.sp",
        "keys": ["thr_c0_mv", "thr_c32_mv", "thr_c63_mv", "mean_step_mv", "tq_rise_d5", "tq_fall_d5"],
        "checks": [
            ("threshold monotonic in code",
             lambda f: monotonic([figure(f, f"thr_c{code}_mv") for code in RX_CMP_CODES])),
            ("every decision timed", lambda f: all(figure(f, name) > 0 for name in RX_CMP_DELAYS)),
            ("5 mV decision within 62.5 ps",
             lambda f: max(figure(f, "tq_rise_d5"), figure(f, "tq_fall_d5")) < 62.5e-12),
        ],
    },
    "rx_demux8": {
        "bench": "rx_demux8_tb.sp",
        "keys": ["words_checked", "bit_errors", "latency_min_ps", "latency_max_ps"],
        "checks": [
            ("21 words checked", lambda f: figure(f, "words_checked") == 21),
            ("no bit errors", lambda f: figure(f, "bit_errors") == 0),
        ],
    },
    "clk_rx_amp": {
        "bench": "clk_rx_amp_tb.sp",
        "keys": ["swing_pct", "low_swing_pct", "duty_tap8_ps", "duty_ckd_ps", "p_amp_mw"],
        "checks": [
            ("full swing at tap 8", lambda f: figure(f, "swing_pct") > 90),
            ("full swing from 60 mV", lambda f: figure(f, "low_swing_pct") > 90),
            ("duty within 5 ps at tap 8 and ckd",
             lambda f: max(abs(figure(f, "duty_tap8_ps")), abs(figure(f, "duty_ckd_ps")),
                           abs(figure(f, "low_duty_tap8_ps"))) < 5),
        ],
    },
    "tx_pwm": {
        "bench": "tx_pwm_tb.sp",
        "keys": ["c31_ps", "max_step_ps", "min_step_ps", "reversals"],
        "checks": [
            ("crossing monotonic", lambda f: figure(f, "reversals") == 0),
            ("complement opens at code 31", lambda f: figure(f, "c31_ps") > 0),
        ],
    },
    "tx_mux2": {
        "bench": "tx_mux2_tb.sp",
        "keys": ["bits_checked", "bit_errors", "bit_errors_code0", "complement_width_ps",
                 "crossing_skew_max_ps"],
        "checks": [
            ("62 bits checked", lambda f: figure(f, "bits_checked") == 62),
            ("no bit errors at code 20 or 0",
             lambda f: figure(f, "bit_errors") == 0 and figure(f, "bit_errors_code0") == 0),
        ],
    },
    "rx_sdelay": {
        "bench": "rx_sdelay_tb.sp",
        "keys": ["range_ps", "max_step_ps", "min_step_ps", "reversals", "skew_max_ps"],
        "checks": [
            ("delay monotonic", lambda f: figure(f, "reversals") == 0),
            ("ckd half periods above 40 ps under steps",
             lambda f: min(figure(f, "step_min_high_ps"), figure(f, "step_min_low_ps")) > 40),
        ],
    },
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = rf"(?:{NUMBER}|[-+]?nan|[-+]?inf|failed)(?![\w.=])"
PAIR = re.compile(rf"\b([A-Za-z_]\w*)\s*=\s*((?:{VALUE}\s*)+)", re.I)
IGNORED = {"targ", "trig", "from", "to", "at"}
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed", re.I)


def header_text(name):
    crossing = CROSSINGS[name]
    lines = [
        f"* {name}",
        f".include {sim.pdk_root() / 'models' / 'ngspice' / sim.MODEL[crossing['process']]}",
        ".option seed=1",
        f".temp {crossing['temp']}",
        f".param vdd={crossing['vdd']}",
        f".param rspread={crossing['rspread']}",
        f".param cspread={crossing['cspread']}",
    ]
    return "\n".join(lines) + "\n"


def read_figures(log):
    """Every name = number in a log, the last one winning, and the names of failed measures.

    A name followed by several numbers (name = 1 2 3) also gives name_2 and name_3.
    """
    figures = {}
    failed = []
    for line in log.splitlines():
        # ngspice echoes a measure that fails, with its settings
        failure = FAILED_MEASURE.match(line)
        if failure:
            failed.append(failure.group(1))
            continue

        for name, values in PAIR.findall(line):
            if name.lower() in IGNORED:
                continue
            for index, value in enumerate(values.split(), start=1):
                key = name if index == 1 else f"{name}_{index}"
                number = math.nan if value.lower() == "failed" else float(value)
                if math.isfinite(number):
                    figures[key] = number
                else:
                    failed.append(key)
    return figures, sorted(set(failed))


def block_figures(block, log):
    """The figures of one run, with the figures derived from them."""
    figures, failed = read_figures(log)
    if block == "rx_term" and {"pad_diff_cal", "pad_diff_nocal"} <= set(figures):
        figures["short_ohm"] = short_ohm(figures)
    return figures, failed


def judge(block, figures):
    """List of failed check descriptions; a missing figure is a failure."""
    misses = []
    for description, test in BLOCKS[block]["checks"]:
        try:
            if not test(figures):
                misses.append(description)
        except KeyError as error:
            misses.append(f"{description} ({error.args[0]})")
    return misses


def blob_id(path):
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()


def committed(path):
    """True when the file is the one at HEAD."""
    relative = Path(path).relative_to(ROOT)
    result = subprocess.run(["git", "rev-parse", f"HEAD:{relative}"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode == 0 and result.stdout.strip() == blob_id(path)


def versions(deck_text, bench):
    files = [bench] + [ROOT / match for match in re.findall(r"\{ROOT\}/(\S+)", deck_text)]
    return {str(Path(path).relative_to(ROOT)): {"blob": blob_id(path)[:12], "at_head": committed(path)}
            for path in files}


def run_one(block, crossing):
    """Run one bench at one crossing in its own folder."""
    bench = ROOT / "benches" / "blocks" / BLOCKS[block]["bench"]
    workdir = OUT / crossing / block
    workdir.mkdir(parents=True, exist_ok=True)
    result = {"block": block, "crossing": crossing, "bench": str(bench.relative_to(ROOT)),
              "dir": str(workdir.relative_to(ROOT))}

    # read the deck now, so a block under redesign runs as the tree holds it at the start
    text = bench.read_text()
    result["versions"] = versions(text, bench)
    header = workdir / "header.spice"
    header.write_text(header_text(crossing))
    deck = workdir / bench.name
    deck.write_text(text.replace("{HEADER}", str(header)).replace("{ROOT}", str(ROOT)))

    # simulate and read the figures, even after a failure
    error = None
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        sim.run(deck, workdir)
    except sim.SimError as failure:
        error = " / ".join(line.strip() for line in str(failure).splitlines()[1:] if line.strip())[:600]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_path = workdir / (deck.stem + ".log")
    log = log_path.read_text() if log_path.exists() else ""
    result["cpu_seconds"] = round(cpu, 1)

    # judge the figures
    figures, failed = block_figures(block, log)
    if failed:
        error = " / ".join(filter(None, [error, "measures failed: " + ", ".join(failed)]))
    result["figures"] = {key: figures.get(key) for key in BLOCKS[block]["keys"]}
    result["all_figures"] = figures
    misses = judge(block, figures)
    result["misses"] = misses
    result["error"] = error
    result["pass"] = error is None and not misses
    (workdir / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def short(value):
    if value is None:
        return "-"
    if value != 0 and (abs(value) < 1e-6):
        return f"{value * 1e12:.2f}p"
    return f"{value:.4g}"


def table(results):
    lines = ["| block | crossing | command | key figures | result | CPU s |", "|---|---|---|---|---|---|"]
    for result in results:
        keys = ", ".join(f"{key} {short(value)}" for key, value in result["figures"].items())
        reasons = list(result["misses"])
        if result["error"]:
            reasons = [" / ".join(result["error"].split(" / ")[:2])] + reasons[:1]
        verdict = "pass" if result["pass"] else "FAIL: " + "; ".join(reasons)
        cpu = "-" if result["cpu_seconds"] is None else f"{result['cpu_seconds']:.0f}"
        command = f"`--blocks {result['block']} --crossings {result['crossing']}`"
        lines.append(f"| {result['block']} | {result['crossing']} | {command} | {keys} | {verdict} | {cpu} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossed_corners")
    parser.add_argument("--blocks", nargs="+", default=list(BLOCKS), choices=list(BLOCKS))
    parser.add_argument("--crossings", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", action="store_true", help="print the stored results, run nothing")
    args = parser.parse_args(argv)

    # order the runs, the blocks under redesign last
    blocks = [block for block in args.blocks if block not in LAST]
    blocks += [block for block in LAST if block in args.blocks]
    jobs = [(block, crossing) for block in blocks for crossing in args.crossings]
    if args.table:
        return report(jobs, stored(jobs))
    print(f"running {len(jobs)} benches, {args.jobs} at a time, under {OUT}", flush=True)

    results = []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_one, block, crossing): (block, crossing) for block, crossing in jobs}
        for future in as_completed(futures):
            block, crossing = futures[future]
            try:
                result = future.result()
            except Exception as failure:  # a crash in the worker is a failed run
                result = {"block": block, "crossing": crossing, "figures": {}, "misses": [],
                          "error": f"{type(failure).__name__}: {failure}", "pass": False,
                          "cpu_seconds": None}
            results.append(result)
            verdict = "pass" if result["pass"] else "FAIL"
            print(f"{block} at {crossing}: {verdict}, cpu_seconds = {result['cpu_seconds']}", flush=True)

    return report(jobs, results)


def stored(jobs):
    """Results kept in the run folders; a run never made counts as failed."""
    results = []
    for block, crossing in jobs:
        path = OUT / crossing / block / "result.json"
        if path.exists():
            result = json.loads(path.read_text())
            log = ROOT / result["dir"] / (Path(result["bench"]).stem + ".log")
            result["all_figures"], failed = block_figures(block, log.read_text() if log.exists() else "")
            error = (result["error"] or "").split(" / measures failed")[0]
            if failed:
                error = " / ".join(filter(None, [error, "measures failed: " + ", ".join(failed)]))
            result["error"] = error or None
            result["misses"] = judge(block, result["all_figures"])
            result["figures"] = {key: result["all_figures"].get(key) for key in BLOCKS[block]["keys"]}
            result["pass"] = result["error"] is None and not result["misses"]
            results.append(result)
        else:
            results.append({"block": block, "crossing": crossing, "figures": {}, "misses": [],
                            "error": "not run", "pass": False, "cpu_seconds": None})
    return results


def report(jobs, results):
    order = {job: index for index, job in enumerate(jobs)}
    results.sort(key=lambda result: order[(result["block"], result["crossing"])])
    print(table(results))
    failures = sum(not result["pass"] for result in results)
    print(f"{len(results) - failures} of {len(results)} runs pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
