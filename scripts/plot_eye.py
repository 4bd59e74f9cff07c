"""Eye plots of the transistor lane at three corners"""

# Generates doc/img/eyes.png from three lane run folders made with `python -m farpel.lane ... --dir`.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farpel import lane, prbs, sim  # noqa: E402

UI = lane.UI
IMAGE = ROOT / "doc" / "img" / "eyes.png"


def fold(run, corner):
    """The comparator input folded on the checked bits, with the run's height, width and errors."""
    print(f"plot_eye: reading {run / 'lane.raw'}")
    data = sim.read_raw(run / "lane.raw")
    settings = lane.SETTINGS
    sent = prbs.prbs(7, (settings["words"] + 4) * 16)
    vdd = sim.corners()[corner]["vdd"]
    edges, (start, errors, checked, _) = lane.compare_words(data, sent, vdd, settings)
    height, width, where = lane.comparator_eye(data, edges, sent[start:start + checked], settings)
    time = data["time"]
    differential = data["v(xlane.xrx.tp)"] - data["v(xlane.xrx.tn)"]
    phase = np.arange(-UI / 2, 1.5 * UI, 0.25e-12)
    traces = [np.interp(where + index * UI + phase, time, differential) for index in range(1, checked - 1)]
    return phase, traces, height, width, errors, checked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_eye")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER for each lane run")
    args = parser.parse_args(argv)

    runs = [item.split("=", 1) for item in args.runs]
    figure, axes = plt.subplots(1, len(runs), figsize=(3.2 * len(runs), 3.2), dpi=100, sharey=True)
    axes = np.atleast_1d(axes)
    for axis, (corner, folder) in zip(axes, runs):
        phase, traces, height, width, errors, checked = fold(Path(folder), corner)
        for trace in traces:
            axis.plot(phase * 1e12, trace * 1e3, color="tab:blue", alpha=0.25, linewidth=0.7)
        axis.set_title(f"{corner}\n{height * 1e3:.0f} mV, {width:.2f} UI, {errors}/{checked} errors", fontsize=8)
        axis.set_xlabel("time in the UI (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("comparator input, differential (mV)")
    figure.suptitle("Transistor lane, schematic, PRBS7 at the trained codes", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGE)
    print(f"plot_eye: wrote {IMAGE}")


if __name__ == "__main__":
    main()
