"""Tests of the lane model"""

import copy

import numpy as np
import pytest

from farpel import model, prbs

UI = 62.5e-12
PATTERN = [1, 0, 1, 1, 0, 1, 0, 1, 0, 0, 1, 0]
UIS = [3, 9]


def synthetic_tables(rise=20e-12, delay=100e-12, swing=0.4, pole=0.5e-12, threshold_step=2e-3):
    """Ideal tables whose code-0 toggles are those of the model itself, so the shaping has nothing to do."""
    tables = ideal_tables(rise, delay, swing, pole, threshold_step)
    blocks = model.Blocks(tables, shape=False)
    when, pads = blocks.pads_of(np.tile(PATTERN, 8))
    time = np.asarray(tables["complement"]["time_s"])
    windows = [np.interp((6 * len(PATTERN) + ui) * UI + time, when, pads).tolist() for ui in UIS]
    measured = tables["complement"]
    measured["pad_v"] = [[(np.asarray(window) + np.asarray(pads) - np.asarray(base)).tolist()
                          for window, pads, base in zip(windows, row, bases)]
                         for row, bases in zip(measured["pad_v"], measured["base_pad_v"])]
    measured["base_pad_v"] = [windows] * len(measured["base_pad_v"])
    return tables


def ideal_tables(rise, delay, swing, pole, threshold_step):
    """A lane whose blocks are ideal: an exponential step, a unity linear stage, known timing."""
    time = np.arange(0.0, 1.2e-9, 0.5e-12)
    step = np.where(time > delay, swing * (1 - np.exp(-(time - delay) / rise)), 0.0)
    pads = np.linspace(-1.0, 1.0, 201)
    response_time = np.arange(0.0, 5.5 * UI, 1e-12)
    codes = [0, 4, 8, 12, 16, 20, 24, 28, 31]

    def dip(width):
        early = np.interp(response_time, time, step)
        return np.interp(response_time - width, time, step, left=0.0) - early

    # a complement of code c is c ps wide, and the pads of the reference slot sit at 0 V
    complements = [[dip(code * 1e-12).tolist(), (-dip(code * 1e-12)).tolist()] for code in codes[1:]]
    bases = [[[0.0] * response_time.size] * 2 for _ in codes[1:]]
    return {
        "corner": "synthetic",
        "vdd": 0.7,
        "step": {
            "time_s": time.tolist(),
            "victim_pad_v": step.tolist(),
            "crosstalk_pad_v": (0.01 * step).tolist(),
            "source_ohm": (300.0 * (1 - np.exp(-time / 50e-12))).tolist(),
        },
        "complement": {
            "time_s": response_time.tolist(),
            "codes": codes,
            "bits": [1, 0],
            "pattern": PATTERN,
            "uis": UIS,
            "pad_v": complements,
            "base_pad_v": bases,
        },
        "term": {
            "pad_v": pads.tolist(),
            "out_v": pads.tolist(),
            "current_a": (pads / 100.0).tolist(),
            "pad_cal_v": pads.tolist(),
            "current_cal_a": (pads / 50.0).tolist(),
            "pole_s": pole,
            "line_ohm": 183.0,
        },
        "pwm": {"c_s": [0.0] + [1e-12 * code for code in range(1, 32)], "delta_s": 0.0, "latency_s": 40e-12},
        "sdelay": {
            "d_even_s": [50e-12 + 2e-12 * code for code in range(64)],
            "d_odd_s": [50e-12 + UI + 2e-12 * code for code in range(64)],
        },
        "clock": {"latency_s": 60e-12},
        "cmp": {
            "threshold_v": [threshold_step * (code - 32) for code in range(64)],
            "resolution_v": 0.1e-3,
            "aperture_s": 5e-12,
        },
        "offset": offset_section(),
    }


# offsets, carry errors and termination offsets of four seeds, as the mismatch run gives them
CMP_OFFSETS = [4e-3, -2e-3, 1e-3, -5e-3]
CARRY_ERRORS = [2.5e-3, -1e-3, 0.5e-3, -3e-3]
TERM_OFFSETS = [1e-3, -2e-3, 0.5e-3, 2.5e-3]


def offset_section(cmp=CMP_OFFSETS, carry=CARRY_ERRORS, term=TERM_OFFSETS):
    return {
        "seeds": len(cmp),
        "sigma_cmp_v": float(np.std(cmp, ddof=1)),
        "sigma_term_v": float(np.std(term, ddof=1)),
        "sigma_carry_v": float(np.std(carry, ddof=1)),
        "cmp_offset_v": list(cmp),
        "carry_error_v": list(carry),
        "term_offset_v": list(term),
    }


def test_linear_stage_reproduces_the_step():
    print("one step through an ideal linear stage")
    tables = synthetic_tables(pole=0.05e-12)
    bits = [0] * 40 + [1] * 40
    time, value = model.comparator_waveform(tables, bits, 0)
    swing = 0.4
    after = time - 40 * UI
    expected = -swing / 2 + np.where(after > 100e-12, swing * (1 - np.exp(-(after - 100e-12) / 20e-12)), 0.0)
    window = (after > 0) & (after < 30 * UI)
    assert np.max(np.abs(value[window] - expected[window])) < 0.01 * swing


def test_complement_drains_a_run():
    print("a complement pulls a long run back by its own width")
    tables = synthetic_tables(rise=5e-12)
    bits = [0] * 40 + [1] * 40
    time, plain = model.comparator_waveform(tables, bits, 0)
    _, emphasised = model.comparator_waveform(tables, bits, 20)
    late = (time > 60 * UI) & (time < 75 * UI)
    # the line swings 0.4 V from one level to the other for 20 ps of every UI
    drop = np.mean(plain[late] - emphasised[late])
    assert drop == pytest.approx(0.4 * 20e-12 / UI, rel=0.05)


def test_eye_of_a_fast_line_is_fully_open():
    print("eye of a line much faster than a UI")
    tables = synthetic_tables(rise=2e-12)
    bits = prbs.prbs(7, 200)
    height, width = model.eye(tables, bits, 0, first=40, count=127)
    assert height == pytest.approx(0.4, rel=0.05)
    assert width > 0.8


def test_slow_line_closes_the_eye_and_complement_opens_it():
    print("eye of a slow line, plain and with complements")
    tables = synthetic_tables(rise=90e-12)
    bits = prbs.prbs(7, 300)
    plain, _ = model.eye(tables, bits, 0, first=100, count=127)
    emphasised, _ = model.eye(tables, bits, 24, first=100, count=127)
    assert emphasised > plain


def test_missing_table_fails():
    print("a table without its step response")
    tables = synthetic_tables()
    del tables["step"]["victim_pad_v"]
    with pytest.raises(model.TableError):
        model.Blocks(tables)


def test_garbled_tables_fail():
    print("garbled and short tables")
    for path, value in (
        (("pwm", "c_s"), [1e-12] * 31),
        (("sdelay", "d_even_s"), ["fast"] * 64),
        (("cmp", "threshold_v"), [float("nan")] * 64),
        (("term", "pole_s"), None),
        (("complement", "pad_v"), [[0.0] * 10]),
        (("complement", "codes"), [0, 8, 16]),
        (("step", "source_ohm"), [1.0, 2.0]),
    ):
        tables = synthetic_tables()
        tables[path[0]][path[1]] = value
        with pytest.raises(model.TableError):
            model.Blocks(tables)


def test_swapped_trim_table_fails():
    print("a trim table whose sign is swapped")
    tables = synthetic_tables()
    tables["cmp"]["threshold_v"] = tables["cmp"]["threshold_v"][::-1]
    with pytest.raises(model.TableError):
        model.Blocks(tables)


def calibration_decisions(link, trim):
    """Majority of the even comparator of lane 1 with the pads shorted."""
    ones = total = 0
    for _ in range(6):
        events = link.clock([0] * 8, [0] * 8, False, [20] * 8, [trim] * 8, [trim] * 8, True, True, False)
        for _, even, _ in events[1]:
            ones += bin(even).count("1")
            total += 8
    return ones / total


def test_trim_moves_the_threshold_the_right_way():
    print("calibration sees the offset and the trim cancels it")
    tables = synthetic_tables()
    params = [None, {"term_offset_v": 10e-3, "offset_even_v": 0.0, "offset_odd_v": 0.0, "carry_even_v": 0.0}]
    link = model.Link(tables, lane_params=params)
    # threshold 2 mV a code, so 10 mV sits between codes 36 and 38
    assert calibration_decisions(link, 32) == 1.0
    link = model.Link(tables, lane_params=params)
    assert calibration_decisions(link, 40) == 0.0


def run_link(tables, words, pw_code=20, phase=None, lane_params=None):
    link = model.Link(tables, lane_params=lane_params)
    received = {lane: [] for lane in range(8)}
    phase = [10] * 8 if phase is None else phase
    for word in words:
        events = link.clock([int(word)] * 8, [pw_code] * 8, True, phase, [32] * 8, [32] * 8, False, True, False)
        for lane, found in enumerate(events):
            for delay, even, odd in found:
                assert 0.0 <= delay < 2e-9
                received[lane].append((even, odd))
    return received


def interleaved(pairs, odd_first=True):
    stream = []
    for even, odd in pairs:
        for bit in range(8):
            pair = [(odd >> bit) & 1, (even >> bit) & 1]
            stream += pair if odd_first else pair[::-1]
    return np.array(stream)


def test_comparator_picks_the_right_bits():
    print("lane 0 receives a PRBS7 through the synthetic line")
    tables = synthetic_tables(rise=10e-12)
    sent = prbs.prbs(7, 16 * 40)
    words = [int(sum(int(bit) << place for place, bit in enumerate(chunk))) for chunk in prbs.words(sent)]
    received = run_link(tables, words)
    # the stream with the odd sample first in each pair, as retime takes it, is the sent one delayed
    misses = {}
    for odd_first in (True, False):
        stream = interleaved(received[0][4:], odd_first)
        assert stream.size > 300
        misses[odd_first] = min(
            int(np.count_nonzero(stream[: 254] != sent[shift : shift + 254]))
            for shift in range(0, 160)
        )
    assert misses[True] == 0
    assert misses[False] > 50


def test_one_event_a_word_per_lane_and_none_in_reset():
    print("word clock events")
    tables = synthetic_tables()
    link = model.Link(tables)
    for _ in range(3):
        events = link.clock([0] * 8, [0] * 8, True, [0] * 8, [32] * 8, [32] * 8, False, True, True)
        assert all(not found for found in events)
    counts = np.zeros(8)
    for _ in range(10):
        events = link.clock([0] * 8, [0] * 8, True, [0] * 8, [32] * 8, [32] * 8, False, True, False)
        counts += [len(found) for found in events]
    assert np.all(counts >= 8) and np.all(counts <= 10)


def word_clock(link, rx_rst=False, ck_oe=True):
    return link.clock([0] * 8, [0] * 8, True, [0] * 8, [32] * 8, [32] * 8, False, True, rx_rst, ck_oe)


def test_no_event_without_the_forwarded_clock():
    print("no word clock event while ck_oe is off, even out of reset")
    link = model.Link(synthetic_tables())
    for _ in range(6):
        assert all(not found for found in word_clock(link, ck_oe=False))
    counts = np.zeros(8)
    for _ in range(10):
        counts += [len(found) for found in word_clock(link)]
    assert np.all(counts >= 8) and np.all(counts <= 10)


def test_dividers_restart_in_drawn_states_after_the_clock_stops():
    print("a divider that lost its clock comes back in a seeded state, a reset while clocked restores its own")
    link = model.Link(synthetic_tables(), seed=4)
    assert link.reset_clocked == [False] * 8
    word_clock(link, rx_rst=True)
    word_clock(link)
    own = list(link.start_state)
    assert own == [lane.divider_state for lane in link.lanes]
    assert link.reset_clocked == [True] * 8

    # clock off, on again without a reset
    word_clock(link, ck_oe=False)
    drawn = list(link.start_state)
    assert drawn != own
    assert drawn == [int(state) for state in np.random.default_rng([4, 3]).integers(0, 8, 8)]
    assert link.reset_clocked == [False] * 8
    word_clock(link)
    assert link.counter[0] is not None
    assert link.reset_clocked == [False] * 8

    # a reset while the clock is off does not restore the state
    word_clock(link, ck_oe=False)
    word_clock(link, rx_rst=True, ck_oe=False)
    assert link.start_state != own
    assert link.reset_clocked == [False] * 8

    # a reset while clocked does
    word_clock(link, rx_rst=True)
    assert link.start_state == own
    assert link.reset_clocked == [True] * 8


def test_lane_zero_is_the_twin_and_the_others_are_drawn():
    print("lane parameters")
    tables = synthetic_tables()
    link = model.Link(tables, seed=3)
    first = link.lanes[0]
    assert (first.skew_s, first.offset_even_v, first.term_offset_v, first.divider_state) == (0.0, 0.0, 0.0, 0)
    assert (first.offset_odd_v, first.carry_even_v, first.carry_odd_v) == (0.0, 0.0, 0.0)
    skews = [lane.skew_s for lane in link.lanes[1:]]
    assert all(abs(skew) <= UI / 2 for skew in skews) and len(set(skews)) == 7
    again = model.Link(tables, seed=3)
    assert [lane.as_dict() for lane in again.lanes] == [lane.as_dict() for lane in link.lanes]
    override = model.Link(tables, seed=3, lane_params=[None, {"skew_s": 1e-12, "carry_odd_v": -7e-3}])
    assert override.lanes[1].skew_s == 1e-12
    assert override.lanes[1].carry_odd_v == -7e-3
    assert override.lanes[2].as_dict() == link.lanes[2].as_dict()


def test_lanes_resample_the_measured_seeds():
    print("each comparator takes one seed's offset and carry error together, no seed twice while they last")
    cmp = [1e-3 * k for k in range(1, 21)]
    carry = [-0.1e-3 * k for k in range(1, 21)]
    term = [0.01e-3 * k for k in range(1, 21)]
    tables = synthetic_tables()
    tables["offset"] = offset_section(cmp, carry, term)
    link = model.Link(tables, seed=5)
    picked = []
    for lane in link.lanes[1:]:
        for side in ("even", "odd"):
            seed = cmp.index(getattr(lane, f"offset_{side}_v"))
            assert getattr(lane, f"carry_{side}_v") == carry[seed]
            picked.append(seed)
        assert lane.term_offset_v in term
    assert len(picked) == 14 and len(set(picked)) == 14
    assert len({lane.term_offset_v for lane in link.lanes[1:]}) == 7

    # with fewer seeds than comparators, seeds repeat
    link = model.Link(synthetic_tables(), seed=5)
    assert all(lane.offset_even_v in CMP_OFFSETS and lane.carry_even_v in CARRY_ERRORS for lane in link.lanes[1:])


def test_carry_error_moves_the_step_from_31_to_32():
    print("a comparator's step from code 31 to 32 is the matched step plus its carry error, and no other step moves")
    tables = synthetic_tables()
    blocks = model.Blocks(tables)
    matched = blocks.threshold
    for carry in (-6.5e-3, 0.8e-3):
        lane = model.Lane(1, 0.0, 1.5e-3, -2e-3, 0.0, 0, carry_even_v=carry, carry_odd_v=0.0)
        even = lane.threshold_v(matched, "even")
        odd = lane.threshold_v(matched, "odd")
        assert (even[32] - even[31]) - (matched[32] - matched[31]) == pytest.approx(carry, abs=1e-15)
        assert (odd[32] - odd[31]) == pytest.approx(matched[32] - matched[31], abs=1e-15)
        others = [code for code in range(63) if code != 31]
        assert np.diff(even)[others] == pytest.approx(np.diff(matched)[others], abs=1e-15)
        assert even[31] == pytest.approx(matched[31] + 1.5e-3, abs=1e-15)
        assert lane.threshold_v(matched, "even", [31, 32]) == pytest.approx(even[31:33], abs=1e-15)


def test_link_decides_against_the_carried_threshold():
    print("calibration of lane 1 at codes 31 and 32 with a carry error larger than the step")
    tables = synthetic_tables()
    # matched thresholds -2 mV at code 31 and 0 at 32; a -6 mV carry puts code 32 at -6 mV,
    # so an input of -4 mV is below the threshold at 31 and above it at 32
    params = [None, {"term_offset_v": -4e-3, "offset_even_v": 0.0, "carry_even_v": -6e-3}]
    assert calibration_decisions(model.Link(tables, lane_params=params), 31) == 0.0
    assert calibration_decisions(model.Link(tables, lane_params=params), 32) == 1.0
    params[1]["carry_even_v"] = 0.0
    assert calibration_decisions(model.Link(tables, lane_params=params), 32) == 0.0


def test_offset_spread_is_the_measured_one():
    print("offset sigmas and seeds from the mismatch run's table")
    tables = synthetic_tables()
    blocks = model.Blocks(tables)
    assert blocks.sigma_cmp == pytest.approx(np.std(CMP_OFFSETS, ddof=1))
    assert blocks.sigma_term == pytest.approx(np.std(TERM_OFFSETS, ddof=1))
    assert blocks.sigma_carry == pytest.approx(np.std(CARRY_ERRORS, ddof=1))
    assert blocks.carry_errors.tolist() == CARRY_ERRORS
    swapped = copy.deepcopy(tables)
    swapped["offset"] = offset_section(TERM_OFFSETS, CARRY_ERRORS, CMP_OFFSETS)
    other = model.Blocks(swapped)
    assert (other.sigma_cmp, other.sigma_term) == pytest.approx((blocks.sigma_term, blocks.sigma_cmp))


def test_old_or_garbled_offset_section_fails():
    print("the old offset bench's sigmas, and garbled mismatch sections")
    tables = synthetic_tables()
    old = copy.deepcopy(tables)
    old["offset"] = {"seeds": 20, "sigma_cmp_v": 4.0e-3, "sigma_term_v": 2.0e-3, "cmp_offset_v": [-9e-3, 8e-3],
                     "term_offset_v": [-4e-3, 3e-3], "residual_worst_v": 8e-3, "trim_codes": [25, 36]}
    with pytest.raises(model.TableError, match="old offset bench"):
        model.Blocks(old)
    broken = [{}, None]
    for key in ("seeds", "sigma_cmp_v", "sigma_term_v", "sigma_carry_v", "cmp_offset_v", "carry_error_v",
                "term_offset_v"):
        section = offset_section()
        del section[key]
        broken.append(section)
    for key, value in (("sigma_carry_v", 2 * offset_section()["sigma_carry_v"]), ("sigma_cmp_v", "4 mV"),
                       ("sigma_term_v", -offset_section()["sigma_term_v"]), ("carry_error_v", CARRY_ERRORS[:3]),
                       ("term_offset_v", [1e-3, "x", 0.0, 0.0]), ("cmp_offset_v", [float("nan")] * 4),
                       ("seeds", 5)):
        section = offset_section()
        section[key] = value
        broken.append(section)
    for section in broken:
        garbled = copy.deepcopy(tables)
        garbled["offset"] = section
        with pytest.raises(model.TableError):
            model.Blocks(garbled)


def test_margin_estimate_shrinks_with_noise():
    print("bathtub estimate")
    tables = synthetic_tables(rise=15e-12)
    quiet = model.timing_margin_ui(tables, 0, noise_v=1e-3, jitter_s=1e-12)
    noisy = model.timing_margin_ui(tables, 0, noise_v=20e-3, jitter_s=1e-12)
    jittery = model.timing_margin_ui(tables, 0, noise_v=1e-3, jitter_s=5e-12)
    assert 0.3 < quiet <= 1.0
    assert noisy < quiet and jittery < quiet


def test_shaping_leaves_a_consistent_line_alone():
    print("step shaping on tables whose toggles the plain model already gives")
    blocks = model.Blocks(synthetic_tables())
    before, after = blocks.shaping_misfit
    assert after <= before < 1e-3
    assert np.all(np.abs(blocks.shaping) < 0.05)


def test_shaping_needs_the_pattern():
    print("a complement table without its pattern")
    tables = synthetic_tables()
    del tables["complement"]["pattern"]
    with pytest.raises(model.TableError):
        model.Blocks(tables)
