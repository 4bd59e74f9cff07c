"""Wake-up for the model bench"""

import json
import os
from pathlib import Path

import cocotb

from farpel import model, scan
from harness import Harness, tables_for

# the margin scan's lane and comparator, and its offset in trim steps
SCAN_LANE = 1
SCAN_SIDE = 0
SCAN_OFFSET_STEPS = 8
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
        # Give the scanned comparator an offset, so that its trained trim sits away from code 32
        # and a reversed code axis would move both band ends.
        blocks = model.Blocks(tables)
        step = float(blocks.threshold[33] - blocks.threshold[32])
        lane_params = [None] * 8
        lane_params[SCAN_LANE] = {"offset_even_v" if SCAN_SIDE == 0 else "offset_odd_v": SCAN_OFFSET_STEPS * step}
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

    # scan one comparator and hold it against the model's own eye
    scanned = None
    trace = harness.trace
    if scanning and result["done"]:
        harness.trace = None
        scanned = await harness.scan(SCAN_LANE, SCAN_SIDE, SCAN_LIMIT)
        codes = result["lanes"]
        eye = scan.model_eye(link, SCAN_LANE, scan.SIDES[SCAN_SIDE], [lane["pw_code"] for lane in codes],
                             [lane["trim_even"] for lane in codes], [lane["trim_odd"] for lane in codes],
                             scanned["phase"])
        scanned["figures"] = scan.compare(scanned, eye)
        scanned["eye"] = eye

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
        "scan": scanned,
    }
    Path(os.environ["FARPEL_RECORD"]).write_text(json.dumps(record, indent=1))
    Path(os.environ["FARPEL_TRACE"]).write_text(json.dumps(trace))
