"""Pulse-width bench"""

import argparse
import json
import multiprocessing
import os
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from farpel import sim, waves

ROOT = sim.ROOT
UI = 62.5e-12
PERIOD = 2 * UI
CELLS = ("tx_clkdiv", "tx_pwm", "tx_mux2", "tx_driver", "rx_term", "rx_cmp")

# Line bits of one code slot, UI 0 first. The code changes early in UI 0, so the
# clock edges of UIs 0 and 1 pass the delay line while its loads switch and those
# UIs carry toggles that nothing measures. A complement is followed by a repeated
# bit (2, 5) or by a toggling bit (3, 6), in runs of 1 and of 0 that open on both
# ck8 edges. Toggles after a toggle (8, 9) give the data-edge delay of the code.
PATTERN = (0, 1, 1, 1, 0, 0, 0, 1, 0, 1)
SLOT = len(PATTERN) * UI
BEFORE_REPEAT = (2, 5)
BEFORE_TOGGLE = (3, 6)
COMPLEMENTS = BEFORE_REPEAT + BEFORE_TOGGLE
TOGGLES = (0, 1, 4, 7, 8, 9)
CLEAN_TOGGLES = (8, 9)

# Sweep order: code 0, every code up, then code 0 again after code 31.
SWEEP = list(range(32)) + [0]
FIRST_EDGE = 50e-12
LEAD_PERIODS = 3
CODE_DELAY = 40e-12
LAUNCH = 40e-12
TAIL = 100e-12

# A pad complement is a move against a repeated bit of more than this, looked for from a
# quarter UI ahead of the UI's pad crossing to half a UI after it. The window stops short
# of the next UI, whose data edge starts to move the pad about 20 ps ahead of its crossing
# at ss and would read as a move before a toggling bit.
PAD_MOVE_V = 10e-3
PAD_MOVE_SPAN = 0.75 * UI
# Rail-to-rail mux outputs must swing at least this share of 2 vdd differentially.
MIN_SWING = 0.9
# A complement counts as full swing when it gets this close to the other level.
FULL_SWING = 0.1


# Stepped sweep at the pad. The word is held at one level, so every UI carries a complement
# before a repeated bit, and the code steps up once a slot. The codes run in two parts, one
# a worker, each opening with two code-0 slots, the second of which is the part's reference;
# the last part ends with code 0 after code 31. A code read one slot after a jump from code
# 0 to code 12 came out 0.9 ps narrower than one slot after code 11 (ss, 10-UI slots), so the
# second part repeats the first part's last code as a lead slot that is not read, and every
# code that is read comes one step after the code below it, as in one sweep from 0 to 31.
PAD_SLOT_UIS = 10
PAD_PARTS = ([0, 0] + list(range(1, 17)), [0, 0, 16] + list(range(17, 32)) + [0])
PAD_LEADS = (0, 1)
PAD_REFERENCE = 1
PAD_READ = 2 * PERIOD


class PwmError(ValueError):
    pass


def note(text):
    print(f"[pwm] {text}", file=sys.stderr, flush=True)


# deck

def pwl(points):
    return " ".join(f"{when:.5e} {level}" for when, level in points)


def logic_points(levels, times, edge, high="{vdd}"):
    """PWL points holding levels[i] from times[i], each change taking edge."""
    value = lambda bit: high if bit else "0"
    points = [(0.0, value(levels[0]))]
    for when, level, previous in zip(times[1:], levels[1:], levels[:-1]):
        if level != previous:
            points.append((when - edge / 2, value(previous)))
            points.append((when + edge / 2, value(level)))
    return points


def slot_start(index, pattern=PATTERN):
    return FIRST_EDGE + LEAD_PERIODS * PERIOD + index * len(pattern) * UI


def stop_time(count, pattern=PATTERN):
    return slot_start(count, pattern) + TAIL


def stream_bits(count, pattern=PATTERN):
    """even and odd bits launched at each ck8 rising edge.

    A pair launched at rising edge n is sent in the UIs that start at edge n + 1.
    """
    pairs = len(pattern) // 2
    periods = LEAD_PERIODS + pairs * count + pairs
    even, odd = [], []
    for edge in range(periods):
        k = 2 * ((edge + 1 - LEAD_PERIODS) % pairs)
        even.append(pattern[k])
        odd.append(pattern[k + 1])
    return even, odd


def netlist_file(workdir):
    """$SIGNOFF_NETLIST under signoff, else the leaf netlists from circuits/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    path = Path(workdir) / "cells.spice"
    path.write_text("* leaf cells\n" + "".join(f'.include "{ROOT / "circuits" / (cell + ".sp")}"\n' for cell in CELLS))
    return path


def far_end_resistors():
    return [
        "* route with its pads, far end loaded like the 47 ohm termination input",
        "Xroute padp padn farp farn route_clock",
        "Vmid mid 0 {vdd/2}",
        "Rfarp farp mid 47",
        "Rfarn farn mid 47",
    ]


def lane_far_end():
    """The lane's route, a still aggressor pair, and rx_term with both comparators at the far pads."""
    trim = "hi 0 0 0 0 0"
    return [
        "* lane route, the aggressor pair driven and held low",
        ".param wirescale=1",
        "Vhi hi 0 {vdd}",
        "Vagp agp_src 0 dc 0",
        "Vagn agn_src 0 dc {vdd}",
        "Ragp agp_src agp 100",
        "Ragn agn_src agn 100",
        "Xadrv agp agn oe oeb atxp atxn vdd_drv 0 tx_driver",
        "Xroute padp padn atxp atxn rxp rxn arxp arxn route_lane",
        "",
        "* terminations, and the comparators with their clocks held low",
        "Vten term_en 0 {vdd}",
        "Vtenb term_enb 0 0",
        "Vcal cal 0 0",
        "Vcalb cal_b 0 {vdd}",
        "Xterm rxp rxn term_en term_enb cal cal_b tp tn vdd 0 rx_term",
        "Xaterm arxp arxn term_en term_enb cal cal_b atp atn vdd 0 rx_term",
        f"Xcmpe tp tn 0 {trim} qe qeb vdd 0 rx_cmp",
        f"Xcmpo tp tn 0 {trim} qo qob vdd 0 rx_cmp",
        "Cqe qe 0 1.5f",
        "Cqeb qeb 0 1.5f",
        "Cqo qo 0 1.5f",
        "Cqob qob 0 1.5f",
    ]


def build_deck(header, netlist, codes, pattern=PATTERN, far_end=None, saves=(), tail=0.0):
    """Slots of `pattern` at each code in turn; far_end lists the lines that load the pads."""
    count = len(codes)
    stop = stop_time(count, pattern) + tail
    lines = [
        f"pwm bench, codes {' '.join(str(code) for code in codes)}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "channel" / "route.sp"}"',
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdd_drv 0 {vdd}",
        "",
        "* 8 GHz clock from a 25 ohm source with 10 ps edges",
        f"Vck8 ck8_src 0 pulse(0 {{vdd}} {FIRST_EDGE - 5e-12:.4e} 10p 10p 52.5p 125p)",
        f"Vck8b ck8b_src 0 pulse({{vdd}} 0 {FIRST_EDGE - 5e-12:.4e} 10p 10p 52.5p 125p)",
        "Rck8 ck8_src ck8 25",
        "Rck8b ck8b_src ck8b 25",
        "",
        "* divider as the clock load, released after two periods",
        f"Vrst rst_src 0 pwl(0 {{vdd}} {FIRST_EDGE + 2 * PERIOD + 30e-12:.4e} {{vdd}} {FIRST_EDGE + 2 * PERIOD + 45e-12:.4e} 0)",
        "Rrst rst_src rst 200",
        "Xdiv ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdd 0 tx_clkdiv",
        "",
        "* serialiser outputs, 200 ohm and 15 ps edges, 40 ps after each ck8 rising edge",
    ]
    even, odd = stream_bits(count, pattern)
    launches = [0.0] + [FIRST_EDGE + edge * PERIOD + LAUNCH for edge in range(1, len(even))]
    for name, levels in (("even", even), ("odd", odd)):
        lines.append(f"V{name} {name}_src 0 pwl({pwl(logic_points(levels, launches, 15e-12))})")
        lines.append(f"R{name} {name}_src {name} 200")
    lines += ["", "* codes behind 1 kohm, each slot's code from 40 ps after its first ck8 edge"]
    changes = [0.0] + [slot_start(index, pattern) + CODE_DELAY for index in range(1, count)]
    for bit in range(5):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(f"Vc{bit} code{bit}_src 0 pwl({pwl(logic_points(levels, changes, 10e-12))})")
        lines.append(f"Rc{bit} code{bit}_src code{bit} 1k")
    lines += [
        "",
        "* window generator, mux and driver",
        "Xpwm ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb ckc ckcb vdd 0 tx_pwm",
        "Xmux even odd ckr ckrb ckc ckcb outp outn vdd 0 tx_mux2",
        "Voe oe 0 {vdd}",
        "Voeb oeb 0 0",
        "Xdrv outp outn oe oeb padp padn vdd_drv 0 tx_driver",
        "",
        *(far_end or far_end_resistors()),
        "",
        "* run",
        "* the delay-line load nets float in DC, so the run starts from zero",
        ".options method=gear rshunt=1e12 klu",
        f".save v(ck8) v(ckr) v(ckc) v(outp) v(outn) v(padp) v(padn) {' '.join(saves)}".rstrip(),
        f".tran 0.5p {stop:.4e} 0 1p uic",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement

def equivalent_width(time, value, start, stop, high, low, shift=None, bit=1):
    """Area of a complement of `bit` between start and stop, over the swing high - low.

    The area is taken against the rail of the bit, or with shift against the same
    waveform shift earlier, which is how a code-0 slot carrying the same bits serves
    as reference.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.diff(time) >= 0):
        raise PwmError("equivalent width needs matching, ordered time and value arrays")
    if not np.all(np.isfinite(value)):
        raise PwmError("waveform has non-finite values")
    if not (time[0] <= start < stop <= time[-1]):
        raise PwmError("complement window lies outside the waveform")
    if shift is not None and start - shift < time[0]:
        raise PwmError("reference window lies outside the waveform")
    if high <= low:
        raise PwmError(f"high level {high} is not above low level {low}")
    keep = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[keep], [stop]))
    if shift is None:
        base = high if bit else low
    else:
        base = np.interp(grid - shift, time, value)
    deficit = (base - np.interp(grid, time, value)) * (1 if bit else -1)
    return float(np.sum(0.5 * (deficit[1:] + deficit[:-1]) * np.diff(grid)) / (high - low))


def quiet_time(time, value, shift, start, stop, bit=1):
    """Time between start and stop where a complement of `bit` is least apart from its reference."""
    if stop - start < 1e-12 or start - shift < time[0] or stop > time[-1]:
        raise PwmError(f"no samples between {start:.4e} and {stop:.4e}")
    grid = np.arange(start, stop, 0.25e-12)
    deficit = (np.interp(grid - shift, time, value) - np.interp(grid, time, value)) * (1 if bit else -1)
    return float(grid[np.argmin(deficit)])


def level_before(time, value, edge):
    """Settled level ahead of the line edge crossing at `edge`, from 0.5 to 0.2 UI before it."""
    start, stop = edge - 0.5 * UI, edge - 0.2 * UI
    if not (time[0] <= start and stop <= time[-1]):
        raise PwmError(f"no samples ahead of {edge:.4e}")
    grid = np.arange(start, stop, 0.25e-12)
    return float(np.mean(np.interp(grid, time, value)))


def edge_lag(edges, crossings, window=8e-12, longest=2.5 * UI, step=0.25e-12):
    """Delay from a clock edge to the output crossing that every clock edge causes.

    The lag that finds a crossing near the most edges is refined to the median of
    the crossings found there.
    """
    edges = np.asarray(edges, dtype=float)
    crossings = np.sort(np.asarray(crossings, dtype=float))
    if edges.size == 0 or crossings.size == 0:
        raise PwmError("the lag needs clock edges and output crossings")
    lags = np.arange(0.0, longest, step)
    counts = []
    for lag in lags:
        index = np.minimum(np.searchsorted(crossings, edges + lag - window), crossings.size - 1)
        counts.append(int(np.count_nonzero(np.abs(crossings[index] - (edges + lag)) <= window)))
    counts = np.array(counts)
    if counts.max() < edges.size:
        raise PwmError(f"only {counts.max()} of {edges.size} clock edges have an output crossing at one lag")

    # centre of the first run of best lags, then the median delay there
    first = int(np.argmax(counts))
    last = first
    while last + 1 < counts.size and counts[last + 1] == counts[first]:
        last += 1
    coarse = (lags[first] + lags[last]) / 2
    return float(np.median([nearest(crossings, edge + coarse, window) - edge for edge in edges]))


def nearest(times, target, window):
    times = np.asarray(times, dtype=float)
    if times.size:
        index = int(np.argmin(np.abs(times - target)))
        if abs(times[index] - target) <= window:
            return float(times[index])
    raise PwmError(f"no crossing within {window:.1e} s of {target:.4e} s")


def ui_edges(time, ck8, vdd, count, pattern=PATTERN):
    """ck8 crossing that opens each UI of each slot, shape (count, UIs)."""
    rising = waves.crossings(time, ck8, vdd / 2, +1)
    falling = waves.crossings(time, ck8, vdd / 2, -1)
    edges = np.zeros((count, len(pattern)))
    for slot in range(count):
        for k in range(len(pattern)):
            nominal = slot_start(slot, pattern) + k * UI
            edges[slot, k] = nearest(rising if k % 2 == 0 else falling, nominal, 20e-12)
    return edges


def analyse(time, data, vdd, codes):
    """Complement widths, data-edge delays and pad moves of every slot of one run."""
    ck8 = data["v(ck8)"]
    diff = data["v(outp)"] - data["v(outn)"]
    pad = data["v(padp)"] - data["v(padn)"]
    edges = ui_edges(time, ck8, vdd, len(codes))
    if 0 not in codes:
        raise PwmError("every run needs a code-0 slot as reference")
    reference = codes.index(0)
    crossings = waves.crossings(time, diff, 0.0)
    crossing = lambda slot, k: nearest(crossings, edges[slot, k] + lag, 10e-12)

    # line delay from the toggles of the code-0 slot, where nothing else crosses
    lag = edge_lag(edges[reference, list(TOGGLES)], crossings)

    # settled levels ahead of the complements after a toggle
    high = np.median([level_before(time, diff, edges[s, 2] + lag) for s in range(len(codes))])
    low = np.median([level_before(time, diff, edges[s, 5] + lag) for s in range(len(codes))])
    if high - low < MIN_SWING * 2 * vdd:
        raise PwmError(f"driver input swings {high - low:.3f} V, below {MIN_SWING} of 2 vdd")

    # The mux outputs are static CMOS and settle at the rails, so the swing of a
    # complement is taken as 2 vdd; the measured levels still settle at a run's start.
    rails = (vdd, -vdd)

    # transmitted bits late in every code-0 UI
    for slot, code in enumerate(codes):
        if code:
            continue
        for k, bit in enumerate(PATTERN):
            value = np.interp(edges[slot, k] + lag + 0.85 * UI, time, diff)
            if (value > 0) != bool(bit):
                raise PwmError(f"code-0 slot {slot}, UI {k}: line carries {int(value > 0)}, pattern {bit}")

    # driver delay from input to pad on the clean toggles
    pad_crossings = waves.crossings(time, pad, 0.0)
    driver = []
    for slot in range(len(codes)):
        for k in CLEAN_TOGGLES:
            start = crossing(slot, k)
            after = pad_crossings[(pad_crossings > start) & (pad_crossings < start + UI)]
            if after.size == 0:
                raise PwmError(f"slot {slot}, UI {k}: the pad does not follow the driver input")
            driver.append(after[0] - start)
    pad_lag = float(np.median(driver))

    reference_delay = np.mean([crossing(reference, k) - edges[reference, k] for k in CLEAN_TOGGLES])
    slots = []
    for slot, code in enumerate(codes):
        row = {"code": code}

        # data-edge delay
        clean = [crossing(slot, k) - edges[slot, k] for k in CLEAN_TOGGLES]
        row["toggle_delay_s"] = float(np.mean(clean))
        if slot == reference:
            row["code0_delays_s"] = [crossing(slot, k) - edges[slot, k] for k in TOGGLES]

        # equivalent widths against the code-0 slot
        # The reference moves with the data-edge delay, which changes a little with
        # the code. A window that ends in a toggle runs past it, so that the rest of a
        # late return is counted, and two complements in a row are split where the
        # waveform comes closest to the reference between them.
        shift = edges[slot, 0] - edges[reference, 0] + row["toggle_delay_s"] - reference_delay
        widths = {}
        for k in COMPLEMENTS:
            bit = PATTERN[k]
            split = lambda j: quiet_time(time, diff, shift, edges[slot, j] + lag - 0.45 * UI, edges[slot, j] + lag - 2e-12, bit)
            start = split(k) if k - 1 in COMPLEMENTS else edges[slot, k] + lag - 0.35 * UI
            stop = split(k + 1) if k + 1 in COMPLEMENTS else edges[slot, k + 1] + lag + 0.5 * UI
            widths[k] = equivalent_width(time, diff, start, stop, *rails, shift=shift, bit=bit)
        row["before_repeat_s"] = float(np.mean([widths[k] for k in BEFORE_REPEAT]))
        row["before_toggle_s"] = float(np.mean([widths[k] for k in BEFORE_TOGGLE]))

        # complement starts after a toggle against toggles after a toggle
        starts = []
        for k in BEFORE_REPEAT:
            window = (time > edges[slot, k] + lag - 5e-12) & (time < edges[slot, k] + lag + 0.9 * UI)
            far = np.min(diff[window]) - low if PATTERN[k] else high - np.max(diff[window])
            if far <= FULL_SWING * (high - low):
                starts.append(crossing(slot, k) - edges[slot, k])
        row["full_swing"] = len(starts) == len(BEFORE_REPEAT)
        row["delta_s"] = float(np.mean(starts) - np.mean(clean)) if row["full_swing"] else None

        # moves against the repeated bit at the pad
        moves = []
        for k in COMPLEMENTS:
            begin = edges[slot, k] + lag + pad_lag - 0.25 * UI
            segment = pad[(time >= begin) & (time <= begin + PAD_MOVE_SPAN)]
            if PATTERN[k]:
                moves.append(float(np.max(np.maximum.accumulate(segment) - segment)))
            else:
                moves.append(float(np.max(segment - np.minimum.accumulate(segment))))
        row["pad_moves_v"] = moves
        slots.append(row)
    return {"lag_s": lag, "pad_lag_s": pad_lag, "high_v": float(high), "low_v": float(low), "slots": slots}


def steps(widths):
    widths = np.asarray(widths, dtype=float)
    if widths.shape != (32,) or not np.all(np.isfinite(widths)):
        raise PwmError("the rows need a finite width for each of the 32 codes")
    return np.diff(widths)


def rows(before_repeat, before_toggle):
    """Reversals, largest step and narrowest pulse width over both kinds of complement."""
    repeat_steps = steps(before_repeat)
    toggle_steps = steps(before_toggle)
    reversals = int(np.count_nonzero((repeat_steps <= 0) | (toggle_steps <= 0)))
    largest = float(max(np.max(np.abs(repeat_steps)), np.max(np.abs(toggle_steps))))
    shortest = min(before_repeat[31], before_toggle[31])
    return {
        "reversals": reversals,
        "max_step_ps": round(largest * 1e12, 3),
        "min_width_pct": round((UI - shortest) / UI * 100, 2),
    }


def bit_rises(profile, threshold=PAD_MOVE_V):
    """Moves toward the bit of more than threshold in one clock period of the pad, taken as circular.

    The profile holds the pad times the bit's sign, so a bit part is a rise. Each rise is
    counted once the pad has come back down by more than threshold from it.
    """
    profile = np.asarray(profile, dtype=float)
    walk = np.roll(profile, -int(np.argmin(profile)))
    walk = np.concatenate([walk, walk[:1]])
    rises, low, high, rising = 0, walk[0], None, True
    for value in walk[1:]:
        if rising:
            low = min(low, value)
            if value - low > threshold:
                rising, high = False, value
        else:
            high = max(high, value)
            if high - value > threshold:
                rises += 1
                rising, low = True, value
    return rises


def pad_widths(time, pad, codes, bit, slot_uis=PAD_SLOT_UIS, reference=PAD_REFERENCE):
    """Equivalent width of the complement at the pad in each slot of a stepped sweep, and the UIs without a bit.

    Each slot is read over its last PAD_READ, a whole number of clock periods. The width is
    the mean drop below the reference slot's level, over twice that level, times the UI.
    Both UIs of a clock period carry a bit part, a rise of the pad toward the bit of more than
    PAD_MOVE_V. A period that shows fewer, while the pad reaches the complement's side of zero,
    has lost the others.
    """
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    if time.shape != pad.shape or time.size < 2 or not np.all(np.diff(time) > 0):
        raise PwmError("the pad sweep needs matching, rising time and value arrays")
    if not np.all(np.isfinite(pad)):
        raise PwmError("the pad waveform has non-finite values")
    pattern = (bit,) * slot_uis
    if codes[reference] != 0:
        raise PwmError("the reference slot of the pad sweep must hold code 0")
    if stop_time(len(codes), pattern) - TAIL > time[-1]:
        raise PwmError("the pad waveform ends before the last slot of the sweep")
    sign = 1.0 if bit else -1.0
    grid_step = 0.25e-12

    def read(slot):
        stop = slot_start(slot + 1, pattern)
        grid = stop - PAD_READ + grid_step * np.arange(int(round(PAD_READ / grid_step)))
        return np.interp(grid, time, pad)

    level = float(np.mean(read(reference)))
    if level * sign <= 0.0:
        raise PwmError(f"the code-0 pad level {level:.3f} V is not on the side of bit {bit}")
    widths, swallowed = [], 0
    periods = int(round(PAD_READ / PERIOD))
    for slot in range(len(codes)):
        values = read(slot)
        widths.append(float((level - np.mean(values)) / (2 * level) * UI))
        profile = np.mean(values.reshape(periods, -1), axis=0) * sign
        if np.min(profile) < 0.0:
            swallowed += periods * max(0, 2 - bit_rises(profile))
    return widths, swallowed, level


def pad_rows(widths_by_bit):
    """Reversals, largest step and narrowest pulse width at the pad over both bit levels."""
    reversals, largest, widest = 0, 0.0, 0.0
    for widths in widths_by_bit.values():
        differences = steps(widths)
        reversals += int(np.count_nonzero(differences <= 0))
        largest = max(largest, float(np.max(np.abs(differences))))
        widest = max(widest, float(widths[31]))
    return {
        "pad_reversals": reversals,
        "pad_max_step_ps": round(largest * 1e12, 3),
        "pad_min_width_pct": round((UI - widest) / UI * 100, 2),
    }


def run_pad(args):
    """One part of the stepped sweep of one bit level at the pad, as the lane loads it."""
    corner, workdir, header, netlist, bit, part = args
    codes = PAD_PARTS[part]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "pad.sp"
    pattern = (bit,) * PAD_SLOT_UIS
    deck.write_text(build_deck(header, netlist, codes, pattern, lane_far_end()))
    log, cpu = sim.run(deck, workdir, raw="pad.raw")
    data = sim.read_raw(workdir / "pad.raw")
    widths, swallowed, level = pad_widths(data["time"], data["v(padp)"] - data["v(padn)"], codes, bit)
    (workdir / "pad.raw").unlink()
    return {"bit": bit, **part_widths(part, widths), "swallowed_uis": swallowed, "level_v": level, "cpu_seconds": cpu}


def part_widths(part, widths):
    """The widths of one part by code, past its reference and lead, and that of a code-0 slot after code 31."""
    first = PAD_REFERENCE + 1 + PAD_LEADS[part]
    measured = list(zip(PAD_PARTS[part][first:], widths[first:]))
    after_31 = [width for (before, _), (code, width) in zip(measured, measured[1:]) if before == 31 and code == 0]
    return {"c_by_code": {code: width for code, width in measured if code != 0}, "code0_after_31_s": after_31}


def merge_pad(parts):
    """c(code) of one bit level from the parts of its sweep, code 0 without a complement."""
    by_code = {}
    for part in parts:
        by_code.update({int(code): width for code, width in part["c_by_code"].items()})
    missing = [code for code in range(1, 32) if code not in by_code]
    after_31 = [width for part in parts for width in part["code0_after_31_s"]]
    if missing or len(after_31) != 1:
        raise PwmError(f"the pad sweep parts leave codes {missing} and {len(after_31)} code-0 slots after code 31")
    return {
        "bit": parts[0]["bit"],
        "c_s": [0.0] + [by_code[code] for code in range(1, 32)],
        "code0_after_31_s": after_31[0],
        "swallowed_uis": sum(part["swallowed_uis"] for part in parts),
        "level_v": float(np.mean([part["level_v"] for part in parts])),
        "cpu_seconds": round(sum(part["cpu_seconds"] for part in parts), 1),
    }


def pad_tasks(corner, workdir, header, netlist, bits=(1, 0)):
    """Every part of the sweep for each bit level, a run folder each."""
    return [(corner, str(Path(workdir) / f"pad{bit}_{part}"), str(header), str(netlist), bit, part)
            for bit in bits for part in range(len(PAD_PARTS))]


# runs

def split(jobs):
    """Consecutive parts of the sweep, one a worker, each opening with a code-0 slot."""
    jobs = max(1, min(int(jobs), 3))
    inner = SWEEP[1:]
    size = -(-len(inner) // jobs)
    return [[0] + inner[first:first + size] for first in range(0, len(inner), size)]


def run_part(args):
    corner, workdir, header, netlist, codes = args
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "pwm.sp"
    deck.write_text(build_deck(header, netlist, codes))
    log, cpu = sim.run(deck, workdir, raw="pwm.raw")
    data = sim.read_raw(workdir / "pwm.raw")
    vdd = sim.corners()[corner]["vdd"]
    result = analyse(data["time"], data, vdd, codes)
    result["cpu_seconds"] = cpu
    return result


def measure(corner, workdir, header=None, netlist=None, jobs=3):
    """c(code) from the complement at the loaded tx_driver input, Delta, latency and the pulse-width rows."""
    started = clock.process_time()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(header) if header else sim.header_path(corner, workdir)
    netlist = Path(netlist) if netlist else netlist_file(workdir)
    parts = split(jobs)
    note(f"{corner}: codes in {len(parts)} runs of {', '.join(str(len(part)) for part in parts)} slots")
    tasks = [(corner, str(workdir / f"part{index}"), str(header), str(netlist), part) for index, part in enumerate(parts)]
    results = run_all(run_part, tasks)

    # gather the slots
    by_code = {}
    zero_slots = []
    for result in results:
        for row in result["slots"]:
            if row["code"] == 0:
                zero_slots.append(row)
            by_code.setdefault(row["code"], row)
    before_repeat = [by_code[code]["before_repeat_s"] for code in range(32)]
    before_toggle = [by_code[code]["before_toggle_s"] for code in range(32)]
    figures = rows(before_repeat, before_toggle)

    # Delta over the codes whose complements reach full swing
    deltas = [(code, by_code[code]["delta_s"]) for code in range(1, 32) if by_code[code]["full_swing"]]
    if not deltas:
        raise PwmError("no code gives a full-swing complement, so Delta has no edge to compare")
    worst = max(deltas, key=lambda item: abs(item[1]))

    # pad complements and latency at code 0
    pulses = sum(int(move > PAD_MOVE_V) for row in zero_slots for move in row["pad_moves_v"])
    latency = float(np.mean([delay for row in zero_slots if "code0_delays_s" in row for delay in row["code0_delays_s"]]))

    figures.update({
        "c_s": before_repeat,
        "c_toggle_s": before_toggle,
        "delta_s": float(np.mean([value for _, value in deltas])),
        "delta_worst_s": worst[1],
        "delta_worst_code": worst[0],
        "delta_codes": [code for code, _ in deltas],
        "latency_s": latency,
        "code0_complements": pulses,
        "code0_after_31_s": zero_slots[-1]["before_repeat_s"],
        "code0_pad_move_max_v": max(move for row in zero_slots for move in row["pad_moves_v"]),
        "pad_move_v": [max(by_code[code]["pad_moves_v"]) for code in range(32)],
        "toggle_delay_s": [by_code[code]["toggle_delay_s"] for code in range(32)],
        "lag_s": [result["lag_s"] for result in results],
        "cpu_seconds": round(sum(result["cpu_seconds"] for result in results) + clock.process_time() - started, 1),
    })
    return figures


def measure_pad(corner, workdir, header=None, netlist=None):
    """The complement that the driver sends, at the pad, for a one and for a zero, and its rows."""
    started = clock.process_time()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(header) if header else sim.header_path(corner, workdir)
    netlist = Path(netlist) if netlist else netlist_file(workdir)
    tasks = pad_tasks(corner, workdir, header, netlist)
    note(f"{corner}: pad sweeps of a one and a zero in {len(PAD_PARTS)} parts each")
    runs = run_all(run_pad, tasks)
    pads = [merge_pad([run for run in runs if run["bit"] == bit]) for bit in (1, 0)]
    figures = pad_rows({pad["bit"]: pad["c_s"] for pad in pads})
    figures.update({
        "pad_c_s": pads[0]["c_s"],
        "pad_c_zero_s": pads[1]["c_s"],
        "pad_swallowed_uis": sum(pad["swallowed_uis"] for pad in pads),
        "pad_code0_after_31_s": max(abs(pad["code0_after_31_s"]) for pad in pads),
        "pad_levels_v": [pad["level_v"] for pad in pads],
        "cpu_seconds": round(sum(pad["cpu_seconds"] for pad in pads) + clock.process_time() - started, 1),
    })
    return figures


def run_all(function, tasks):
    """The runs in parallel, one a worker; a daemonic worker may not start processes, so it runs them in turn."""
    if multiprocessing.current_process().daemon:
        return [function(task) for task in tasks]
    with ProcessPoolExecutor(max_workers=len(tasks)) as pool:
        return list(pool.map(function, tasks))


def report(figures):
    lines = [f"code {code:2d}: c = {figures['c_s'][code] * 1e12:7.3f} ps, before a toggle {figures['c_toggle_s'][code] * 1e12:7.3f} ps,"
             f" data edge {figures['toggle_delay_s'][code] * 1e12:6.2f} ps, pad move {figures['pad_move_v'][code] * 1e3:6.1f} mV"
             for code in range(32)]
    lines += [
        f"reversals = {figures['reversals']}",
        f"max_step_ps = {figures['max_step_ps']}",
        f"min_width_pct = {figures['min_width_pct']}",
        f"code0_complements = {figures['code0_complements']}",
        f"delta_ps = {figures['delta_worst_s'] * 1e12:.3f}",
        f"delta_mean_ps = {figures['delta_s'] * 1e12:.3f}",
        f"c31_ps = {figures['c_s'][31] * 1e12:.3f}",
        f"c31_toggle_ps = {figures['c_toggle_s'][31] * 1e12:.3f}",
        f"latency_ps = {figures['latency_s'] * 1e12:.3f}",
        f"cpu_seconds = {figures['cpu_seconds']}",
    ]
    return "\n".join(lines)


def report_pad(figures):
    lines = [f"pad code {code:2d}: c = {figures['pad_c_s'][code] * 1e12:7.3f} ps for a one, "
              f"{figures['pad_c_zero_s'][code] * 1e12:7.3f} ps for a zero" for code in range(32)]
    lines += [
        f"pad_reversals = {figures['pad_reversals']}",
        f"pad_max_step_ps = {figures['pad_max_step_ps']}",
        f"pad_min_width_pct = {figures['pad_min_width_pct']}",
        f"pad_swallowed_uis = {figures['pad_swallowed_uis']}",
        f"pad_c31_ps = {max(figures['pad_c_s'][31], figures['pad_c_zero_s'][31]) * 1e12:.3f}",
        f"pad_code0_after_31_ps = {figures['pad_code0_after_31_s'] * 1e12:.3f}",
        f"cpu_seconds = {figures['cpu_seconds']}",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpel.pwm")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--pad", action="store_true", help="the complement at the pad (the pwmpad bench)")
    args = parser.parse_args(argv)
    name = "pwmpad" if args.pad else "pwm"
    workdir = Path(args.dir or ROOT / "build" / name / args.corner)
    header = os.environ.get("SIGNOFF_HEADER") if os.environ.get("SIGNOFF_CORNER") == args.corner else None
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if args.pad:
            figures = measure_pad(args.corner, workdir, header=header, netlist=netlist)
        else:
            figures = measure(args.corner, workdir, header=header, netlist=netlist, jobs=args.jobs)
    except (sim.SimError, PwmError, waves.WaveError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    (workdir / f"{name}.json").write_text(json.dumps(figures, indent=1))
    print(report_pad(figures) if args.pad else report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
