"""Generate doc/img/channel_loss.png from the channel bench"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farpel.channel import db, load_bench  # noqa: E402

RUN = ROOT / "build" / "signoff" / "farpel.sim.channel" / "spec" / "channel" / "tt_0p70v_25c"
IMAGE = ROOT / "doc" / "img" / "channel_loss.png"
TOP = 20e9
MARK = 8e9


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else RUN
    print(f"plot_channel: reading {folder}")
    bench = load_bench(folder)

    # Keep the band to 20 GHz and drop DC, where the crosstalk is zero
    keep = (bench["freq"] > 0) & (bench["freq"] <= TOP)
    freq = bench["freq"][keep]
    loss = -db(bench["s21"][keep])
    keep = (bench["fext_freq"] > 0) & (bench["fext_freq"] <= TOP)
    fext_freq = bench["fext_freq"][keep]
    fext = db(bench["fext"][keep])

    # Draw loss above crosstalk on one frequency axis
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(freq / 1e9, loss, color="tab:blue")
    upper.axvline(MARK / 1e9, color="grey", linewidth=0.8, linestyle=":")
    upper.set_ylabel("loss (dB)")
    upper.set_title("Route, differential, 100 ohm reference, pads excluded", fontsize=9)
    upper.grid(alpha=0.3)
    lower.plot(fext_freq / 1e9, fext, color="tab:red")
    lower.axvline(MARK / 1e9, color="grey", linewidth=0.8, linestyle=":")
    lower.set_ylabel("FEXT (dB)")
    lower.set_xlabel("frequency (GHz)")
    lower.set_xlim(0, TOP / 1e9)
    lower.grid(alpha=0.3)

    at = int(np.argmin(np.abs(freq - MARK)))
    upper.annotate(f"{loss[at]:.2f} dB", (MARK / 1e9, loss[at]), xytext=(8, -12),
                   textcoords="offset points", fontsize=8)
    at = int(np.argmin(np.abs(fext_freq - MARK)))
    lower.annotate(f"{fext[at]:.1f} dB", (MARK / 1e9, fext[at]), xytext=(8, -12),
                   textcoords="offset points", fontsize=8)

    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE)
    print(f"plot_channel: wrote {IMAGE.relative_to(ROOT)} ({IMAGE.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
