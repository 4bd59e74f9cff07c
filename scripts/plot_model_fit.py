#!/usr/bin/env python3
"""Model fit against transistor lane runs"""

import argparse
import io
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farpel import eye, lane, model, prbs, sim, waves  # noqa: E402

UI = model.UI
WORD = 16 * UI


def note(text):
    print(f"[fit] {text}", file=sys.stderr, flush=True)


def pwl_points(deck, name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+pwl\((.*?)\)\s*$", deck, re.M | re.I)
    if not match:
        raise SystemExit(f"no PWL source {name} in the lane deck")
    values = match.group(1).replace("{vdd}", "1").split()
    return np.array(values[0::2], dtype=float), np.array(values[1::2], dtype=float)


def source_delay(deck, name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+pulse\(\S+\s+\S+\s+(\S+)", deck, re.M | re.I)
    if not match:
        raise SystemExit(f"no pulse source {name} in the lane deck")
    return float(match.group(1))


def sent_stream(deck):
    """Bits of the data sources, bit 0 of each word first, checked against PRBS7, and the time word 1 starts."""
    sources = [pwl_points(deck, f"Vd{bit}") for bit in range(16)]
    changes = np.unique(np.round(np.concatenate([times[1::2] for times, _ in sources]), 14))
    first = changes[0]
    count = int(round((changes[-1] - first) / WORD)) + 2
    word_times = [0.0] + [first + WORD * index for index in range(count - 1)]
    bits = []
    for when in word_times:
        for times, levels in sources:
            bits.append(int(np.interp(when + 30e-12, times, levels) > 0.5))
    bits = np.array(bits, dtype=np.uint8)
    reference = prbs.prbs(7, bits.size)
    if not np.array_equal(bits, reference):
        raise SystemExit("the deck's words are not the PRBS7 the lane bench sends")
    return bits, first


def aggressor_stream(deck, stop):
    """Aggressor bits and the time of bit 0 at its source, from the deck's PWL."""
    first_edge = source_delay(deck, "Vck8") + 5e-12
    start = first_edge + 30e-12
    times, levels = pwl_points(deck, "Vaggp")
    count = int((stop - start) / UI)
    slots = [levels[0]] + [np.interp(start + k * UI + 15e-12, times, levels) for k in range(1, count)]
    return (np.array(slots) > 0.5).astype(np.uint8), start


def victim_zero(time, drive, sent, around, estimate):
    """Time of sent bit 0's data edge at the driver input.

    Every UI ends with the bit itself, whatever its complement, so the alignment that
    reads the sent bits just ahead of each UI end is found first, then set on the toggles.
    PRBS7 repeats every 127 bits, so of the matching alignments the one nearest the
    estimate is kept.
    """
    found = []
    for phase in np.arange(0.0, UI, 1e-12):
        base = around + phase
        levels = np.interp(base + np.arange(64) * UI - 4e-12, time, drive) > 0
        for shift in range(sent.size - 64):
            hits = int(np.count_nonzero(levels == sent[shift:shift + 64]))
            found.append((hits, base - (shift + 1) * UI))
    best = max(hits for hits, _ in found)
    if best < 64:
        raise SystemExit(f"the driver input matches the sent bits at only {best} of 64 UI ends")
    zero = min((zero for hits, zero in found if hits == best), key=lambda zero: abs(zero - estimate))

    # put the data edges of toggles exactly on the UI grid
    crossings = waves.crossings(time, drive, 0.0)
    offsets = []
    for index in range(1, sent.size):
        edge = zero + index * UI
        if sent[index] != sent[index - 1] and time[0] < edge < time[-1]:
            near = crossings[np.abs(crossings - edge) < UI / 3]
            if near.size:
                offsets.append(near[np.argmin(np.abs(near - edge))] - edge)
    return zero + float(np.median(offsets))


def run_figures(folder):
    """Checked bits and figures that the lane run printed."""
    log = Path(str(folder) + ".log")
    text = log.read_text()
    match = re.search(r"(\d+) bits checked, (\d+) errors, sent bit (\d+) first", text)
    if not match:
        raise SystemExit(f"{log} does not name the checked bits")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    return int(match.group(3)), int(match.group(1)), figures


def fit(folder, tables, pw_code):
    folder = Path(folder)
    deck = (folder / "lane.sp").read_text()
    data = sim.read_raw(folder / "lane.raw")
    time = data["time"]
    start, checked, printed = run_figures(folder)

    # stimulus from the deck
    sent, word_start = sent_stream(deck)
    aggressor, aggressor_source = aggressor_stream(deck, time[-1])
    blocks = model.Blocks(tables)
    # the aggressor source ramps over 12 ps, and its driver input follows after the tables' input delay
    aggressor_zero = aggressor_source + 6e-12 + tables["step"]["input_delay_s"]
    drive = data["v(xlane.xtx.mp)"] - data["v(xlane.xtx.mn)"]
    zero = victim_zero(time, drive, sent, time[-1] - 80 * UI, word_start)
    delay = aggressor_zero - zero
    note(f"{folder.name}: sent bit 0 at {zero * 1e12:.1f} ps, aggressor {delay * 1e12:+.1f} ps from it")

    # transistor eye over the checked bits
    checked_bits = sent[start:start + checked]
    differential = data["v(xlane.xrx.tp)"] - data["v(xlane.xrx.tn)"]
    expected = zero + start * UI + model.cursor_time(blocks, pw_code)
    line = lane.line_start(time, differential, checked_bits, expected - 8 * UI, expected + 8 * UI)
    height, width, where = eye.best_eye(time, differential, checked_bits, line - UI / 2)

    # model eye over the same bits, aggressor bits and aggressor timing
    model_height, model_width = model.eye(
        tables, sent, pw_code, aggressor_bits=aggressor[:sent.size], aggressor_delay_s=delay,
        first=start, count=checked, blocks=blocks,
    )
    model_time, model_value = model.comparator_waveform(
        tables, sent[:start + checked + 4], pw_code, aggressor[:start + checked + 4], delay, blocks=blocks,
    )
    coarse = start * UI + model.cursor_time(blocks, pw_code) - UI
    _, _, model_where = eye.best_eye(model_time, model_value, checked_bits, coarse)

    result = {
        "run": str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder),
        "pw_code": pw_code,
        "bits_checked": checked,
        "first_bit": start,
        "printed_eye_height_mv": float(printed.get("eye_height_mv", "nan")),
        "transistor_height_mv": height * 1e3,
        "transistor_width_ui": width,
        "model_height_mv": model_height * 1e3,
        "model_width_ui": model_width,
        # A closed transistor eye has no width to take an error against.
        "height_error_pct": (model_height - height) / height * 100 if width > 0 else None,
        "width_error_pct": (model_width - width) / width * 100 if width > 0 else None,
        "aggressor_delay_ps": delay * 1e12,
        "eye_start_transistor_ps": (where - zero - start * UI) * 1e12,
        "eye_start_model_ps": (model_where - start * UI) * 1e12,
    }
    folds = {
        "transistor": fold(time, differential, where, checked),
        "model": fold(model_time, model_value, model_where, checked),
    }
    return result, folds


def fold(time, value, start, count):
    """Traces two UI long, one a bit, centred on the eye."""
    phases = np.arange(-UI / 2, 1.5 * UI, 1e-12)
    traces = [np.interp(start + k * UI + phases, time, value) for k in range(count - 1)]
    return phases, np.array(traces)


def plot(results, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    figure, axes = plt.subplots(1, len(results), figsize=(4.2 * len(results), 3.2), sharey=True)
    axes = np.atleast_1d(axes)
    for axis, (result, folds) in zip(axes, results):
        for name, colour in (("transistor", "0.55"), ("model", "tab:red")):
            phases, traces = folds[name]
            for trace in traces:
                axis.plot(phases / UI, trace * 1e3, color=colour, linewidth=0.4, alpha=0.35)
            axis.plot([], [], color=colour, label=name)
        axis.set_title(
            f"code {result['pw_code']}: {result['transistor_height_mv']:.0f} / {result['model_height_mv']:.0f} mV",
            fontsize=9,
        )
        axis.set_xlabel("time (UI)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("comparator input (mV)")
    axes[0].legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    # a palette of 64 colours keeps the PNG small
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=72)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_model_fit")
    parser.add_argument("--tables", required=True, help="tables JSON of the corner the runs used")
    parser.add_argument("--run", nargs=2, action="append", metavar=("FOLDER", "PW_CODE"), required=True)
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "model_fit_tt.png"))
    parser.add_argument("--json", default=None, help="write the figures here as well")
    args = parser.parse_args(argv)
    tables = json.loads(Path(args.tables).read_text())
    results = []
    for folder, code in args.run:
        note(f"fitting {folder} at pulse-width code {code}")
        result, folds = fit(folder, tables, int(code))
        results.append((result, folds))
        for key, value in result.items():
            print(f"{Path(folder).name}.{key} = {value:.4g}" if isinstance(value, float) else
                  f"{Path(folder).name}.{key} = {value}")
    plot(results, args.out)
    note(f"wrote {args.out}")
    if args.json:
        Path(args.json).write_text(json.dumps([result for result, _ in results], indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
