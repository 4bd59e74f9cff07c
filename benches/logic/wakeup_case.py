"""Wake-up for the model bench"""

import json
import os
from pathlib import Path

import cocotb

from farpel import model, scan
from harness import Harness, tables_for

# the margin scan's lane, and the offset of each of its comparators in trim steps
SCAN_LANE = 1
SCAN_OFFSET_STEPS = {"even": 8, "odd": -8}
SCAN_LIMIT = 40000
PRBS_HOLD = 1 << 3


@cocotb.test()
async def wakeup(dut):
    seed = int(os.environ["FARPEL_SEED"])
    limit = int(os.environ["FARPEL_LIMIT"])
    scanning = os.environ.get("FARPEL_SCAN") == "1"
    tables = tables_for(None)
    lane_params = None
    blocks = None
    if scanning:
        # Give the scanned comparators offsets of opposite sign, so that their trained trims sit
        # away from code 32 on either side and a reversed code axis would move both band ends.
        blocks = model.Blocks(tables)
        step = float(blocks.threshold[33] - blocks.threshold[32])
        lane_params = [None] * 8
        lane_params[SCAN_LANE] = {f"offset_{side}_v": steps * step for side, steps in SCAN_OFFSET_STEPS.items()}
    link = model.Link(tables, seed=seed, lane_params=lane_params, blocks=blocks)
    harness = Harness(dut, link, "wakeup")
    harness.trace = []
    harness.trace_handles = (dut.core.state, dut.core.word_error)
    await harness.start()

    # run to done or error
    await harness.reset()
    if scanning:
        await harness.clocks(4)
        await harness.write("REG_CTRL", PRBS_HOLD)
    await harness.wait_end(limit)
    last = harness.clock
    result = await harness.results()

    # scan the even and then the odd comparator, each against its own side of the model's eye
    scans = None
    words = None
    trace = harness.trace
    if scanning and result["done"]:
        harness.trace = None
        harness.start_recording()
        scanned = [await harness.scan(SCAN_LANE, number, SCAN_LIMIT) for number in range(len(scan.SIDES))]
        harness.recording = False
        words = [sent[-scan.EYE_WORDS:] for sent in harness.sent]
        codes = result["lanes"]
        scans = []
        for found in scanned:
            side = scan.SIDES[found["side"]]
            eye = scan.model_eye(link, SCAN_LANE, side, [lane["pw_code"] for lane in codes],
                                 [lane["trim_even"] for lane in codes], [lane["trim_odd"] for lane in codes],
                                 found["phase"], words=words)
            found["figures"] = scan.compare(found, eye)
            found["eye"] = eye
            scans.append(found)

    record = {
        "done": result["done"],
        "error": result["error"],
        "status": "done" if result["done"] else "error" if result["error"] else "running",
        "cause": result["cause_name"],
        "lane_errors": result["lane_errors"],
        "trained": result["trained"],
        "release_clock": harness.release_clock,
        "end_clock": harness.end_clock,
        "last_clock": last,
        "bits": result["bits"],
        "lanes": result["lanes"],
        "step_faults": harness.step_faults,
        "lane_params": [lane.as_dict() for lane in link.lanes],
        "scans": scans,
        "scan_words": words,
    }
    Path(os.environ["FARPEL_RECORD"]).write_text(json.dumps(record, indent=1))
    Path(os.environ["FARPEL_TRACE"]).write_text(json.dumps(trace))
