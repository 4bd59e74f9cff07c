"""Model against transistor agreement"""

import pytest

from farpel import bench, sim


def test_error_is_a_share_of_the_transistor_figure():
    assert bench.error_pct(600.0, 500.0) == pytest.approx(20.0)
    assert bench.error_pct(400.0, 500.0) == pytest.approx(20.0)


def test_error_is_not_symmetric_in_its_arguments():
    assert bench.error_pct(500.0, 250.0) == pytest.approx(100.0)
    assert bench.error_pct(250.0, 500.0) == pytest.approx(50.0)


def test_closed_transistor_eye_counts_as_far_off():
    assert bench.error_pct(640.0, -537.0) == pytest.approx((640.0 + 537.0) / 537.0 * 100.0)


def test_zero_transistor_figure_fails():
    with pytest.raises(sim.SimError):
        bench.error_pct(100.0, 0.0)


def test_lane0_codes_need_every_code():
    result = {"lanes": [{"pw_code": 23, "phase_code": 41, "trim_even": 31, "trim_odd": 30}]}
    assert bench.lane0_codes(result) == {"pw_code": 23, "phase_code": 41, "trim_even": 31, "trim_odd": 30}
    with pytest.raises(KeyError):
        bench.lane0_codes({"lanes": [{"pw_code": 23}]})
