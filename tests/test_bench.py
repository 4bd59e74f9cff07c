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


def test_tables_are_measured_once_for_both_benches(tmp_path, monkeypatch):
    print("the second bench at a corner reads the tables the first one measured")
    calls = []

    def fake_measure(corner, workdir):
        calls.append(corner)
        return {"corner": corner, "vdd": 0.7}

    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench.tables, "measure", fake_measure)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    first, measured_first = bench.shared_tables("tt_0p70v_25c", tmp_path / "model")
    second, measured_second = bench.shared_tables("tt_0p70v_25c", tmp_path / "lane")
    assert calls == ["tt_0p70v_25c"]
    assert (measured_first, measured_second) == (True, False)
    assert second == first

    # another corner is measured on its own
    bench.shared_tables("ss_0p665v_105c", tmp_path / "other")
    assert calls == ["tt_0p70v_25c", "ss_0p665v_105c"]
