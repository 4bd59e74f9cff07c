"""Tests of the sweep's lane seeds"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
import phase_sweep  # noqa: E402

FUNCTION = """  function automatic logic [14:0] lane_seed(input logic pattern, input int lane);
    case (lane)
{cases}
    endcase
  endfunction
"""


def package(tmp_path, cases):
    path = tmp_path / "farpel_pkg.sv"
    path.write_text("package farpel_pkg;\n" + FUNCTION.format(cases="\n".join(cases)) + "endpackage\n")
    return path


def test_seeds_of_the_package():
    print("the package gives the eight PRBS7 lane seeds of the logic document, lane 0 first")
    assert phase_sweep.lane_seeds() == [0x7F, 0x55, 0x3C, 0x2B, 0x66, 0x1E, 0x71, 0x0D]


def test_seeds_keep_the_case_order(tmp_path):
    print("two lanes read in case order, the default last")
    cases = ["      0: begin seed7 = 7'h12; seed15 = 15'h1212; end",
             "      default: begin seed7 = 7'h34; seed15 = 15'h3434; end"]
    assert phase_sweep.lane_seeds(package(tmp_path, cases)) == [0x12, 0x34]


@pytest.mark.parametrize("cases", [
    [],
    ["      0: begin seed7 = 7'h12; end"],
    ["      1: begin seed7 = 7'h12; end", "      0: begin seed7 = 7'h34; end", "      default: begin seed7 = 7'h56; end"],
    ["      0: begin seed7 = 7'h00; end", "      default: begin seed7 = 7'h56; end"],
    ["      0: begin seed7 = 7'hZZ; end", "      default: begin seed7 = 7'h56; end"],
])
def test_a_garbled_function_fails(tmp_path, cases):
    print(f"refused: {cases}")
    with pytest.raises(ValueError):
        phase_sweep.lane_seeds(package(tmp_path, cases))


def test_a_package_without_the_function_fails(tmp_path):
    print("a package without lane_seed is refused")
    path = tmp_path / "farpel_pkg.sv"
    path.write_text("package farpel_pkg;\nendpackage\n")
    with pytest.raises(ValueError):
        phase_sweep.lane_seeds(path)
