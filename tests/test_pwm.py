"""Tests of the pulse-width measurement"""

import numpy as np
import pytest

from farpel import pwm

UI = pwm.UI
VDD = 0.7
STEP = 0.25e-12
LAG = 80e-12
EDGE = 8e-12


def ramp(time, start, duration):
    return np.clip((time - start) / duration, 0.0, 1.0)


def pulse_wave(width, depth=1.0, start=100e-12, edge=EDGE, high=VDD, low=-VDD):
    """Flat high level with one dip toward low, crossing half depth width apart."""
    time = np.arange(0.0, 400e-12, STEP)
    fall = ramp(time, start - edge / 2, edge)
    rise = ramp(time, start + width - edge / 2, edge)
    return time, high - depth * (high - low) * (fall - rise)


def line_wave(codes, widths, delta=0.0, lag=LAG, tail=0.0):
    """ck8, driver inputs and pads of a sweep whose complement at each repeated bit lasts widths[code].

    A share `tail` of every toggle settles with a 20 ps time constant.
    """
    stop = pwm.stop_time(len(codes)) + 200e-12
    time = np.arange(0.0, stop, STEP)

    # ck8 with 10 ps edges
    phase = np.mod(time - pwm.FIRST_EDGE + 5e-12, pwm.PERIOD)
    ck8 = VDD * (np.clip(phase / 10e-12, 0, 1) - np.clip((phase - UI) / 10e-12, 0, 1))

    # line bits with a complement at the start of every repeated bit
    # the pattern runs one slot past the sweep, as the bench stimulus does
    bits = [pwm.PATTERN[-1]] + [bit for _ in range(len(codes) + 1) for bit in pwm.PATTERN]
    widths = [widths[code] for code in codes] + [0.0]
    target = 2.0 * bits[0] - 1
    level = np.full(time.shape, target)
    for index in range(1, len(bits)):
        slot, k = divmod(index - 1, len(pwm.PATTERN))
        begin = pwm.slot_start(slot) + k * UI + lag
        previous, bit = bits[index - 1], bits[index]
        if bit != previous:
            slow = np.where(time > begin, 1 - np.exp(-(time - begin) / 20e-12), 0.0)
            level += (2 * bit - 1 - target) * ((1 - tail) * ramp(time, begin - EDGE / 2, EDGE) + tail * slow)
            target = 2 * bit - 1
        elif widths[slot] > 0:
            width = widths[slot]
            sign = 1 - 2 * bit
            level += 2 * sign * (ramp(time, begin + delta - EDGE / 2, EDGE) - ramp(time, begin + delta + width - EDGE / 2, EDGE))
    diff = VDD * level

    # pads follow 20 ps later at half the swing
    pad = 0.5 * np.interp(time - 20e-12, time, diff)
    data = {"v(ck8)": ck8, "v(outp)": diff / 2, "v(outn)": -diff / 2, "v(padp)": pad / 2, "v(padn)": -pad / 2}
    return time, data


# equivalent width

def test_full_pulse_width_is_the_time_between_half_crossings():
    time, value = pulse_wave(20e-12)
    width = pwm.equivalent_width(time, value, 50e-12, 200e-12, VDD, -VDD)
    assert width == pytest.approx(20e-12, abs=0.01e-12)


def test_partial_pulse_counts_its_area():
    # a triangle that reaches a quarter of the swing: area 0.25 * 1.4 V * 8 ps
    time = np.arange(0.0, 400e-12, STEP)
    value = VDD - 0.25 * 2 * VDD * np.clip(1 - np.abs(time - 100e-12) / 8e-12, 0, 1)
    width = pwm.equivalent_width(time, value, 50e-12, 200e-12, VDD, -VDD)
    assert width == pytest.approx(0.25 * 8e-12, rel=1e-3)


def test_pulse_against_the_wrong_side_is_negative():
    time, value = pulse_wave(12e-12)
    above = 2 * VDD - value
    assert pwm.equivalent_width(time, above, 50e-12, 200e-12, VDD, -VDD) == pytest.approx(-12e-12, abs=0.01e-12)


def test_equivalent_width_rejects_garbled_input():
    time, value = pulse_wave(10e-12)
    with pytest.raises(pwm.PwmError):
        pwm.equivalent_width(time, value[:-1], 50e-12, 200e-12, VDD, -VDD)
    with pytest.raises(pwm.PwmError):
        pwm.equivalent_width(time, value, 50e-12, 500e-12, VDD, -VDD)
    with pytest.raises(pwm.PwmError):
        pwm.equivalent_width(time, value, 50e-12, 200e-12, -VDD, VDD)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(pwm.PwmError):
        pwm.equivalent_width(time, broken, 50e-12, 200e-12, VDD, -VDD)


# rows

def test_rows_of_an_even_ramp():
    widths = [1.2e-12 * code for code in range(32)]
    figures = pwm.rows(widths, widths)
    assert figures["reversals"] == 0
    assert figures["max_step_ps"] == pytest.approx(1.2, abs=1e-3)
    assert figures["min_width_pct"] == pytest.approx((UI - 31 * 1.2e-12) / UI * 100, abs=0.01)


@pytest.mark.parametrize("which", ["repeat", "toggle"])
def test_rows_catch_a_reversal_in_either_kind(which):
    good = [1.2e-12 * code for code in range(32)]
    bad = list(good)
    bad[16] = bad[15] - 0.5e-12
    repeat, toggle = (bad, good) if which == "repeat" else (good, bad)
    figures = pwm.rows(repeat, toggle)
    assert figures["reversals"] == 1
    assert figures["max_step_ps"] == pytest.approx(2.9, abs=1e-3)


def test_rows_take_the_shorter_top_complement_in_either_order():
    long = [1.25e-12 * code for code in range(32)]
    short = [1.2e-12 * code for code in range(32)]
    expected = (UI - 31 * 1.2e-12) / UI * 100
    assert pwm.rows(long, short)["min_width_pct"] == pytest.approx(expected, abs=0.01)
    assert pwm.rows(short, long)["min_width_pct"] == pytest.approx(expected, abs=0.01)


def test_rows_need_every_code():
    with pytest.raises(pwm.PwmError):
        pwm.rows([0.0] * 31, [0.0] * 31)


# lag

def test_edge_lag_ignores_extra_crossings():
    edges = np.arange(10) * UI + 500e-12
    crossings = np.sort(np.concatenate([edges + 80e-12, edges[::3] + 97e-12]))
    assert pwm.edge_lag(edges, crossings) == pytest.approx(80e-12, abs=0.01e-12)


def test_edge_lag_fails_when_an_edge_has_no_crossing():
    edges = np.arange(10) * UI + 500e-12
    crossings = edges[1:] + 80e-12
    with pytest.raises(pwm.PwmError):
        pwm.edge_lag(edges, crossings)


# whole analysis on a synthetic sweep

def test_analysis_of_a_synthetic_sweep():
    codes = [0, 5, 20]
    widths = {0: 0.0, 5: 6e-12, 20: 24e-12}
    time, data = line_wave(codes, widths, delta=1e-12)
    result = pwm.analyse(time, data, VDD, codes)
    assert result["lag_s"] == pytest.approx(LAG, abs=0.05e-12)
    rows = {row["code"]: row for row in result["slots"]}
    for code in codes:
        assert rows[code]["before_repeat_s"] == pytest.approx(widths[code], abs=0.05e-12)
        assert rows[code]["before_toggle_s"] == pytest.approx(widths[code], abs=0.05e-12)
    assert rows[20]["delta_s"] == pytest.approx(1e-12, abs=0.05e-12)
    assert rows[0]["delta_s"] is None
    assert max(rows[0]["pad_moves_v"]) < pwm.PAD_MOVE_V
    assert min(rows[5]["pad_moves_v"]) > pwm.PAD_MOVE_V


def test_toggle_tails_cancel_against_the_code_0_slot():
    codes = [0, 3, 20]
    widths = {0: 0.0, 3: 2e-12, 20: 24e-12}
    time, data = line_wave(codes, widths, tail=0.05)
    rows = {row["code"]: row for row in pwm.analyse(time, data, VDD, codes)["slots"]}
    for code in codes:
        assert rows[code]["before_toggle_s"] == pytest.approx(widths[code], abs=0.05e-12)
        assert rows[code]["before_repeat_s"] == pytest.approx(widths[code], abs=0.05e-12)

    # against the rails alone the same tails would read as a complement at code 0
    edge = pwm.slot_start(0) + 2 * UI + LAG
    diff = data["v(outp)"] - data["v(outn)"]
    assert pwm.equivalent_width(time, diff, edge - UI + 10e-12, edge - 5e-12, VDD, -VDD) > 0.1e-12


def test_analysis_needs_a_code_0_slot():
    codes = [3, 20]
    time, data = line_wave(codes, {3: 2e-12, 20: 24e-12})
    with pytest.raises(pwm.PwmError):
        pwm.analyse(time, data, VDD, codes)


def test_analysis_rejects_a_wrong_bit_order():
    codes = [0, 5]
    time, data = line_wave(codes, {0: 0.0, 5: 6e-12})
    data["v(outp)"], data["v(outn)"] = data["v(outn)"], data["v(outp)"]
    with pytest.raises(pwm.PwmError):
        pwm.analyse(time, data, VDD, codes)


def test_analysis_rejects_a_short_swing():
    codes = [0, 5]
    time, data = line_wave(codes, {0: 0.0, 5: 6e-12})
    data["v(outp)"] = 0.3 * data["v(outp)"]
    data["v(outn)"] = 0.3 * data["v(outn)"]
    with pytest.raises(pwm.PwmError):
        pwm.analyse(time, data, VDD, codes)


# stimulus

def test_streams_carry_the_pattern_one_period_early():
    even, odd = pwm.stream_bits(2)
    pairs = len(pwm.PATTERN) // 2
    for slot in range(2):
        for pair in range(pairs):
            edge = pwm.LEAD_PERIODS + pairs * slot + pair - 1
            assert even[edge] == pwm.PATTERN[2 * pair]
            assert odd[edge] == pwm.PATTERN[2 * pair + 1]


def test_split_keeps_the_sweep_in_order():
    for jobs in (1, 2, 3, 5):
        parts = pwm.split(jobs)
        assert len(parts) <= 3
        assert all(part[0] == 0 for part in parts)
        assert [code for part in parts for code in part[1:]] == pwm.SWEEP[1:]


# complement at the pad

# one whole stepped sweep from code 0 up to 31 and back to 0, for the width reader
WHOLE = [0, 0] + list(range(1, 32)) + [0]

def pad_sweep(widths, bit=1, level=0.3, step=0.25e-12, swallow=()):
    """Pad waveform of a stepped sweep: every UI holds level with a rectangular dip of each slot's width.

    A slot listed in swallow sits at -level throughout.
    """
    codes = WHOLE
    pattern = (bit,) * pwm.PAD_SLOT_UIS
    time = np.arange(0.0, pwm.stop_time(len(codes), pattern), step)
    sign = 1.0 if bit else -1.0
    pad = np.full(time.shape, sign * level)
    for slot, code in enumerate(codes):
        begin, end = pwm.slot_start(slot, pattern), pwm.slot_start(slot + 1, pattern)
        inside = (time >= begin) & (time < end)
        if slot in swallow:
            pad[inside] = -sign * level
            continue
        phase = np.mod(time - begin, UI)
        pad[inside & (phase >= UI - widths[code])] = -sign * level
    return time, pad


def test_pad_widths_of_rectangular_dips():
    print("dips of 1.5 ps a code at the pad, both bit levels")
    expected = 1.5e-12 * np.arange(32)
    for bit in (1, 0):
        time, pad = pad_sweep(expected, bit)
        widths, swallowed, level = pwm.pad_widths(time, pad, WHOLE, bit)
        by_code = dict(zip(WHOLE[2:-1], widths[2:-1]))
        assert [by_code[code] for code in range(1, 32)] == pytest.approx(expected[1:], abs=0.15e-12)
        assert widths[0] == pytest.approx(0.0, abs=0.02e-12) and widths[-1] == pytest.approx(0.0, abs=0.02e-12)
        assert swallowed == 0
        assert level == pytest.approx(0.3 if bit else -0.3)


def test_pad_widths_count_the_uis_without_a_bit():
    print("the slot of code 31 sits on the complement's side")
    time, pad = pad_sweep(1.5e-12 * np.arange(32), swallow=(WHOLE.index(31),))
    widths, swallowed, _ = pwm.pad_widths(time, pad, WHOLE, 1)
    assert swallowed == 4
    assert widths[WHOLE.index(31)] == pytest.approx(UI, abs=0.02e-12)


@pytest.mark.parametrize("fault", ["wrong level", "short", "not finite", "no code 0 reference"])
def test_pad_widths_reject_garbled_input(fault):
    print(f"pad widths with {fault}")
    time, pad = pad_sweep(1.5e-12 * np.arange(32))
    codes, bit = list(WHOLE), 1
    if fault == "wrong level":
        bit = 0
    elif fault == "short":
        keep = time < pwm.slot_start(20, (1,) * pwm.PAD_SLOT_UIS)
        time, pad = time[keep], pad[keep]
    elif fault == "not finite":
        pad[5000] = np.nan
    else:
        codes[pwm.PAD_REFERENCE] = 3
    with pytest.raises(pwm.PwmError):
        pwm.pad_widths(time, pad, codes, bit)


def test_pad_rows_take_the_worse_level_in_either_order():
    print("pad rows with the larger step and the wider code 31 on one level, then the other")
    even = 1.5e-12 * np.arange(32)
    uneven = even.copy()
    uneven[12:] += 2.0e-12
    for first, second in ((even, uneven), (uneven, even)):
        rows = pwm.pad_rows({1: first, 0: second})
        assert rows["pad_reversals"] == 0
        assert rows["pad_max_step_ps"] == pytest.approx(3.5)
        assert rows["pad_min_width_pct"] == pytest.approx((UI - 48.5e-12) / UI * 100, abs=0.01)


def test_pad_rows_count_a_flat_step_as_a_reversal():
    print("codes 1 to 9 give no complement at the pad")
    widths = 1.5e-12 * np.arange(32)
    widths[1:10] = 0.0
    rows = pwm.pad_rows({1: widths, 0: 1.5e-12 * np.arange(32)})
    assert rows["pad_reversals"] == 9
    assert rows["pad_max_step_ps"] == pytest.approx(15.0)


def test_bit_rises_count_each_bit_part_of_a_period():
    print("one clock period with two bit parts, then with one, then with none")
    phase = np.arange(0, 2 * UI, 0.25e-12)
    low, high = -0.5, -0.45
    two = np.where(np.mod(phase, UI) < 10e-12, high, low)
    one = np.where(phase < 10e-12, high, low)
    small = np.where(np.mod(phase, UI) < 10e-12, low + 0.008, low)
    assert pwm.bit_rises(two) == 2
    assert pwm.bit_rises(np.roll(two, 37)) == 2
    assert pwm.bit_rises(one) == 1
    assert pwm.bit_rises(small) == 0


def test_pad_widths_keep_a_short_bit_part_below_zero():
    print("the slot of code 31 rises by 50 mV toward the bit in each UI without crossing zero")
    codes = WHOLE
    time, pad = pad_sweep(1.5e-12 * np.arange(32), swallow=(codes.index(31), codes.index(30)))
    pattern = (1,) * pwm.PAD_SLOT_UIS
    for code, rise in ((31, 0.05), (30, 0.0)):
        begin = pwm.slot_start(codes.index(code), pattern)
        inside = (time >= begin) & (time < begin + pwm.PAD_SLOT_UIS * UI)
        pad[inside & (np.mod(time - begin, UI) < 8e-12)] += rise
    _, swallowed, _ = pwm.pad_widths(time, pad, codes, 1)
    assert swallowed == 4


def test_pad_parts_cover_every_code_once():
    print("the parts of the pad sweep, merged, give c(code) for codes 1 to 31 and code 0 after 31")
    expected = 1.5e-12 * np.arange(32)
    parts = []
    for part, codes in enumerate(pwm.PAD_PARTS):
        assert codes[:2] == [0, 0]
        read = codes[pwm.PAD_REFERENCE + 1 + pwm.PAD_LEADS[part]:]
        assert read[0] == 0 or read[0] - 1 == codes[pwm.PAD_REFERENCE + pwm.PAD_LEADS[part]], "a read code follows the code below it"
        widths = [expected[code] for code in codes]
        parts.append({"bit": 1, **pwm.part_widths(part, widths), "swallowed_uis": 0, "level_v": 0.3,
                      "cpu_seconds": 1.0})
    merged = pwm.merge_pad(parts)
    assert merged["c_s"] == pytest.approx(expected.tolist())
    assert merged["code0_after_31_s"] == 0.0
    with pytest.raises(pwm.PwmError):
        pwm.merge_pad(parts[:1])
