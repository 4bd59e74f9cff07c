"""Eye plot of a lane run"""

# Generates doc/img/eye_tt.png from a lane bench run folder (default: the sign-off run at tt).

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farpel import lane, prbs, sim  # noqa: E402

UI = lane.UI


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/farpel/spec/lane/tt_0p70v_25c")
    out = ROOT / "doc" / "img" / "eye_tt.png"
    print(f"reading {run / 'lane.raw'}")
    data = sim.read_raw(run / "lane.raw")
    settings = lane.SETTINGS
    sent = prbs.prbs(7, (settings["words"] + 4) * 16)
    vdd = sim.corners()["tt_0p70v_25c"]["vdd"]

    # align the received bits and fold the comparator input
    edges, (start, errors, checked, _) = lane.compare_words(data, sent, vdd, settings)
    checked_bits = sent[start : start + checked]
    height, width, where = lane.comparator_eye(data, edges, checked_bits, settings)
    time = data["time"]
    differential = data["v(xlane.xrx.tp)"] - data["v(xlane.xrx.tn)"]

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    phase = np.arange(-UI / 2, 1.5 * UI, 0.25e-12)
    for index in range(1, checked - 1):
        base = where + index * UI
        trace = np.interp(base + phase, time, differential)
        axis.plot(phase * 1e12, trace * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axis.set_xlabel("time in the UI (ps)")
    axis.set_ylabel("comparator input, differential (mV)")
    axis.set_title(
        f"Lane at tt_0p70v_25c, schematic: {checked} bits, {errors} errors, "
        f"eye {height * 1e3:.0f} mV x {width:.2f} UI",
        fontsize=9,
    )
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
