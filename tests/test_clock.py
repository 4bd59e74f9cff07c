"""Tests of the forwarded clock measurement"""

import numpy as np
import pytest

from farpel import clock, sdelay

from test_sdelay import STEP, VDD, square

PERIOD = clock.PERIOD


def clock_data(latency, high_ckd=PERIOD / 2, ckdb_lag=PERIOD / 2, d_mid=170e-12, low=0.02, high=0.68):
    """Waveforms of the clock path with every stage delay known."""
    time = np.arange(0.0, clock.STOP, STEP)
    ck8 = 40e-12
    pieces = [0.2, 0.5, 0.75, 1.0]
    data = {"time": time, "v(ck8)": square(time, ck8)}
    for (positive, negative), share in zip((("v(ckp)", "v(ckn)"), ("v(ckrxp)", "v(ckrxn)"),
                                             ("v(xclock.cp)", "v(xclock.cn)")), pieces):
        data[positive] = square(time, ck8 + share * latency)
        data[negative] = VDD - data[positive]
    tap = square(time, ck8 + latency)
    data[f"v(tap{clock.TAPS})"] = low + (high - low) * tap / VDD
    data[f"v(tapb{clock.TAPS})"] = VDD - tap
    for index, node in enumerate(sdelay.PROBES, start=1):
        share = index / (len(sdelay.PROBES) + 1)
        data[f"v(xrx.xdly.s{node})"] = square(time, ck8 + latency + share * d_mid)
    data["v(xrx.ckd)"] = square(time, ck8 + latency + d_mid, high=high_ckd)
    data["v(xrx.ckdb)"] = square(time, ck8 + latency + d_mid + ckdb_lag)
    return data


def test_known_latency_beyond_a_period():
    figures = clock.figures_from(clock_data(latency=210e-12), VDD)
    assert figures["latency_s"] == pytest.approx(210e-12, abs=0.2e-12)
    assert figures["d_even_mid_ps"] == pytest.approx(170.0, abs=0.2)


def test_swing_in_percent_of_vdd():
    figures = clock.figures_from(clock_data(latency=150e-12, low=0.035, high=0.665), VDD)
    assert figures["swing_pct"] == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("high_error, lag_error, worst", [(2e-12, -3e-12, 3.0), (-3e-12, 2e-12, 3.0), (1e-12, 0.0, 1.0)])
def test_duty_error_takes_the_worse_of_both(high_error, lag_error, worst):
    data = clock_data(latency=150e-12, high_ckd=PERIOD / 2 + high_error, ckdb_lag=PERIOD / 2 + lag_error)
    figures = clock.figures_from(data, VDD)
    assert figures["ckd_high_error_ps"] == pytest.approx(high_error * 1e12, abs=0.1)
    assert figures["ckdb_spacing_error_ps"] == pytest.approx(lag_error * 1e12, abs=0.1)
    assert figures["duty_error_ps"] == pytest.approx(worst, abs=0.1)


def test_missing_vector_fails():
    data = clock_data(latency=150e-12)
    del data["v(xrx.ckdb)"]
    with pytest.raises(sdelay.MeasureError):
        clock.figures_from(data, VDD)


def test_stopped_clock_fails():
    data = clock_data(latency=150e-12)
    data["v(xrx.ckd)"] = np.zeros_like(data["time"])
    with pytest.raises(sdelay.MeasureError):
        clock.figures_from(data, VDD)


def calibration_data(decide_even=True, decide_odd=True, divide=8):
    """Calibration-state waveforms: a running clock, a divided word clock and latch nodes that split or not."""
    data = clock_data(latency=150e-12)
    time = data["time"]
    ckd = data["v(xrx.ckd)"]
    word = divide * PERIOD
    data["v(ck1)"] = VDD * ((time > 0.3e-9) & ((time - 0.3e-9) % word < word / 2))
    for side, clock_node, decides in (("e", "v(xrx.ckd)", decide_even), ("o", "v(xrx.ckdb)", decide_odd)):
        high = data[clock_node] > VDD / 2
        data[f"v(xrx.xcmp{side}.dp)"] = np.full_like(time, VDD)
        data[f"v(xrx.xcmp{side}.dn)"] = np.where(high & decides, 0.05, VDD)
    return data


def test_calibration_state_known_answers():
    print("calibration state: swing, eight ckd periods a word clock, every evaluation decided")
    figures = clock.calibration_figures(calibration_data(), VDD)
    assert figures["cal_swing_pct"] == pytest.approx(94.3, abs=0.2)
    assert figures["cal_ck1_ckd_periods"] == 8
    assert figures["cal_even_decisions"] == figures["cal_even_evaluations"] > 0
    assert figures["cal_odd_decisions"] == figures["cal_odd_evaluations"] > 0


@pytest.mark.parametrize("even, odd", [(True, False), (False, True)])
def test_calibration_state_counts_each_side_on_its_own(even, odd):
    print(f"calibration state with only the {'even' if even else 'odd'} comparator deciding")
    figures = clock.calibration_figures(calibration_data(decide_even=even, decide_odd=odd), VDD)
    assert (figures["cal_even_decisions"] > 0) == even
    assert (figures["cal_odd_decisions"] > 0) == odd


def test_calibration_state_divide_by_four_shows():
    print("a word clock at four ckd periods is reported as such")
    figures = clock.calibration_figures(calibration_data(divide=4), VDD)
    assert figures["cal_ck1_ckd_periods"] == 4


def test_calibration_state_without_word_clock_fails():
    print("a divider that never toggles stops the bench")
    data = calibration_data()
    data["v(ck1)"] = np.zeros_like(data["time"])
    with pytest.raises(sdelay.MeasureError):
        clock.calibration_figures(data, VDD)
    del data["v(ck1)"]
    with pytest.raises(sdelay.MeasureError):
        clock.calibration_figures(data, VDD)
