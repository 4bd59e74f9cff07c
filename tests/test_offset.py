"""offset bench: mismatch draws, the offset_cal search and the printed figures"""

import numpy as np
import pytest

from farpel import offset

CELL = """.subckt pair a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=1  $ one fin
N2 b a vss vss nmos_lvt l=20n nfin=100  $ a hundred fins
C1 a vss {0.15f*cspread*wirescale}
.ends pair"""


def test_every_device_gets_its_own_draw():
    print("delvtrand on every device, sigma over the root of the fins")
    ones, hundreds = [], []
    for seed in range(400):
        text, shifts = offset.mismatched(CELL, f"pair_s{seed}", np.random.default_rng(seed))
        assert text.splitlines()[0].split()[1] == f"pair_s{seed}"
        assert text.splitlines()[-1] == f".ends pair_s{seed}"
        assert text.count("delvtrand=") == 2
        assert "C1 a vss" in text and "delvtrand" not in text.splitlines()[3]
        ones.append(shifts[0][2])
        hundreds.append(shifts[1][2])
    assert np.std(ones) == pytest.approx(15e-3, rel=0.1)
    assert np.std(hundreds) == pytest.approx(1.5e-3, rel=0.1)


def test_a_device_without_fins_fails():
    print("a device line without nfin")
    with pytest.raises(offset.OffsetError):
        offset.mismatched(CELL.replace(" nfin=100", ""), "pair_x", np.random.default_rng(1))


def test_seed_copies_are_fixed_and_distinct():
    print("fixed seeds give the same copies, other seeds other copies")
    text = CELL.replace("pair", "rx_term") + "\n" + CELL.replace("pair", "rx_cmp")
    first, first_shifts = offset.seed_cells(text, 3)
    again, again_shifts = offset.seed_cells(text, 3)
    other, other_shifts = offset.seed_cells(text, 4)
    assert first == again and first_shifts == again_shifts
    assert first_shifts != other_shifts
    assert [name for name in ("rx_term_s3", "rx_cmp_s3e", "rx_cmp_s3o") if f".subckt {name} " in first] == \
        ["rx_term_s3", "rx_cmp_s3e", "rx_cmp_s3o"]
    with pytest.raises(offset.OffsetError):
        offset.seed_cells(CELL.replace("pair", "rx_term"), 3)


def comparator(thresholds, level):
    """A trial on comparators whose thresholds are given for every code."""
    def decide(trims):
        return {key: level[key] > thresholds[key][code] for key, code in trims.items()}
    return decide


def test_search_finds_the_code_below_the_input():
    print("offset_cal search on monotonic thresholds, both signs")
    step = 2.3e-3
    keys = [(1, "even"), (1, "odd")]
    thresholds = {key: step * (np.arange(64) - 32) for key in keys}
    level = {(1, "even"): 10.1 * step, (1, "odd"): -7.4 * step}
    code, errors, history = offset.offset_cal(keys, comparator(thresholds, level))
    assert code == {(1, "even"): 42, (1, "odd"): 24}
    assert errors == {(1, "even"): False, (1, "odd"): False}
    assert [trim for trim, _ in history[1, "even"]] == [32, 48, 40, 44, 42, 43, 0, 63]


def test_search_flags_offsets_beyond_the_range():
    print("offset_cal search with the input above code 63 and below code 0")
    step = 2.3e-3
    keys = [(1, "even"), (2, "even")]
    thresholds = {key: step * (np.arange(64) - 32) for key in keys}
    level = {(1, "even"): 40 * step, (2, "even"): -40 * step}
    code, errors, _ = offset.offset_cal(keys, comparator(thresholds, level))
    assert code == {(1, "even"): 63, (2, "even"): 0}
    assert errors == {(1, "even"): True, (2, "even"): True}


def test_search_passes_a_reversal_at_the_final_code():
    print("offset_cal range test on a trim that falls from code 31 to 32")
    step = 2.3e-3
    key = (1, "odd")
    thresholds = step * (np.arange(64) - 32.0)
    thresholds[32:] -= 1.5 * step
    code, errors, _ = offset.offset_cal([key], comparator({key: thresholds}, {key: -1.2 * step}))
    assert code[key] == 32
    assert not errors[key]


def test_search_flags_a_stuck_comparator():
    print("offset_cal range test on comparators that never change their decision")
    keys = [(1, "even"), (1, "odd")]
    code, errors, _ = offset.offset_cal(keys, lambda trims: {(1, "even"): True, (1, "odd"): False})
    assert code == {(1, "even"): 63, (1, "odd"): 0}
    assert errors == {(1, "even"): True, (1, "odd"): True}


def rows(residuals, trims):
    return [{"seed": index // 2 + 1, "side": ("even", "odd")[index % 2], "trim": trim,
             "residual_v": value, "term_v": 1e-3 * index, "range_error": False}
            for index, (value, trim) in enumerate(zip(residuals, trims))]


def test_worst_residual_in_both_orders():
    print("worst residual by size, whichever sign and order")
    result = {"rows": rows([1e-3, -9e-3, 4e-3, 2e-3], [30, 33, 31, 35]), "one_fin_v": [15e-3, -15e-3], "flicker": 0}
    printed = offset.figures(result)
    assert printed["residual_worst_mv"] == pytest.approx(9.0)
    assert (printed["trim_min"], printed["trim_max"]) == (30, 35)
    assert printed["seeds"] == 2
    result["rows"] = rows([9e-3, -1e-3, 4e-3, -2e-3][::-1], [35, 31, 33, 30])
    assert offset.figures(result)["residual_worst_mv"] == pytest.approx(9.0)
    result["rows"] = result["rows"][:3]
    with pytest.raises(offset.OffsetError):
        offset.figures(result)


def test_edges_and_decisions_from_a_known_wave():
    print("rising edges and decisions read before the next evaluation")
    time = np.arange(0, 1e-9, 0.5e-12)
    clock = np.where((time % offset.PERIOD) < offset.PERIOD / 2, 0.7, 0.0)
    q = np.where(time > 300e-12, 0.7, 0.0)
    data = {"time": time, "v(cke_1)": clock, "v(qe_1)": q}
    results, edges = offset.decisions(data, 1, 1, "even", 0.7, 4)
    assert edges[0] == pytest.approx(offset.PERIOD, abs=1e-12)
    assert results == [False, True, True, True]
    with pytest.raises(offset.OffsetError):
        offset.decisions(data, 1, 1, "even", 0.7, 20)
