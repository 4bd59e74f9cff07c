"""offset bench: mismatch draws, the offset_cal search and the printed figures"""

import inspect
import tomllib

import numpy as np
import pytest

from farpel import offset, sim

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
        assert [(device, fins) for device, fins, _, _ in shifts] == [("N1", 1), ("N2", 100)]
        assert shifts[1][3] == 15e-3 / np.sqrt(100) * shifts[1][2]
        ones.append(shifts[0][3])
        hundreds.append(shifts[1][3])
    assert np.std(ones) == pytest.approx(15e-3, rel=0.1)
    assert np.std(hundreds) == pytest.approx(1.5e-3, rel=0.1)


def test_draws_keep_the_bits_of_a_normal_draw():
    print("delvtrand from the standard draw, bit for bit as Generator.normal gives it")
    for seed in range(50):
        _, shifts = offset.mismatched(CELL, "pair_x", np.random.default_rng(seed))
        reference = np.random.default_rng(seed)
        expected = [float(reference.normal(0.0, 15e-3 / np.sqrt(fins))) for fins in (1, 100)]
        assert [shift for _, _, _, shift in shifts] == expected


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


def measured(one_fin, fins=(1, 4, 24, 200), draws=(1.3, -0.7, 2.1, -0.55)):
    """Threshold rows whose shifts give the one-fin sigmas asked for, with delvtrand lowering the threshold."""
    return [{"fins": count, "draw": draw, "shift_v": -sigma * draw / np.sqrt(count), "precision_v": 1e-7}
            for sigma, count, draw in zip(one_fin, fins, draws)]


def test_worst_residual_in_both_orders():
    print("worst residual by size, whichever sign and order")
    result = {"rows": rows([1e-3, -9e-3, 4e-3, 2e-3], [30, 33, 31, 35]), "one_fin_v": [15e-3, -15e-3], "flicker": 0}
    printed = offset.figures(result)
    assert printed["residual_worst_mv"] == pytest.approx(9.0)
    assert (printed["trim_min"], printed["trim_max"]) == (30, 35)
    assert printed["seeds"] == 2
    assert "vt_sigma_1fin_mv" not in printed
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


# threshold sigma from the measured shifts

def sigma_row():
    """The limit row on the printed one-fin sigma."""
    with open(sim.LIMITS, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    found = [spec for spec in specs if spec["figure"] == "offset.vt_sigma_1fin_mv"]
    assert len(found) == 1
    return found[0]["min"], found[0]["max"]


def passes(value):
    low, high = sigma_row()
    return low <= value <= high


def test_sigma_known_answer():
    print("measured shifts scaled by the root of the fins give 15 mV")
    printed = offset.sigma_figures(measured([15e-3] * 4))
    assert printed == {"vt_sigma_1fin_mv": 15.0, "vt_sigma_1fin_spread_mv": 0.0,
                       "vt_sigma_1fin_resolution_mv": printed["vt_sigma_1fin_resolution_mv"], "vt_sigma_devices": 4}
    assert printed["vt_sigma_1fin_resolution_mv"] == pytest.approx(1e-4 * np.sqrt(200) / 0.55, abs=1e-4)
    assert passes(printed["vt_sigma_1fin_mv"])


def test_sigma_catches_shifts_divided_by_the_fins():
    print("shifts over the fin count instead of its root move the figure off the row")
    fins, draws = (1, 4, 24, 200), (1.3, -0.7, 2.1, -0.55)
    rows = [{"fins": count, "draw": draw, "shift_v": -15e-3 * draw / count, "precision_v": 1e-7}
            for count, draw in zip(fins, draws)]
    printed = offset.sigma_figures(rows)
    expected = np.mean([15 / np.sqrt(count) for count in fins])
    assert printed["vt_sigma_1fin_mv"] == pytest.approx(expected, abs=0.05)
    assert printed["vt_sigma_1fin_spread_mv"] == pytest.approx(15 - 15 / np.sqrt(200), abs=1e-3)
    assert not passes(printed["vt_sigma_1fin_mv"])


def test_sigma_unequal_devices_in_both_orders():
    print("unequal one-fin sigmas give the same mean and spread in either order")
    one_fin = [14e-3, 15e-3, 16e-3, 15.5e-3]
    forward = offset.sigma_figures(measured(one_fin))
    backward = offset.sigma_figures(measured(one_fin[::-1], fins=(200, 24, 4, 1), draws=(-0.55, 2.1, -0.7, 1.3)))
    assert forward == backward
    assert forward["vt_sigma_1fin_mv"] == 15.1
    assert forward["vt_sigma_1fin_spread_mv"] == pytest.approx(2.0)
    assert not passes(forward["vt_sigma_1fin_mv"])

    # one device off by 0.4 mV moves the rounded mean of four
    assert offset.sigma_figures(measured([15e-3, 15e-3, 15e-3, 15.4e-3]))["vt_sigma_1fin_mv"] == 15.1


@pytest.mark.parametrize("change", [
    lambda rows: rows.clear(),
    lambda rows: rows[1].update(shift_v=float("nan")),
    lambda rows: rows[2].update(precision_v=float("inf")),
    lambda rows: rows[0].update(draw=0.0),
    lambda rows: rows[3].update(fins=0),
    lambda rows: rows[1].pop("shift_v"),
])
def test_sigma_refuses_garbled_rows(change):
    print("missing or garbled measured rows fail")
    rows = measured([15e-3] * 4)
    change(rows)
    with pytest.raises(offset.OffsetError):
        offset.sigma_figures(rows)


def test_crossing_known_answer():
    print("gate voltage at a current, exact on an exponential, bounded on a curved law")
    gate = np.arange(0.0, 0.7 + 1e-9, 0.5e-3)
    value, precision = offset.crossing(gate, 1e-12 * np.exp(gate / 0.03), 1e-7)
    assert value == pytest.approx(0.03 * np.log(1e5), abs=1e-9)
    assert precision < 0.1e-6

    def law(volts):
        return 1e-6 * np.log1p(np.exp((volts - 0.25) / 0.05)) ** 2

    root = 0.25 + 0.05 * np.log(np.expm1(np.sqrt(0.1)))
    for offset_v in (0.0, 0.13e-3, 0.29e-3):
        value, precision = offset.crossing(gate, law(gate + offset_v), 1e-7)
        assert abs(value - (root - offset_v)) <= precision


@pytest.mark.parametrize("gate, current", [
    (np.linspace(0, 0.7, 1401), np.full(1401, 1e-9)),
    (np.linspace(0, 0.7, 1401), np.full(1401, 1e-6)),
    (np.linspace(0, 0.7, 1401), 1e-6 * np.exp(-np.linspace(0, 0.7, 1401) / 0.03)),
    (np.linspace(0, 0.7, 1401), np.where(np.arange(1401) == 500, np.nan, 1e-12 * np.exp(np.linspace(0, 0.7, 1401) / 0.03))),
    (np.linspace(0, 0.7, 1401), 1e-12 * np.exp(np.linspace(0, 0.7, 1400) / 0.03)),
    (np.linspace(0.7, 0, 1401), 1e-12 * np.exp(np.linspace(0.7, 0, 1401) / 0.03)),
    (np.linspace(0, 0.7, 3), np.array([1e-9, 1e-7, 1e-5])),
])
def test_crossing_refuses_bad_sweeps(gate, current):
    print("no crossing, a falling or garbled current, or a short sweep fails")
    with pytest.raises(offset.OffsetError):
        offset.crossing(gate, current, 1e-7)


# the sweep through an ngspice stand-in

def ideal_run(drop=None):
    """ngspice stand-in: every device follows one smooth law, with delvtrand added to its gate drive."""
    def run(folder, name, text):
        lines = [line.split() for line in text.splitlines() if line.split()]
        sweep = next(fields for fields in lines if fields[0].lower() == ".dc")
        gate = np.arange(float(sweep[2]), float(sweep[3]) + 1e-9, float(sweep[4]))
        feeds = {fields[2]: fields[0].lower() for fields in lines if fields[0][0] == "V"}
        data = {"v(gate_nmos)": gate}
        for fields in lines:
            if fields[0][0] != "N":
                continue
            params = dict(field.split("=") for field in fields[6:])
            drive = gate + float(params.get("delvtrand", 0.0))
            per_fin = 1e-6 * np.log1p(np.exp((drive - 0.25) / 0.05)) ** 2
            sign = 1.0 if fields[5].startswith("nmos") else -1.0
            data[f"i({feeds[fields[1]]})"] = sign * int(params["nfin"]) * per_fin
        data.pop(drop, None)
        return data, 0.5
    return run


def stand_in(monkeypatch, tmp_path, drop=None, cells=("rx_term", "rx_cmp")):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f'.include "{sim.ROOT / "circuits" / (cell + ".sp")}"\n' for cell in cells))
    monkeypatch.setattr(offset, "run", ideal_run(drop))
    return offset.sigma_measure("tt_0p70v_25c", tmp_path, header=tmp_path / "header.spice", netlist=netlist)


def divided_by_fins():
    """A copy of mismatched that divides the sigma by the fin count."""
    source = inspect.getsource(offset.mismatched)
    assert source.count("np.sqrt(fins[0])") == 1
    space = dict(vars(offset))
    exec(source.replace("np.sqrt(fins[0])", "fins[0]"), space)
    return space["mismatched"]


def test_drawn_copies_through_a_stand_in(monkeypatch, tmp_path):
    print("rx_term and rx_cmp copies of seed 1 through the ngspice stand-in")
    result = stand_in(monkeypatch, tmp_path)
    rows = result["rows"]
    assert {row["polarity"] for row in rows} == {"nmos", "pmos"}
    assert {row["cell"] for row in rows} == {"rx_term_s1", "rx_cmp_s1e", "rx_cmp_s1o"}
    assert len({row["fins"] for row in rows}) >= 10
    assert all(abs(row["draw"]) >= offset.MIN_DRAW for row in rows)
    assert all(abs(row["shift_v"] + row["delvtrand_v"]) <= row["precision_v"] + 1e-9 for row in rows)
    printed = offset.sigma_figures(rows)
    print(printed)
    assert printed["vt_sigma_1fin_mv"] == 15.0
    assert printed["vt_sigma_1fin_spread_mv"] < 0.01
    assert printed["vt_sigma_devices"] == len(rows)
    assert passes(printed["vt_sigma_1fin_mv"])


def test_a_slip_to_the_fin_count_fails_the_row(monkeypatch, tmp_path):
    print("copies drawn with the sigma over the fin count, through the ngspice stand-in")
    monkeypatch.setattr(offset, "mismatched", divided_by_fins())
    printed = offset.sigma_figures(stand_in(monkeypatch, tmp_path)["rows"])
    print(printed)
    assert printed["vt_sigma_1fin_mv"] < 14.0
    assert printed["vt_sigma_1fin_spread_mv"] > 10.0
    assert not passes(printed["vt_sigma_1fin_mv"])


def test_a_missing_vector_fails(monkeypatch, tmp_path):
    print("a device current missing from the sweep")
    with pytest.raises(offset.OffsetError):
        stand_in(monkeypatch, tmp_path, drop="i(vd7)")
    with pytest.raises(offset.OffsetError):
        stand_in(monkeypatch, tmp_path, drop="i(vt0)")
    with pytest.raises(offset.OffsetError):
        stand_in(monkeypatch, tmp_path, drop="v(gate_nmos)")


def test_a_missing_cell_fails(monkeypatch, tmp_path):
    print("a netlist without rx_cmp")
    with pytest.raises(offset.OffsetError):
        stand_in(monkeypatch, tmp_path, cells=("rx_term",))


def test_device_lines_must_match_their_draws():
    print("a device of an unknown kind, or a line without its draw")
    text = CELL.replace("pair", "rx_term") + "\n" + CELL.replace("pair", "rx_cmp")
    devices = offset.drawn_devices(text, seeds=(1,))
    assert [device["device"] for device in devices] == ["N1", "N2"] * 3
    assert all(device["delvtrand_v"] == pytest.approx(15e-3 * device["draw"] / np.sqrt(device["fins"]), rel=1e-6)
               for device in devices)
    assert devices[0]["twin"] == "nmos_lvt l=20n nfin=1"
    with pytest.raises(offset.OffsetError):
        offset.drawn_devices(text.replace("nmos_lvt", "resistor"), seeds=(1,))


def bench_main(monkeypatch, tmp_path, capsys, argv, drop=None):
    """The bench's main on the ngspice stand-in, with the seed runs replaced by fixed rows."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f'.include "{sim.ROOT / "circuits" / (cell + ".sp")}"\n' for cell in ("rx_term", "rx_cmp")))
    monkeypatch.setattr(offset, "run", ideal_run(drop))
    monkeypatch.setattr(offset.sim, "header_path", lambda corner, folder: tmp_path / "header.spice")
    monkeypatch.setattr(offset.lane, "netlist_path", lambda folder: netlist)
    monkeypatch.setattr(offset, "measure", lambda corner, workdir, seeds, jobs: {
        "rows": rows([1e-3, -9e-3, 4e-3, 2e-3], [30, 33, 31, 35]), "one_fin_v": [15e-3, -15e-3], "flicker": 0})
    code = offset.main(argv + ["--corner", "tt_0p70v_25c", "--dir", str(tmp_path / "run")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return code, printed


@pytest.mark.parametrize("argv", [[], ["--sigma"]])
def test_bench_prints_the_measured_sigma(monkeypatch, tmp_path, capsys, argv):
    print(f"printed sigma figures of the bench {argv}")
    code, printed = bench_main(monkeypatch, tmp_path, capsys, argv)
    assert code == 0
    assert printed["vt_sigma_1fin_mv"] == "15.0"
    assert printed["vt_sigma_devices"] == "96"
    assert "cpu_seconds" in printed
    assert ("residual_worst_mv" in printed) == (argv == [])


def test_bench_fails_without_its_sweep(monkeypatch, tmp_path, capsys):
    print("the bench stops when a device current is missing from the sweep")
    with pytest.raises(offset.OffsetError):
        bench_main(monkeypatch, tmp_path, capsys, [], drop="i(vd3)")
