"""Margin scan of one comparator against the model's own eye"""

# Generates doc/img/margin_scan.png from the wakeup.json of a model bench run with its scan.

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

from farpel import scan  # noqa: E402

IMAGE = ROOT / "doc" / "img" / "margin_scan.png"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_scan")
    parser.add_argument("record", help="wakeup.json of a model bench run")
    parser.add_argument("--title", default="", help="the run, for the title")
    parser.add_argument("--side", choices=scan.SIDES, default="even", help="the comparator to plot")
    args = parser.parse_args(argv)
    print(f"plot_scan: reading {args.record}")
    scans = json.loads(Path(args.record).read_text()).get("scans") or []
    found = [scanned for scanned in scans if scan.SIDES[int(scanned["side"])] == args.side]
    if not found:
        raise SystemExit(f"plot_scan: the record holds no margin scan of the {args.side} comparator")
    scanned = found[0]
    eye = scanned["eye"]
    side = args.side

    # passing points of the scan, from its bitmap
    bitmap = np.zeros((scan.CODES, scan.PHASES))
    for phase, bits in scanned["bitmap"].items():
        for code in range(scan.CODES):
            bitmap[code, int(phase)] = int(bits) >> code & 1

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.imshow(bitmap, origin="lower", aspect="auto", cmap="Blues", vmin=0, vmax=1.4,
                extent=(-0.5, scan.PHASES - 0.5, -0.5, scan.CODES - 0.5))

    # the model's band ends over the run and one phase beyond each end
    lows, highs, phases = [], [], []
    for phase in range(max(int(scanned["run_first"]) - 1, 0), min(int(scanned["run_last"]) + 2, scan.PHASES)):
        band = scan.model_band(eye, side, phase)
        if band is not None:
            phases.append(phase)
            lows.append(band[0])
            highs.append(band[1])
    axis.plot(phases, lows, "_", color="tab:red", markersize=7, label="model band ends")
    axis.plot(phases, highs, "_", color="tab:red", markersize=7)
    axis.plot([scanned["phase"]], [scanned["trim"]], "x", color="black", label="trained codes")
    figures = scanned["figures"]
    width = figures.get("width_error_pct")
    height = figures.get("height_error_pct")
    axis.set_title(f"Scan of lane {scanned['lane']} {side} on the model{': ' + args.title if args.title else ''}\n"
                   f"width error {'none' if width is None else f'{width:.1f} %'}, "
                   f"height error {'none' if height is None else f'{height:.1f} %'}, "
                   f"{figures['height_rows_lower']}+{figures['height_rows_upper']} rows, "
                   f"{figures['clipped_rows']} clipped", fontsize=8)
    axis.set_xlabel("phase code")
    axis.set_ylabel("trim code of the scanned comparator")
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(IMAGE)
    print(f"plot_scan: wrote {IMAGE}")


if __name__ == "__main__":
    main()
