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


def scanned(side, width, height, clipped=0):
    """A margin scan of lane 1 as the wake-up runner returns it, with its comparison's figures."""
    return {"lane": 1, "side": side, "phase": 23, "trim": 23 + 16 * side, "run_first": 12, "run_last": 34,
            "clocks": 3000, "refused": 0, "empty": 0,
            "figures": {"height_rows_lower": 2, "height_rows_upper": 2, "height_ends": 6, "clipped_ends": 2,
                        "clipped_rows": clipped, "missed_rows": 0, "band_height_mv": 41.5,
                        "model_band_height_mv": 43.0, "width_error_pct": width, "height_error_pct": height}}


def test_every_bench_measures_its_own_tables(tmp_path, monkeypatch):
    print("two benches at one corner each measure the tables in their own folder")
    calls = []

    def fake_measure(corner, workdir):
        calls.append((corner, workdir))
        return {"corner": corner, "cpu_seconds": {"term": 1.5}}

    scans = []

    def fake_wakeup(table, workdir, seed, scan=False):
        scans.append(scan)
        result = {"training_time_us": 6.0, "lanes_trained": 8,
                  "lanes": [{"pw_code": 15, "phase_code": 41, "trim_even": 31, "trim_odd": 30}]}
        if scan:
            result["scans"] = [scanned(0, width=1.25, height=None, clipped=6),
                               scanned(1, width=0.5, height=3.0, clipped=0)]
        return result

    monkeypatch.setattr(bench.tables, "measure", fake_measure)
    monkeypatch.setattr(bench.wakeup, "run", fake_wakeup)
    monkeypatch.setattr(bench.model, "timing_margin_ui", lambda table, code: 0.5)
    for name in ("model", "lane"):
        (tmp_path / name).mkdir()
        _, _, figures = bench.run_model("tt_0p70v_25c", tmp_path / name, scan=name == "model")
        assert figures["tables_term_cpu_seconds"] == 1.5
        if name == "model":
            print("the model bench prints the scan's width and leaves out a height that every clipped row denies")
            assert figures["scan_width_error_pct"] == 1.25
            assert "scan_height_error_pct" not in figures and figures["scan_clipped_rows"] == 6
    assert scans == [True, False]
    assert calls == [("tt_0p70v_25c", tmp_path / "model" / "tables"), ("tt_0p70v_25c", tmp_path / "lane" / "tables")]
    assert not (tmp_path / "build").exists()


def test_wire2x_doubles_the_wire_loads_of_both_runs(tmp_path, monkeypatch):
    print("wire2x runs the lane and the offset copies with wirescale 2, the lane trapezoidal")
    seen = {}

    def fake_lane(corner, workdir, codes, keep_raw=True, wirescale=1, solver=bench.lane.GEAR):
        seen["lane"] = wirescale
        seen["solver"] = solver
        return {"eye_height_mv": 301.5, "eye_width_ui": 0.71, "bit_errors": 0, "bits_checked": 128,
                "cpu_seconds": 10.0}, {}

    def fake_offset(corner, workdir, wirescale=1):
        seen["offset"] = wirescale
        rows = [{"seed": seed, "side": side, "trim": trim, "residual_v": residual, "term_v": seed * 1e-3,
                 "range_error": False}
                for seed, side, trim, residual in ((1, "even", 30, -4e-3), (1, "odd", 33, 7e-3),
                                                   (2, "even", 31, 2e-3), (2, "odd", 32, -1e-3))]
        return {"rows": rows, "one_fin_v": [0.01, -0.02], "flicker": 0, "cpu_seconds": 5.0}

    monkeypatch.setattr(bench.lane, "run_lane", fake_lane)
    monkeypatch.setattr(bench.offset, "measure", fake_offset)
    figures = bench.run_wire2x("ss_0p665v_105c", tmp_path, {}, {"pw_code": 15})
    assert seen == {"lane": 2, "offset": 2, "solver": bench.lane.TRAP}
    assert figures["eye_height_mv"] == 301.5 and figures["eye_width_ui"] == 0.71
    assert figures["offset_residual_worst_mv"] == pytest.approx(7.0)
    assert (figures["offset_trim_min"], figures["offset_trim_max"]) == (30, 33)


def test_the_lane_bench_runs_its_transistor_lane_trapezoidal(tmp_path, monkeypatch):
    print("the lane bench's transistor lane runs trapezoidal at 1.5 ps, and the model error follows its eye")
    seen = {}

    def fake_lane(corner, workdir, codes, keep_raw=True, wirescale=1, solver=bench.lane.GEAR):
        seen["solver"], seen["wirescale"] = solver, wirescale
        return {"eye_height_mv": 500.0, "eye_width_ui": 0.8, "cpu_seconds": 10.0}, {
            "sent": [0, 1], "start": 0, "checked": 2, "aggressor_bits": None, "aggressor_delay_s": 0.0}

    monkeypatch.setattr(bench.lane, "run_lane", fake_lane)
    monkeypatch.setattr(bench.model, "eye", lambda *args, **kwargs: (0.45, 0.84))
    figures = bench.run_transistor_lane("tt_0p70v_25c", tmp_path, {}, {"pw_code": 15})
    assert seen == {"solver": bench.lane.TRAP, "wirescale": 1}
    assert figures["model_height_error_pct"] == pytest.approx(10.0)
    assert figures["model_width_error_pct"] == pytest.approx(5.0)


def test_a_wake_up_without_done_still_prints_its_lanes(tmp_path, monkeypatch):
    print("a wake-up that ends in error leaves no scan, and the model bench still prints lanes_trained")

    def fake_wakeup(table, workdir, seed, scan=False):
        return {"training_time_us": 9.5, "lanes_trained": 0, "scans": None,
                "lanes": [{"pw_code": 31, "phase_code": 12, "trim_even": 31, "trim_odd": 30}]}

    monkeypatch.setattr(bench.tables, "measure", lambda corner, workdir: {"corner": corner, "cpu_seconds": {}})
    monkeypatch.setattr(bench.wakeup, "run", fake_wakeup)
    monkeypatch.setattr(bench.model, "timing_margin_ui", lambda table, code: 0.1)
    _, _, figures = bench.run_model("tt_0p70v_25c", tmp_path, scan=True)
    assert figures["lanes_trained"] == 0
    assert not any(name.startswith("scan_") for name in figures)


def test_the_scan_rows_take_the_worse_comparator_in_either_order():
    print("the model bench prints the worse side of each scan row, names it, and keeps each side's own figures")
    for even, odd, worst in ((4.0, 12.5, 1), (12.5, 4.0, 0)):
        figures = bench.scan_figures([scanned(0, width=even / 2, height=even), scanned(1, width=odd / 2, height=odd)])
        assert figures["scan_height_error_pct"] == max(even, odd)
        assert figures["scan_width_error_pct"] == max(even, odd) / 2
        assert figures["scan_height_worst_odd"] == worst and figures["scan_width_worst_odd"] == worst
        assert figures["scan_even_height_error_pct"] == even and figures["scan_odd_height_error_pct"] == odd
        assert figures["scan_even_trim"] == 23 and figures["scan_odd_trim"] == 39


def test_a_scan_row_without_both_comparators_has_no_figure():
    print("a side without a height, or a missing side, leaves the row's figure out and names that side")
    figures = bench.scan_figures([scanned(0, width=2.0, height=3.0), scanned(1, width=2.5, height=None)])
    assert "scan_height_error_pct" not in figures and figures["scan_height_worst_odd"] == 1
    assert figures["scan_width_error_pct"] == 2.5 and "scan_odd_height_error_pct" not in figures
    figures = bench.scan_figures([scanned(1, width=2.0, height=3.0)])
    assert "scan_height_error_pct" not in figures and "scan_width_error_pct" not in figures
    assert figures["scan_height_worst_odd"] == 0


def test_a_garbled_scan_fails_the_scan_rows():
    print("a scan without its comparison, or with a side that does not exist, stops the scan figures")
    broken = scanned(1, width=2.0, height=3.0)
    del broken["figures"]
    with pytest.raises(KeyError):
        bench.scan_figures([scanned(0, width=2.0, height=3.0), broken])
    with pytest.raises(IndexError):
        bench.scan_figures([scanned(0, width=2.0, height=3.0), scanned(2, width=2.0, height=3.0)])
