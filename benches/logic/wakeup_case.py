"""Wake-up for the model bench"""

import json
import os
from pathlib import Path

import cocotb

from farpel import model
from harness import Harness, tables_for


@cocotb.test()
async def wakeup(dut):
    seed = int(os.environ["FARPEL_SEED"])
    limit = int(os.environ["FARPEL_LIMIT"])
    link = model.Link(tables_for(None), seed=seed)
    harness = Harness(dut, link, "wakeup")
    harness.trace = []
    harness.trace_handles = (dut.core.state, dut.core.word_error)
    await harness.start()

    # run to done or error
    await harness.reset()
    await harness.wait_end(limit)
    last = harness.clock
    result = await harness.results()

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
    }
    Path(os.environ["FARPEL_RECORD"]).write_text(json.dumps(record, indent=1))
    Path(os.environ["FARPEL_TRACE"]).write_text(json.dumps(harness.trace))
