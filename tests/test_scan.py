"""Margin scan comparison"""

import json

import numpy as np
import pytest

from farpel import model, scan
from farpel.wakeup import TABLES

STEP_V = 2e-3
TRIM = 24
START = 30


def synthetic_eye():
    """An eye that closes 12 phases either side of START, 40 mV a phase, on a uniform 2 mV code axis."""
    thresholds = [(code - 32) * STEP_V for code in range(64)]
    rows = []
    for phase in range(64):
        half = max(0.0, 0.040 * (12 - abs(phase - START)))
        centre = (TRIM - 32) * STEP_V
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


def test_a_clipped_scan_gives_no_height():
    eye = synthetic_eye()
    result = scan_of(eye)
    for row in result["rows"].values():
        row["low"], row["high"] = 0, 63
    figures = scan.compare(result, eye)
    assert figures["height_error_pct"] is None
    assert figures["clipped_rows"] == len(result["rows"])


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
