"""Margin scan comparison"""

import json
from pathlib import Path

import numpy as np
import pytest

from farpel import model, scan, wakeup
from farpel.wakeup import TABLES

STEP_V = 2e-3
TRIM = 24
START = 30


def synthetic_eye():
    """An eye that closes 12 phases either side of START, 40 mV a phase, on a uniform 2 mV code axis.

    Its centre lies half a code above TRIM, so that every end falls midway between two codes,
    where a faultless scan lands exactly half a code inward.
    """
    thresholds = [(code - 32) * STEP_V for code in range(64)]
    rows = []
    for phase in range(64):
        half = max(0.0, 0.040 * (12 - abs(phase - START)))
        centre = (TRIM + 0.5 - 32) * STEP_V
        rows.append({"low_v": centre - half / 2, "high_v": centre + half / 2})
    return {
        "lane": 1, "side": "even", "resolution_v": 0.0,
        "trims": {"even": TRIM, "odd": TRIM},
        "thresholds_v": {"even": thresholds, "odd": thresholds},
        "delays_s": {"even": [phase * 2e-12 for phase in range(64)], "odd": [phase * 2e-12 for phase in range(64)]},
        "rows": {"even": rows, "odd": rows},
    }


def scan_of(eye, mirror=False, run=None):
    """The scan that the logic would report on the synthetic eye, optionally with its code axis reversed."""
    first, last = run or scan.model_run(eye, START)
    rows = {}
    for phase in range(first, last + 1):
        band = scan.model_band(eye, "even", phase)
        low, high = band
        if mirror:
            low, high = 63 - high, 63 - low
        rows[phase] = {"kind": scan.ROW_SEARCHED, "low": low, "high": high}
    return {"lane": 1, "side": 0, "phase": START, "trim": TRIM, "run_first": first, "run_last": last,
            "refused": False, "empty": False, "rows": rows}


def test_a_scan_that_matches_the_model_agrees():
    eye = synthetic_eye()
    figures = scan.compare(scan_of(eye), eye)
    assert figures["width_error_pct"] == pytest.approx(0.0)
    assert figures["height_error_pct"] == pytest.approx(0.0)
    assert figures["height_rows_lower"] > 0 and figures["height_rows_upper"] > 0


def test_a_reversed_code_axis_misses_on_the_band_ends():
    eye = synthetic_eye()
    figures = scan.compare(scan_of(eye, mirror=True), eye)
    assert figures["height_error_pct"] > 50


def test_a_short_run_misses_on_the_width():
    eye = synthetic_eye()
    first, last = scan.model_run(eye, START)
    figures = scan.compare(scan_of(eye, run=(first + 2, last)), eye)
    assert figures["width_error_pct"] == pytest.approx(2 / (last - first) * 100)


def test_a_full_range_scan_on_unclipped_model_ends_misses():
    print("a scan that reads 0 to 63 where the model's ends lie inside the range counts every such end")
    eye = synthetic_eye()
    result = scan_of(eye)
    for row in result["rows"].values():
        row["low"], row["high"] = 0, 63
    figures = scan.compare(result, eye)
    inside = [phase for phase in result["rows"] if scan.model_band(eye, "even", phase) != (0, 63)]
    assert figures["height_error_pct"] > 50
    assert figures["clipped_rows"] == len(result["rows"]) - len(inside)
    assert figures["height_ends"] == 2 * len(inside) - 2


def test_a_scan_clipped_where_the_model_is_clipped_gives_no_height():
    eye = synthetic_eye()
    result = scan_of(eye)
    result["rows"] = {phase: row for phase, row in result["rows"].items() if (row["low"], row["high"]) == (0, 63)}
    assert len(result["rows"]) > 10
    figures = scan.compare(result, eye)
    assert figures["height_error_pct"] is None and figures["height_ends"] == 0
    assert figures["clipped_rows"] == len(result["rows"]) and figures["clipped_ends"] == 2 * len(result["rows"])
    assert figures["band_height_mv"] is None


def test_one_code_of_common_offset_reads_twenty_percent():
    print("a trim axis one code off moves both ends of every row and reads 20 %, either way")
    eye = synthetic_eye()
    for shift in (1, -1):
        result = scan_of(eye)
        for row in result["rows"].values():
            row["low"], row["high"] = min(max(row["low"] + shift, 0), 63), min(max(row["high"] + shift, 0), 63)
        figures = scan.compare(result, eye)
        assert figures["height_error_pct"] == pytest.approx(20.0)


def test_a_band_wider_at_both_ends_shows_in_the_band_height():
    print("ends moved apart cancel in the height error, and the band height grows by their sum")
    eye = synthetic_eye()
    correct = scan.compare(scan_of(eye), eye)
    result = scan_of(eye)
    for row in result["rows"].values():
        if 0 < row["low"] and row["high"] < 63:
            row["low"], row["high"] = row["low"] - 1, row["high"] + 1
    figures = scan.compare(result, eye)
    assert figures["height_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert correct["band_height_mv"] == pytest.approx(correct["model_band_height_mv"])
    assert figures["band_height_mv"] - correct["band_height_mv"] == pytest.approx(2 * STEP_V * 1e3)


def test_a_row_where_the_model_has_no_band_misses_by_the_whole_band():
    eye = synthetic_eye()
    result = scan_of(eye)
    first = min(result["rows"])
    result["rows"] = {first - 1: {"kind": scan.ROW_SEARCHED, "low": 20, "high": 26}}
    figures = scan.compare(result, eye)
    assert scan.model_band(eye, "even", first - 1) is None
    assert figures["missed_rows"] == 1 and figures["height_ends"] == 2
    assert figures["height_error_pct"] == pytest.approx(7 / scan.HEIGHT_SCALE_CODES * 100)


def test_a_row_where_only_the_model_has_a_band_misses_by_the_model_band():
    print("a searched row that reads no band where the model has one misses by the model's whole band")
    eye = synthetic_eye()
    result = scan_of(eye)
    first = min(result["rows"])
    low, high = scan.model_band(eye, "even", first)
    assert 0 < low <= high < 63
    result["rows"] = {first: {"kind": scan.ROW_SEARCHED, "low": 40, "high": 39}}
    figures = scan.compare(result, eye)
    assert figures["missed_rows"] == 1 and figures["height_ends"] == 2
    assert figures["height_error_pct"] == pytest.approx((high - low + 1) / scan.HEIGHT_SCALE_CODES * 100)

    # a row where neither has a band is left out
    result["rows"] = {first - 1: {"kind": scan.ROW_SEARCHED, "low": 40, "high": 39}}
    figures = scan.compare(result, eye)
    assert figures["missed_rows"] == 0 and figures["height_ends"] == 0 and figures["height_error_pct"] is None


def test_a_garbled_scan_fails():
    eye = synthetic_eye()
    result = scan_of(eye)
    del next(iter(result["rows"].values()))["high"]
    with pytest.raises(KeyError):
        scan.compare(result, eye)
    result = scan_of(eye)
    result["side"] = 2
    with pytest.raises(IndexError):
        scan.compare(result, eye)


def test_the_model_eye_at_tt_is_wider_than_the_trim_range_at_its_centre():
    tables = json.loads((TABLES / "tt_0p70v_25c.json").read_text())
    link = model.Link(tables, seed=1)
    eye = scan.model_eye(link, 0, "even", [15] * 8, [32] * 8, [32] * 8, 50)
    run = scan.model_run(eye, 50)
    assert run is not None and run[0] < 50 < run[1]
    centre = (run[0] + run[1]) // 2
    assert scan.model_band(eye, "even", centre) == (0, 63)
    edges = [scan.model_band(eye, "even", phase) for phase in (run[0], run[1])]
    assert all(band is not None and band != (0, 63) for band in edges)
    opening = [row["high_v"] - row["low_v"] for row in eye["rows"]["even"]]
    assert np.argmax(opening[run[0]:run[1] + 1]) + run[0] == pytest.approx(centre, abs=3)


# scans on the model's eye of the committed tables

CASES = Path(__file__).resolve().parent / "cases"
FLANK_ROWS = 16


def recorded(corner):
    return json.loads((CASES / "scans" / f"{corner}.json").read_text())


def recorded_eyes(corner):
    """Lane 1's eyes on the committed tables with the recorded link and words, and the recorded scans."""
    record = recorded(corner)
    tables = json.loads((CASES / "tables" / f"{corner}.json").read_text())
    assert record["tables_digest"] == tables["source_digest"], f"{corner}: the scans were recorded on other tables"
    link = model.Link(tables, seed=record["seed"], lane_params=record["lane_params"])
    lanes = record["lanes"]
    eyes = {}
    for scanned in record["scans"]:
        side = scan.SIDES[scanned["side"]]
        eyes[side] = scan.model_eye(link, scanned["lane"], side, [lane["pw_code"] for lane in lanes],
                                    [lane["trim_even"] for lane in lanes], [lane["trim_odd"] for lane in lanes],
                                    scanned["phase"], words=record["words"])
    return record, eyes


@pytest.fixture(scope="module", params=wakeup.CORNERS)
def corner_eyes(request):
    return request.param, *recorded_eyes(request.param)


def faultless_scan(eye, side, start):
    """The scan that margin_scan.sv makes on the model's eye: the run, then each flank's bands inward."""
    trim = eye["trims"][side]
    first, last = scan.model_run(eye, start)
    rows = {phase: {"kind": 2, "low": trim, "high": trim} for phase in range(first, last + 1)}
    for edge in (first - 1, last + 1):
        if 0 <= edge < scan.PHASES:
            rows[edge] = {"kind": 1, "low": trim, "high": trim}
    for upper in (False, True):
        phase = last if upper else first
        for _ in range(FLANK_ROWS):
            if upper and rows[phase]["kind"] == scan.ROW_SEARCHED:
                break
            low, high = scan.model_band(eye, side, phase)
            rows[phase] = {"kind": scan.ROW_SEARCHED, "low": low, "high": high}
            if (low, high) == (0, scan.CODES - 1) or phase == start:
                break
            phase += -1 if upper else 1
    return {"lane": eye["lane"], "side": scan.SIDES.index(side), "phase": start, "trim": trim,
            "run_first": first, "run_last": last, "refused": 0, "empty": 0, "rows": rows}


def with_ends(result, change):
    """A copy of the scan with every searched row's (low, high) passed through change."""
    rows = {}
    for phase, row in result["rows"].items():
        rows[phase] = dict(row)
        if row["kind"] == scan.ROW_SEARCHED:
            rows[phase]["low"], rows[phase]["high"] = change(row["low"], row["high"])
    return {**result, "rows": rows}


def clip(code):
    return min(max(code, 0), scan.CODES - 1)


def moved_eye(eye, side, seed):
    """A copy of the eye whose every opening edge moves by its own random part of a code."""
    draw = np.random.default_rng(seed)
    step = float(np.median(np.diff(eye["thresholds_v"][side])))
    moved = json.loads(json.dumps(eye))
    for row in moved["rows"][side]:
        row["low_v"] += float(draw.uniform(-0.5, 0.5)) * step
        row["high_v"] += float(draw.uniform(-0.5, 0.5)) * step
    return moved


FAULTS = {
    "every lower end at 0": lambda low, high: (0, high),
    "every upper end at 63": lambda low, high: (low, 63),
    "axis shifted two codes up": lambda low, high: (clip(low + 2), clip(high + 2)),
    "axis shifted two codes down": lambda low, high: (clip(low - 2), clip(high - 2)),
    "axis reversed": lambda low, high: (63 - high, 63 - low),
}


def test_a_wrong_scan_misses_on_the_committed_tables(corner_eyes):
    corner, record, eyes = corner_eyes
    for side, eye in eyes.items():
        start = record["scans"][scan.SIDES.index(side)]["phase"]
        correct = faultless_scan(eye, side, start)
        for name, change in FAULTS.items():
            figures = scan.compare(with_ends(correct, change), eye)
            print(f"{corner} {side}, {name}: {figures['height_error_pct']:.1f} % on {figures['height_ends']} ends")
            assert figures["height_error_pct"] > 20, f"{corner} {side}: {name}"
            if "shifted" in name:
                assert figures["height_error_pct"] == pytest.approx(40, abs=10), f"{corner} {side}: {name}"


def test_a_faultless_scan_with_ends_anywhere_within_a_code_agrees(corner_eyes):
    corner, record, eyes = corner_eyes
    for side, eye in eyes.items():
        start = record["scans"][scan.SIDES.index(side)]["phase"]
        for seed in range(6):
            moved = moved_eye(eye, side, seed)
            figures = scan.compare(faultless_scan(moved, side, start), moved)
            print(f"{corner} {side}, seed {seed}: {figures['height_error_pct']:.1f} % on {figures['height_ends']} ends")
            assert figures["height_ends"] >= 4
            assert figures["height_error_pct"] <= 10 + 1e-3
            assert figures["width_error_pct"] == pytest.approx(0.0)


def test_the_logic_scans_agree_on_the_committed_tables(corner_eyes):
    corner, record, eyes = corner_eyes
    assert sorted(scanned["side"] for scanned in record["scans"]) == [0, 1]
    for scanned in record["scans"]:
        side = scan.SIDES[scanned["side"]]
        assert scanned["done"] == 1 and scanned["refused"] == 0 and scanned["empty"] == 0
        assert scanned["trim"] == record["lanes"][scanned["lane"]][f"trim_{side}"]
        figures = scan.compare(scanned, eyes[side])
        print(f"{corner} {side}: width {figures['width_error_pct']:.1f} %, height {figures['height_error_pct']:.1f} % "
              f"on {figures['height_ends']} ends, band {figures['band_height_mv']:.1f} mV "
              f"against {figures['model_band_height_mv']:.1f} mV")
        assert figures["height_ends"] >= 4
        assert figures["width_error_pct"] <= 20 and figures["height_error_pct"] <= 20
