"""OpenSTA logs of the flow's timing script"""

import argparse
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

FLOP = "DFFHQNx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
AND = "AND2x2_ASAP7_75t_R"

# Sideband toggle into a two-flop synchroniser, as the constraints will time it
SIDEBAND = """
# Sideband toggle into its synchroniser
set_max_delay $clk_period -from [get_ports sb_in]
set_false_path -to [get_pins sideband_meta/D]
"""

# Sideband spellings that OpenSTA's check lists but the SDC bounds or cuts
NO_INPUT_DELAY = "unset_input_delay -clock clk [get_ports sb_in]\n"
SIDEBAND_MAX_DELAY = NO_INPUT_DELAY + "set_max_delay $clk_period -from [get_ports sb_in]\n"
SIDEBAND_FALSE_PATH = "set_false_path -from [get_ports sb_in]\n"
SIDEBAND_THROUGH = "set_false_path -through [get_ports sb_in]\n"
SIDEBAND_CUT = NO_INPUT_DELAY + SIDEBAND

# The same false path into the synchroniser, named by its cell
SIDEBAND_CELL = SIDEBAND.replace("[get_pins sideband_meta/D]", "[get_cells sideband_meta]")

# pwdata into the sideband flop through a gate, bounded only into its own register
PARTLY_BOUNDED = ("unset_input_delay -clock clk [get_ports {sb_in pwdata}]\n"
                  "set_max_delay $clk_period -from [get_ports sb_in]\n"
                  "set_max_delay $clk_period -from [get_ports pwdata] -to [get_pins apb_word/D]\n")

# Lane 7's clock on lane_ck1[8], which matches no port, so OpenSTA makes it virtual
LANE_PORT = '[get_ports "lane_ck1\\[$lane\\]"]'
NO_LANE_PORT = '[get_ports "lane_ck1\\[[expr {$lane == 7 ? 8 : $lane}]\\]"]'

# Parasitics of one net, so that corner_timing.tcl reads a SPEF as in the flow
SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "{design}"
*DATE ""
*VENDOR ""
*PROGRAM "flow_cases.py"
*VERSION ""
*DESIGN_FLOW ""
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 UH

*D_NET sync_n 0.5
*CONN
*I sideband_sync:QN O
*I sideband_out:A I
*CAP
1 sideband_sync:QN 0.25
2 sideband_out:A 0.25
*RES
1 sideband_sync:QN sideband_out:A 0.1
*END
"""


def netlist(apb_clock="clk", sideband_data="sb_in"):
    """A few asap7 cells with the logic's ports, clocks and clock crossings."""
    lines = [
        f"module {flow.DESIGN} (clk, lane_ck1, lane_even, lane_odd, sb_in, pwdata, prdata, "
        "sb_seen);",
        "  input clk;",
        "  input [7:0] lane_ck1;",
        "  input [63:0] lane_even;",
        "  input [63:0] lane_odd;",
        "  input sb_in;",
        "  input pwdata;",
        "  output prdata;",
        "  output sb_seen;",
        "  wire [7:0] word_n;",
        "  wire [7:0] retime_n;",
        "  wire apb_n, meta_n, sync_n, sb_mix;",
    ]

    # Add one word register a lane, retimed into clk
    for lane in range(8):
        lines.append(f"  {FLOP} lane_word_{lane} (.CLK(lane_ck1[{lane}]), "
                     f".D(lane_even[{8 * lane}]), .QN(word_n[{lane}]));")
        lines.append(f"  {FLOP} retime_{lane} (.CLK(clk), .D(word_n[{lane}]), "
                     f".QN(retime_n[{lane}]));")

    # Add the APB register and the sideband synchroniser
    lines += [
        f"  {FLOP} apb_word (.CLK({apb_clock}), .D(pwdata), .QN(apb_n));",
        f"  {INVERTER} apb_out (.A(apb_n), .Y(prdata));",
        f"  {FLOP} sideband_meta (.CLK(clk), .D({sideband_data}), .QN(meta_n));",
        f"  {FLOP} sideband_sync (.CLK(clk), .D(meta_n), .QN(sync_n));",
        f"  {INVERTER} sideband_out (.A(sync_n), .Y(sb_seen));",
    ]
    if sideband_data == "sb_mix":
        lines.append(f"  {AND} sideband_mix (.A(sb_in), .B(pwdata), .Y(sb_mix));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=ROOT / "build" / "flow_cases", type=Path)
    parser.add_argument("--out", default=ROOT / "tests" / "cases" / "flow", type=Path)
    parser.add_argument("--corner", default="slow", choices=sorted(flow.CORNER_LIBS))
    args = parser.parse_args()

    constraints = CONSTRAINTS.read_text()
    if constraints.count(LANE_PORT) != 1:
        raise flow.FlowError(f"{CONSTRAINTS} has {LANE_PORT} {constraints.count(LANE_PORT)} times")
    virtual_lane = constraints.replace(LANE_PORT, NO_LANE_PORT)
    # Netlist, SDC and the expected unclocked pins, unconstrained endpoints and clocks
    cases = {
        "clean": (netlist(), constraints + SIDEBAND, (0, 0, 9)),
        "sideband_max_delay": (netlist(), constraints + SIDEBAND_MAX_DELAY, (0, 0, 9)),
        "sideband_cell": (netlist(), constraints + SIDEBAND_CELL, (0, 0, 9)),
        "sideband_false_path": (netlist(), constraints + SIDEBAND_FALSE_PATH, (0, 0, 9)),
        "sideband_through": (netlist(), constraints + SIDEBAND_THROUGH, (0, 0, 9)),
        "sideband_cut": (netlist(), constraints + SIDEBAND_CUT, (0, 0, 9)),
        "unclocked": (netlist(apb_clock="lane_odd[0]"), constraints + SIDEBAND, (1, 2, 9)),
        "unconstrained": (netlist(), constraints + NO_INPUT_DELAY, (0, 1, 9)),
        "partly_bounded": (netlist(sideband_data="sb_mix"), constraints + PARTLY_BOUNDED,
                           (0, 1, 9)),
        "missing_clock": (netlist(), virtual_lane + SIDEBAND, (1, 2, 8)),
    }

    # Time each case at one corner with the flow's own script
    env = flow.flow_env()
    args.work.mkdir(parents=True, exist_ok=True)
    libraries = flow.make_variable(args.work, flow.CORNER_LIBS[args.corner], env)
    sta = flow.flow_home().parent / "tools" / "install" / "OpenROAD" / "bin" / "sta"
    args.out.mkdir(parents=True, exist_ok=True)
    mismatches = []
    for name, (case_netlist, case_sdc, expected) in cases.items():
        results = args.work / args.corner / name
        shutil.rmtree(results, ignore_errors=True)
        results.mkdir(parents=True)
        (results / "6_final.v").write_text(case_netlist)
        (results / "6_final.sdc").write_text(case_sdc)
        (results / "6_final.spef").write_text(SPEF.format(design=flow.DESIGN))
        timing_env = dict(env, TIMING_LIBS=" ".join(libraries), TIMING_RESULTS=str(results),
                          TIMING_DESIGN=flow.DESIGN)
        with open(args.out / f"{name}.log", "w") as log:
            result = subprocess.run([str(sta), "-no_splash", "-exit", str(flow.TIMING_TCL)],
                                    stdout=log, stderr=subprocess.STDOUT, env=timing_env,
                                    cwd=results)
        if result.returncode != 0:
            raise flow.FlowError(f"OpenSTA failed on case {name}")

        # Check the counts against the expected ones
        values, _ = flow.timing_report(args.out / f"{name}.log", args.corner)
        found = tuple(values[figure] for figure in flow.UNTIMED)
        print(f"case {name}: unclocked_pins, unconstrained_endpoints, clocks = {found}",
              flush=True)
        if found != expected:
            mismatches.append(f"{name} gave {found}, not {expected}")

    # Drop the count of unconstrained endpoints from the clean log
    print("case missing_figure", flush=True)
    clean = (args.out / "clean.log").read_text()
    line = "figure unconstrained_endpoints 0\n"
    if clean.count(line) != 1:
        raise flow.FlowError(f"the clean log has {clean.count(line)} lines '{line.strip()}'")
    (args.out / "missing_figure.log").write_text(clean.replace(line, ""))

    if mismatches:
        raise flow.FlowError("; ".join(mismatches))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except flow.FlowError as error:
        print(f"flow_cases: {error}", file=sys.stderr)
        sys.exit(1)
