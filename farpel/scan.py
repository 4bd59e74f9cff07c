"""Margin scan against the model's own eye"""

import numpy as np

from farpel import model, prbs

PHASES = 64
CODES = 64
SIDES = ("even", "odd")
RESET_WORDS = 2
SETTLE_WORDS = 12
EVAL_WORDS = 24
EYE_WORDS = RESET_WORDS + SETTLE_WORDS + EVAL_WORDS
# searched for the bit that each sample carries at the scan's starting phase
LONGEST_LAG_BITS = 96
NEAR_LAG_BITS = 3

# kind of a scan row whose band the logic searched
ROW_SEARCHED = 3

# height agreement: codes of common offset that read 100 %, and the inward rounding of each end
HEIGHT_SCALE_CODES = 5.0
ROUNDING_CODES = 0.5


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


def recorded_pads(link, pw_codes, words=None):
    """Pads of every lane of a fresh copy of link over an open-loop run, with the bits each lane sent.

    The run sends words (lanes by clocks) when given, and otherwise a PRBS7 on every lane.
    """
    params = [lane.as_dict() for lane in link.lanes]
    lanes = len(params)
    fresh = model.Link(link.tables, lanes=lanes, lane_params=params, blocks=link.blocks)
    fresh.phases = link.phases
    count = EYE_WORDS
    if words is None:
        words = lane_words(lanes, count)
    else:
        words = np.asarray(words, dtype=int)
        if words.ndim != 2 or words.shape[0] != lanes or words.shape[1] < count:
            raise ScanError(f"the run needs {count} words of each of {lanes} lanes, not {words.shape}")
        words = words[:, :count]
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


def model_eye(link, lane, side, pw_codes, trims_even, trims_odd, start_phase, words=None):
    """The model's own eye of both comparators of one lane, phase by phase, on a fresh copy of link.

    At each phase the opening is the lowest sample of a one and the highest of a zero, in the
    comparator's own frame (rx_term's offset added), with each sample given the bit that opens
    the eye most within a few bits of the bit it carries at start_phase.

    Crosstalk from the neighbouring lane moves the ends by several codes with the data that
    lane sends alongside, so a scan is compared with the eye of the words that every lane sent
    during it (words, lanes by clocks), as the logic's own generators line them up.
    """
    if side not in SIDES:
        raise ScanError(f"no comparator side {side!r}")
    fresh, times, pads, sent = recorded_pads(link, pw_codes, words)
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


def end_steps(thresholds, code):
    """Threshold steps below and above a code, each taken from the nearest pair inside the table."""
    below = thresholds[max(code, 1)] - thresholds[max(code, 1) - 1]
    above = thresholds[min(code, CODES - 2) + 1] - thresholds[min(code, CODES - 2)]
    return float(below), float(above)


def crossing(thresholds, value, below):
    """Fractional code where the threshold table crosses value, between codes below and below + 1.

    A step that turns back (a carry error larger than a step) has no crossing inside it, so
    its middle is taken.
    """
    step = thresholds[below + 1] - thresholds[below]
    if step <= 0:
        return below + 0.5
    return float(np.clip(below + (value - thresholds[below]) / step, below, below + 1))


def expected_ends(eye, side, band, row):
    """Lower and upper code, fractional, that a faultless scan reports on average at a band's ends.

    The model's ends lie where the threshold table crosses the row's opening. A scan reports
    the last error-free code at each end, so it lands inward of these crossings by half a code
    on average and by the comparator's resolution. Both are added inward here, and an end
    beyond the trim range is held at the range edge, which is what the scan reports there.
    """
    thresholds = np.asarray(eye["thresholds_v"][side], dtype=float)
    resolution = float(eye["resolution_v"])
    low_step = end_steps(thresholds, band[0])[0]
    high_step = end_steps(thresholds, band[1])[1]
    low = crossing(thresholds, row["low_v"], band[0] - 1) if band[0] > 0 else \
        (row["low_v"] - thresholds[0]) / low_step
    high = crossing(thresholds, row["high_v"], band[1]) if band[1] < CODES - 1 else \
        CODES - 1 + (row["high_v"] - thresholds[-1]) / high_step
    low += ROUNDING_CODES + resolution / low_step
    high -= ROUNDING_CODES + resolution / high_step
    return float(np.clip(low, 0, CODES - 1)), float(np.clip(high, 0, CODES - 1))


def compare(result, eye):
    """Width and height errors of a scan against the model's own eye, with the points they rest on.

    The width is the span of the run in delay, against the model's run.

    The height compares each band end of a searched row with the code that a faultless scan
    reports at the model's end (expected_ends), as a signed difference in codes. The ends of
    one row are averaged first: rounding and a phase slightly off on a flank move the two ends
    apart or together, and cancel there, while a shifted or reversed trim axis moves both the
    same way. The height error is the mean over the compared ends of the size of their row's
    average, against HEIGHT_SCALE_CODES, so that one code of common offset reads 20 %.

    An end is left out, and counted as clipped, only where the scan and the model both sit at
    the same range edge. A searched row where only one of the two has a band (the scan's
    reads low above high) is a miss whose two ends each differ by that whole band, and a row
    where neither has one is left out. With no compared end the height error is None.

    The band height is the mean of the scan's band heights in mV, with the code of rounding
    added back, over the rows where neither end is clipped, beside the model's own opening
    at the same rows.
    """
    side = SIDES[int(result["side"])] if not isinstance(result["side"], str) else result["side"]
    start = int(result["phase"])
    delays = np.array(eye["delays_s"][side])
    thresholds = np.asarray(eye["thresholds_v"][side], dtype=float)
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
    weighted, ends = 0.0, 0
    points = {"lower": 0, "upper": 0}
    clipped_ends = clipped_rows = missed_rows = 0
    heights, openings = [], []
    offsets = {}
    rows = {int(phase): row for phase, row in result.get("rows", {}).items()}
    for phase, row in sorted(rows.items()):
        if int(row["kind"]) != ROW_SEARCHED:
            continue
        low, high = int(row["low"]), int(row["high"])
        band = model_band(eye, side, phase)
        if band is None and low > high:
            continue
        if band is None or low > high:
            width = high - low + 1 if band is None else band[1] - band[0] + 1
            differences = [float(width)] * 2
            missed_rows += 1
        else:
            own_row = eye["rows"][side][phase]
            expected = expected_ends(eye, side, band, own_row)
            differences = []
            for scanned_end, own_end, edge, wanted in ((low, band[0], 0, expected[0]),
                                                        (high, band[1], CODES - 1, expected[1])):
                if scanned_end == edge and own_end == edge:
                    clipped_ends += 1
                    continue
                differences.append(scanned_end - wanted)
            if 0 < low and high < CODES - 1:
                heights.append(thresholds[high] - thresholds[low]
                               + 0.5 * (end_steps(thresholds, low)[0] + end_steps(thresholds, high)[1]))
                openings.append(own_row["high_v"] - own_row["low_v"])
        if not differences:
            clipped_rows += 1
            continue
        offset = float(np.mean(differences))
        offsets[phase] = offset
        weighted += abs(offset) * len(differences)
        ends += len(differences)
        points["lower" if phase <= start else "upper"] += 1
    figures["height_rows_lower"] = points["lower"]
    figures["height_rows_upper"] = points["upper"]
    figures["height_ends"] = ends
    figures["clipped_ends"] = clipped_ends
    figures["clipped_rows"] = clipped_rows
    figures["missed_rows"] = missed_rows
    figures["row_offsets_codes"] = {str(phase): round(offset, 3) for phase, offset in offsets.items()}
    figures["height_error_pct"] = weighted / ends / HEIGHT_SCALE_CODES * 100.0 if ends else None
    figures["band_height_mv"] = float(np.mean(heights)) * 1e3 if heights else None
    figures["model_band_height_mv"] = float(np.mean(openings)) * 1e3 if openings else None
    figures["band_height_rows"] = len(heights)
    return figures
