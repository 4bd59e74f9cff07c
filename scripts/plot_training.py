"""Training trace of lane 0 on the model"""

# Generates doc/img/training.png from the trace.json of a wake-up run (farpel.wakeup.run).

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farpel import wakeup  # noqa: E402

IMAGE = ROOT / "doc" / "img" / "training.png"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_training")
    parser.add_argument("trace", help="trace.json of a wake-up run")
    parser.add_argument("--title", default="", help="the run, for the title")
    args = parser.parse_args(argv)
    print(f"plot_training: reading {args.trace}")
    trace = json.loads(Path(args.trace).read_text())
    if not trace:
        raise SystemExit("plot_training: the trace is empty")
    package = wakeup.read_package(wakeup.package_path())
    states = {value: name[len("STATE_"):].lower() for name, value in package.items() if name.startswith("STATE_")}

    clocks = [entry["clock"] for entry in trace]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.step(clocks, [entry["phase_code"] for entry in trace], where="post", color="tab:blue", linewidth=0.8,
               label="phase code")
    upper.step(clocks, [entry["pw_code"] for entry in trace], where="post", color="tab:orange", linewidth=1.2,
               label="pulse-width code")
    upper.set_ylabel("code")
    upper.legend(fontsize=7, loc="upper right")
    upper.grid(alpha=0.3)
    upper.set_title(f"Wake-up of lane 0 on the model{': ' + args.title if args.title else ''}", fontsize=9)

    # mark each state where it begins
    lower.step(clocks, [entry["state"] for entry in trace], where="post", color="black", linewidth=0.8)
    used = sorted({entry["state"] for entry in trace})
    lower.set_yticks(used)
    lower.set_yticklabels([states.get(state, str(state)) for state in used], fontsize=6)
    lower.set_xlabel("word clock (1 ns)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGE)
    print(f"plot_training: wrote {IMAGE}")


if __name__ == "__main__":
    main()
