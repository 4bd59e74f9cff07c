"""Measurements shared by the benches of one run"""

import fcntl
import hashlib
import json
import re
import sys
from pathlib import Path

from farpel import sim

ROOT = sim.ROOT
STORE = ROOT / "build" / "store"


def note(text):
    print(f"[store] {text}", file=sys.stderr, flush=True)


def header_lines(header):
    """The header without its comment lines, which name the bench."""
    return "\n".join(line for line in Path(header).read_text().splitlines() if not line.startswith("*"))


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


def cell_text(netlist, cells):
    """The subcircuits of the named leaves and of their own cells, which carry the leaf's name first."""
    text = netlist_text(netlist)
    found = []
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.S | re.M | re.I):
        name = match.group(1).lower()
        if any(name == cell or name.startswith(cell + "_") for cell in cells):
            found.append(match.group(0))
    missing = [cell for cell in cells if not any(re.match(rf"\.subckt\s+{cell}\s", body, re.I) for body in found)]
    if missing:
        raise sim.SimError(f"the netlist has no subcircuit {', '.join(missing)}")
    return "\n".join(sorted(found))


def digest(kind, parts, code):
    """Digest of a measurement's kind, its inputs as text and the code that measures it."""
    hashed = hashlib.sha256(kind.encode())
    for part in parts:
        hashed.update(b"\0" + str(part).encode())
    for path in code:
        hashed.update(b"\0" + Path(path).read_bytes())
    return hashed.hexdigest()[:20]


def shared(kind, parts, code, compute):
    """compute() once for these inputs; a second bench of the run waits on the lock and reads the result.

    Returns the result and whether it was measured here.
    """
    STORE.mkdir(parents=True, exist_ok=True)
    key = digest(kind, parts, code)
    done = STORE / key / f"{kind}.json"
    with open(STORE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.exists():
            note(f"{kind} already measured in this run, read from {done.parent}")
            return json.loads(done.read_text()), False
        result = compute()
        done.parent.mkdir(parents=True, exist_ok=True)
        done.write_text(json.dumps(result, indent=1))
        return result, True
