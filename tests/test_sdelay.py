"""Tests of the delay line measurement"""

import numpy as np
import pytest

from farpel import sdelay

PERIOD = sdelay.PERIOD
VDD = 0.7
STEP = 0.25e-12


def square(time, first_rise, high=PERIOD / 2, edge=10e-12):
    """Clock of VDD swing rising (mid-edge) at first_rise + k periods, high for `high`."""
    phase = (time - first_rise + edge / 2) % PERIOD
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - high) / edge, 0.0, 1.0)
    return VDD * (rise - fall)


def line_data(d_even, d_odd, stop=3e-9, ck_rise=50e-12):
    """Waveforms of both lines with the given delays, stage nodes spread evenly along them."""
    time = np.arange(0.0, stop, STEP)
    d_b = d_odd - PERIOD / 2
    data = {"time": time, "v(tap8)": square(time, ck_rise), "v(tapb8)": square(time, ck_rise + PERIOD / 2)}
    data["v(ckd)"] = square(time, ck_rise + d_even)
    data["v(ckdb)"] = square(time, ck_rise + PERIOD / 2 + d_b)
    for index, node in enumerate(sdelay.PROBES, start=1):
        share = index / (len(sdelay.PROBES) + 1)
        data[f"v(xdly.s{node})"] = square(time, ck_rise + share * d_even)
        data[f"v(xdly.sb{node})"] = square(time, ck_rise + PERIOD / 2 + share * d_b)
    return data


def test_chain_follows_one_edge():
    stages = [np.array([10e-12, 135e-12]), np.array([80e-12, 205e-12]), np.array([40e-12, 190e-12])]
    assert sdelay.chain(0.0, stages) == pytest.approx([10e-12, 80e-12, 190e-12])


def test_chain_rejects_a_stage_longer_than_a_period():
    with pytest.raises(sdelay.MeasureError):
        sdelay.chain(0.0, [np.array([130e-12])])


def test_chain_fails_without_a_later_edge():
    with pytest.raises(sdelay.MeasureError):
        sdelay.chain(1e-9, [np.array([10e-12, 135e-12])])


def test_window_delays_known_answer():
    # both delays beyond one period, so counting the next output edge would be wrong
    data = line_data(d_even=180e-12, d_odd=250e-12)
    edges, falling, line_a, line_b = sdelay.line_edges(data, VDD)
    even, odd = sdelay.window_delays(edges, falling, line_a, line_b, 0.5e-9, None)
    assert even == pytest.approx(180e-12, abs=0.2e-12)
    assert odd == pytest.approx(250e-12, abs=0.2e-12)


def test_window_delays_refuses_a_change_under_an_edge():
    data = line_data(d_even=180e-12, d_odd=250e-12)
    edges, falling, line_a, line_b = sdelay.line_edges(data, VDD)
    with pytest.raises(sdelay.MeasureError):
        sdelay.window_delays(edges, falling, line_a, line_b, 0.5e-9, (0.75e-9, len(sdelay.PROBES)))


def test_missing_probe_fails():
    data = line_data(d_even=100e-12, d_odd=170e-12)
    del data[f"v(xdly.sb{sdelay.PROBES[2]})"]
    with pytest.raises(sdelay.MeasureError):
        sdelay.line_edges(data, VDD)


def test_summary_counts_rows():
    d = 60e-12 + 2e-12 * np.arange(64)
    d[10] = d[9]
    d[40] += 3e-12
    figures = sdelay.summary(d, d + PERIOD / 2)
    assert figures["reversals"] == 2
    assert figures["max_step_ps"] == pytest.approx(5.0)
    assert figures["range_ps"] == pytest.approx(126.0)
    assert figures["range_ui"] == pytest.approx(126.0 / 62.5)


@pytest.mark.parametrize("swap", [False, True])
def test_summary_takes_the_worse_line(swap):
    good = 60e-12 + 2e-12 * np.arange(64)
    bad = 60e-12 + 1.5e-12 * np.arange(64)
    bad[20] += 4e-12
    bad[21] -= 1e-12
    first, second = (bad, good) if swap else (good, bad)
    figures = sdelay.summary(first, second)
    assert figures["range_ps"] == pytest.approx(94.5)
    assert figures["max_step_ps"] == pytest.approx(5.5)
    assert figures["reversals"] == 1


def test_summary_needs_every_code():
    with pytest.raises(sdelay.MeasureError):
        sdelay.summary(np.arange(63) * 1e-12, np.arange(64) * 1e-12)


def test_switched_loads_follow_the_code():
    assert sdelay.switched_nodes(0, 1) == [1]
    assert sdelay.switched_nodes(1, 2) == [1, 3, 4]
    assert sdelay.switched_nodes(3, 4) == [1, 3, 4, 8, 9]
    assert sdelay.switched_nodes(63, 59) == [36, 37]
    assert sdelay.clear_stage(0, 1) == 0
    assert sdelay.clear_stage(1, 2) == 1
    assert sdelay.clear_stage(62, 63) == 0
    assert sdelay.clear_stage(59, 60) == len(sdelay.PROBES) - 1


def test_code_sources_carry_the_complement():
    lines = sdelay.code_sources([(0.0, 0), (1e-9, 5)])
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert sources["Vcode0"].startswith("Vcode0 ncode0 0 pwl(0 {vdd}")
    assert sources["Vcode0"].endswith(" 0)")
    assert sources["Vcode1"] == "Vcode1 ncode1 0 pwl(0 {vdd})"
    assert sources["Vcode2"].endswith(" 0)")


def test_schedule_holds_codes_longer_before_far_loads():
    passing = [20e-12, 30e-12, 45e-12, 70e-12, 90e-12, 110e-12, 130e-12, 150e-12, 180e-12, 220e-12, 240e-12]
    changes, schedule = sdelay.schedule_for(90e-12, passing)
    held = np.round(np.diff(changes) / PERIOD).astype(int)
    assert len(changes) == 65 and len(schedule) == 64
    assert held.min() >= 2
    assert held[59] > held[60]
    periods = (changes[0] + sdelay.SETTLE + 3e-12 - 90e-12) / PERIOD
    assert periods == pytest.approx(round(periods), abs=1e-6)
    assert [code for _, code in schedule] == list(range(64))
