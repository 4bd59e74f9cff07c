"""ngspice runs and raw files"""

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "farpel.limits.toml"
OSDI = "models/osdi/bsimcmg.osdi"
MODEL = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def cpu_now():
    """CPU seconds of this process and its reaped children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def netlist_text(path, seen=None):
    """The netlist with its .include lines read in."""
    seen = seen or set()
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    out = []
    for line in path.read_text().splitlines():
        found = re.match(r'^\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if found:
            out.append(netlist_text(found.group(1), seen))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    return Path(root) / "asap7"


def header_text(corner_name):
    """The same lines signoff writes into $SIGNOFF_HEADER, for runs outside it."""
    corner = corners()[corner_name]
    lines = [
        f"* {corner_name}",
        f".include {pdk_root() / 'models' / 'ngspice' / MODEL[corner['process']]}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def header_path(corner_name, workdir):
    """$SIGNOFF_HEADER when signoff runs the bench, else a header written here."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == corner_name:
        return Path(given)
    path = Path(workdir) / "header.spice"
    path.write_text(header_text(corner_name))
    return path


def write_spiceinit(workdir):
    text = "set num_threads=1\n" f"osdi {pdk_root() / OSDI}\n"
    (Path(workdir) / ".spiceinit").write_text(text)


def run(deck_path, workdir, raw=None):
    """Run one deck in batch mode; return (log text, CPU seconds of ngspice)."""
    workdir = Path(workdir)
    write_spiceinit(workdir)
    command = ["ngspice", "-b"]
    if raw:
        command += ["-r", str(raw)]

    # Reap this ngspice alone, so that its CPU excludes other children of a threaded bench.
    stem = Path(deck_path).stem
    out_path, err_path = workdir / f"{stem}.stdout", workdir / f"{stem}.stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        proc = subprocess.Popen(command + [str(deck_path)], cwd=workdir, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = out_path.read_text() + err_path.read_text()
    out_path.unlink()
    err_path.unlink()
    (workdir / (stem + ".log")).write_text(log)
    # ngspice can abort a transient and still exit 0, so read the log too
    bad = [
        line
        for line in log.splitlines()
        if any(
            key in line.lower()
            for key in ("timestep too small", "simulation(s) aborted", "error:", "fatal")
        )
    ]
    if proc.returncode != 0 or bad:
        detail = "\n".join(bad[:10]) or log[-2000:]
        raise SimError(f"ngspice failed on {deck_path} (exit {proc.returncode}):\n{detail}")
    return log, cpu


def read_raw(path):
    """Read an ngspice binary raw file into {vector name: numpy array}."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"raw file missing: {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count_vars = count_points = None
    names = []
    complex_data = False
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            count_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            count_points = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if count_vars is None or count_points is None or len(names) != count_vars:
        raise SimError(f"{path}: garbled raw header")
    body = data[marker + len(b"Binary:\n"):]
    dtype = np.complex128 if complex_data else np.float64
    need = count_vars * count_points * np.dtype(dtype).itemsize
    if len(body) < need:
        raise SimError(f"{path}: raw data cut short ({len(body)} of {need} bytes)")
    values = np.frombuffer(body[:need], dtype=dtype).reshape(count_points, count_vars)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def main(argv=None):
    """Run a block deck at one corner: python -m farpel.sim DECK [--corner NAME] [--dir DIR]."""
    import argparse

    parser = argparse.ArgumentParser(prog="farpel.sim")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    deck = Path(args.deck).resolve()
    workdir = Path(args.dir or ROOT / "build" / "sim" / f"{deck.stem}.{args.corner}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = header_path(args.corner, workdir)
    text = deck.read_text().replace("{HEADER}", str(header)).replace("{ROOT}", str(ROOT))
    run_deck = workdir / deck.name
    run_deck.write_text(text)
    print(f"running {deck.name} at {args.corner} in {workdir}", file=sys.stderr)
    log, cpu = run(run_deck, workdir)
    print(log)
    print(f"cpu_seconds = {cpu:.2f}")


if __name__ == "__main__":
    main()
