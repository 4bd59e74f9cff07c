"""Tests of the logic bench's split and merge"""

import json

import pytest

from farpel import logic_bench, wakeup

NAMES = ["first", "second", "third"]


def result(name, status="pass", message=""):
    return {"name": name, "status": status, "message": message}


def record(name, failures=()):
    return {"case": name, "failures": list(failures), "figures": {}}


def outcome(*names):
    return [result(name) for name in names], [record(name) for name in names]


# split over the workers

def test_split_covers_every_case_once():
    print("every listed case in exactly one share, for every worker count")
    names = logic_bench.listed_cases()
    assert len(names) == len(set(names)) == 39
    for jobs in range(1, 17):
        shares = logic_bench.share(names, jobs)
        assert len(shares) == min(jobs, len(names))
        assert sorted(name for part in shares for name in part) == sorted(names)
        for part in shares:
            assert part == [name for name in names if name in part]


def test_split_is_fixed():
    print("the same names and count give the same split")
    names = logic_bench.listed_cases()
    assert logic_bench.share(names, 4) == logic_bench.share(list(names), 4)
    assert logic_bench.share(names, 1) == [names]
    assert all(name in logic_bench.CASE_SECONDS for name in names)


def test_listed_cases_follow_the_module(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text(
        "import cocotb\n\n"
        "@cocotb.test()\nasync def later(dut):\n    pass\n\n"
        "async def helper(dut):\n    pass\n\n"
        "@cocotb.test\nasync def earlier(dut):\n    pass\n"
    )
    assert logic_bench.listed_cases(path) == ["later", "earlier"]
    path.write_text("import cocotb\n")
    with pytest.raises(wakeup.WakeupError):
        logic_bench.listed_cases(path)
    with pytest.raises(wakeup.WakeupError):
        logic_bench.listed_cases(tmp_path / "none.py")


# merge of the workers' results

def test_merge_keeps_the_listed_order():
    print("results from two workers merged in the listed order")
    cases, records = logic_bench.merge(NAMES, [outcome("second"), outcome("first", "third")])
    assert [case["name"] for case in cases] == NAMES
    assert [verdict for _, verdict, _ in logic_bench.verdicts(cases, records)] == ["pass"] * 3


def test_merge_flags_a_missing_case():
    print("a case that ran in no worker is an error")
    cases, records = logic_bench.merge(NAMES, [outcome("first"), outcome("third")])
    listed = logic_bench.verdicts(cases, records)
    assert listed[1][:2] == ("second", "error")
    assert "no worker" in listed[1][2]


def test_merge_flags_a_case_run_twice():
    print("a case that ran in two workers is an error, even when both passed")
    cases, records = logic_bench.merge(NAMES, [outcome("first", "second"), outcome("second", "third")])
    listed = logic_bench.verdicts(cases, records)
    assert [verdict for _, verdict, _ in listed] == ["pass", "error", "pass"]
    assert "run0, run1" in listed[1][2]
    assert "second" not in records


def test_merge_flags_a_record_written_twice():
    results, records = outcome(*NAMES)
    cases, merged = logic_bench.merge(NAMES, [(results, records + [record("third", ["lane 2 trim_odd 40"])])])
    assert [verdict for _, verdict, _ in logic_bench.verdicts(cases, merged)] == ["pass", "pass", "error"]


def test_merge_flags_a_stray_case():
    cases, records = logic_bench.merge(NAMES[:2], [outcome(*NAMES)])
    listed = logic_bench.verdicts(cases, records)
    assert [name for name, _, _ in listed] == NAMES
    assert listed[2][1] == "error"


def test_merge_keeps_a_miss_and_a_crash_apart():
    print("a miss keeps its checks and a case without its record crashed")
    outcomes = [
        ([result("first", "miss", "assert")], [record("first", ["lane 3 phase 20"])]),
        ([result("second", "error", "KeyError"), result("third")], [record("third")]),
    ]
    listed = logic_bench.verdicts(*logic_bench.merge(NAMES, outcomes))
    assert listed == [("first", "miss", "lane 3 phase 20"), ("second", "error", "KeyError"), ("third", "pass", "")]


def test_records_twice_in_one_file_are_both_kept(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text("".join(json.dumps(record(name)) + "\n" for name in ("first", "first")))
    assert len(logic_bench.record_list(path)) == 2
    path.write_text(json.dumps(["first"]) + "\n")
    with pytest.raises(wakeup.WakeupError):
        logic_bench.record_list(path)


# crashed worker

def fake_bench(monkeypatch, simulate, tmp_path, pending=""):
    path = tmp_path / "pending"
    path.write_text(pending)
    monkeypatch.setattr(logic_bench, "PENDING", path)
    monkeypatch.setattr(wakeup, "build", lambda build_dir: object())
    monkeypatch.setattr(wakeup, "simulate", simulate)
    monkeypatch.setattr(logic_bench, "listed_cases", lambda: list(NAMES))


def passing(simulator, build_dir, module, environment, testcase=None, test_dir=None):
    with open(environment["FARPEL_RESULTS"], "a") as handle:
        handle.write(json.dumps(record(testcase)) + "\n")
    return [result(testcase)]


def test_bench_merges_its_workers(tmp_path, monkeypatch, capsys):
    print("three cases in two forked workers")
    fake_bench(monkeypatch, passing, tmp_path)
    assert logic_bench.main(["--dir", str(tmp_path), "--jobs", "2", "--case", "first,third,second"]) == 0
    out = capsys.readouterr().out
    assert "failures = 0" in out and "cases = 3" in out
    shares = json.loads((tmp_path / "summary.json").read_text())["shares"]
    assert sorted(name for part in shares for name in part) == sorted(NAMES)


def test_bench_stops_on_a_crashed_worker(tmp_path, monkeypatch, capsys):
    print("a worker whose simulation fails makes the bench exit 2")

    def crashing(simulator, build_dir, module, environment, testcase=None, test_dir=None):
        if testcase == "second":
            raise wakeup.WakeupError("simulation of logic_cases failed: 139")
        return passing(simulator, build_dir, module, environment, testcase, test_dir)

    fake_bench(monkeypatch, crashing, tmp_path)
    assert logic_bench.main(["--dir", str(tmp_path), "--jobs", "3", "--case", "first,second,third"]) == 2
    assert "failures =" not in capsys.readouterr().out


def test_bench_stops_on_a_worker_killed_outright(tmp_path, monkeypatch):
    def dying(simulator, build_dir, module, environment, testcase=None, test_dir=None):
        if testcase == "third":
            raise MemoryError("out of memory")
        return passing(simulator, build_dir, module, environment, testcase, test_dir)

    fake_bench(monkeypatch, dying, tmp_path)
    assert logic_bench.main(["--dir", str(tmp_path), "--jobs", "2", "--case", "first,second,third"]) == 2


def test_bench_fails_a_case_that_ran_twice(tmp_path, monkeypatch, capsys):
    print("a filter that runs two cases at once is caught in the merge")

    def greedy(simulator, build_dir, module, environment, testcase=None, test_dir=None):
        found = passing(simulator, build_dir, module, environment, testcase, test_dir)
        if testcase == "first":
            found += passing(simulator, build_dir, module, environment, "third", test_dir)
        return found

    fake_bench(monkeypatch, greedy, tmp_path)
    assert logic_bench.main(["--dir", str(tmp_path), "--jobs", "2", "--case", "first,second,third"]) == 2
    assert "failures = 1" in capsys.readouterr().out


def test_unknown_case_cannot_run(tmp_path, monkeypatch):
    fake_bench(monkeypatch, passing, tmp_path)
    assert logic_bench.main(["--dir", str(tmp_path), "--case", "fourth"]) == 2


# misses listed in signoff/pending

def missing(names):
    def simulate(simulator, build_dir, module, environment, testcase=None, test_dir=None):
        failures = ["lane 3 phase 20 is 9 codes from the centre 29"] if testcase in names else []
        with open(environment["FARPEL_RESULTS"], "a") as handle:
            handle.write(json.dumps(record(testcase, failures)) + "\n")
        return [result(testcase, "miss" if failures else "pass")]
    return simulate


def figures(out):
    return {key.strip(): value.strip() for key, _, value in
            (line.partition("=") for line in out.splitlines() if "=" in line)}


def test_listed_miss_counts_apart(tmp_path, monkeypatch, capsys):
    print("a listed case that misses counts as a listed miss, not a failure")
    fake_bench(monkeypatch, missing({"second"}), tmp_path, "other_key  text\nlogic_case:second  the tie is not built\n")
    assert logic_bench.main(["--dir", str(tmp_path), "--jobs", "2", "--case", "first,second,third"]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["failures"] == "0"
    assert figures(captured.out)["listed_misses"] == "1"
    assert "second: listed miss" in captured.err and "the tie is not built" in captured.err


def test_unlisted_miss_is_a_failure(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, missing({"first", "second"}), tmp_path, "logic_case:second  the tie is not built\n")
    assert logic_bench.main(["--dir", str(tmp_path), "--jobs", "2", "--case", "first,second,third"]) == 0
    found = figures(capsys.readouterr().out)
    assert (found["failures"], found["listed_misses"]) == ("1", "1")


def test_listed_case_that_passes_is_a_failure(tmp_path, monkeypatch, capsys):
    print("a stale listing of a passing case counts as a failure")
    fake_bench(monkeypatch, missing(set()), tmp_path, "logic_case:third  no longer true\n")
    assert logic_bench.main(["--dir", str(tmp_path), "--jobs", "2", "--case", "first,second,third"]) == 0
    captured = capsys.readouterr()
    assert (figures(captured.out)["failures"], figures(captured.out)["listed_misses"]) == ("1", "0")
    assert "third: pass, but signoff/pending still lists it" in captured.err


def test_listed_name_that_is_no_case_is_a_failure(tmp_path, monkeypatch, capsys):
    print("a listed name that is no case counts as a failure, even in a subset run")
    fake_bench(monkeypatch, missing(set()), tmp_path, "logic_case:fourth  renamed\n")
    assert logic_bench.main(["--dir", str(tmp_path), "--case", "first"]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["failures"] == "1"
    assert "fourth: listed in signoff/pending but there is no such case" in captured.err


def test_pending_listing_must_parse(tmp_path, monkeypatch, capsys):
    print("a logic_case line without its two spaces and reason stops the bench")
    fake_bench(monkeypatch, missing(set()), tmp_path, "logic_case:second the tie\n")
    assert logic_bench.main(["--dir", str(tmp_path)]) == 2
    assert "failures =" not in capsys.readouterr().out
    path = tmp_path / "pending"
    path.write_text("logic_case:second  one\nlogic_case:second  two\n")
    with pytest.raises(wakeup.WakeupError):
        logic_bench.pending_cases(path)
    with pytest.raises(wakeup.WakeupError):
        logic_bench.pending_cases(tmp_path / "none")


def test_tally_counts_each_kind():
    listed = [("first", "pass", ""), ("second", "miss", "x"), ("third", "miss", "y"), ("fourth", "error", "z")]
    failures, misses, lines = logic_bench.tally(listed, {"second": "a", "first": "b", "gone": "c"},
                                                ["first", "second", "third", "fourth"])
    assert (failures, misses) == (4, 1)
    assert len(lines) == 5
