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


def synthetic_line(ripple=0.0, seed=3):
    """A line built like rx_sdelay, with equal thermometer segments plus ripple and binary weights that drift along it."""
    segments = np.arange(64) >> 2
    bit0 = np.arange(64) & 1
    bit1 = np.arange(64) >> 1 & 1
    steps = 9.7e-12 + ripple * np.random.default_rng(seed).uniform(-1, 1, 16)
    steps[0] = 0.0
    thermometer = 176e-12 + np.cumsum(steps)[segments]
    weight0 = 1.87e-12 + 0.07e-12 * segments / 15
    weight1 = 4.15e-12 + 0.07e-12 * segments / 15
    return thermometer + bit0 * weight0 + bit1 * weight1 + bit0 * bit1 * 0.06e-12


def test_fit_recovers_a_structured_line():
    line = synthetic_line()
    codes = list(sdelay.TABLE_CODES)
    table, misfit = sdelay.fit_codes(codes, line[codes])
    assert misfit < 1e-16
    assert np.abs(table - line).max() < 1e-16


def test_fit_stays_close_under_segment_ripple():
    # ripple of 0.1 ps a segment, larger than the line shows at any corner
    line = synthetic_line(ripple=0.1e-12)
    codes = list(sdelay.TABLE_CODES)
    table, misfit = sdelay.fit_codes(codes, line[codes])
    assert misfit < 0.1e-12
    assert np.abs(table - line).max() < 0.5e-12


def test_fit_over_every_code_matches_each():
    line = synthetic_line()
    table, misfit = sdelay.fit_codes(range(64), line)
    assert misfit < 1e-16
    assert table == pytest.approx(line, abs=1e-16)


@pytest.mark.parametrize("codes", [
    [],
    [1, 2, 3, 63],
    [0, 1, 2, 3, 60],
    [0, 2, 1, 3, 60, 61, 62, 63],
    [0, 1, 1, 2, 3, 60, 61, 62, 63],
    [0, 63],
    [0, 1, 2, 3, 63],
])
def test_fit_refuses_codes_that_do_not_determine_the_line(codes):
    with pytest.raises(sdelay.MeasureError):
        sdelay.fit_codes(codes, np.zeros(len(codes)))


def test_fit_needs_a_delay_for_each_code():
    with pytest.raises(sdelay.MeasureError):
        sdelay.fit_codes(sdelay.TABLE_CODES, np.zeros(len(sdelay.TABLE_CODES) - 1))


def test_subset_schedule_steps_through_the_codes():
    passing = [20e-12, 30e-12, 45e-12, 70e-12, 90e-12, 110e-12, 130e-12, 150e-12, 180e-12, 220e-12, 240e-12]
    codes = list(sdelay.TABLE_CODES)
    changes, schedule = sdelay.schedule_for(90e-12, passing, codes)
    held = np.round(np.diff(changes) / PERIOD).astype(int)
    assert [code for _, code in schedule] == codes
    assert len(changes) == len(codes) + 1
    assert held.min() >= 2
    assert held[codes.index(35)] > held[codes.index(32)]
    full, _ = sdelay.schedule_for(90e-12, passing)
    assert changes[-1] - changes[0] < (full[-1] - full[0]) / 3


def fake_measure(monkeypatch, tmp_path, line_even, line_odd, codes):
    """Run measure with ngspice and the waveform reading replaced by a lookup of the given line."""
    passing = list(np.linspace(20e-12, 330e-12, len(sdelay.PROBES) + 1))
    simulated = None if codes is None else sorted(set(codes) | set(sdelay.HELD_OUT_CODES))
    _, schedule = sdelay.schedule_for(90e-12, passing, simulated)
    first_change = sdelay.START + (90e-12 - 3e-12 - sdelay.START - sdelay.SETTLE) % PERIOD
    held = {round(first_change, 15): schedule[0][1]}
    held.update({round(when, 15): code for when, code in schedule[1:]})

    def probe_run(corner, workdir, header, netlist):
        (workdir / "sdelay_probe.raw").write_text("")
        return 90e-12, passing, 1.0

    def run(deck, workdir, raw=None, timeout_s=None):
        (workdir / raw).write_text("")
        return "", 2.0

    def window_delays(edges, falling, line_a, line_b, change, following):
        code = held[round(change, 15)]
        return line_even[code], line_odd[code]

    monkeypatch.setattr(sdelay, "probe_run", probe_run)
    monkeypatch.setattr(sdelay.sim, "run", run)
    monkeypatch.setattr(sdelay.sim, "read_raw", lambda path: {})
    monkeypatch.setattr(sdelay, "line_edges", lambda data, vdd: (None, None, None, None))
    monkeypatch.setattr(sdelay, "window_delays", window_delays)
    return sdelay.measure("tt_0p70v_25c", tmp_path, header="header.spice", netlist="cells.spice", codes=codes)


def test_measure_fills_in_a_subset(monkeypatch, tmp_path):
    even = synthetic_line()
    odd = even + 62e-12
    codes = list(sdelay.TABLE_CODES)
    figures = fake_measure(monkeypatch, tmp_path, even, odd, codes)
    assert figures["measured_codes"] == codes
    assert figures["measured_even_s"] == pytest.approx(list(even[codes]), abs=1e-18)
    assert figures["measured_odd_s"] == pytest.approx(list(odd[codes]), abs=1e-18)
    assert figures["d_even_s"] == pytest.approx(list(even), abs=1e-16)
    assert figures["d_odd_s"] == pytest.approx(list(odd), abs=1e-16)
    assert not {"reversals", "range_ps", "max_step_ps", "min_step_ps", "range_ui"} & set(figures)
    assert figures["cpu_seconds"] >= 3.0
    assert not (tmp_path / "sdelay.raw").exists()


def test_measure_refuses_a_line_the_model_cannot_follow(monkeypatch, tmp_path):
    even = synthetic_line()
    even[35] += 5e-12
    with pytest.raises(sdelay.MeasureError):
        fake_measure(monkeypatch, tmp_path, even, even + 62e-12, list(sdelay.TABLE_CODES))


def test_measure_refuses_a_reversal_between_the_fitted_codes(monkeypatch, tmp_path):
    print("a segment that reverses between the fitted codes is caught at a held-out code")
    even = synthetic_line()
    even[16:20] -= 4e-12
    with pytest.raises(sdelay.MeasureError, match="held-out code 17"):
        fake_measure(monkeypatch, tmp_path, even, even + 62e-12, list(sdelay.TABLE_CODES))


def test_measure_keeps_the_full_sweep_rows(monkeypatch, tmp_path):
    even = synthetic_line()
    figures = fake_measure(monkeypatch, tmp_path, even, even + 62e-12, None)
    assert figures["reversals"] == 0
    assert figures["d_even_s"] == pytest.approx(list(even), abs=1e-18)
    assert "measured_codes" not in figures
