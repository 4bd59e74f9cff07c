"""Logic bench cases"""

import json
import os
import random
import sys

import cocotb
from cocotb.triggers import FallingEdge, Timer

from farpel import model, wakeup
from harness import LANES, OUTPUTS, CaseFault, Harness, fields, tables_for
from standin import EyeLane, StandInLink

UI = 62.5e-12
WAKE_LIMIT = 20000
TRAINING_LIMIT_US = 10.0
USER_WORDS = 160
RESET_CLOCKS = 256
LEAD_LAG_PS = (400, 470)
TT, SS, FF = wakeup.CORNERS


class Case:
    """Checks of one case, written out for the bench and raised at the end."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.failures = []
        self.figures = {}

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)
            print(f"[logic] {self.name}: miss: {message}", file=sys.stderr, flush=True)
        return condition

    async def run(self, body, *arguments):
        """Run the case body; a fault of the logic or the model ends it as a miss."""
        print(f"[logic] {self.name}: running", file=sys.stderr, flush=True)
        try:
            await body(self, *arguments)
        except CaseFault as fault:
            self.expect(False, str(fault))
        self.finish()

    def finish(self):
        path = os.environ.get("FARPEL_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"case": self.name, "failures": self.failures,
                                         "figures": self.figures}) + "\n")
        verdict = f"miss ({len(self.failures)} checks)" if self.failures else "pass"
        print(f"[logic] {self.name}: {verdict}", file=sys.stderr, flush=True)
        assert not self.failures, "; ".join(self.failures)


def model_link(corner, lane_params=None, seed=1):
    return model.Link(tables_for(corner), seed=seed, lane_params=lane_params)


def user_source(seed):
    """Seeded user words, fresh on every clock."""
    draw = random.Random(seed)
    return lambda clock: [draw.getrandbits(16) for _ in range(LANES)]


async def wake(harness, case, label, reset=True):
    """Reset, run one wake-up and read back its results."""
    if reset:
        await harness.reset()
    clocks = await harness.wait_end(WAKE_LIMIT)
    case.expect(clocks is not None, f"{label}: no done or error within {WAKE_LIMIT} clocks")
    result = await harness.results()
    result["clocks"] = clocks
    harness.note(f"{label}: {clocks} clocks, cause {result['cause_name']}, "
                 f"lane errors {result['lane_errors']:02x}, trained {result['trained']:02x}")
    return result


def expect_trained(case, result, label, lanes=range(LANES)):
    case.expect(result["done"] == 1 and result["error"] == 0,
                f"{label}: done {result['done']} error {result['error']} cause {result['cause_name']}")
    case.expect(result["lane_errors"] == 0, f"{label}: lane error bits {result['lane_errors']:02x}")
    for lane in lanes:
        case.expect(result["trained"] >> lane & 1, f"{label}: lane {lane} is not trained")
        case.expect(result["lanes"][lane]["prbs_errors"] == 0,
                    f"{label}: lane {lane} counted {result['lanes'][lane]['prbs_errors']} PRBS errors")
    case.expect(result["bits"] > 0, f"{label}: the PRBS check counted no bits")
    if result["clocks"] is not None:
        time_us = result["clocks"] * 1e-3
        case.expect(time_us < TRAINING_LIMIT_US, f"{label}: training took {time_us:.3f} us")


def expect_steps(case, harness):
    faults = harness.step_faults
    case.expect(not faults, f"phase code stepped by more than 4 codes {len(faults)} times, first {faults[:1]}")


def balance_codes(thresholds, target):
    """Codes whose threshold lies below the input and the next code's above it.

    A carry error larger than a step turns the trim back between codes 31 and 32, and
    the input can then balance on either side of the carry.
    """
    codes = [code for code in range(len(thresholds) - 1) if thresholds[code] < target <= thresholds[code + 1]]
    if target <= thresholds[0]:
        codes.append(0)
    if target > thresholds[-1]:
        codes.append(len(thresholds) - 1)
    return codes


def expect_model_trims(case, harness, result, label, lanes=range(LANES)):
    """Every trim within one code of a balance that the model's offsets and carry errors give."""
    matched = harness.link.blocks.threshold
    for lane in lanes:
        params = harness.link.lanes[lane]
        for side in ("even", "odd"):
            thresholds = list(params.threshold_v(matched, side))
            found = result["lanes"][lane][f"trim_{side}"]
            expected = min(balance_codes(thresholds, params.term_offset_v), key=lambda code: abs(code - found))
            case.expect(abs(found - expected) <= 1, f"{label}: lane {lane} trim_{side} {found}, model offset gives {expected}")


async def check_user_words(case, harness, label, lanes=range(LANES)):
    """Record user words through the lanes and compare each lane at its own fixed latency."""
    await harness.clocks(16)
    harness.start_recording()
    await harness.clocks(USER_WORDS)
    latencies = {}
    for lane in lanes:
        sent = [fields(word, 16)[lane] for word in harness.user_sent]
        received = [fields(word, 16)[lane] for word in harness.received]
        latency = wakeup.word_latency(sent, received)
        latencies[lane] = latency
        case.expect(latency is not None, f"{label}: lane {lane} user words do not come through intact")
    found = {latency for latency in latencies.values() if latency is not None}
    case.expect(len(found) <= 1, f"{label}: lanes differ in latency after deskew: {latencies}")
    return latencies


def measured_offsets(harness, lanes=range(LANES)):
    offsets = {}
    for lane in lanes:
        try:
            found = wakeup.bit_offset(harness.sent[lane], harness.delivered[lane])
        except ValueError:
            found = None
        offsets[lane] = None if found is None else found[1]
    return offsets


async def started(dut, link, name, user_seed=None):
    harness = Harness(dut, link, name)
    if user_seed is not None:
        harness.user_words = user_source(user_seed)
    await harness.start()
    return harness


# all lanes at each corner

async def corner_case(case, corner):
    harness = await started(case.dut, model_link(corner), case.name)
    result = await wake(harness, case, corner)
    expect_trained(case, result, corner)
    expect_model_trims(case, harness, result, corner)
    expect_steps(case, harness)
    case.figures = {
        "training_time_us": None if result["clocks"] is None else result["clocks"] * 1e-3,
        "codes": [{key: lane[key] for key in ("pw_code", "phase_code", "trim_even", "trim_odd")} for lane in result["lanes"]],
        "skews_ps": [round(lane.skew_s * 1e12, 2) for lane in harness.link.lanes],
    }


@cocotb.test()
async def train_tt(dut):
    await Case(dut, "train_tt").run(corner_case, TT)


@cocotb.test()
async def train_ss(dut):
    await Case(dut, "train_ss").run(corner_case, SS)


@cocotb.test()
async def train_ff(dut):
    await Case(dut, "train_ff").run(corner_case, FF)


# forwarded clock held off

async def clock_off_case(case):
    # Hold the model's forwarded clock off whatever ck_oe says, so no divider runs.
    harness = Harness(case.dut, model_link(TT), case.name)
    harness.clock_held_off = True
    await harness.start()
    result = await wake(harness, case, case.name)
    package = harness.package
    case.expect(result["error"] == 1 and result["done"] == 0, f"error {result['error']} done {result['done']}")
    case.expect(result["cause"] == package["CAUSE_DIVIDER"], f"cause {result['cause_name']} is not the divider cause")
    case.expect(result["lane_errors"] == (1 << LANES) - 1, f"lane error bits {result['lane_errors']:02x}, all expected")
    case.figures = {"cause": result["cause_name"], "lane_errors": result["lane_errors"], "clocks": result["clocks"]}


@cocotb.test()
async def clock_off(dut):
    await Case(dut, "clock_off").run(clock_off_case)


# offset beyond the trim range

async def beyond_trim_case(case, lane, side, sign):
    # Place the offset past the measured end of the trim range by three comparator sigmas
    # beyond the largest termination offset and carry error of the mismatch run's seeds,
    # which the lane's own draws can't exceed, so that they can't bring it back.
    tables = tables_for(TT)
    blocks = model.Blocks(tables)
    end = blocks.threshold[-1] if sign > 0 else blocks.threshold[0]
    margin = 3 * blocks.sigma_cmp + max(abs(blocks.term_offsets)) + max(abs(blocks.carry_errors))
    params = [None] * LANES
    params[lane] = {f"offset_{side}_v": -(end + sign * margin)}
    harness = await started(case.dut, model.Link(tables, seed=1, lane_params=params), case.name)
    result = await wake(harness, case, case.name)
    package = harness.package
    calibration = (package["CAUSE_CAL_RANGE"], package["CAUSE_CAL_TIMEOUT"])
    case.expect(result["error"] == 1 and result["done"] == 0, f"error {result['error']} done {result['done']}")
    case.expect(result["cause"] in calibration, f"cause {result['cause_name']} is not a calibration cause")
    case.expect(result["lane_errors"] >> lane & 1, f"lane {lane} error bit is clear")
    case.expect(result["lane_errors"] & ~(1 << lane) == 0,
                f"lane error bits {result['lane_errors']:02x} flag healthy lanes besides lane {lane}")
    expect_steps(case, harness)
    case.figures = {"cause": result["cause_name"], "lane_errors": result["lane_errors"],
                    "offset_v": params[lane], "clocks": result["clocks"]}


@cocotb.test()
async def beyond_trim_high(dut):
    await Case(dut, "beyond_trim_high").run(beyond_trim_case, 5, "even", 1)


@cocotb.test()
async def beyond_trim_low(dut):
    await Case(dut, "beyond_trim_low").run(beyond_trim_case, 2, "odd", -1)


# eye runs across the scan

async def eye_case(case, runs, wanted, lane=3):
    standin = EyeLane({code: runs for code in range(32)}, ui_codes=32, seed=lane)
    link = StandInLink(model_link(TT), {lane: standin})
    harness = await started(case.dut, link, case.name)
    result = await wake(harness, case, case.name)
    expect_trained(case, result, case.name)
    phase = result["lanes"][lane]["phase_code"]
    case.expect(wanted[0] <= phase <= wanted[1], f"lane {lane} phase {phase} lies outside the run {wanted}")
    expect_steps(case, harness)
    case.figures = {"runs": runs, "phase_code": phase, "pw_code": result["lanes"][lane]["pw_code"]}


@cocotb.test()
async def eye_split(dut):
    await Case(dut, "eye_split").run(eye_case, [(0, 9), (52, 63)], (52, 63))


@cocotb.test()
async def eye_two_copies(dut):
    await Case(dut, "eye_two_copies").run(eye_case, [(6, 18), (34, 52)], (34, 52))


# The closed band of three codes falls between two coarse phases, as it does at tt where the
# eye is about 0.9 UI wide.
@cocotb.test()
async def eye_two_copies_narrow(dut):
    await Case(dut, "eye_two_copies_narrow").run(eye_case, [(3, 28), (32, 58)], (32, 58))


# every word offset

async def word_offsets_case(case):
    harness = await started(case.dut, model_link(TT), case.name, user_seed=11)
    covered = {}
    for skew in (-0.5 * UI, 0.5 * UI):
        label = f"skew {skew * 1e12:+.2f} ps"
        params = [{"divider_state": lane, "skew_s": skew} for lane in range(LANES)]
        harness.link = model_link(TT, lane_params=params)
        result = await wake(harness, case, label)
        expect_trained(case, result, label)
        latencies = await check_user_words(case, harness, label)
        offsets = measured_offsets(harness)
        for lane, offset in offsets.items():
            case.expect(offset is not None, f"{label}: lane {lane} delivers no copy of the sent bits")
            if offset is not None and latencies[lane] is not None:
                covered.setdefault(offset, []).append(f"{label} lane {lane}")
    missing = sorted(set(range(16)) - set(covered))
    case.expect(not missing, f"word offsets {missing} were not covered with intact words")
    expect_steps(case, harness)
    case.figures = {"offsets": {str(key): value for key, value in sorted(covered.items())}}


@cocotb.test()
async def word_offsets(dut):
    await Case(dut, "word_offsets").run(word_offsets_case)


# lane word clocks leading and lagging clk

async def skew_lead_lag_case(case):
    harness = await started(case.dut, model_link(SS), case.name, user_seed=13)

    # eight divider states at skews one UI apart put a word clock every 62.5 ps around clk
    lags = {}
    for skew in (-0.5 * UI, 0.5 * UI):
        label = f"ss, skew {skew * 1e12:+.2f} ps"
        params = [{"divider_state": lane, "skew_s": skew} for lane in range(LANES)]
        harness.link = model_link(SS, lane_params=params)
        result = await wake(harness, case, label)
        expect_trained(case, result, label)
        await check_user_words(case, harness, label)
        for lane in range(LANES):
            lags[f"{label} lane {lane}"] = round(wakeup.lag_behind_clock(harness.ck1_ps[lane][-1]), 1)
    harness.note(f"word clock lag behind clk in ps: {lags}")
    leading = {name: lag for name, lag in lags.items() if -LEAD_LAG_PS[1] <= lag <= -LEAD_LAG_PS[0]}
    lagging = {name: lag for name, lag in lags.items() if LEAD_LAG_PS[0] <= lag <= LEAD_LAG_PS[1]}
    case.expect(leading, f"no lane word clock leads clk by {LEAD_LAG_PS} ps: {lags}")
    case.expect(lagging, f"no lane word clock lags clk by {LEAD_LAG_PS} ps: {lags}")
    expect_steps(case, harness)
    case.figures = {"leading_ps": leading, "lagging_ps": lagging, "lag_ps": lags}


@cocotb.test()
async def skew_lead_lag(dut):
    await Case(dut, "skew_lead_lag").run(skew_lead_lag_case)


# tied coarse scores

async def tie_wider_eye_case(case):
    narrow, wide = 11, 19
    lane = 6
    eyes = {narrow: [(19, 28)], wide: [(18, 30)]}
    standin = EyeLane(eyes, ui_codes=24, phase_step_s=2.65e-12, seed=lane)
    link = StandInLink(model_link(SS), {lane: standin})
    harness = await started(case.dut, link, case.name)
    result = await wake(harness, case, "ss")
    expect_trained(case, result, "ss")
    codes = result["lanes"][lane]
    case.expect(codes["pw_code"] == wide, f"lane {lane} took code {codes['pw_code']}, the wider eye is at {wide}")
    case.expect(18 <= codes["phase_code"] <= 30, f"lane {lane} phase {codes['phase_code']} is outside the wider eye")
    expect_steps(case, harness)
    case.figures = {"pw_code": codes["pw_code"], "phase_code": codes["phase_code"], "eyes": eyes}


@cocotb.test()
async def tie_wider_eye(dut):
    await Case(dut, "tie_wider_eye").run(tie_wider_eye_case)


# second wake-up

def oe_watch(record):
    """Note every clock on which calibration runs with the far driver on."""
    def observer(harness, now):
        if now["cal"] and now["tx_oe"]:
            record.append(harness.clock)
    return observer


async def second_wakeup_case(case, restart):
    name = case.name
    harness = await started(case.dut, model_link(TT), case.name)
    first = await wake(harness, case, "first wake-up")
    expect_trained(case, first, "first wake-up")
    await harness.clocks(64)

    live = []
    harness.observers.append(oe_watch(live))
    if restart:
        written = harness.clock
        await harness.write("REG_CTRL", 1)
        await harness.clocks(4)
        case.expect(not harness.now["done"], "done is still set four clocks after the restart")
        harness.release_clock = written
        harness.end_clock = None
        second = await wake(harness, case, "restart", reset=False)
    else:
        second = await wake(harness, case, "reset")
    expect_trained(case, second, name)
    case.expect(not live, f"calibration ran with tx_oe on for {len(live)} clocks")
    for lane in range(LANES):
        for side in ("trim_even", "trim_odd"):
            before, after = first["lanes"][lane][side], second["lanes"][lane][side]
            case.expect(abs(before - after) <= 1, f"lane {lane} {side} {after} after, {before} before")
    expect_model_trims(case, harness, second, name)
    expect_steps(case, harness)
    case.figures = {"trims_first": [(lane["trim_even"], lane["trim_odd"]) for lane in first["lanes"]],
                    "trims_second": [(lane["trim_even"], lane["trim_odd"]) for lane in second["lanes"]]}


@cocotb.test()
async def reset_after_wakeup(dut):
    await Case(dut, "reset_after_wakeup").run(second_wakeup_case, False)


@cocotb.test()
async def restart_after_wakeup(dut):
    await Case(dut, "restart_after_wakeup").run(second_wakeup_case, True)


# outputs known from reset on

async def reset_outputs_case(case):
    dut = case.dut
    standins = {lane: EyeLane({code: [(0, 63)] for code in range(32)}, bit_offset=lane, seed=lane)
                for lane in range(LANES)}
    harness = await started(case.dut, StandInLink(None, standins), case.name)
    core = dut.core
    unknown = {}

    def look(moment):
        for name in OUTPUTS:
            text = str(getattr(core, name).value)
            for position, bit in enumerate(reversed(text)):
                if bit not in "01":
                    unknown.setdefault((name, position), moment)

    # in reset, from just after it is asserted
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    look("reset asserted")
    for clock in range(7):
        await FallingEdge(dut.clk)
        look(f"reset clock {clock + 1}")
    dut.rst_n.value = 1
    harness.release_clock = harness.clock
    harness.watching = True

    # through the first clocks of the wake-up
    for clock in range(RESET_CLOCKS):
        await FallingEdge(dut.clk)
        look(f"clock {clock} after release")
    case.figures = {"reset_unknown_outputs": len(unknown),
                    "unknown": sorted(f"{name}[{bit}] at {moment}" for (name, bit), moment in unknown.items())[:32]}
    case.expect(not unknown, f"{len(unknown)} output bits were x or z")
    expect_steps(case, harness)


@cocotb.test()
async def reset_outputs(dut):
    await Case(dut, "reset_outputs").run(reset_outputs_case)
