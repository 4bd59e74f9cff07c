"""Bathtub estimate of the model at three corners"""

# Generates doc/img/bathtub.png from the committed corner tables in tests/cases/tables.

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farpel import model  # noqa: E402

IMAGE = ROOT / "doc" / "img" / "bathtub.png"
NOISE_V = 1e-3
JITTER_S = 1e-12
TARGET = 1e-12
FLOOR = 1e-30

# lane 0's pulse-width codes trained on the committed tables (the model bench's wake-up)
TRAINED_PW = {"tt_0p70v_25c": 15, "ss_0p665v_105c": 15, "ff_0p735v_0c": 23}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_bathtub")
    parser.add_argument("--pw", nargs="*", default=[], help="CORNER=CODE to replace a trained code")
    args = parser.parse_args(argv)
    codes = dict(TRAINED_PW)
    codes.update({corner: int(code) for corner, code in (item.split("=") for item in args.pw)})

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, code in codes.items():
        path = ROOT / "tests" / "cases" / "tables" / f"{corner}.json"
        print(f"plot_bathtub: {corner} at pulse-width code {code} from {path.relative_to(ROOT)}")
        tables = json.loads(path.read_text())
        phases, rate = model.bathtub(tables, code, NOISE_V, JITTER_S)
        margin = model.timing_margin_ui(tables, code, NOISE_V, JITTER_S, TARGET)
        axis.semilogy(phases / model.UI, np.maximum(rate, FLOOR), label=f"{corner}, code {code}, {margin:.2f} UI")
    axis.axhline(TARGET, color="grey", linewidth=0.8, linestyle=":")
    axis.set_ylim(FLOOR, 1)
    axis.set_xlabel("sampling phase in the UI")
    axis.set_ylabel("bit error rate, estimate")
    axis.set_title(f"Model estimate, lane 0: {NOISE_V * 1e3:.0f} mV rms noise, {JITTER_S * 1e12:.0f} ps rms jitter",
                   fontsize=9)
    axis.legend(fontsize=7, loc="center")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGE)
    print(f"plot_bathtub: wrote {IMAGE}")


if __name__ == "__main__":
    main()
