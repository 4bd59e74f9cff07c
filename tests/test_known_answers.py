"""Known-answer tests of the measurement code"""

import numpy as np
import pytest

from farpel import lane, offset, prbs, sdelay, sim, waves

UI = lane.UI
WORD = lane.WORD
VDD = 0.7


def ramps(time, rises, high, edge):
    """Logic level of VDD swing, rising (mid-edge) at each of rises and falling high later."""
    points = []
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (rise + high - edge / 2, VDD), (rise + high + edge / 2, 0.0)]
    corners, levels = zip(*points)
    return np.interp(time, corners, levels, left=0.0, right=0.0)


# lane energy

SPAN_START = 2e-9
SPAN_WORDS = 8


def supply_record(drawn, step=UI / 4):
    """Supply currents of known mean over the checked words, and 50 mA outside them.

    drawn maps vtx, vrx and vck to the mean current in A. Each UI inside the span
    holds a spike of 0, 1, 3 and 0 times that mean at its quarter points, whose
    trapezoid average is exactly the mean.
    """
    index = np.arange(int(round((SPAN_START + SPAN_WORDS * WORD + 2e-9) / step)))
    time = index * step
    first = int(round(SPAN_START / step))
    last = first + SPAN_WORDS * 16 * 4
    inside = (index >= first) & (index <= last)
    shape = np.array([0.0, 1.0, 3.0, 0.0])[(index - first) % 4]
    data = {"time": time}
    for supply, mean in drawn.items():
        # the source current flows into its positive node, so drawn current is negative
        data[f"i({supply})"] = -np.where(inside, mean * shape, 50e-3)
    return data


def word_edges(first_word=3, words=11):
    """RX word clock edges that put edge first_word - 1 at the start of the span."""
    return SPAN_START + WORD * (np.arange(words) - (first_word - 1))


def test_checked_span_takes_whole_words_from_the_edge_ahead():
    print("span of the checked words from jittered word clock edges")
    edges = word_edges() + 3e-12 * (-1.0) ** np.arange(11)
    start, stop, words = lane.checked_span(edges, 3)
    assert start == edges[2]
    assert words == 8
    assert stop == pytest.approx(edges[2] + 8 * WORD, abs=1e-18)

    start, stop, words = lane.checked_span(edges, 5)
    assert (start, words) == (edges[4], 6)


@pytest.mark.parametrize("drawn, expected", [
    # 0.7 V times 2.4 mA times 62.5 ps is 0.105 pJ, and the clock's 0.42 pJ counts one eighth
    ({"vtx": 2.4e-3, "vrx": 1.6e-3, "vck": 9.6e-3}, (0.105, 0.07, 0.0525, 0.2275)),
    ({"vtx": 1.6e-3, "vrx": 9.6e-3, "vck": 3.2e-3}, (0.07, 0.42, 0.0175, 0.5075)),
])
def test_energy_per_bit_of_each_supply(drawn, expected):
    print(f"energy per bit for supply currents {drawn}")
    data = supply_record(drawn)
    start, stop, words = lane.checked_span(word_edges(), 3)
    assert (start, words) == (SPAN_START, SPAN_WORDS)
    figures = lane.energy_figures(data, VDD, start, stop, words * 16)
    assert (
        figures["energy_tx_pj_per_bit"],
        figures["energy_rx_pj_per_bit"],
        figures["energy_clock_share_pj_per_bit"],
        figures["energy_pj_per_bit"],
    ) == expected


def garble_supply(data, fault):
    if fault == "missing clock supply":
        del data["i(vck)"]
    elif fault == "non-finite current":
        data["i(vrx)"][700] = np.nan
    elif fault == "short current vector":
        data["i(vtx)"] = data["i(vtx)"][:-5]


@pytest.mark.parametrize("fault", ["missing clock supply", "non-finite current", "short current vector"])
def test_energy_refuses_a_garbled_record(fault):
    print(f"energy with a {fault}")
    data = supply_record({"vtx": 2.4e-3, "vrx": 1.6e-3, "vck": 9.6e-3})
    garble_supply(data, fault)
    with pytest.raises((sim.SimError, waves.WaveError)):
        lane.energy_figures(data, VDD, SPAN_START, SPAN_START + SPAN_WORDS * WORD, SPAN_WORDS * 16)


def test_energy_refuses_a_window_past_the_record_or_no_bits():
    print("energy window past the end of the run, and a span of no words")
    data = supply_record({"vtx": 2.4e-3, "vrx": 1.6e-3, "vck": 9.6e-3})
    with pytest.raises(waves.WaveError):
        lane.energy_figures(data, VDD, SPAN_START, data["time"][-1] + WORD, 16 * 9)
    with pytest.raises(sim.SimError):
        lane.energy_figures(data, VDD, SPAN_START, SPAN_START + WORD, 0)


# received and compared words

WORDS = 11
FIRST_EDGE = 1.5e-9


def word_record(received, order="even_first", change=0.5 * WORD, tail=0.6 * WORD, step=2.5e-12):
    """RX word clock and demultiplexer outputs that carry received, 16 bits a word clock edge.

    In even_first order qe<b> holds bit 2b of each word and qo<b> bit 2b + 1, in odd_first
    the other way round. The outputs take word k from change before edge k to change after it.
    """
    pairs = np.asarray(received).reshape(WORDS, 8, 2)
    first, second = pairs[:, :, 0], pairs[:, :, 1]
    even, odd = (first, second) if order == "even_first" else (second, first)
    edges = FIRST_EDGE + WORD * np.arange(WORDS)
    time = np.arange(0.0, edges[-1] + tail, step)
    word = np.clip(np.floor((time - FIRST_EDGE - change) / WORD).astype(int) + 1, 0, WORDS - 1)
    data = {"time": time, "v(rxck1)": ramps(time, edges, WORD / 2, 20e-12)}
    for bit in range(8):
        data[f"v(qe{bit})"] = VDD * even[word, bit]
        data[f"v(qo{bit})"] = VDD * odd[word, bit]
    return data, edges, even, odd


def sent_stream():
    # the lane bench sends four words more than it simulates
    return prbs.prbs(7, (WORDS + 4) * 16)


def test_received_words_at_each_word_clock_edge():
    print("received words read at the word clock edges")
    received = np.random.default_rng(11).integers(0, 2, WORDS * 16)
    data, edges, even, odd = word_record(received)
    found, got_even, got_odd = lane.received_words(data, VDD, 0.0)
    assert found == pytest.approx(edges, abs=1e-15)
    assert np.array_equal(got_even, even) and np.array_equal(got_odd, odd)


def test_received_words_follow_the_sample_delay():
    print("a sample delay past the output change reads the next word")
    received = np.random.default_rng(12).integers(0, 2, WORDS * 16)
    data, edges, even, odd = word_record(received)
    found, got_even, got_odd = lane.received_words(data, VDD, 0.7 * WORD)

    # the last edge plus the delay runs past the end of the record
    assert found == pytest.approx(edges[:-1], abs=1e-15)
    assert np.array_equal(got_even, even[1:]) and np.array_equal(got_odd, odd[1:])


def test_compare_words_counts_flipped_bits_in_even_first_order():
    print("three flipped checked bits and one in the skipped words, even first")
    sent = sent_stream()
    received = sent[37 : 37 + WORDS * 16].copy()
    for index in (10, 60, 61, 150):
        received[index] ^= 1
    data, _, _, _ = word_record(received, "even_first")
    edges, (start, errors, checked, order) = lane.compare_words(data, sent, VDD, lane.SETTINGS)
    assert edges.size == WORDS
    assert (start, errors, checked, order) == (37 + 48, 3, 128, "even_first")


def test_compare_words_finds_the_odd_first_order():
    print("one flipped bit, odd comparator first")
    sent = sent_stream()
    received = sent[22 : 22 + WORDS * 16].copy()
    received[100] ^= 1
    data, _, _, _ = word_record(received, "odd_first")
    _, (start, errors, checked, order) = lane.compare_words(data, sent, VDD, lane.SETTINGS)
    assert (start, errors, checked, order) == (22 + 48, 1, 128, "odd_first")


@pytest.mark.parametrize("lost, start, errors", [
    # 100 checked bits ahead of the slip: the bits after it miss at each of their 15 edges
    (148, 30 + 48, 15),
    # 12 checked bits ahead of the slip: those miss at their 7 edges
    (60, 30 + 48 + 1, 7),
])
def test_compare_words_on_a_bit_slip(lost, start, errors):
    print(f"one bit lost at received bit {lost}")
    sent = sent_stream()
    index = np.arange(WORDS * 16)
    received = sent[30 + index + (index >= lost)]
    data, _, _, _ = word_record(received)
    _, found = lane.compare_words(data, sent, VDD, lane.SETTINGS)
    assert found == (start, errors, 128, "even_first")


def garble_words(data, fault):
    if fault == "missing qo3":
        del data["v(qo3)"]
    elif fault == "missing word clock":
        del data["v(rxck1)"]
    elif fault == "short qe5":
        data["v(qe5)"] = data["v(qe5)"][:-10]
    elif fault == "non-finite word clock":
        data["v(rxck1)"][2000] = np.nan
    elif fault == "stopped word clock":
        data["v(rxck1)"][data["time"] > FIRST_EDGE + 2.6 * WORD] = 0.0
    elif fault == "too few words":
        keep = data["time"] < FIRST_EDGE + 7.6 * WORD
        for name in data:
            data[name] = data[name][keep]


@pytest.mark.parametrize("fault", [
    "missing qo3", "missing word clock", "short qe5", "non-finite word clock", "stopped word clock", "too few words",
])
def test_compare_words_refuses_a_garbled_record(fault):
    print(f"compare words with a {fault}")
    sent = sent_stream()
    data, _, _, _ = word_record(sent[37 : 37 + WORDS * 16])
    garble_words(data, fault)
    with pytest.raises((KeyError, ValueError, sim.SimError)):
        lane.compare_words(data, sent, VDD, lane.SETTINGS)


# the logic's receive path on recorded words

def logic_pairs(stream, first="odd"):
    """Even and odd demultiplexer words that carry stream, with the named comparator's bit first in each pair."""
    pairs = np.asarray(stream).reshape(-1, 8, 2)
    leading, trailing = pairs[:, :, 0], pairs[:, :, 1]
    return (leading, trailing) if first == "even" else (trailing, leading)


def test_check_words_counts_flipped_bits(tmp_path):
    print("flipped bits at 60 and 150, checked from bit 48, and one at 44 whose successors are checked")
    sent = sent_stream()
    received = sent[37 : 37 + WORDS * 16].copy()
    for index in (44, 60, 150):
        received[index] ^= 1
    even, odd = logic_pairs(received)
    start, errors, checked, checker_errors = lane.check_words(even, odd, sent, 3, tmp_path)
    assert (start, errors, checked) == (37 + 48, 2, 128)

    # the checker misses each flipped bit and the two it predicts, 50 and 51 among them
    assert checker_errors == 8


def test_check_words_in_the_other_order(tmp_path):
    print("a clean stream with every pair the other way round")
    sent = sent_stream()
    even, odd = logic_pairs(sent[37 : 37 + WORDS * 16], first="even")
    _, errors, checked, checker_errors = lane.check_words(even, odd, sent, 3, tmp_path)

    # 29 of the 64 checked pairs hold unequal bits, so no alignment comes near
    assert checked == 128
    assert errors >= 20 and checker_errors >= 40


@pytest.mark.parametrize("fault", ["unequal shapes", "seven bits", "nothing checked", "first word checked"])
def test_check_words_refuses_bad_words(tmp_path, fault):
    print(f"word check with {fault}")
    sent = sent_stream()
    even, odd = logic_pairs(sent[:WORDS * 16])
    first = 3
    if fault == "unequal shapes":
        odd = odd[:-1]
    elif fault == "seven bits":
        even, odd = even[:, :7], odd[:, :7]
    elif fault == "nothing checked":
        first = WORDS
    elif fault == "first word checked":
        first = 0
    with pytest.raises(sim.SimError):
        lane.check_words(even, odd, sent, first, tmp_path)


@pytest.mark.parametrize("fault", ["no vvp", "no harness", "unknown line"])
def test_check_words_fails_when_it_cannot_run(tmp_path, monkeypatch, fault):
    print(f"word check with {fault}")
    sent = sent_stream()
    even, odd = logic_pairs(sent[:WORDS * 16])
    if fault == "no vvp":
        monkeypatch.setattr(lane.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    elif fault == "no harness":
        monkeypatch.setattr(lane, "WORD_CHECK", tmp_path / "missing.sv")
    else:
        harness = tmp_path / "word_check.sv"
        harness.write_text(lane.WORD_CHECK.read_text().replace('$display("word ', '$display("read '))
        monkeypatch.setattr(lane, "WORD_CHECK", harness)
    with pytest.raises(sim.SimError):
        lane.check_words(even, odd, sent, 3, tmp_path / "run")


def test_received_words_refuse_a_non_finite_output():
    print("received words with a non-finite comparator word output")
    sent = sent_stream()
    data, _, _, _ = word_record(sent[37 : 37 + WORDS * 16])
    data["v(qe2)"][(data["time"] > FIRST_EDGE + 5.5 * WORD) & (data["time"] < FIRST_EDGE + 6.5 * WORD)] = np.nan
    try:
        lane.received_words(data, VDD, 0.0)
    except (ValueError, sim.SimError):
        return
    raise AssertionError("a non-finite word output was read as a bit")


# offset threshold

GAIN = 0.4
TRIMS = {(seed, side): 32 for seed in range(1, 5) for side in offset.SIDES}


def sar_record(side, comparators, kick=5e-3, step=0.5e-12):
    """Data-state run of one comparator side, with the source steered as the deck steers it.

    comparators maps a seed to (term, flip): rx_term's output difference with the source
    at zero, and the source at which that seed's followed comparator flips. The output
    difference is term plus GAIN times the source, and every rising clock edge kicks it
    by kick for 20 ps.
    """
    lag = 0.0 if side == "even" else offset.UI
    stop = (offset.SAR_STEPS + 2) * offset.PERIOD + 30e-12
    time = np.arange(0.0, stop, step)
    rises = lag + 25e-12 + offset.PERIOD * np.arange(14)
    steps = lag + 100e-12 + offset.PERIOD * np.arange(1, 14)
    steps = steps[steps < stop]
    first = min(comparators)
    data = {"time": time, f"v(ck{side[0]}_{first})": ramps(time, rises, offset.PERIOD / 2, 10e-12)}
    for seed, (term, flip) in comparators.items():
        source = np.zeros(time.shape)
        level = 0.0
        for number, when in enumerate(steps):
            size = offset.SAR_FIRST_V * 0.5 ** number
            level += -size if level > flip else size
            source[time >= when] = level
        out = term + GAIN * source
        for rise in rises:
            out[(time >= rise) & (time < rise + 20e-12)] += kick
        data[f"v(tp_{seed})"] = VDD / 2 + out / 2
        data[f"v(tn_{seed})"] = VDD / 2 - out / 2
        data[f"v(acc_{seed})"] = source
    return data


def millivolts(comparators):
    return {seed: (term * 1e-3, flip * 1e-3) for seed, (term, flip) in comparators.items()}


def run_threshold(monkeypatch, side, data):
    decks = []

    def run(folder, name, text):
        decks.append(text)
        return data, 2.0

    monkeypatch.setattr(offset, "run", run)
    result, cpu = offset.threshold("unused", "header.spice", "", VDD, [1, 2, 3, 4], TRIMS, side, 1, f"data_{side}")
    assert cpu == 2.0
    assert f"sar_step(v(q{side[0]}_1))" in decks[0]
    return result


# side: {seed: (term, flip)} and {seed: (threshold, source, saturated)}, all in mV.
# The even run takes twelve source steps and the odd run eleven, so a flip beyond the
# range ends at 31.9921875 or 31.984375 mV.
THRESHOLD_CASES = {
    "even": (
        {1: (2.5, 20.3), 2: (-4.0, -6.1), 3: (1.0, 40.0), 4: (-1.5, -40.0)},
        {1: (10.621875, 20.3046875, False), 2: (-6.440625, -6.1015625, False),
         3: (13.796875, 31.9921875, True), 4: (-14.296875, -31.9921875, True)},
    ),
    "odd": (
        {1: (2.5, -23.7), 2: (-4.0, 3.7), 3: (1.0, -40.0), 4: (-1.5, 40.0)},
        {1: (-6.98125, -23.703125, False), 2: (-2.51875, 3.703125, False),
         3: (-11.79375, -31.984375, True), 4: (11.29375, 31.984375, True)},
    ),
}


@pytest.mark.parametrize("side", offset.SIDES)
def test_threshold_and_term_in_both_signs(monkeypatch, side):
    print(f"{side} threshold search: flips inside the range and past both limits")
    comparators, expected = THRESHOLD_CASES[side]
    result = run_threshold(monkeypatch, side, sar_record(side, millivolts(comparators)))
    assert sorted(result) == [1, 2, 3, 4]
    for seed, (threshold, source, saturated) in expected.items():
        found = result[seed]
        assert found["term_v"] == pytest.approx(comparators[seed][0] * 1e-3, abs=1e-12)
        assert found["threshold_v"] == pytest.approx(threshold * 1e-3, abs=1e-12)
        assert found["source_v"] == pytest.approx(source * 1e-3, abs=1e-12)
        assert found["saturated"] is saturated


def garble_search(data, fault):
    if fault == "missing source":
        del data["v(acc_3)"]
    elif fault == "missing term output":
        del data["v(tn_2)"]
    elif fault == "missing clock":
        del data["v(cke_1)"]
    elif fault == "short run":
        keep = data["time"] < 9 * offset.PERIOD
        for name in data:
            data[name] = data[name][keep]


@pytest.mark.parametrize("fault", ["missing source", "missing term output", "missing clock", "short run"])
def test_threshold_refuses_a_garbled_run(monkeypatch, fault):
    print(f"threshold search with a {fault}")
    comparators, _ = THRESHOLD_CASES["even"]
    data = sar_record("even", millivolts(comparators))
    garble_search(data, fault)
    with pytest.raises((KeyError, offset.OffsetError)):
        run_threshold(monkeypatch, "even", data)


def test_threshold_refuses_a_non_finite_output(monkeypatch):
    print("threshold search with a non-finite rx_term output")
    comparators, _ = THRESHOLD_CASES["even"]
    data = sar_record("even", millivolts(comparators))
    data["v(tp_1)"][data["time"] > 1.6e-9] = np.nan
    try:
        run_threshold(monkeypatch, "even", data)
    except (ValueError, offset.OffsetError):
        return
    raise AssertionError("a non-finite output gave a threshold")


# delay-line fill-in at held-out codes

CODE = np.arange(sdelay.CODES)
HELD_OUT = [code for code in range(sdelay.CODES) if code not in sdelay.TABLE_CODES]


def segmented_line(segments):
    """Delay of a line with the given thermometer segment weights 1 to 15 and drifting binary weights."""
    segment, bit0, bit1 = CODE >> 2, CODE & 1, CODE >> 1 & 1
    thermometer = 176e-12 + np.concatenate(([0.0], np.cumsum(segments)))[segment]
    weight0 = 1.87e-12 + 0.07e-12 * segment / 15
    weight1 = 4.15e-12 + 0.07e-12 * segment / 15
    return thermometer + bit0 * weight0 + bit1 * weight1 + bit0 * bit1 * 0.06e-12


def growing_segments(slope):
    """Segment weights from 9.2 ps rising by slope a segment."""
    return 9.2e-12 + slope * np.arange(1, 16)


def test_fill_in_of_unequal_segments_at_held_out_codes():
    # A steady rise s a segment bows the line by s L^2 / 8 over L segments between
    # the knots at segments 0, 8 and 15, so 0.1 ps gives 0.8 ps at segment 4.
    print("fill-in of segments that grow 0.1 ps each, checked at every held-out code")
    line = segmented_line(growing_segments(0.1e-12))
    codes = list(sdelay.TABLE_CODES)
    table, misfit = sdelay.fit_codes(codes, line[codes])
    assert misfit < 1e-15
    assert table[16:20] - line[16:20] == pytest.approx([0.8e-12] * 4, abs=1e-15)
    assert table[44:52] - line[44:52] == pytest.approx([0.6e-12] * 8, abs=1e-15)
    worst = sdelay.check_held_out(codes, line[codes], HELD_OUT, line[HELD_OUT])
    assert worst == pytest.approx(0.8e-12, abs=1e-15)


def test_fill_in_of_steeper_segments_is_refused():
    print("segments that grow 0.15 ps each miss segment 4 by 1.2 ps")
    line = segmented_line(growing_segments(0.15e-12))
    codes = list(sdelay.TABLE_CODES)
    _, misfit = sdelay.fit_codes(codes, line[codes])
    assert misfit < 1e-15
    with pytest.raises(sdelay.MeasureError, match=r"code 1[6-9] by \+1\.20 ps"):
        sdelay.check_held_out(codes, line[codes], HELD_OUT, line[HELD_OUT])


@pytest.mark.parametrize("held", [HELD_OUT, [17, 46], [20, 21, 22, 23]])
def test_reversal_inside_a_segment_is_caught(held):
    print(f"segment 5 of 5 ps, a reversal from code 19 to 20, checked at {len(held)} held-out codes")
    segments = growing_segments(0.1e-12)
    segments[4] = 5.0e-12
    line = segmented_line(segments)
    assert line[20] < line[19]
    codes = list(sdelay.TABLE_CODES)

    # the fill-in smooths the reversal away and fits its own codes
    table, misfit = sdelay.fit_codes(codes, line[codes])
    assert misfit < 1e-15
    assert np.all(np.diff(table) > 0)
    with pytest.raises(sdelay.MeasureError):
        sdelay.check_held_out(codes, line[codes], held, line[held])


@pytest.mark.parametrize("order", [1, -1])
def test_held_out_check_takes_the_largest_miss_either_way(order):
    print("held-out misses of +0.3 and -0.7 ps, then -1.2 ps, in both orders")
    line = segmented_line(np.full(15, 9.7e-12))
    codes = list(sdelay.TABLE_CODES)
    held = [17, 46][::order]
    misses = np.array([0.3e-12, -0.7e-12])[::order]
    assert sdelay.check_held_out(codes, line[codes], held, line[held] - misses) == pytest.approx(0.7e-12, abs=1e-16)
    misses = np.array([0.3e-12, -1.2e-12])[::order]
    with pytest.raises(sdelay.MeasureError, match=r"code 46 by -1\.20 ps"):
        sdelay.check_held_out(codes, line[codes], held, line[held] - misses)


@pytest.mark.parametrize("held, delays", [
    ([], []),
    ([17, 46], [200e-12]),
    ([17, 46], [200e-12, np.nan]),
    ([17, 17], [200e-12, 200e-12]),
    ([17, 64], [200e-12, 200e-12]),
    ([17, 35], [200e-12, 200e-12]),
])
def test_held_out_check_refuses_garbled_codes(held, delays):
    print(f"held-out codes {held} with delays {delays}")
    line = segmented_line(np.full(15, 9.7e-12))
    codes = list(sdelay.TABLE_CODES)
    with pytest.raises(sdelay.MeasureError):
        sdelay.check_held_out(codes, line[codes], held, delays)


def test_held_out_check_refuses_a_non_finite_fitted_delay():
    print("held-out check with a non-finite delay at a fitted code")
    line = segmented_line(np.full(15, 9.7e-12))
    codes = list(sdelay.TABLE_CODES)
    delays = line[codes]
    delays[5] = np.nan
    with pytest.raises(sdelay.MeasureError):
        sdelay.check_held_out(codes, delays, [17], line[[17]])


def test_fit_refuses_a_non_finite_delay():
    print("fit with a non-finite delay at a fitted code")
    line = segmented_line(np.full(15, 9.7e-12))
    codes = list(sdelay.TABLE_CODES)
    delays = line[codes]
    delays[5] = np.nan
    try:
        sdelay.fit_codes(codes, delays)
    except sdelay.MeasureError:
        return
    raise AssertionError("a non-finite delay was fitted")
