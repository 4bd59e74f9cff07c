"""Channel bench figures"""

import os
import sys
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

    print(f"loss_8g_db = {figures['loss_8g_db']:.3f}")
    print(f"fext_8g_db = {figures['fext_8g_db']:.3f}")
    print(f"pulse_vs_fft_error_pct = {figures['pulse_vs_fft_error_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
