"""Source digest of the block tables"""

import hashlib
import re
import subprocess
import sys
from pathlib import Path

from farpel import sim

ROOT = sim.ROOT
TABLES_MODULE = "farpel.tables"


def measuring_code():
    """Every farpel module that the tables and their workers import, as files.

    A fresh interpreter finds them, so modules that the caller imported for its own use
    do not enter the digest.
    """
    script = (
        "import importlib, sys\n"
        f"tables = importlib.import_module({TABLES_MODULE!r})\n"
        "for name in tables.WORKER_MODULES:\n"
        "    importlib.import_module('farpel.' + name)\n"
        "for name, module in sorted(sys.modules.items()):\n"
        "    if name.split('.')[0] == 'farpel' and getattr(module, '__file__', None):\n"
        "        print(module.__file__)\n"
    )
    found = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise sim.SimError(f"the tables' modules do not import:\n{found.stderr[-2000:]}")
    files = sorted({Path(line).resolve() for line in found.stdout.splitlines() if line.strip()})
    if not files:
        raise sim.SimError("no measuring code found for the tables digest")
    return files


def header_parts(corner):
    """The corner header with each included model card read in, so a changed card changes the digest."""
    parts = []
    for line in sim.header_text(corner).splitlines():
        found = re.match(r"^\.include\s+(\S+)", line)
        if found:
            card = Path(found.group(1))
            if not card.is_file():
                raise sim.SimError(f"the corner header includes {card}, which is missing")
            parts.append((card.name, card.read_bytes()))
        else:
            parts.append(("header", line.encode()))
    return parts


def tables_digest(corner):
    """Digest of the circuits, the route, the measuring code and the corner header behind a table."""
    hashed = hashlib.sha256(corner.encode())
    files = sorted(ROOT.glob("circuits/*.sp")) + sorted(ROOT.glob("channel/*.sp")) + measuring_code()
    if not files:
        raise sim.SimError("no circuit or code file found for the tables digest")
    parts = [(path.relative_to(ROOT).as_posix(), path.read_bytes()) for path in files]
    for name, content in parts + header_parts(corner):
        hashed.update(b"\0" + name.encode() + b"\0" + content)
    return hashed.hexdigest()[:24]
