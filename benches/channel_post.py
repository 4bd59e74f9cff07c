"""Channel bench figures"""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from farpel.channel import measure  # noqa: E402
from farpel.sim import SimError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    print(f"channel_post: reading the bench data in {folder}", file=sys.stderr)
    try:
        figures = measure(folder)
    except SimError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1

    # The deck runs in one thread, so the analysis time that it reports stands for its CPU time.
    log = Path(folder) / "run.log"
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text()) if log.is_file() else []
    if len(found) != 1:
        print(f"channel_post: {len(found)} analysis time lines in {log}, one expected", file=sys.stderr)
        return 1

    print(f"loss_8g_db = {figures['loss_8g_db']:.3f}")
    print(f"fext_8g_db = {figures['fext_8g_db']:.3f}")
    print(f"pulse_vs_fft_error_pct = {figures['pulse_vs_fft_error_pct']:.3f}")
    print(f"deck_analysis_seconds = {float(found[0]):.1f}")
    print(f"post_cpu_seconds = {time.process_time():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
