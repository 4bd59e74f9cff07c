"""Tests of the crossed-corner reader and checks"""

import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossed_corners.py"
spec = importlib.util.spec_from_file_location("crossed_corners", SCRIPT)
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

CLKDIV_GOOD = {
    "ck4_period_ps": 250.1,
    "ck2_period_ps": 499.8,
    "ck1_high_time_ps": 500.3,
    "reset_hold_max_v": 0.0002,
    "reset_hold_max_v_2": 0.0001,
    "reset_hold_max_v_3": 0.0001,
    "reset_hold_random_copies_max_v": 0.0001,
    "random_copies_max_edge_offset_ps": 0.01,
}


# log reading

def test_reads_measures_and_echoes():
    log = "\n".join([
        "zin_low_ohm         =  9.44149e+01",
        "zs_pp               =  9.464347e-03 from=  4.000000e-10 to=  6.000000e-10",
        "tpd_rise            =  1.5e-11 targ=  3.0e-10 trig=  2.85e-10",
        "ck4_rise_ps = 20.3 ck4b_fall_ps = 21.1 ck4_fall_ps = 20.8 ck4b_rise_ps = 20.2",
        "reset_hold_max_v = 0.000119099 1.68811E-05 0.35",
        "d_5 = 12.5 ps   ckdb skew 1.5 ps",
        "bit_errors = 0",
        "bit_errors = 3",
    ])
    figures, failed = crossed.read_figures(log)
    assert failed == []
    assert figures["zin_low_ohm"] == pytest.approx(94.4149)
    assert figures["zs_pp"] == pytest.approx(9.464347e-3)
    assert figures["tpd_rise"] == pytest.approx(1.5e-11)
    assert figures["ck4b_fall_ps"] == pytest.approx(21.1)
    assert figures["ck4b_rise_ps"] == pytest.approx(20.2)
    assert figures["bit_errors"] == 3
    assert figures["reset_hold_max_v"] == pytest.approx(1.19099e-4)
    assert figures["reset_hold_max_v_2"] == pytest.approx(1.68811e-5)
    assert figures["reset_hold_max_v_3"] == pytest.approx(0.35)
    assert figures["d_5"] == 12.5 and "d_5_2" not in figures
    assert "from" not in figures and "targ" not in figures


def test_failed_measure_is_listed_and_not_kept():
    figures, failed = crossed.read_figures("tpd_rise = 1.5e-11\ntpd_fall = failed\n")
    assert failed == ["tpd_fall"]
    assert figures == {"tpd_rise": 1.5e-11}


def test_echoed_failed_measure_is_listed_by_name():
    log = " meas tran tdf when v(ckd)=3.325000e-01 fall=2.260000e+02 failed!\nrange_ps = 217.2\n"
    figures, failed = crossed.read_figures(log)
    assert failed == ["tdf"]
    assert figures == {"range_ps": 217.2}


def test_nan_figure_is_listed():
    figures, failed = crossed.read_figures("skew_ps = nan\nrange_ps = 70.1\n")
    assert failed == ["skew_ps"]
    assert "skew_ps" not in figures


def test_garbled_log_gives_no_figures_and_fails():
    figures, failed = crossed.read_figures("Simulation interrupted\n\x00\x17garbage =\n")
    assert figures == {}
    misses = crossed.judge("tx_ser16", figures)
    assert len(misses) == 2
    assert all("missing" in miss for miss in misses)


# checks

def test_clkdiv_passes_and_catches_half_rate():
    assert crossed.judge("tx_clkdiv", CLKDIV_GOOD) == []
    assert crossed.judge("tx_clkdiv", dict(CLKDIV_GOOD, ck1_high_time_ps=493.0)) == []
    wrong = dict(CLKDIV_GOOD, ck4_period_ps=500.0)
    assert crossed.judge("tx_clkdiv", wrong) == ["ck4 period 250 +-10 ps"]
    wrong = dict(CLKDIV_GOOD, ck1_high_time_ps=375.0)
    assert crossed.judge("tx_clkdiv", wrong) == ["ck1 high 500 +-10 ps"]


@pytest.mark.parametrize("ck4, ck1, copies", [(0.4, 0.0001, 0.0001), (0.0001, 0.4, 0.0001),
                                             (0.0001, 0.0001, 0.4)])
def test_clkdiv_reset_takes_worst_in_every_order(ck4, ck1, copies):
    figures = dict(CLKDIV_GOOD, reset_hold_max_v=ck4, reset_hold_max_v_3=ck1,
                   reset_hold_random_copies_max_v=copies)
    assert crossed.judge("rx_clkdiv", figures) == ["reset holds outputs below 0.1 V"]


def test_missing_figure_fails():
    figures = dict(CLKDIV_GOOD)
    del figures["ck2_period_ps"]
    misses = crossed.judge("tx_clkdiv", figures)
    assert misses == ["ck2 period 500 +-10 ps (ck2_period_ps missing)"]


def test_bit_errors_fail():
    assert crossed.judge("rx_demux8", {"words_checked": 21, "bit_errors": 0}) == []
    assert crossed.judge("rx_demux8", {"words_checked": 21, "bit_errors": 1}) == ["no bit errors"]
    assert crossed.judge("rx_demux8", {"words_checked": 10, "bit_errors": 0}) == ["21 words checked"]


def test_monotonic_either_sign():
    assert crossed.monotonic([-60.0, -30.0, -1.0, 0.5, 2.0])
    assert crossed.monotonic([2.0, 0.5, -1.0, -30.0])
    assert not crossed.monotonic([-60.0, -30.0, -31.0, 2.0])
    assert not crossed.monotonic([1.0, 1.0, 2.0])


@pytest.mark.parametrize("tap8, ckd", [(-6.0, 0.1), (0.1, 6.0)])
def test_clock_duty_takes_worst_magnitude(tap8, ckd):
    figures = {"swing_pct": 99.0, "low_swing_pct": 98.0, "duty_tap8_ps": tap8,
               "duty_ckd_ps": ckd, "low_duty_tap8_ps": 0.2}
    assert crossed.judge("clk_rx_amp", figures) == ["duty within 5 ps at tap 8 and ckd"]


# calibration short

def test_short_from_pad_difference():
    # 94.4 ohm of termination in parallel with 322 ohm, between pads pulled 0.2 V apart through 2 kohm
    figures = {"pad_diff_cal": 7.044944e-3, "pad_diff_nocal": 9.014690e-3}
    assert crossed.short_ohm(figures) == pytest.approx(322, rel=0.01)


def test_short_missing_or_reversed():
    assert math.isinf(crossed.short_ohm({"pad_diff_cal": 9.0e-3, "pad_diff_nocal": 7.0e-3}))
    with pytest.raises(KeyError):
        crossed.short_ohm({"pad_diff_cal": 7.0e-3})


# deck header

def test_header_has_the_crossing(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = crossed.header_text("ff_0p665v_105c")
    lines = text.splitlines()
    assert lines[0] == "* ff_0p665v_105c"
    assert lines[1].endswith("7nm_FF.pm")
    assert ".temp 105" in lines
    assert ".param vdd=0.665" in lines
    assert ".param rspread=0.8" in lines and ".param cspread=0.8" in lines
    text = crossed.header_text("ss_0p665v_105c_rc0p8")
    assert "7nm_SS.pm" in text and ".param cspread=0.8" in text and ".temp 105" in text
