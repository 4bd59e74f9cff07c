"""Wake-up of the logic on the model"""

import ast
import contextlib
import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
TABLES = ROOT / "tests" / "cases" / "tables"
TOP = "logic_harness"
HARNESS = BENCH / "logic_harness.sv"
CORNERS = ("tt_0p70v_25c", "ss_0p665v_105c", "ff_0p735v_0c")
WAKE_LIMIT_CLOCKS = 40000


class WakeupError(RuntimeError):
    pass


def note(text):
    print(f"[wakeup] {text}", file=sys.stderr, flush=True)


# SystemVerilog constants

def sv_number(text):
    """An integer literal such as 8'h3C, 'd5, 4'b1010 or 1_000."""
    text = text.strip().replace("_", "")
    match = re.fullmatch(r"(\d+)?'([sS])?([bBoOdDhH])([0-9a-fA-F]+)", text)
    if match:
        base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(3).lower()]
        value = int(match.group(4), base)
        if match.group(1) and value >> int(match.group(1)):
            raise ValueError(f"{text} does not fit its width")
        return value
    if re.fullmatch(r"\d+", text):
        return int(text)
    raise ValueError(f"not an integer literal: {text!r}")


def sv_expression(text, known):
    """A constant expression of literals, known names and + - * / ( )."""
    literals = {}

    def swap(match):
        key = f"_literal{len(literals)}"
        literals[key] = sv_number(match.group(0))
        return key

    python = re.sub(r"(\d+)?'[sS]?[bBoOdDhH][0-9a-fA-F_]+", swap, text.strip())
    tree = ast.parse(python, mode="eval")

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.Name):
            if node.id in literals:
                return literals[node.id]
            if node.id in known:
                return known[node.id]
            raise ValueError(f"unknown name {node.id}")
        if isinstance(node, ast.BinOp):
            left, right = evaluate(node.left), evaluate(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left // right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -evaluate(node.operand)
        raise ValueError(f"unsupported expression: {text!r}")

    return evaluate(tree)


def read_package(path):
    """Every localparam of the package whose value is a constant expression."""
    path = Path(path)
    if not path.is_file():
        raise WakeupError(f"{path} is missing")
    text = path.read_text()
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    constants = {}
    pattern = r"\blocalparam\b[^=;]*?\b(\w+)\s*=\s*([^;]+);"
    for name, value in re.findall(pattern, text):
        try:
            constants[name] = sv_expression(value, constants)
        except (ValueError, SyntaxError):
            continue
    if not constants:
        raise WakeupError(f"{path} holds no constants")
    return constants


def package_path():
    return RTL / "farpel_pkg.sv"


# Icarus build and run

def rtl_sources():
    package = package_path()
    top = RTL / "farpel_logic.sv"
    for path in (package, top, HARNESS):
        if not path.is_file():
            raise WakeupError(f"{path} is missing")
    others = sorted(path for path in RTL.glob("*.sv") if path != package)
    return [package, *others, HARNESS]


@contextlib.contextmanager
def output_to_stderr():
    """Send the simulator's own output to stderr so that stdout keeps only the figures."""
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as failure:
        raise WakeupError(f"cocotb is not installed: {failure}") from failure
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise WakeupError(f"{tool} is not on PATH")
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return get_runner("icarus")


def build(build_dir):
    """Compile the RTL and the harness with Icarus into build_dir."""
    simulator = runner()
    with output_to_stderr():
        try:
            simulator.build(
                sources=rtl_sources(),
                hdl_toplevel=TOP,
                build_dir=build_dir,
                timescale=("1ps", "1ps"),
                always=True,
            )
        except (RuntimeError, SystemExit) as failure:
            raise WakeupError(f"Icarus build failed: {failure}") from failure
    return simulator


def simulate(simulator, build_dir, module, environment, testcase=None, test_dir=None):
    """Run the cocotb module on the build, in test_dir when given, and return each case's result."""
    test_dir = Path(test_dir or build_dir).resolve()
    results = test_dir / f"{module}.results.xml"
    with contextlib.suppress(FileNotFoundError):
        results.unlink()
    extra = {"COCOTB_LOG_LEVEL": "WARNING", **{key: str(value) for key, value in environment.items()}}
    with output_to_stderr():
        try:
            simulator.test(
                test_module=module,
                hdl_toplevel=TOP,
                build_dir=build_dir,
                test_dir=test_dir,
                testcase=testcase,
                extra_env=extra,
                results_xml=str(results),
                seed=1,
            )
        except (RuntimeError, SystemExit) as failure:
            if not results.is_file():
                raise WakeupError(f"simulation of {module} failed: {failure}") from failure
    return case_results(results)


def case_results(path):
    """Each test case of a cocotb results file as name, status and message."""
    path = Path(path)
    if not path.is_file():
        raise WakeupError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as failure:
        raise WakeupError(f"{path} does not parse: {failure}") from failure
    cases = []
    for element in root.iter("testcase"):
        status, message = "pass", ""
        for kind in ("failure", "error", "skipped"):
            child = element.find(kind)
            if child is not None:
                status = {"failure": "miss", "error": "error", "skipped": "skipped"}[kind]
                message = child.get("message") or (child.text or "").strip()
                break
        cases.append({"name": element.get("name"), "status": status, "message": message})
    if not cases:
        raise WakeupError(f"{path} lists no test cases")
    return cases


# one wake-up

def summary(record):
    """The runner's figures from the record the wake-up case writes."""
    for key in ("done", "error", "status", "cause", "lane_errors", "release_clock", "lanes"):
        if key not in record:
            raise WakeupError(f"the wake-up record has no {key}")
    if len(record["lanes"]) != 8:
        raise WakeupError(f"the wake-up record holds {len(record['lanes'])} lanes")
    end = record.get("end_clock")
    if end is None:
        end = record["last_clock"]
    trained = 0
    lanes = []
    for index, lane in enumerate(record["lanes"]):
        failed = bool(record["lane_errors"] >> index & 1)
        if record["done"] and not failed:
            trained += 1
        lanes.append({key: int(lane[key]) for key in ("pw_code", "phase_code", "trim_even", "trim_odd", "prbs_errors")})
        lanes[-1]["error"] = failed
    return {
        "training_time_us": (end - record["release_clock"]) * 1e-3,
        "lanes_trained": trained,
        "done": bool(record["done"]),
        "error": bool(record["error"]),
        "ended": record.get("end_clock") is not None,
        "status": record["status"],
        "cause": record["cause"],
        "lane_errors": record["lane_errors"],
        "phase_step_faults": len(record.get("step_faults", [])),
        "lanes": lanes,
    }


def run(tables, workdir, seed=1, scan=False):
    """One wake-up of the RTL against Link(tables, seed=seed) in Icarus, and the margin scans after it if asked."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    build_dir = workdir / "icarus"
    table_path = workdir / "tables.json"
    record_path = workdir / "wakeup.json"
    trace_path = workdir / "trace.json"
    table_path.write_text(json.dumps(tables))
    for path in (record_path, trace_path):
        with contextlib.suppress(FileNotFoundError):
            path.unlink()

    note(f"building the logic in {build_dir}")
    simulator = build(build_dir)
    note(f"running one wake-up, seed {seed}")
    environment = {
        "FARPEL_TABLES": table_path,
        "FARPEL_SEED": seed,
        "FARPEL_RECORD": record_path,
        "FARPEL_TRACE": trace_path,
        "FARPEL_LIMIT": WAKE_LIMIT_CLOCKS,
        "FARPEL_SCAN": int(bool(scan)),
    }
    cases = simulate(simulator, build_dir, "wakeup_case", environment)
    for case in cases:
        if case["status"] != "pass":
            raise WakeupError(f"the wake-up case did not run: {case['status']} {case['message']}")
    if not record_path.is_file():
        raise WakeupError(f"the wake-up case wrote no {record_path.name}")
    record = json.loads(record_path.read_text())
    result = summary(record)
    note(f"{result['lanes_trained']} lanes trained, {result['training_time_us']:.3f} us, status {result['status']}")
    if scan:
        result["scans"] = record.get("scans")
        if not result["scans"]:
            note("the wake-up ended without done, so the margin scans did not run")
    return result


# word checks

def word_bits(words, width=16):
    return [(int(word) >> bit) & 1 for word in words for bit in range(width)]


def pair_bits(pairs):
    """Interleave even and odd demultiplexer words as retime does, the odd sample first."""
    bits = []
    for even, odd in pairs:
        for bit in range(8):
            bits += [(int(odd) >> bit) & 1, (int(even) >> bit) & 1]
    return bits


def bit_offset(sent_words, delivered_pairs, skip_words=8, compare_bits=256, longest=256):
    """Lag in bits of the delivered stream behind the sent one, and the word offset it gives.

    Bit j of the delivered stream is sent bit j - lag, so a delivered word starts at bit
    (-lag) mod 16 of a sent word. None when no lag up to `longest` matches every bit.
    """
    sent = word_bits(sent_words)
    delivered = pair_bits(delivered_pairs)
    start = 16 * skip_words
    if len(delivered) < start + compare_bits:
        raise ValueError(f"{len(delivered)} delivered bits are too few to find the offset")
    window = delivered[start:start + compare_bits]
    for lag in range(0, min(longest, start) + 1):
        begin = start - lag
        if begin + compare_bits <= len(sent) and sent[begin:begin + compare_bits] == window:
            return lag, (-lag) % 16
    return None


def word_latency(sent, received, longest=48, settle=4):
    """Clocks by which received words follow sent ones, or None when no latency fits every word."""
    if len(sent) != len(received):
        raise ValueError("sent and received words differ in count")
    for latency in range(1, longest + 1):
        pairs = list(zip(sent[: len(sent) - latency], received[latency:]))[settle:]
        if len(pairs) < 16:
            raise ValueError(f"{len(sent)} words are too few to check a latency of {latency}")
        if all(int(a) == int(b) for a, b in pairs):
            return latency
    return None


def lag_behind_clock(phase_ps, word_ps=1000):
    """Lag of a lane word clock behind clk, within half a word either way, negative for a lead."""
    return (phase_ps + word_ps / 2) % word_ps - word_ps / 2


def expected_trim(thresholds, target_v):
    """The highest trim code whose threshold lies below the input, clipped to the code range."""
    below = sum(1 for value in thresholds if value < target_v)
    return min(max(below - 1, 0), len(thresholds) - 1)
