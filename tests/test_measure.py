"""Tests of the lane measurements"""

import numpy as np
import pytest

from farpel import bits, eye, prbs, waves

UI = 62.5e-12


def nrz_wave(pattern, high=0.1, low=-0.1, step=0.25e-12, start=100e-12, edge=10e-12):
    """Trapezoidal NRZ with bit k from start + k UI."""
    time = np.arange(0.0, start + (len(pattern) + 2) * UI, step)
    level = np.full(time.shape, high if pattern[0] else low)
    for index, bit in enumerate(pattern):
        begin = start + index * UI
        target = high if bit else low
        previous = level[np.searchsorted(time, begin) - 1] if index else target
        ramp = np.clip((time - begin) / edge, 0.0, 1.0)
        mask = time >= begin
        level[mask] = previous + (target - previous) * ramp[mask]
    return time, level


# PRBS

def test_prbs7_period_and_balance():
    sequence = prbs.prbs(7, 254)
    assert np.array_equal(sequence[:127], sequence[127:])
    assert sequence[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(sequence[:127], np.roll(sequence[:127], shift))


def test_prbs15_period():
    sequence = prbs.prbs(15, 32767 + 20)
    assert np.array_equal(sequence[:20], sequence[32767:])
    assert sequence[:32767].sum() == 16384


def test_prbs_rejects_zero_seed_and_unknown_order():
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs(9, 10)


def test_words_put_bit_zero_first():
    stream = np.arange(32) % 2
    grouped = prbs.words(stream)
    assert grouped.shape == (2, 16)
    assert grouped[0, 0] == 0 and grouped[0, 1] == 1


# bit comparison

def test_align_finds_offset_and_counts_errors():
    sent = prbs.prbs(7, 300)
    received = sent[37:237].copy()
    received[150] ^= 1
    received[151] ^= 1
    start, errors, checked = bits.align(sent, received, skip=16)
    assert start == 37 + 16
    assert errors == 2
    assert checked == 200 - 16


def test_align_counts_every_error_of_an_inverted_stream():
    sent = prbs.prbs(7, 127 * 3)
    received = 1 - sent[10:200]
    start, errors, checked = bits.align(sent, received, skip=0)
    # an inverted PRBS7 matches no shift of itself, so errors stay high
    assert errors > checked // 4


def test_interleave_order():
    merged = bits.interleave(np.array([1, 1]), np.array([0, 0]))
    assert merged.tolist() == [1, 0, 1, 0]
    merged = bits.interleave(np.array([0, 0]), np.array([1, 1]))
    assert merged.tolist() == [0, 1, 0, 1]


@pytest.mark.parametrize(
    "sent, received, skip",
    [
        (np.array([0, 1, 2]), np.array([0, 1]), 0),
        (np.array([0, 1, 1]), np.array([], dtype=int), 0),
        (np.array([0, 1]), np.array([0, 1, 0, 1]), 0),
        (np.array([0, 1, 1, 0]), np.array([0, 1]), 2),
    ],
)
def test_align_rejects_bad_input(sent, received, skip):
    with pytest.raises(bits.BitError):
        bits.align(sent, received, skip)


# eye

def test_eye_of_clean_nrz():
    pattern = prbs.prbs(7, 127)
    time, value = nrz_wave(pattern, edge=10e-12)
    height, width, _, _ = eye.eye_opening(time, value, pattern, 100e-12)
    assert height == pytest.approx(0.2, abs=2e-3)
    # 10 ps edges cross zero 5 ps into the UI, so the eye is open for 57.5 of 62.5 ps
    assert width == pytest.approx(57.5 / 62.5, abs=0.01)


def test_eye_best_alignment_recovers_a_shift():
    pattern = prbs.prbs(7, 127)
    time, value = nrz_wave(pattern, start=131e-12, edge=10e-12)
    height, width, where = eye.best_eye(time, value, pattern, 100e-12)
    assert height == pytest.approx(0.2, abs=2e-3)
    assert where == pytest.approx(131e-12, abs=6e-12)


def test_eye_width_does_not_follow_the_fold_start():
    print("edges of one shape all cross zero at one instant, so the eye is closed only there, "
          "whatever the search starts from")
    pattern = prbs.prbs(7, 127)
    time, value = nrz_wave(pattern, start=131e-12, edge=10e-12)
    widths = {eye.best_eye(time, value, pattern, first_start)[1] for first_start in (100e-12, 117e-12, 128e-12)}
    assert len(widths) == 1
    assert widths.pop() == pytest.approx(1.0, abs=0.01)


def test_eye_height_halves_with_half_swing():
    pattern = prbs.prbs(7, 127)
    time, value = nrz_wave(pattern, high=0.05, low=-0.05)
    height, _, _, _ = eye.eye_opening(time, value, pattern, 100e-12)
    assert height == pytest.approx(0.1, abs=2e-3)


def test_eye_closed_for_inverted_labels():
    pattern = prbs.prbs(7, 127)
    time, value = nrz_wave(pattern)
    height, width, _, _ = eye.eye_opening(time, value, 1 - pattern, 100e-12)
    assert height < 0
    assert width == 0


def test_eye_takes_the_worst_one_and_the_worst_zero():
    pattern = np.array([1, 0, 1, 0, 1, 0, 1, 0])
    time, value = nrz_wave(pattern, step=0.25e-12)
    low_one = value.copy()
    low_one[(time > 100e-12 + 2 * UI) & (time < 100e-12 + 3 * UI)] = 0.03
    high_zero = value.copy()
    high_zero[(time > 100e-12 + 3 * UI) & (time < 100e-12 + 4 * UI)] = -0.03
    h_one, _, _, _ = eye.eye_opening(time, low_one, pattern, 100e-12)
    h_zero, _, _, _ = eye.eye_opening(time, high_zero, pattern, 100e-12)
    assert h_one == pytest.approx(0.13, abs=2e-3)
    assert h_zero == pytest.approx(0.13, abs=2e-3)


def test_eye_rejects_bad_input():
    pattern = prbs.prbs(7, 20)
    time, value = nrz_wave(pattern)
    with pytest.raises(eye.EyeError):
        eye.eye_opening(time, value, np.ones(20, dtype=int), 100e-12)
    with pytest.raises(eye.EyeError):
        eye.eye_opening(time, value, pattern, 100e-12 + 10 * UI)
    bad = value.copy()
    bad[5] = np.nan
    with pytest.raises(eye.EyeError):
        eye.resample(time, bad, 1e-12)
    with pytest.raises(eye.EyeError):
        eye.resample(time[:-1], value, 1e-12)


# crossings, energy and skew

def test_crossings_direction_and_time():
    time = np.linspace(0, 3.75e-9, 3751)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = waves.crossings(time, value, 0.0, +1)
    falling = waves.crossings(time, value, 0.0, -1)
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=1e-13)


def test_supply_energy_sign_and_value():
    time = np.linspace(0, 1e-9, 101)
    drawn = np.full(time.shape, -2e-3)
    assert waves.supply_energy(time, drawn, 0.7, 0.0, 1e-9) == pytest.approx(1.4e-12, rel=1e-9)
    assert waves.supply_energy(time, -drawn, 0.7, 0.0, 1e-9) == pytest.approx(-1.4e-12, rel=1e-9)
    assert waves.supply_energy(time, drawn, 0.7, 0.25e-9, 0.75e-9) == pytest.approx(0.7e-12, rel=1e-9)


def test_supply_energy_rejects_bad_window_and_nan():
    time = np.linspace(0, 1e-9, 11)
    current = np.zeros(11)
    with pytest.raises(waves.WaveError):
        waves.supply_energy(time, current, 0.7, 0.5e-9, 2e-9)
    current[3] = np.nan
    with pytest.raises(waves.WaveError):
        waves.supply_energy(time, current, 0.7, 0.0, 1e-9)


def skew_wave(repeat_delay, toggle_delay, pattern):
    """Pulse-width output: at edge k it goes to NOT(previous bit), at edge + c to the bit."""
    step = 0.1e-12
    complement = 20e-12
    time = np.arange(0, (len(pattern) + 1) * UI, step)
    value = np.full(time.shape, 1.0 if pattern[0] else -1.0)
    edges = UI * np.arange(1, len(pattern))
    for edge, before, after in zip(edges, pattern[:-1], pattern[1:]):
        delay = repeat_delay if before == after else toggle_delay
        value[time >= edge + delay] = -1.0 if before else 1.0
        value[time >= edge + complement + delay] = 1.0 if after else -1.0
    return time, value, edges


def test_complement_skew_sign_and_size():
    pattern = np.array([0, 0, 1, 1, 0, 1, 0, 0, 1, 1])
    time, value, edges = skew_wave(7e-12, 4e-12, pattern)
    delta = waves.complement_skew(edges, time, value, pattern[:-1], pattern[1:], 15e-12)
    assert delta == pytest.approx(3e-12, abs=0.2e-12)
    time, value, edges = skew_wave(4e-12, 7e-12, pattern)
    delta = waves.complement_skew(edges, time, value, pattern[:-1], pattern[1:], 15e-12)
    assert delta == pytest.approx(-3e-12, abs=0.2e-12)


def test_complement_skew_needs_both_kinds():
    pattern = np.array([0, 1, 0, 1, 0, 1])
    time, value, edges = skew_wave(4e-12, 4e-12, pattern)
    with pytest.raises(waves.WaveError):
        waves.complement_skew(edges, time, value, pattern[:-1], pattern[1:], 15e-12)


def test_transmitted_bits_read_each_ui_before_the_next_edge():
    from farpel import lane

    pattern = np.array([0, 0, 1, 1, 0, 1, 0, 0, 1, 1])
    time, value, edges = skew_wave(6e-12, 6e-12, pattern)
    lag = lane.edge_lag(time, value, edges)
    assert lag == pytest.approx(6e-12, abs=1.5e-12)
    read = lane.transmitted_bits(time, value, edges, lag)
    assert read.tolist() == pattern[:-1].tolist()
