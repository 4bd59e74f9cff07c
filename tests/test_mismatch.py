"""Tests of the short mismatch run"""

import re

import numpy as np
import pytest

from farpel import lane, mismatch

VDD = 0.7
PERIOD = mismatch.PERIOD


def search_waves(threshold, first=mismatch.FIRST_STEP_V, decisions=mismatch.DECISIONS, q_level=None, steps=None):
    """Input and q of an ideal comparator under the search.

    q_level sets q's high level; steps, if given, are the inputs tested and the decisions
    taken, as (input, high) pairs, in place of the ideal search.
    """
    time = np.arange(0.0, mismatch.stop_time(decisions) + 5e-12, 0.5e-12)
    acc = np.zeros_like(time)
    q = np.zeros_like(time)
    level = 0.0
    for index, period in enumerate(range(mismatch.SETTLE_PERIODS, mismatch.SETTLE_PERIODS + decisions)):
        start = period * PERIOD
        if steps is None:
            high = level > threshold
        else:
            level, high = steps[index]
            acc[time >= start - PERIOD + sum(mismatch.WINDOW) / 2] = level
        q[time >= start + 60e-12] = (q_level or VDD) if high else 0.0
        level -= first * 0.5 ** index * (1.0 if high else -1.0)
        if steps is None:
            acc[time >= start + sum(mismatch.WINDOW) / 2] = level
    return time, acc, q


def test_search_range_and_resolution():
    print("six decisions from 16 mV reach 31 mV and end within 0.5 mV")
    assert mismatch.reach(16e-3, 6) == pytest.approx(31e-3)
    assert mismatch.resolution(16e-3, 6) == pytest.approx(0.5e-3)
    # the reach must cover 4 sigma of the slow corner's offset plus a matched threshold near the middle
    assert mismatch.reach() > 4 * 6.3e-3 + 3e-3
    assert mismatch.resolution() <= 0.5e-3


def test_search_finds_known_thresholds():
    print("ideal comparators at thresholds across the range")
    for threshold in (0.3e-3, -0.3e-3, 2.26e-3, -7.9e-3, 15.1e-3, -22.4e-3, 30.7e-3, -30.7e-3):
        time, acc, q = search_waves(threshold)
        found, half, decided = mismatch.search_result(time, acc, q, VDD)
        assert abs(found - threshold) <= half + 1e-12
        assert half == pytest.approx(mismatch.resolution())
        assert decided[0] == int(threshold < 0)


def test_saturated_search_fails():
    print("thresholds beyond the 31.5 mV reach leave every decision one way")
    for threshold in (31.6e-3, -31.6e-3, 60e-3):
        time, acc, q = search_waves(threshold)
        with pytest.raises(mismatch.MismatchError, match="reach"):
            mismatch.search_result(time, acc, q, VDD)


def test_unresolved_or_inconsistent_decisions_fail():
    print("a decision away from the rails, a decision against the others, a short run")
    time, acc, q = search_waves(2e-3, q_level=0.45)
    with pytest.raises(mismatch.MismatchError, match="rail"):
        mismatch.search_result(time, acc, q, VDD)
    # low at 4 mV but high at 2 mV, as a search whose steps overshoot could give
    steps = [(0.0, False), (16e-3, True), (8e-3, True), (4e-3, False), (2e-3, True), (3e-3, True)]
    time, acc, q = search_waves(None, decisions=len(steps), steps=steps)
    with pytest.raises(mismatch.MismatchError, match="decided low"):
        mismatch.search_result(time, acc, q, VDD, decisions=len(steps))
    # a first step too long by a quarter, which the later steps can't make up, for a threshold at -3 mV
    steps = [(0.0, True), (-20e-3, False), (-12e-3, False), (-8e-3, False), (-6e-3, False), (-5e-3, False)]
    time, acc, q = search_waves(None, decisions=len(steps), steps=steps)
    with pytest.raises(mismatch.MismatchError, match="closed"):
        mismatch.search_result(time, acc, q, VDD, decisions=len(steps))
    time, acc, q = search_waves(2e-3)
    keep = time < mismatch.stop_time() - 20e-12
    with pytest.raises(mismatch.MismatchError, match="ended"):
        mismatch.search_result(time[keep], acc[keep], q[keep], VDD)


def test_bracket_takes_the_nearest_inputs_either_order():
    print("highest input decided low, lowest decided high")
    inputs = [0.0, 16e-3, 8e-3, 4e-3, 2e-3, 3e-3]
    decided = [False, True, True, True, False, False]
    assert mismatch.bracket(inputs, decided) == (3e-3, 4e-3)
    assert mismatch.bracket(inputs[::-1], decided[::-1]) == (3e-3, 4e-3)
    assert mismatch.bracket([1e-3, 2e-3], [True, True]) == (None, 1e-3)
    assert mismatch.bracket([1e-3, 2e-3], [False, False]) == (2e-3, None)


def raw_of(thresholds, terms, seeds=(1, 2)):
    """A run's vectors for comparators at the given thresholds and terminations at the given outputs."""
    data = {}
    for name, _, _ in mismatch.copy_names(seeds):
        time, acc, q = search_waves(thresholds[name])
        data["time"] = time
        data[f"v(acc_{name})"] = acc
        data[f"v(q_{name})"] = q
    for name, _ in mismatch.term_names(seeds):
        data[f"v(tp_{name})"] = np.full_like(data["time"], VDD / 2 + terms[name] / 2)
        data[f"v(tn_{name})"] = np.full_like(data["time"], VDD / 2 - terms[name] / 2)
    return data


def test_results_from_a_synthetic_run():
    print("thresholds and termination outputs of two seeds and the matched copies")
    thresholds = {"m31": -1.7e-3, "m32": 0.6e-3, "s1c31": 4.3e-3, "s1c32": 9.2e-3, "s2c31": -6.2e-3, "s2c32": -3.1e-3}
    terms = {"m": 0.0, "s1": 1.5e-3, "s2": -2.5e-3}
    result = mismatch.from_raw(raw_of(thresholds, terms), VDD, seeds=(1, 2))
    half = mismatch.resolution()
    assert result["seeds"] == [1, 2]
    assert result["matched_threshold_v"]["31"] == pytest.approx(-1.7e-3, abs=half)
    assert result["matched_threshold_v"]["32"] == pytest.approx(0.6e-3, abs=half)
    assert result["threshold_v"]["31"] == pytest.approx([4.3e-3, -6.2e-3], abs=half)
    assert result["threshold_v"]["32"] == pytest.approx([9.2e-3, -3.1e-3], abs=half)
    assert result["term_v"] == pytest.approx([1.5e-3, -2.5e-3], abs=1e-9)
    assert result["matched_term_v"] == pytest.approx(0.0, abs=1e-9)


def test_a_missing_vector_or_a_moving_termination_fails():
    print("a run without one comparator's input, and a termination that does not rest")
    thresholds = {"m31": -1.7e-3, "m32": 0.6e-3, "s1c31": 4.3e-3, "s1c32": 9.2e-3, "s2c31": -6.2e-3, "s2c32": -3.1e-3}
    terms = {"m": 0.0, "s1": 1.5e-3, "s2": -2.5e-3}
    data = raw_of(thresholds, terms)
    del data["v(acc_s2c32)"]
    with pytest.raises(mismatch.MismatchError, match="acc_s2c32"):
        mismatch.from_raw(data, VDD, seeds=(1, 2))
    data = raw_of(thresholds, terms)
    data["v(tp_s1)"] = data["v(tp_s1)"] + 1e-3 * np.sin(data["time"] / 20e-12)
    with pytest.raises(mismatch.MismatchError, match="termination s1"):
        mismatch.from_raw(data, VDD, seeds=(1, 2))
    thresholds["s1c31"] = 40e-3
    with pytest.raises(mismatch.MismatchError, match="s1c31"):
        mismatch.from_raw(raw_of(thresholds, terms), VDD, seeds=(1, 2))


def test_deck_holds_every_copy_once(tmp_path):
    print("the deck: matched and mismatched copies at codes 31 and 32, terminations at rest")
    netlist = lane.netlist_path(tmp_path)
    deck = mismatch.build_deck("header.spice", netlist, VDD, seeds=(1, 2, 3))
    comparators = re.findall(r"^X_(\S+) inp_\S+ inn_\S+ ck_\S+ ((?:\S+ ){6})q_\S+ qb_\S+ vdd 0 (\S+)$", deck, re.M)
    assert len(comparators) == 2 + 2 * 3
    pins = {31: "0 hi hi hi hi hi ", 32: "hi 0 0 0 0 0 "}
    for name, trim, cell in comparators:
        code = int(name[-2:])
        assert trim == pins[code]
        assert cell == ("rx_cmp" if name.startswith("m") else f"rx_cmp_s{name[1:name.index('c')]}e")
    for seed in (1, 2, 3):
        assert deck.count(f".subckt rx_cmp_s{seed}e ") == 1
        assert deck.count(f".subckt rx_term_s{seed} ") == 1
        assert re.search(rf"^Xterm_s{seed} pp_s{seed} pn_s{seed} term_en term_enb cal cal_b tp_s{seed} tn_s{seed} "
                         rf"vdd 0 rx_term_s{seed}$", deck, re.M)
        assert f"Rtp_s{seed} cm pp_s{seed} 183.0" in deck
    assert re.search(r"^Xterm_m pp_m pn_m .* rx_term$", deck, re.M)
    assert "Vcal cal 0 0" in deck and "Vten term_en 0 {vdd}" in deck
    assert ".options method=gear\n" in deck and "klu" not in deck
    assert deck.count(".tran ") == 1
    stop = float(re.search(r"^\.tran 2p (\S+) 0 (\S+) uic$", deck, re.M).group(1))
    assert stop == pytest.approx(mismatch.stop_time(), rel=1e-4)
