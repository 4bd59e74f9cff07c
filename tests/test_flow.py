"""Known-answer tests of the flow's reader of OpenSTA logs"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def counts(values):
    return values["unclocked_pins"], values["unconstrained_endpoints"], values["clocks"]


def edited(tmp_path, old, new):
    text = (CASES / "clean.log").read_text()
    assert text.count(old) == 1
    log = tmp_path / "timing.log"
    log.write_text(text.replace(old, new))
    return log


def test_clean_log_passes():
    print("every register clocked, every endpoint constrained, 9 clocks on their ports")
    values, reason = flow.timing_report(CASES / "clean.log", "slow")
    assert reason is None
    assert counts(values) == (0, 0, 9)
    assert values["setup_slack_ns"] == pytest.approx(0.7118)
    assert values["hold_slack_ns"] == pytest.approx(0.0488)
    assert (values["cell_count"], values["register_count"]) == (21, 19)


def test_sideband_false_path_to_its_cell_passes():
    print("false path named by the synchroniser's cell, which OpenSTA's check does not list")
    values, reason = flow.timing_report(CASES / "sideband_cell.log", "slow")
    assert reason is None
    assert counts(values) == (0, 0, 9)


@pytest.mark.parametrize("name", ["sideband_cut", "sideband_max_delay", "sideband_false_path",
                                  "sideband_through"])
def test_deliberate_sideband_exceptions_pass(name):
    print(f"{name}: the sideband flop is listed by OpenSTA's check but bounded or cut by the SDC")
    text = (CASES / f"{name}.log").read_text()
    assert "excepted_endpoint sideband_meta/D" in text
    values, reason = flow.timing_report(CASES / f"{name}.log", "slow")
    assert reason is None
    assert counts(values) == (0, 0, 9)


def test_unclocked_pin_fails():
    print("apb_word clocked from lane_odd[0], which carries no clock")
    values, reason = flow.timing_report(CASES / "unclocked.log", "slow")
    assert counts(values) == (1, 2, 9)
    assert reason.startswith("OpenSTA at slow: 1 unclocked register clock pins; "
                             "2 unconstrained endpoints")


def test_unconstrained_endpoint_fails():
    print("sb_in with no input delay and no exception")
    values, reason = flow.timing_report(CASES / "unconstrained.log", "fast")
    assert counts(values) == (0, 1, 9)
    assert reason.startswith("OpenSTA at fast: 1 unconstrained endpoints, see")


def test_partly_bounded_endpoint_fails():
    print("sideband flop fed from sb_in, which is bounded, and from pwdata, which is not")
    values, reason = flow.timing_report(CASES / "partly_bounded.log", "slow")
    assert counts(values) == (0, 1, 9)
    assert "1 unconstrained endpoints" in reason


def test_missing_clock_fails():
    print("lane 7's clock on a port that does not exist, so OpenSTA makes it virtual")
    values, reason = flow.timing_report(CASES / "missing_clock.log", "slow")
    assert counts(values) == (1, 2, 8)
    assert values["setup_slack_ns"] == pytest.approx(0.7118)
    assert "no clock on lane_ck1[7]" in reason and "8 clocks on ports, not 9" in reason


def test_missing_figure_fails():
    print("a log without its unconstrained_endpoints line is broken, never a zero")
    with pytest.raises(flow.FlowError, match="printed no unconstrained_endpoints"):
        flow.timing_report(CASES / "missing_figure.log", "slow")


def test_missing_log_fails(tmp_path):
    print("no log at all")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.timing_report(tmp_path / "timing.log", "slow")


def test_garbled_count_fails(tmp_path):
    print("a count that is not a whole number")
    log = edited(tmp_path, "figure unclocked_pins 0\n", "figure unclocked_pins 0.5\n")
    with pytest.raises(flow.FlowError, match="printed unclocked_pins 0.5"):
        flow.timing_report(log, "slow")


def test_repeated_count_fails(tmp_path):
    print("a count printed twice")
    log = edited(tmp_path, "figure clocks 9\n", "figure clocks 9\nfigure clocks 9\n")
    with pytest.raises(flow.FlowError, match="printed clocks twice"):
        flow.timing_report(log, "slow")


def test_error_line_fails(tmp_path):
    print("an OpenSTA error in the log")
    log = edited(tmp_path, "figure clocks 9\n", "figure clocks 9\nError: untimed.tcl: no pin x\n")
    with pytest.raises(flow.FlowError, match="reported an error"):
        flow.timing_report(log, "slow")


def test_clock_on_another_port_fails(tmp_path):
    print("9 clocks on ports, one of them not on its lane clock port")
    log = edited(tmp_path, "clock_port lane_ck1_7 lane_ck1[7]", "clock_port lane_ck1_7 sb_in")
    values, reason = flow.timing_report(log, "fast")
    assert values["clocks"] == 9
    assert "no clock on lane_ck1[7]" in reason


def test_clock_count_against_its_ports_fails(tmp_path):
    print("a clock count that the clock_port lines contradict is a broken log")
    log = edited(tmp_path, "clock_port lane_ck1_7 lane_ck1[7]\n", "")
    with pytest.raises(flow.FlowError, match="9 clocks but 8 on ports"):
        flow.timing_report(log, "fast")
