"""Margin scan against the model's own eye"""

import numpy as np

from farpel import model, prbs

PHASES = 64
CODES = 64
SIDES = ("even", "odd")
RESET_WORDS = 2
SETTLE_WORDS = 12
EVAL_WORDS = 24
# searched for the bit that each sample carries at the scan's starting phase
LONGEST_LAG_BITS = 96
NEAR_LAG_BITS = 3

# kind of a scan row whose band the logic searched
ROW_SEARCHED = 3


class ScanError(ValueError):
    pass


def lane_words(lanes, count):
    """PRBS7 words for every lane, each lane 16 bits further along the sequence than the one before."""
    bits = prbs.prbs(7, 16 * (count + lanes))
    words = []
    for lane in range(lanes):
        own = bits[16 * lane:16 * (lane + count)]
        words.append([int(sum(int(bit) << index for index, bit in enumerate(own[16 * word:16 * word + 16])))
                      for word in range(count)])
    return np.array(words)


def recorded_pads(link, pw_codes):
    """Pads of every lane of a fresh copy of link over an open-loop PRBS7 run, with the bits each lane sent."""
    params = [lane.as_dict() for lane in link.lanes]
    lanes = len(params)
    fresh = model.Link(link.tables, lanes=lanes, lane_params=params, blocks=link.blocks)
    fresh.phases = link.phases
    count = RESET_WORDS + SETTLE_WORDS + EVAL_WORDS
    words = lane_words(lanes, count)
    times, pads = [], []
    for word in range(count):
        fresh.clock(words[:, word], pw_codes, True, [0] * lanes, [32] * lanes, [32] * lanes, False, True,
                    word < RESET_WORDS)
        if word >= RESET_WORDS:
            times.append(fresh.word_pads[0])
            pads.append(fresh.word_pads[1])
    sent = [[(int(value) >> bit) & 1 for value in lane for bit in range(16)] for lane in words]
    return fresh, np.concatenate(times), np.concatenate(pads, axis=1), np.array(sent)


def side_samples(link, times, pads, lane, side, phase):
    """Comparator input of one comparator at each of its sampling instants through the evaluated words."""
    blocks = link.blocks
    delays = blocks.delay_even if side == "even" else blocks.delay_odd
    offset = blocks.clock_latency + delays[phase] + link.lanes[lane].skew_s + blocks.aperture
    first = int(np.ceil((times[0] + (SETTLE_WORDS - 0.5) * model.WORD - offset) / model.PERIOD))
    last = int(np.floor((times[-1] - offset) / model.PERIOD))
    instants = np.arange(first, last) * model.PERIOD + offset
    grid = np.broadcast_to(instants, (link.count, 2, instants.size)).copy()
    values = link.inputs(grid, pads, times)[lane, 0]
    return instants, values + link.lanes[lane].term_offset_v


def carried_bits(instants, sent, lag):
    """The sent bit of each sample when a sample at t carries bit floor(t / UI) - lag."""
    index = np.floor(instants / model.UI + 1e-9).astype(int) - lag
    if index.min() < 0 or index.max() >= sent.size:
        return None
    return sent[index]


def opening(values, bits):
    if bits is None or bits.min() == bits.max():
        return None
    return float(values[bits == 1].min()), float(values[bits == 0].max())


def best_lag(instants, values, sent, lags):
    """The lag whose bit assignment leaves the widest opening, and that opening (low, high)."""
    best = None
    for lag in lags:
        found = opening(values, carried_bits(instants, sent, lag))
        if found is not None and (best is None or found[0] - found[1] > best[1][0] - best[1][1]):
            best = (lag, found)
    if best is None:
        raise ScanError("no bit assignment fits the recorded samples")
    return best


def model_eye(link, lane, side, pw_codes, trims_even, trims_odd, start_phase):
    """The model's own eye of both comparators of one lane, phase by phase, on a fresh copy of link.

    At each phase the opening is the lowest sample of a one and the highest of a zero, in the
    comparator's own frame (rx_term's offset added), with each sample given the bit that opens
    the eye most within a few bits of the bit it carries at start_phase.
    """
    if side not in SIDES:
        raise ScanError(f"no comparator side {side!r}")
    fresh, times, pads, sent = recorded_pads(link, pw_codes)
    lane_of = fresh.lanes[lane]
    matched = fresh.blocks.threshold
    eye = {"lane": lane, "side": side, "resolution_v": fresh.blocks.resolution,
           "trims": {"even": int(trims_even[lane]), "odd": int(trims_odd[lane])},
           "thresholds_v": {name: [float(value) for value in lane_of.threshold_v(matched, name)] for name in SIDES},
           "offsets_v": {"even": lane_of.offset_even_v, "odd": lane_of.offset_odd_v},
           "delays_s": {"even": list(map(float, fresh.blocks.delay_even)),
                        "odd": list(map(float, fresh.blocks.delay_odd))},
           "rows": {name: [] for name in SIDES}}
    for name in SIDES:
        instants, values = side_samples(fresh, times, pads, lane, name, start_phase)
        lag, _ = best_lag(instants, values, sent[lane], range(0, LONGEST_LAG_BITS))
        for phase in range(PHASES):
            instants, values = side_samples(fresh, times, pads, lane, name, phase)
            _, (high, low) = best_lag(instants, values, sent[lane],
                                      range(max(lag - NEAR_LAG_BITS, 0), lag + NEAR_LAG_BITS + 1))
            eye["rows"][name].append({"low_v": low, "high_v": high})
    return eye


def passing_codes(eye, side, phase):
    """Codes at which the model's comparator decides every sample of the row correctly."""
    row = eye["rows"][side][phase]
    resolution = eye["resolution_v"]
    thresholds = np.array(eye["thresholds_v"][side])
    return np.nonzero((thresholds > row["low_v"] + resolution) & (thresholds < row["high_v"] - resolution))[0]


def model_band(eye, side, phase):
    """(lowest, highest) passing code of the model at a phase, or None when none passes."""
    codes = passing_codes(eye, side, phase)
    return (int(codes.min()), int(codes.max())) if codes.size else None


def model_run(eye, start_phase):
    """First and last phase of the run around start_phase where both comparators pass at their trims."""
    def clean(phase):
        return all(eye["trims"][name] in passing_codes(eye, name, phase) for name in SIDES)

    if not clean(start_phase):
        return None
    first = last = start_phase
    while first > 0 and clean(first - 1):
        first -= 1
    while last < PHASES - 1 and clean(last + 1):
        last += 1
    return first, last


def compare(result, eye):
    """Width and height errors of a scan against the model's own eye, with the points they rest on.

    The width is the span of the run in delay. The height compares each unclipped band end of a
    searched row with the model's band end at the same phase, in mV on the scanned comparator's
    own threshold table, and the error is the sum of the end differences over the sum of the
    model's openings at those rows. An end at code 0 or 63, in the scan or the model, is clipped
    and left out. With no unclipped end the height error is None.
    """
    side = SIDES[int(result["side"])] if not isinstance(result["side"], str) else result["side"]
    start = int(result["phase"])
    delays = np.array(eye["delays_s"][side])
    thresholds = np.array(eye["thresholds_v"][side])
    figures = {"side": side, "lane": int(result["lane"])}

    # width of the run at the trained codes
    run = model_run(eye, start)
    if run is None or result.get("empty") or result.get("refused"):
        figures["width_error_pct"] = None
    else:
        scanned = delays[int(result["run_last"])] - delays[int(result["run_first"])]
        own = delays[run[1]] - delays[run[0]]
        figures["model_run"] = list(run)
        figures["scan_run"] = [int(result["run_first"]), int(result["run_last"])]
        figures["width_error_pct"] = None if own <= 0 else abs(scanned - own) / own * 100.0

    # band ends on both flanks
    differences, openings = 0.0, 0.0
    points = {"lower": 0, "upper": 0}
    clipped = 0
    rows = {int(phase): row for phase, row in result.get("rows", {}).items()}
    for phase, row in sorted(rows.items()):
        if int(row["kind"]) != ROW_SEARCHED:
            continue
        band = model_band(eye, side, phase)
        ends = []
        if band is not None:
            for scanned_end, own_end in ((int(row["low"]), band[0]), (int(row["high"]), band[1])):
                if scanned_end in (0, CODES - 1) or own_end in (0, CODES - 1):
                    continue
                ends.append(abs(thresholds[scanned_end] - thresholds[own_end]))
        if not ends:
            clipped += 1
            continue
        own_row = eye["rows"][side][phase]
        differences += sum(ends)
        openings += own_row["high_v"] - own_row["low_v"]
        points["lower" if phase <= start else "upper"] += 1
    figures["height_rows_lower"] = points["lower"]
    figures["height_rows_upper"] = points["upper"]
    figures["clipped_rows"] = clipped
    figures["height_error_pct"] = differences / openings * 100.0 if openings > 0 else None
    return figures
