"""Tests of the wake-up runner and the logic bench helpers"""

import json
import random

import pytest

from farpel import logic_bench, wakeup


# SystemVerilog constants

def test_integer_literals():
    print("integer literals")
    assert wakeup.sv_number("8'h3C") == 60
    assert wakeup.sv_number("'d5") == 5
    assert wakeup.sv_number("4'b1010") == 10
    assert wakeup.sv_number("16'hED14") == 0xED14
    assert wakeup.sv_number("1_000") == 1000


@pytest.mark.parametrize("text", ["4'h1F", "8'hxx", "abc", ""])
def test_bad_literals_fail(text):
    with pytest.raises(ValueError):
        wakeup.sv_number(text)


def test_package_constants(tmp_path):
    print("package constants with an expression and comments")
    path = tmp_path / "pkg.sv"
    path.write_text(
        "package p;\n"
        "  // localparam int HIDDEN = 9;\n"
        "  localparam int BASE = 4;\n"
        "  localparam int COUNT = 5;\n"
        "  localparam int WIDTH = BASE + COUNT * 8;\n"
        "  /* localparam int GONE = 1; */\n"
        "  localparam logic [7:0] REG_STATUS = 8'h04;\n"
        "  localparam logic [15:0] MARKER = 16'hED14;\n"
        "endpackage\n"
    )
    constants = wakeup.read_package(path)
    assert constants == {"BASE": 4, "COUNT": 5, "WIDTH": 44, "REG_STATUS": 4, "MARKER": 0xED14}


def test_missing_or_empty_package_fails(tmp_path):
    with pytest.raises(wakeup.WakeupError):
        wakeup.read_package(tmp_path / "none.sv")
    path = tmp_path / "empty.sv"
    path.write_text("package p;\nendpackage\n")
    with pytest.raises(wakeup.WakeupError):
        wakeup.read_package(path)


def test_project_package_has_what_the_bench_reads():
    constants = wakeup.read_package(wakeup.package_path())
    for name in ("SB_WIDTH", "REG_STATUS", "REG_CODE", "REG_ERRORS", "REG_BITS", "CAUSE_NONE",
                 "CAUSE_CAL_RANGE", "MARKER"):
        assert name in constants


# word offsets

def received_pairs(sent_words, lag):
    """Demultiplexer words that carry the sent stream lag bits late."""
    bits = [0] * lag + wakeup.word_bits(sent_words)
    pairs = []
    for start in range(0, len(bits) - 15, 16):
        chunk = bits[start:start + 16]
        even = sum(chunk[2 * k + 1] << k for k in range(8))
        odd = sum(chunk[2 * k] << k for k in range(8))
        pairs.append((even, odd))
    return pairs


def test_pairs_interleave_odd_first():
    assert wakeup.pair_bits([(0x01, 0x00)])[:2] == [0, 1]
    assert wakeup.pair_bits([(0x00, 0x01)])[:2] == [1, 0]
    assert wakeup.pair_bits([(0x80, 0x00)])[14:] == [0, 1]


@pytest.mark.parametrize("lag", [0, 3, 21, 48])
def test_bit_offset_finds_the_lag(lag):
    print(f"lag of {lag} bits")
    draw = random.Random(lag)
    sent = [draw.getrandbits(16) for _ in range(40)]
    found = wakeup.bit_offset(sent, received_pairs(sent, lag))
    assert found == (lag, (-lag) % 16)


def test_bit_offset_sees_swapped_comparators():
    draw = random.Random(2)
    sent = [draw.getrandbits(16) for _ in range(40)]
    swapped = [(odd, even) for even, odd in received_pairs(sent, 5)]
    assert wakeup.bit_offset(sent, swapped) is None


def test_bit_offset_needs_enough_words():
    with pytest.raises(ValueError):
        wakeup.bit_offset([1, 2, 3], [(1, 2)] * 4)


# user words

def test_word_latency():
    draw = random.Random(4)
    sent = [draw.getrandbits(16) for _ in range(80)]
    received = [0] * 7 + sent[:-7]
    assert wakeup.word_latency(sent, received) == 7
    received[40] ^= 0x0100
    assert wakeup.word_latency(sent, received) is None


def test_word_latency_checks_its_input():
    with pytest.raises(ValueError):
        wakeup.word_latency([1, 2], [1])


# expected trims

def test_expected_trim_follows_the_sign():
    print("trim code at the balance of a known offset")
    thresholds = [2e-3 * (code - 32) for code in range(64)]
    assert wakeup.expected_trim(thresholds, 10.5e-3) == 37
    assert wakeup.expected_trim(thresholds, -10.5e-3) == 26
    assert wakeup.expected_trim(thresholds, 1.0) == 63
    assert wakeup.expected_trim(thresholds, -1.0) == 0


# results of a run

RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="logic_cases"/>
<testcase name="second" classname="logic_cases"><failure message="lane 3 phase 20"/></testcase>
<testcase name="third" classname="logic_cases"><error message="crashed"/></testcase>
</testsuite></testsuites>"""


def test_case_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    cases = wakeup.case_results(path)
    assert [case["status"] for case in cases] == ["pass", "miss", "error"]
    assert cases[1]["message"] == "lane 3 phase 20"


def test_bad_results_fail(tmp_path):
    with pytest.raises(wakeup.WakeupError):
        wakeup.case_results(tmp_path / "none.xml")
    path = tmp_path / "garbled.xml"
    path.write_text("<testsuites><testcase")
    with pytest.raises(wakeup.WakeupError):
        wakeup.case_results(path)
    path.write_text("<testsuites></testsuites>")
    with pytest.raises(wakeup.WakeupError):
        wakeup.case_results(path)


def test_verdicts_tell_a_miss_from_a_crash():
    cases = [
        {"name": "clean", "status": "pass", "message": ""},
        {"name": "missed", "status": "miss", "message": "assert"},
        {"name": "crashed", "status": "miss", "message": "KeyError"},
        {"name": "silent", "status": "pass", "message": ""},
    ]
    records = {
        "clean": {"case": "clean", "failures": [], "figures": {}},
        "missed": {"case": "missed", "failures": ["lane 2 trim_odd 40"], "figures": {}},
    }
    listed = logic_bench.verdicts(cases, records)
    assert [verdict for _, verdict, _ in listed] == ["pass", "miss", "error", "error"]


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(json.dumps({"case": "one", "failures": [], "figures": {}}) + "\n{broken\n")
    with pytest.raises(wakeup.WakeupError):
        logic_bench.read_records(path)


def wake_record(**changes):
    record = {
        "done": 1, "error": 0, "status": "done", "cause": "CAUSE_NONE", "lane_errors": 0,
        "release_clock": 100, "end_clock": 5600, "last_clock": 5700,
        "lanes": [{"pw_code": 19, "phase_code": 30, "trim_even": 32, "trim_odd": 31, "prbs_errors": 0}] * 8,
    }
    record.update(changes)
    return record


def test_summary_counts_trained_lanes():
    print("training time and lanes trained from a wake-up record")
    result = wakeup.summary(wake_record())
    assert result["training_time_us"] == pytest.approx(5.5)
    assert result["lanes_trained"] == 8
    result = wakeup.summary(wake_record(done=0, error=1, lane_errors=0b00100100, end_clock=300))
    assert result["lanes_trained"] == 0
    assert result["lanes"][2]["error"] and not result["lanes"][3]["error"]


def test_summary_of_a_wakeup_that_never_ends():
    result = wakeup.summary(wake_record(done=0, end_clock=None))
    assert not result["ended"]
    assert result["training_time_us"] == pytest.approx(5.6)


def test_summary_rejects_a_short_record():
    record = wake_record()
    del record["lanes"]
    with pytest.raises(wakeup.WakeupError):
        wakeup.summary(record)
    with pytest.raises(wakeup.WakeupError):
        wakeup.summary(wake_record(lanes=[{}] * 7))


def test_lag_behind_clock_wraps_into_half_a_word():
    assert wakeup.lag_behind_clock(418.0) == pytest.approx(418.0)
    assert wakeup.lag_behind_clock(582.0) == pytest.approx(-418.0)
    assert wakeup.lag_behind_clock(1418.0) == pytest.approx(418.0)
    assert wakeup.lag_behind_clock(0.0) == pytest.approx(0.0)


def test_logic_bench_without_tables_cannot_run(tmp_path, monkeypatch):
    print("the logic bench stops when a corner table is missing")
    monkeypatch.setattr(wakeup, "TABLES", tmp_path)
    assert logic_bench.main(["--dir", str(tmp_path / "run")]) == 2


def test_wakeup_without_icarus_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(wakeup.shutil, "which", lambda tool: None)
    with pytest.raises(wakeup.WakeupError):
        wakeup.run({"corner": "none"}, tmp_path)
