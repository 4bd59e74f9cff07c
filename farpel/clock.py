"""Forwarded clock from ck8 to the sampling clock"""

import argparse
import concurrent.futures
import json
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from farpel import lane, sdelay, sim, waves

ROOT = sim.ROOT
PERIOD = sdelay.PERIOD
MID_CODE = 32
FIRST_EDGE = 40e-12
STOP = 2.0e-9
WINDOW = (1.0e-9, 1.9e-9)
TAPS = sdelay.SPINE_TAPS
STATES = ("data", "cal")
UI_EVALUATION = PERIOD / 2


def note(text):
    print(f"[clock] {text}", file=sys.stderr, flush=True)


def build_deck(header, netlist, code=MID_CODE, state="data"):
    """The clock path from ck8 to one lane's sampling clock.

    state "data" has the data receiver terminated with a small steady input, "cal" has it
    in the calibration state (short on, no driver on its pads) with the clock on ck_oe.
    """
    if state not in STATES:
        raise ValueError(f"no clock bench state {state}")
    vdd = "{vdd}"
    taps = " ".join(f"tap{k}" for k in range(1, TAPS + 1))
    taps_b = " ".join(f"tapb{k}" for k in range(1, TAPS + 1))
    phase = " ".join(f"sd{bit}" for bit in reversed(range(6)))
    trims = " ".join(f"{prefix}{bit}" for prefix in ("te", "to") for bit in reversed(range(6)))
    words = " ".join(f"q{side}{bit}" for side in "eo" for bit in reversed(range(8)))
    lines = [
        "farpel forwarded clock, ck8 to the sampling clock",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "channel" / "route.sp"}"',
        f'.include "{ROOT / "circuits" / "clock.sp"}"',
        f'.include "{ROOT / "circuits" / "rx.sp"}"',
        ".param wirescale=1",
        "",
        "* supplies",
        f"Vdd vdd 0 {vdd}",
        f"Vck vdd_ck 0 {vdd}",
        f"Vrx vdd_rx 0 {vdd}",
        "",
        "* 8 GHz clock from a 25 ohm source with 10 ps edges",
        f"Vck8 ck8_src 0 pulse(0 {vdd} {FIRST_EDGE - 5e-12:.4e} 10p 10p 52.5p 125p)",
        f"Vck8b ck8b_src 0 pulse({vdd} 0 {FIRST_EDGE - 5e-12:.4e} 10p 10p 52.5p 125p)",
        "Rck8 ck8_src ck8 25",
        "Rck8b ck8b_src ck8b 25",
        "",
        "* configuration",
    ]
    calibrating = state == "cal"
    config = {"ck_oe": 1, "ck_oeb": 0, "term_en": 1, "term_enb": 0, "cal": int(calibrating), "cal_b": int(not calibrating)}
    lines += [f"V{name} {name} 0 {vdd if level else 0}" for name, level in config.items()]
    for bit in range(6):
        lines.append(f"Vsd{bit} sd{bit} 0 {vdd if code >> bit & 1 else 0}")
        lines.append(f"Vte{bit} te{bit} 0 {vdd if bit == 5 else 0}")
        lines.append(f"Vto{bit} to{bit} 0 {vdd if bit == 5 else 0}")
    lines += [
        "Vrst rst_src 0 pwl(0 {vdd} 300p {vdd} 315p 0)",
        "Rrst rst_src rst 200",
        "",
        "* clock driver, route, termination, amplifier and spine",
        "Xckdrv ck8 ck8b ck_oe ck_oeb ckp ckn vdd_ck 0 tx_driver",
        "Xckroute ckp ckn ckrxp ckrxn route_clock",
        f"Xclock ckrxp ckrxn {taps} {taps_b} vdd_ck 0 clock_rx",
        "",
        "* the other seven lanes' delay line inputs",
    ]
    for tap in range(1, TAPS):
        lines += sdelay.input_stage(f"tap{tap}", f"tapin{tap}")
        lines += sdelay.input_stage(f"tapb{tap}", f"tapbin{tap}")
    if calibrating:
        lines += ["", "* this lane's receiver on the last tap, its data driver off and the pads shorted by rx_term"]
    else:
        lines += [
            "",
            "* this lane's receiver on the last tap, a small steady input on its data pads",
            "Vpadp padp_src 0 {vdd/2+50m}",
            "Vpadn padn_src 0 {vdd/2-50m}",
            "Rpadp padp_src padp 1k",
            "Rpadn padn_src padn 1k",
        ]
    lines += [
        "Cpadp padp 0 150f",
        "Cpadn padn 0 150f",
        f"Xrx padp padn term_en term_enb cal cal_b tap{TAPS} tapb{TAPS} {phase} {trims} rst {words} ck1 vdd_rx 0 rx",
    ]
    lines += [f"Cq{name} {name} 0 1f" for name in words.split()]
    lines += ["Cck1 ck1 0 1f"]
    probes = ["v(ck8)", "v(ckp)", "v(ckn)", "v(ckrxp)", "v(ckrxn)", "v(xclock.cp)", "v(xclock.cn)",
              f"v(tap{TAPS})", f"v(tapb{TAPS})", "v(xrx.ckd)", "v(xrx.ckdb)"]
    probes += [f"v(xrx.xdly.s{k})" for k in sdelay.PROBES]
    probes += ["v(ck1)"] + [f"v(xrx.xcmp{side}.{node})" for side in "eo" for node in ("dp", "dn")]
    lines += [
        "",
        "* The operating point of the whole path does not converge, so the run starts",
        "* from zero with the supplies up, as the lane bench does, and settles long before",
        "* the measuring window.",
        ".options method=gear rshunt=1e12 klu",
        f".save {' '.join(probes)}",
        f".tran 1p {STOP:.4e} 0 1p uic",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def in_window(edges, window=WINDOW):
    return edges[(edges >= window[0]) & (edges < window[1])]


def latency(start_edges, stages):
    """Mean delay from each start edge through the stages' rising crossings."""
    delays = [sdelay.chain(start, stages)[-1] - start for start in start_edges]
    if not delays:
        raise sdelay.MeasureError("no ck8 edge inside the measuring window")
    return float(np.mean(delays))


def duty_errors(ckd_rise, ckd_fall, ckdb_rise):
    """ckd high time and the ckd to ckdb rising spacing, each less half a period, as means."""
    if ckd_rise.size < 2 or ckdb_rise.size < 2:
        raise sdelay.MeasureError("the sampling clock has too few edges in the window")
    high = [sdelay.next_after(ckd_fall, rise) - rise for rise in ckd_rise]
    spacing = [sdelay.next_after(ckdb_rise, rise) - rise for rise in ckd_rise]
    for value in high + spacing:
        if value >= PERIOD:
            raise sdelay.MeasureError("a ckd or ckdb edge is missing")
    return float(np.mean(high) - PERIOD / 2), float(np.mean(spacing) - PERIOD / 2)


def figures_from(data, vdd):
    time = data["time"]
    for name in ("v(ck8)", "v(xrx.ckd)", "v(xrx.ckdb)", f"v(tap{TAPS})"):
        if name not in data:
            raise sdelay.MeasureError(f"{name} is missing from the results")
    rise = {name: waves.crossings(time, data[name], vdd / 2, +1)
            for name in ("v(ck8)", f"v(tap{TAPS})", "v(xrx.ckd)", "v(xrx.ckdb)")}
    figures = {}

    # latency through each stage in turn
    stages = [
        waves.crossings(time, data["v(ckp)"] - data["v(ckn)"], 0.0, +1),
        waves.crossings(time, data["v(ckrxp)"] - data["v(ckrxn)"], 0.0, +1),
        waves.crossings(time, data["v(xclock.cp)"] - data["v(xclock.cn)"], 0.0, +1),
        rise[f"v(tap{TAPS})"],
    ]
    starts = in_window(rise["v(ck8)"], (WINDOW[0], WINDOW[1] - 2 * PERIOD))
    figures["latency_s"] = latency(starts, stages)

    # swing at the lane's delay line input
    keep = (time >= WINDOW[0]) & (time < WINDOW[1])
    tap = data[f"v(tap{TAPS})"][keep]
    figures["swing_pct"] = float((tap.max() - tap.min()) / vdd * 100)

    # duty error of the sampling clock
    ckd_fall = waves.crossings(time, data["v(xrx.ckd)"], vdd / 2, -1)
    high, spacing = duty_errors(in_window(rise["v(xrx.ckd)"], (WINDOW[0], WINDOW[1] - PERIOD)),
                                ckd_fall, rise["v(xrx.ckdb)"])
    figures["ckd_high_error_ps"] = high * 1e12
    figures["ckdb_spacing_error_ps"] = spacing * 1e12
    figures["duty_error_ps"] = max(abs(high), abs(spacing)) * 1e12

    # delay at the mid code, against the sdelay bench
    line = [waves.crossings(time, data[f"v(xrx.xdly.s{k})"], vdd / 2, +1) for k in sdelay.PROBES]
    line.append(rise["v(xrx.ckd)"])
    taps = in_window(rise[f"v(tap{TAPS})"], (WINDOW[0], WINDOW[1] - 3 * PERIOD))
    figures["d_even_mid_ps"] = latency(taps, line) * 1e12
    return figures


def calibration_figures(data, vdd):
    """Swing at the last tap, the word clock period and the comparator decisions in the calibration state."""
    time = data["time"]
    for name in (f"v(tap{TAPS})", "v(ck1)", "v(xrx.ckd)", "v(xrx.ckdb)"):
        if name not in data:
            raise sdelay.MeasureError(f"{name} is missing from the results")
    keep = (time >= WINDOW[0]) & (time < WINDOW[1])
    tap = data[f"v(tap{TAPS})"][keep]
    figures = {"cal_swing_pct": float((tap.max() - tap.min()) / vdd * 100)}

    # word clock from rx_clkdiv, eight ckd periods between its last two edges
    ck1 = waves.crossings(time, data["v(ck1)"], vdd / 2, +1)
    if ck1.size < 2:
        raise sdelay.MeasureError(f"rx_clkdiv gave {ck1.size} word clock edges in the calibration state")
    ckd = waves.crossings(time, data["v(xrx.ckd)"], vdd / 2, +1)
    figures["cal_ck1_ckd_periods"] = int(np.count_nonzero((ckd >= ck1[-2]) & (ckd < ck1[-1])))

    # a decision splits the latch nodes by more than half the supply before the clock falls
    for side, clock_node in (("even", "v(xrx.ckd)"), ("odd", "v(xrx.ckdb)")):
        edges = in_window(waves.crossings(time, data[clock_node], vdd / 2, +1), (WINDOW[0], WINDOW[1] - UI_EVALUATION))
        if edges.size == 0:
            raise sdelay.MeasureError(f"the {side} comparator clock has no edge in the window")
        split = np.abs(data[f"v(xrx.xcmp{side[0]}.dp)"] - data[f"v(xrx.xcmp{side[0]}.dn)"])
        decided = [np.max(split[(time >= edge) & (time < edge + UI_EVALUATION)], initial=0.0) > vdd / 2 for edge in edges]
        figures[f"cal_{side}_decisions"] = int(sum(decided))
        figures[f"cal_{side}_evaluations"] = int(edges.size)
    return figures


def measure(corner, workdir, header=None, netlist=None, state="data"):
    """The clock path at the mid code, in the data or the calibration state."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(header) if header else sim.header_path(corner, workdir)
    netlist = Path(netlist) if netlist else lane.netlist_path(workdir)
    vdd = sim.corners()[corner]["vdd"]
    started = clock.process_time()

    # run the clock path at the mid code
    deck = workdir / f"clock_{state}.sp"
    deck.write_text(build_deck(header, netlist, state=state))
    note(f"running the clock path at {corner}, code {MID_CODE}, {state} state")
    log, cpu = sim.run(deck, workdir, raw=f"clock_{state}.raw")
    data = sim.read_raw(workdir / f"clock_{state}.raw")
    figures = figures_from(data, vdd) if state == "data" else calibration_figures(data, vdd)
    (workdir / f"clock_{state}.raw").unlink()
    figures["cpu_seconds"] = round(cpu + clock.process_time() - started, 1)
    (workdir / f"clock_{state}.json").write_text(json.dumps(figures, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpel.clock")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "clock" / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = sim.header_path(args.corner, workdir)
    netlist = lane.netlist_path(workdir)

    # both states side by side, each in its own folder
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(STATES)) as pool:
        runs = {state: pool.submit(measure, args.corner, workdir / state, header, netlist, state) for state in STATES}
        try:
            results = {state: run.result() for state, run in runs.items()}
        except (sim.SimError, sdelay.MeasureError, waves.WaveError) as error:
            print(f"clock bench failed: {error}", file=sys.stderr)
            return 1

    figures = results["data"]
    figures["latency_ps"] = figures.pop("latency_s") * 1e12
    for name in ("swing_pct", "duty_error_ps", "ckd_high_error_ps", "ckdb_spacing_error_ps",
                 "latency_ps", "d_even_mid_ps"):
        print(f"{name} = {figures[name]:.4g}")
    for name, value in results["cal"].items():
        if name != "cpu_seconds":
            print(f"{name} = {value:.4g}")
    print(f"data_cpu_seconds = {figures['cpu_seconds']:.4g}")
    print(f"cal_cpu_seconds = {results['cal']['cpu_seconds']:.4g}")
    print(f"cpu_seconds = {figures['cpu_seconds'] + results['cal']['cpu_seconds']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
