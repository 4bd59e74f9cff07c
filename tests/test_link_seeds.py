"""Tests of the link-seed table"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "link_seeds.py"
spec = importlib.util.spec_from_file_location("link_seeds", SCRIPT)
link_seeds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(link_seeds)


def summary(seed, missed="train_ss", offset=21.0):
    cases, records = [], {}
    for name in link_seeds.CASES:
        verdict = "miss" if name == missed else "pass"
        cases.append([name, verdict, "lane 4 is off" if verdict == "miss" else ""])
        sweep = {"0": {"runs": [[4, 17]], "phase": 10, "offset": -0.5},
                 "4": {"runs": [[17, 31]], "phase": 44, "offset": offset if verdict == "miss" else 1.5}}
        records[name] = {"case": name, "failures": [], "figures": {"link_seed": seed, "training_time_us": 6.5,
                                                                    "fine_clocks": 1404, "sweep": sweep}}
    return {"cases": cases, "records": records}


def test_rows_give_the_worst_offset_and_the_lanes_off_centre():
    print("a miss keeps its message, its worst offset and only the lanes beyond two codes")
    found = link_seeds.rows(103, summary(103))
    assert [row["case"] for row in found] == list(link_seeds.CASES)
    missed = found[1]
    assert missed["verdict"] == "miss" and missed["worst"] == 21.0
    assert missed["off"] == ["lane 4 phase 44, +21"]
    assert found[0]["worst"] == 1.5 and found[0]["off"] == []
    assert found[0]["fine"] == 1404 and found[0]["time_us"] == 6.5
    negative = link_seeds.rows(103, summary(103, offset=-20.5))[1]
    assert negative["worst"] == 20.5 and negative["off"] == ["lane 4 phase 44, -20.5"]
    first = summary(103)
    first["records"]["train_ss"]["figures"]["sweep"]["0"]["offset"] = -3.0
    first["records"]["train_ss"]["figures"]["sweep"]["4"]["offset"] = 2.5
    swapped = link_seeds.rows(103, first)[1]
    assert swapped["worst"] == 3.0 and swapped["off"] == ["lane 0 phase 10, -3", "lane 4 phase 44, +2.5"]


def test_table_lists_every_row_and_the_misses():
    print("six rows for two seeds, and the one miss with its message")
    text = link_seeds.table(link_seeds.rows(101, summary(101)) + link_seeds.rows(102, summary(102, missed=None)))
    lines = text.splitlines()
    assert len([line for line in lines if line.split()[:1] in (["101"], ["102"])]) == 6
    assert "seed 101 train_ss miss: lane 4 is off" in lines
    assert not any(line.startswith("seed 102") for line in lines)


def test_a_wrong_seed_or_a_missing_case_fails():
    print("a summary from another seed or without a corner case is refused")
    with pytest.raises(ValueError):
        link_seeds.rows(104, summary(103))
    broken = summary(101)
    broken["cases"] = broken["cases"][:2]
    with pytest.raises(ValueError):
        link_seeds.rows(101, broken)


def test_a_pass_without_its_figures_fails():
    print("a passing case without its fine-pass clocks or a lane's offset is refused")
    for key in ("fine_clocks", "training_time_us"):
        broken = summary(102, missed=None)
        del broken["records"]["train_tt"]["figures"][key]
        with pytest.raises(ValueError):
            link_seeds.rows(102, broken)
    broken = summary(102, missed=None)
    del broken["records"]["train_ff"]["figures"]["sweep"]["4"]["offset"]
    with pytest.raises(ValueError):
        link_seeds.rows(102, broken)
