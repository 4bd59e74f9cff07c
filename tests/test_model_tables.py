"""Tests of the block table measurements"""

import copy

import numpy as np
import pytest

from farpel import tables

UI = 62.5e-12
PERIOD = 2 * UI


def test_threshold_table_keeps_every_measured_code():
    print("trim table from single-bit codes and the carries")
    weights = [2.1e-3, 4.3e-3, 8.2e-3, 16.6e-3, 33.0e-3, 66.0e-3]
    base = -70e-3
    carry = {31: -1.5e-3, 32: 0.0, 33: 0.4e-3, 48: 0.2e-3, 63: 0.0}
    measured = {0: base}
    measured.update({1 << bit: base + weights[bit] for bit in range(6)})
    for code, error in carry.items():
        measured[code] = base + sum(weights[bit] for bit in range(6) if (code >> bit) & 1) + error
    table = tables.threshold_table(measured)
    assert len(table) == 64
    for code, value in measured.items():
        assert table[code] == pytest.approx(value, abs=1e-9)
    assert table[5] == pytest.approx(base + weights[0] + weights[2], abs=1e-9)
    assert np.all(np.diff(table) > 0)


def test_resolution_follows_the_regeneration_law():
    print("resolution from decision times")
    levels = 10e-3 * 2.0 ** (-np.arange(10) / 2)
    delays = 30e-12 - 4e-12 * np.log(levels / 1e-3)
    signs = np.where(np.arange(10) % 2 == 0, 1.0, -1.0)
    limit, tau, smallest = tables.resolution_limit(signs * levels, delays)
    assert tau == pytest.approx(4e-12, rel=1e-6)
    assert limit == pytest.approx(1e-3 * np.exp(-(UI - 30e-12) / 4e-12), rel=1e-6)
    assert smallest == pytest.approx(levels[-1])

    # the same points in the other order give the same answer
    again, _, _ = tables.resolution_limit(signs[::-1] * levels[::-1], delays[::-1])
    assert again == pytest.approx(limit, rel=1e-9)


def test_resolution_fails_without_enough_resolved_levels():
    print("resolution with too few decisions")
    with pytest.raises(tables.TableError):
        tables.resolution_limit(np.array([1e-3, 5e-4, 2e-4]), np.array([40e-12, np.inf, np.inf]))
    with pytest.raises(tables.TableError):
        tables.resolution_limit(np.array([4e-3, 2e-3, 1e-3]), np.array([50e-12, 40e-12, 30e-12]))


def test_pole_fit_finds_a_known_pole():
    print("output pole of a synthetic stage")
    time = np.arange(0.0, 300e-12, 0.25e-12)
    pads = np.where(time > 50e-12, 4e-3 * (1 - np.exp(-(time - 50e-12) / 6e-12)), 0.0)
    transfer_pad = np.linspace(-0.1, 0.1, 101)
    out = tables.lowpass(time, 5 * pads, 3e-12)
    tau, misfit = tables.fit_pole(time, pads, out, transfer_pad, 5 * transfer_pad)
    assert tau == pytest.approx(3e-12, abs=0.3e-12)
    assert misfit < 0.01
    slow = tables.lowpass(time, 5 * pads, 12e-12)
    assert tables.fit_pole(time, pads, slow, transfer_pad, 5 * transfer_pad)[0] == pytest.approx(12e-12, abs=0.3e-12)


def step_data(delay=80e-12, rise=30e-12, swing=0.5, skew=0.0):
    time = np.arange(0.0, tables.STEP_START + 2 * tables.STEP_LENGTH, 0.5e-12)
    up = tables.STEP_START + 6e-12
    down = tables.STEP_START + tables.STEP_LENGTH + 6e-12
    drive = 0.7 * (np.clip((time - up) / 5e-12, -1, 1) - np.clip((time - down) / 5e-12, -1, 1) - 1)

    def response(t):
        return np.where(t > 0, 1 - np.exp(-t / rise), 0.0)

    pads = -swing / 2 + swing * (response(time - up - delay) - response(time - down - delay - skew))
    return {"time": time, "v(inp)": drive / 2, "v(inn)": -drive / 2, "v(rxp)": pads / 2, "v(rxn)": -pads / 2,
            "v(tp)": 2 * pads, "v(tn)": 0 * pads}


def test_step_is_taken_from_the_driver_input_crossing():
    print("step response from a synthetic run")
    grid, steps = tables.step_from_raw(step_data(), "in")
    expected = np.where(grid > 80e-12, 0.5 * (1 - np.exp(-(grid - 80e-12) / 30e-12)), 0.0)
    assert np.max(np.abs(steps["pad"] - expected)) < 0.02
    assert np.max(np.abs(steps["out"] - 2 * expected)) < 0.04
    assert steps["pad_asymmetry"] < 1e-3
    assert steps["input_delay"] == pytest.approx(0.0, abs=1e-12)
    _, skewed = tables.step_from_raw(step_data(skew=5e-12), "in")
    assert skewed["pad_asymmetry"] > 0.02


def test_step_needs_one_edge_each_way():
    print("step run whose driver input never falls")
    data = step_data()
    data["v(inp)"] = np.abs(data["v(inp)"])
    data["v(inn)"] = -data["v(inp)"]
    with pytest.raises(tables.TableError):
        tables.step_from_raw(data, "in")


def aperture_data(flip, vdd=0.7):
    """Clock, input and q of both aperture copies for a comparator that samples `flip` after its clock."""
    plan = tables.timing_plan()
    time = np.arange(0.0, (len(plan) + 3) * PERIOD, 0.25e-12)
    data = {"time": time}
    for name, sign in (("up", 1.0), ("down", -1.0)):
        clock_wave = np.zeros_like(time)
        differential = np.full_like(time, -sign)
        q = np.zeros_like(time)
        for index, (offset, _) in enumerate(plan, start=1):
            edge = index * PERIOD + 25e-12 + tables.CLOCK_PIN_DELAY
            clock_wave[(time >= edge) & (time < edge + UI)] = vdd
            crossing = edge + offset
            differential[(time >= crossing) & (time < index * PERIOD + 100e-12)] = sign
            seen = offset < flip
            high = seen if sign > 0 else not seen
            if high:
                q[(time >= edge + 20e-12) & (time < edge + 100e-12)] = vdd
        data[f"v(ck_{name})"] = clock_wave
        data[f"v(inp_{name})"] = differential / 2
        data[f"v(inn_{name})"] = -differential / 2
        data[f"v(q_{name})"] = q
    return data


def test_aperture_finds_the_flip():
    print("aperture from synthetic decisions")
    for flip in (6.3e-12, -4.6e-12):
        aperture, _ = tables.aperture_from_raw(aperture_data(flip), 0.7)
        assert aperture == pytest.approx(flip, abs=0.7e-12)


def test_aperture_outside_the_sweep_fails():
    print("aperture beyond the swept offsets")
    with pytest.raises(tables.TableError):
        tables.aperture_from_raw(aperture_data(80e-12), 0.7)


def mismatch_result(offsets, carries, terms, matched=(-1.5e-3, 0.8e-3), term_matched=0.1e-3):
    """A mismatch run whose seeds have the given offsets at code 31, carry errors and termination offsets."""
    offsets, carries, terms = (np.asarray(values, dtype=float) for values in (offsets, carries, terms))
    at31 = matched[0] + offsets
    at32 = at31 + (matched[1] - matched[0]) + carries
    return {
        "seeds": list(range(1, len(offsets) + 1)),
        "matched_threshold_v": {"31": matched[0], "32": matched[1]},
        "threshold_v": {"31": at31.tolist(), "32": at32.tolist()},
        "matched_term_v": term_matched,
        "term_v": (term_matched + terms).tolist(),
    }


def test_offset_table_from_known_thresholds():
    print("offsets, carry errors and termination offsets against the matched copies of the same run")
    offsets = [3e-3, -1e-3, -5e-3]
    carries = [1.2e-3, -2.5e-3, 4e-3]
    terms = [2e-3, -0.5e-3, 1e-3]
    table = tables.offset_table(mismatch_result(offsets, carries, terms))
    assert table["seeds"] == 3
    assert table["cmp_offset_v"] == pytest.approx(offsets, abs=1e-12)
    assert table["carry_error_v"] == pytest.approx(carries, abs=1e-12)
    assert table["term_offset_v"] == pytest.approx(terms, abs=1e-12)
    # sample deviations over the seeds, worked by hand
    assert table["sigma_cmp_v"] == pytest.approx(4.0e-3, rel=1e-9)
    assert table["sigma_carry_v"] == pytest.approx(3.26036808e-3, rel=1e-6)
    assert table["sigma_term_v"] == pytest.approx(1.25830574e-3, rel=1e-6)
    assert table["matched_threshold_v"] == pytest.approx([-1.5e-3, 0.8e-3])


def test_offset_table_takes_each_seed_against_its_own_code():
    print("a seed with no offset but a carry error, and one with an offset but no carry error")
    table = tables.offset_table(mismatch_result([0.0, 4e-3], [3e-3, 0.0], [0.0, 0.0], matched=(-2e-3, 0.3e-3)))
    assert table["cmp_offset_v"] == pytest.approx([0.0, 4e-3], abs=1e-12)
    assert table["carry_error_v"] == pytest.approx([3e-3, 0.0], abs=1e-12)


def test_offset_table_picks_the_largest_carry_error_either_sign():
    print("the worst carry error is the largest in size, whichever its sign and place")
    for carries, worst in (([1e-3, -4.5e-3, 4e-3], -4.5e-3), ([1e-3, 4.5e-3, -4e-3], 4.5e-3),
                           ([-4e-3, 1e-3, 4.5e-3], 4.5e-3), ([4.5e-3, 1e-3, -4.6e-3], -4.6e-3)):
        table = tables.offset_table(mismatch_result([0.0, 1e-3, 2e-3], carries, [0.0, 1e-3, 0.0]))
        assert table["carry_worst_v"] == pytest.approx(worst, abs=1e-12)


def test_offset_table_refuses_a_short_or_garbled_run():
    print("missing, short and garbled mismatch results")
    good = mismatch_result([3e-3, -1e-3, -5e-3], [1.2e-3, -2.5e-3, 4e-3], [2e-3, -0.5e-3, 1e-3])
    tables.offset_table(good)
    broken = []
    for key in ("seeds", "matched_threshold_v", "threshold_v", "matched_term_v", "term_v"):
        result = copy.deepcopy(good)
        del result[key]
        broken.append(result)
    result = copy.deepcopy(good)
    del result["threshold_v"]["32"]
    broken.append(result)
    result = copy.deepcopy(good)
    result["threshold_v"]["31"] = result["threshold_v"]["31"][:2]
    broken.append(result)
    result = copy.deepcopy(good)
    result["term_v"] = ["2 mV"] * 3
    broken.append(result)
    result = copy.deepcopy(good)
    result["threshold_v"]["32"][1] = float("nan")
    broken.append(result)
    result = copy.deepcopy(good)
    result["matched_threshold_v"]["31"] = None
    broken.append(result)
    broken.append(mismatch_result([3e-3], [1e-3], [1e-3]))
    result = copy.deepcopy(good)
    result["seeds"] = [1, 1, 2]
    broken.append(result)
    broken.append({})
    for result in broken:
        with pytest.raises(tables.TableError):
            tables.offset_table(result)


def test_the_mismatch_run_replaces_the_offset_bench_in_the_tables():
    print("the tables run the mismatch deck, not the offset bench")
    assert "mismatch" in tables.WORKERS and "offset" not in tables.WORKERS
    assert len(set(tables.WORKERS)) == len(tables.WORKERS)


def test_source_impedance_from_a_current_step():
    print("far-end impedance from a synthetic current step")
    time = np.arange(0.0, tables.STEP_START + tables.STEP_LENGTH, 0.5e-12)
    start = tables.STEP_START + tables.SOURCE_EDGE / 2
    impedance = np.where(time > start, 300.0 * (1 - np.exp(-(time - start) / 80e-12)), 0.0)
    pads = 0.2 - tables.SOURCE_CURRENT * impedance
    grid, found = tables.source_from_raw({"time": time, "v(rxp)": pads / 2, "v(rxn)": -pads / 2})
    assert found[-1] == pytest.approx(300.0, rel=0.01)
    assert np.interp(80e-12, grid, found) == pytest.approx(300.0 * (1 - np.exp(-1)), rel=0.02)

    # a current drawn the wrong way round gives a negative impedance, which must fail
    with pytest.raises(tables.TableError):
        tables.source_from_raw({"time": time, "v(rxp)": -pads / 2, "v(rxn)": pads / 2})
