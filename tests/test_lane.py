"""Tests of the lane bench's codes, alignment and launch times"""

import numpy as np
import pytest

from farpel import bits, lane, prbs, sim

UI = lane.UI
CODES = {"pw_code": 20, "phase_code": 17, "trim_even": 32, "trim_odd": 33}


def nrz(pattern, first_crossing, edge=10e-12, step=0.25e-12, swing=0.3):
    """Differential NRZ whose bit k crosses zero at first_crossing + k UI."""
    time = np.arange(0.0, first_crossing + (len(pattern) + 2) * UI, step)
    level = 2.0 * np.asarray(pattern, dtype=float) - 1.0
    index = np.clip(np.floor((time - first_crossing + edge / 2) / UI).astype(int), 0, len(pattern) - 1)
    previous = level[np.clip(index - 1, 0, None)]
    into = time - first_crossing - index * UI + edge / 2
    ramp = np.clip(into / edge, 0.0, 1.0)
    value = previous + (level[index] - previous) * ramp
    value[time < first_crossing - edge / 2] = level[0]
    return time, swing * value


# codes

def test_codes_need_all_four_names():
    assert lane.check_codes(CODES) == CODES
    for name in lane.CODE_NAMES:
        partial = {key: value for key, value in CODES.items() if key != name}
        with pytest.raises(ValueError, match=name):
            lane.check_codes(partial)


@pytest.mark.parametrize("name, value", [("pw_code", 32), ("phase_code", 64), ("trim_odd", -1)])
def test_codes_out_of_range_are_refused(name, value):
    with pytest.raises(ValueError):
        lane.check_codes(dict(CODES, **{name: value}))


def test_run_lane_has_no_default_codes():
    with pytest.raises(TypeError):
        lane.run_lane("tt_0p70v_25c", "unused")


def test_command_line_needs_every_code():
    with pytest.raises(SystemExit):
        lane.main(["--pw", "20", "--phase", "17", "--trim-even", "32"])


def test_deck_drives_the_code_bits_msb_first(tmp_path):
    settings = lane.SETTINGS
    words = prbs.words(prbs.prbs(7, 64))
    stimulus = lane.Stimulus(words, 40e-12, 1.1e-9, 1.6e-9, 300e-12, 5e-9)
    deck = lane.build_deck("header.spice", "cells.spice", CODES, stimulus, prbs.prbs(15, 80, seed=3))
    lines = set(deck.splitlines())
    vdd = "{vdd}"
    # pulse-width code 20 is 10100, phase code 17 is 010001, odd trim 33 is 100001
    for source, level in (("pw4", vdd), ("pw3", "0"), ("pw2", vdd), ("pw0", "0"),
                          ("sd5", "0"), ("sd4", vdd), ("sd0", vdd), ("to5", vdd), ("to1", "0")):
        assert f"V{source} {source} 0 {level}" in lines
    assert "v(agg_inp)" in deck and "v(xlane.xrx.de)" in deck
    assert settings["checked_words"] * 16 >= 127


def test_deck_integrates_gear_at_1ps_unless_told():
    print("lane deck: gear at 1 ps by default, trapezoidal at 1.5 ps when asked")
    words = prbs.words(prbs.prbs(7, 64))
    stimulus = lane.Stimulus(words, 40e-12, 1.1e-9, 1.6e-9, 300e-12, 5e-9)
    aggressor = prbs.prbs(15, 80, seed=3)
    gear = lane.build_deck("header.spice", "cells.spice", CODES, stimulus, aggressor).splitlines()
    trap = lane.build_deck("header.spice", "cells.spice", CODES, stimulus, aggressor, solver=lane.TRAP).splitlines()
    assert ".options method=gear rshunt=1e12 klu" in gear and ".tran 0.5p 5.0000e-09 0 1p uic" in gear
    assert ".options method=trap rshunt=1e12 klu" in trap and ".tran 0.5p 5.0000e-09 0 1.5p uic" in trap


# alignment

def test_repeats_of_a_prbs7_window_are_one_period_apart():
    sent = prbs.prbs(7, 400)
    assert lane.repeats(sent, 40, 128).tolist() == [40, 167]
    assert lane.repeats(sent, 200, 128).tolist() == [73, 200]
    with pytest.raises(bits.BitError):
        lane.repeats(sent, 300, 128)


def test_nearest_picks_either_side():
    assert lane.nearest([40, 167], 60.0) == 40
    assert lane.nearest([40, 167], 150.0) == 167
    assert lane.nearest([167, 40], 20.0) == 40
    with pytest.raises(sim.SimError):
        lane.nearest([], 3.0)


def test_checked_words_are_the_last_ones():
    settings = dict(lane.SETTINGS, checked_words=8)
    assert lane.first_checked_word(np.arange(11) * 1e-9, settings) == 3
    with pytest.raises(sim.SimError):
        lane.first_checked_word(np.arange(8) * 1e-9, settings)


# launch times

def test_victim_launch_takes_data_edges_back_to_bit_zero():
    sent = prbs.prbs(7, 400)
    zero, lag = 310e-12, 20e-12
    time, out = nrz(sent, zero)
    clock_edges = zero + np.arange(100, 200) * UI - lag
    launch, index = lane.victim_launch(time, out, clock_edges, lag, sent, 104.0)
    assert index == 100
    assert launch == pytest.approx(zero, abs=0.3e-12)

    # a poor estimate lands on the PRBS image one period on, 127 UI off
    launch, index = lane.victim_launch(time, out, clock_edges, lag, sent, 220.0)
    assert index == 227
    assert launch == pytest.approx(zero - 127 * UI, abs=0.3e-12)


def test_victim_launch_refuses_bits_other_than_those_sent():
    sent = prbs.prbs(7, 400)
    time, out = nrz(sent, 310e-12)
    clock_edges = 310e-12 + np.arange(100, 200) * UI - 20e-12
    with pytest.raises(sim.SimError):
        lane.victim_launch(time, -out, clock_edges, 20e-12, sent, 100.0)
    with pytest.raises(sim.SimError):
        lane.victim_launch(time, out, clock_edges[:2], 20e-12, sent, 100.0)


def test_aggressor_launch_follows_the_waveform_both_ways():
    bits = prbs.prbs(15, 200, seed=0x5A5A)
    boundary = 70e-12
    for delay in (4e-12, 19e-12):
        time, value = nrz(bits, boundary + delay, edge=12e-12)
        assert lane.aggressor_launch(time, value, boundary) == pytest.approx(boundary + delay, abs=0.3e-12)


def test_aggressor_launch_needs_edges():
    time = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(sim.SimError):
        lane.aggressor_launch(time, np.full(time.shape, 0.2), 70e-12)


def test_aggressor_seed_switches_through_every_checked_window():
    aggressor = prbs.prbs(15, 240, seed=lane.AGGRESSOR_SEED)
    edges = np.count_nonzero(aggressor[1:] != aggressor[:-1])
    assert edges > 100
    for first in range(100):
        window = aggressor[first : first + 128]
        assert np.count_nonzero(window[1:] != window[:-1]) >= 60
