"""Logic bench cases"""

import inspect
import json
import os
import random
import sys

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from farpel import model, wakeup
from harness import LANES, OUTPUTS, SCAN_FIELDS, SCAN_ROWS, CaseFault, Harness, fields, status_fields, tables_for, value_of
from phase_sweep import open_points, runs, widest_interior
from standin import CrossedLink, DriftLane, EyeLane, JitterLane, StandInLink

UI = 62.5e-12
WAKE_LIMIT = 20000
TRAINING_LIMIT_US = 10.0
USER_WORDS = 160
RESET_CLOCKS = 256
LEAD_LAG_PS = (400, 470)
HOLD_CLOCKS = 256
STANDIN_CENTRE_CODES = 1
MODEL_CENTRE_CODES = 2
STANDIN_EYES = [(8, 26), (40, 58)]
STANDIN_CODES = (11, 15, 19)
PARTNER_RESET_CLOCKS = 200
PARTNER_DONE_CLOCKS = 40
PARTNER_LATE_CLOCKS = 200
PARTNER_PULSE_CLOCKS = 20
PARTNER_TIMEOUT = 100
PARTNER_TIMEOUT_RELEASE = 300
STOPPED_DONE_CLOCKS = 12
LOST_DONE_CLOCKS = 40
STALL_CLOCKS = 60
SIDEBAND_OFF_CLOCKS = 100
RESTART_LIMIT = 200
PRBS_HOLD = 1 << 3
SCAN_LANE = 1
SCAN_OFFSET_STEPS = 8
SCAN_LIMIT = 40000
SCAN_CLOCKS = 20000
SCAN_ERROR_PCT = 20
PRBS15 = 1 << 2
SCAN_USER_SEED = 5
SCAN_READY_LIMIT = 200
SECOND_SCAN_LANE = 2
SECOND_START_CLOCKS = 300
COUNTED_CLOCKS = 64
SIDEBAND_TIMINGS = ((34, 995), (35, 992), (35, 0), (34, 500))
JITTER_LANE = 5
JITTER_CLOCKS = 10000
DRIFT_PPM = 1000
SLIP_LIMIT = 6000
SLIP_WORDS = (1900, 3100)
SCAN_EYE_WORDS = 64
TT, SS, FF = wakeup.CORNERS

# Link seed of the corner cases, 1 unless the bench is asked for another (farpel.logic_bench --link-seed)
LINK_SEED_VARIABLE = "FARPEL_LINK_SEED"


def link_seed():
    text = os.environ.get(LINK_SEED_VARIABLE, "").strip()
    return int(text) if text else 1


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


async def wake(harness, case, label, reset=True, registers=()):
    """Reset, write any registers during power-up, run one wake-up and read back its results."""
    evaluated = harness.evaluated
    if reset:
        await harness.reset()

    # The registers leave reset two clocks after rst_n.
    if registers:
        await harness.clocks(4)
    for name, value in registers:
        await harness.write(name, value)
    clocks = await harness.wait_end(WAKE_LIMIT)
    case.expect(clocks is not None, f"{label}: no done or error within {WAKE_LIMIT} clocks")
    result = await harness.results()
    result["clocks"] = clocks
    result["evaluated"] = harness.evaluated - evaluated
    harness.note(f"{label}: {clocks} clocks, cause {result['cause_name']}, "
                 f"lane errors {result['lane_errors']:02x}, trained {result['trained']:02x}")
    return result


async def wake_from(harness, case, label, start=None):
    """Run a wake-up that the logic starts by itself, timed from start (this clock by default)."""
    harness.release_clock = harness.clock if start is None else start
    harness.end_clock = None
    return await wake(harness, case, label, reset=False)


def expect_trained(case, result, label, lanes=range(LANES)):
    case.expect(result["done"] == 1 and result["error"] == 0,
                f"{label}: done {result['done']} error {result['error']} cause {result['cause_name']}")
    case.expect(result["lane_errors"] == 0, f"{label}: lane error bits {result['lane_errors']:02x}")
    for lane in lanes:
        case.expect(result["trained"] >> lane & 1, f"{label}: lane {lane} is not trained")
        case.expect(result["lanes"][lane]["prbs_errors"] == 0,
                    f"{label}: lane {lane} counted {result['lanes'][lane]['prbs_errors']} PRBS errors")
    case.expect(result["bits"] > 0, f"{label}: the PRBS check counted no bits")
    if lanes:
        case.expect(result["evaluated"] > 0, f"{label}: the settle monitor saw no training point evaluated")
    if result["clocks"] is not None:
        time_us = result["clocks"] * 1e-3
        case.expect(time_us < TRAINING_LIMIT_US, f"{label}: training took {time_us:.3f} us")


def expect_steps(case, harness):
    faults = harness.step_faults
    case.expect(not faults, f"phase code stepped by more than 4 codes {len(faults)} times, first {faults[:1]}")
    settling = harness.settle_faults
    case.expect(not settling, f"{len(settling)} clocks of point evaluation came less than 12 clocks after a "
                              f"phase move, first (clock, clocks since the move) {settling[:1]}")


def expect_centred(case, result, lane, run, label, within=STANDIN_CENTRE_CODES):
    """The lane's phase within `within` codes of the centre of the run."""
    phase = result["lanes"][lane]["phase_code"]
    centre = (run[0] + run[1]) / 2
    case.expect(abs(phase - centre) <= within,
                f"{label}: lane {lane} phase {phase} is {abs(phase - centre):g} codes from the centre "
                f"{centre:g} of the run {run[0]} to {run[1]}")
    return phase - centre


def expect_standin_centred(case, standins, result, label):
    """Every trained stand-in lane at the centre of the run of its own eye that holds its phase."""
    offsets = {}
    for lane, standin in standins.items():
        if not result["trained"] >> lane & 1:
            continue
        codes = result["lanes"][lane]
        run = standin.run_at(codes["pw_code"], codes["phase_code"])
        if case.expect(run is not None, f"{label}: lane {lane} phase {codes['phase_code']} at code "
                                        f"{codes['pw_code']} lies in no open run"):
            offsets[lane] = expect_centred(case, result, lane, run, label)
    return offsets


def expect_model_centred(case, harness, result, label, lanes=range(LANES)):
    """Every lane within two codes of the centre of the widest interior run of an open-loop sweep."""
    link = harness.link
    codes = result["lanes"]
    harness.note(f"{label}: sweeping 64 phases of the model lanes at their trained codes")
    table = open_points(link, [lane["pw_code"] for lane in codes], [lane["trim_even"] for lane in codes],
                        [lane["trim_odd"] for lane in codes])
    found = {}
    for lane in lanes:
        column = [table[phase][lane] for phase in range(64)]
        widest = widest_interior(column)
        phase = codes[lane]["phase_code"]
        found[lane] = {"runs": runs(column), "phase": phase}
        if not case.expect(widest, f"{label}: lane {lane} has no interior open run at code "
                                   f"{codes[lane]['pw_code']}, runs {runs(column)}"):
            continue
        run = min(widest, key=lambda run: abs(phase - (run[0] + run[1]) / 2))
        found[lane]["offset"] = expect_centred(case, result, lane, run, label, MODEL_CENTRE_CODES)
    harness.note(f"{label}: sweep runs and trained phases {found}")
    return found


def code_watch(record):
    """Keep the codes that the logic drives on every clock from the end of the wake-up on."""
    def observer(harness, now):
        if harness.end_clock is not None:
            core = harness.dut.core
            codes = (value_of(core.phase_target)[0], value_of(core.pw_code)[0], now["trim_even"], now["trim_odd"])
            record.append((harness.clock - harness.end_clock, codes))
    return observer


async def expect_codes_held(case, harness, record, label, clocks=HOLD_CLOCKS):
    """No phase target, pulse-width code or trim moves from two clocks after the error on."""
    await harness.clocks(clocks)
    names = ("phase target", "pulse-width code", "trim_even", "trim_odd")
    held = [codes for clock, codes in record if clock >= 2]
    moved = {names[index] for codes in held for index in range(len(names)) if codes[index] != held[0][index]}
    case.expect(held, f"{label}: no codes were kept after the error")
    case.expect(not moved, f"{label}: {', '.join(sorted(moved))} moved after the error")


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


async def fine_pass_clocks(harness, found):
    """Clocks from the start of the fine pass to the end of training."""
    training = harness.search_step
    await RisingEdge(training.fine)
    start = harness.clock
    await RisingEdge(training.done)
    found["fine_clocks"] = harness.clock - start


def watch_fine_pass(harness):
    found = {}
    cocotb.start_soon(fine_pass_clocks(harness, found))
    return found


async def started(dut, link, name, user_seed=None):
    harness = Harness(dut, link, name)
    if user_seed is not None:
        harness.user_words = user_source(user_seed)
    await harness.start()
    return harness


# all lanes at each corner

async def corner_case(case, corner):
    seed = link_seed()
    harness = await started(case.dut, model_link(corner, seed=seed), case.name)
    fine = watch_fine_pass(harness)
    result = await wake(harness, case, corner)
    expect_trained(case, result, corner)
    expect_model_trims(case, harness, result, corner)
    expect_steps(case, harness)
    sweep = expect_model_centred(case, harness, result, corner)
    case.figures = {
        "sweep": sweep,
        "training_time_us": None if result["clocks"] is None else result["clocks"] * 1e-3,
        "codes": [{key: lane[key] for key in ("pw_code", "phase_code", "trim_even", "trim_odd")} for lane in result["lanes"]],
        "skews_ps": [round(lane.skew_s * 1e12, 2) for lane in harness.link.lanes],
        "link_seed": seed,
        "fine_clocks": fine.get("fine_clocks"),
        "points": result["evaluated"] // 16,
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

async def beyond_trim_case(case, corner, lane, side, sign):
    # Place the offset past the measured end of the trim range by three comparator sigmas
    # beyond the largest termination offset and carry error of the mismatch run's seeds,
    # which the lane's own draws can't exceed, so that they can't bring it back.
    tables = tables_for(corner)
    blocks = model.Blocks(tables)
    end = blocks.threshold[-1] if sign > 0 else blocks.threshold[0]
    margin = 3 * blocks.sigma_cmp + max(abs(blocks.term_offsets)) + max(abs(blocks.carry_errors))
    params = [None] * LANES
    params[lane] = {f"offset_{side}_v": -(end + sign * margin)}
    harness = await started(case.dut, model.Link(tables, seed=1, lane_params=params), case.name)
    result = await wake(harness, case, case.name)
    package = harness.package
    calibration = (package["CAUSE_CAL_RANGE"], package["CAUSE_CAL_TIMEOUT"])
    limit = package["POWER_CLOCKS_DEFAULT"] + package["TIMEOUT_CAL_DEFAULT"] + 4
    case.expect(result["error"] == 1 and result["done"] == 0, f"error {result['error']} done {result['done']}")
    case.expect(result["cal_error"] == 1, "the calibration error flag of STATUS is clear")
    case.expect(result["cause"] in calibration, f"cause {result['cause_name']} is not a calibration cause")
    case.expect(result["clocks"] is not None and result["clocks"] <= limit,
                f"the error came after {result['clocks']} clocks, past the calibration time-out at {limit}")
    case.expect(result["lane_errors"] >> lane & 1, f"lane {lane} error bit is clear")
    case.expect(result["lane_errors"] & ~(1 << lane) == 0,
                f"lane error bits {result['lane_errors']:02x} flag healthy lanes besides lane {lane}")
    expect_steps(case, harness)
    case.figures = {"corner": corner, "cause": result["cause_name"], "lane_errors": result["lane_errors"],
                    "offset_v": params[lane], "range_v": [float(blocks.threshold[0]), float(blocks.threshold[-1])],
                    "clocks": result["clocks"]}


@cocotb.test()
async def beyond_trim_high(dut):
    await Case(dut, "beyond_trim_high").run(beyond_trim_case, TT, 5, "even", 1)


@cocotb.test()
async def beyond_trim_low(dut):
    await Case(dut, "beyond_trim_low").run(beyond_trim_case, TT, 2, "odd", -1)


# The fast corner has the narrowest trim range.
@cocotb.test()
async def beyond_trim_high_ff(dut):
    await Case(dut, "beyond_trim_high_ff").run(beyond_trim_case, FF, 5, "even", 1)


@cocotb.test()
async def beyond_trim_low_ff(dut):
    await Case(dut, "beyond_trim_low_ff").run(beyond_trim_case, FF, 2, "odd", -1)


# eye runs across the scan

async def eye_case(case, runs, wanted, lane=3):
    standin = EyeLane({code: runs for code in range(32)}, ui_codes=32, seed=lane)
    link = StandInLink(model_link(TT), {lane: standin})
    harness = await started(case.dut, link, case.name)
    result = await wake(harness, case, case.name)
    expect_trained(case, result, case.name)
    phase = result["lanes"][lane]["phase_code"]
    offset = expect_centred(case, result, lane, wanted, case.name)
    expect_steps(case, harness)
    case.figures = {"runs": runs, "phase_code": phase, "centre_offset": offset,
                    "pw_code": result["lanes"][lane]["pw_code"]}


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
        expect_model_centred(case, harness, result, label)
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
        expect_model_centred(case, harness, result, label)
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

def coarse_runs(standin, pw_code):
    """The stand-in's open coarse phases at a code, split where the bit offset slips."""
    found = []
    for phase in range(0, 64, 4):
        if not standin.is_open(pw_code, phase):
            continue
        if found and found[-1][-1] == phase - 4 and (phase - 4) // standin.ui_codes == phase // standin.ui_codes:
            found[-1].append(phase)
        else:
            found.append([phase])
    return found


async def tie_wider_eye_case(case):
    # Both eyes repeat every UI of 24 codes and the bit offset slips at phases 24 and 48, inside
    # the closed bands, so each code has three runs of three coarse points and the two codes tie.
    narrow, wide = 11, 19
    lane = 6
    ui_codes = 24
    eyes = {narrow: [(3 + copy, 12 + copy) for copy in (0, ui_codes, 2 * ui_codes)],
            wide: [(1 + copy, 13 + copy) for copy in (0, ui_codes, 2 * ui_codes)]}
    standin = EyeLane(eyes, ui_codes=ui_codes, phase_step_s=2.65e-12, seed=lane)
    coarse = {code: coarse_runs(standin, code) for code in eyes}
    harness = await started(case.dut, StandInLink(model_link(SS), {lane: standin}), case.name)
    harness.note(f"coarse runs of lane {lane}: {coarse}")
    interior = {code: sorted(len(run) for run in found if run[0] > 0 and run[-1] < 60)
                for code, found in coarse.items()}
    case.expect(interior[narrow] == interior[wide], f"the coarse runs do not tie: {interior}")
    result = await wake(harness, case, "ss")
    expect_trained(case, result, "ss")
    codes = result["lanes"][lane]
    case.expect(codes["pw_code"] == wide, f"lane {lane} took code {codes['pw_code']}, the wider eye is at {wide}")
    run = standin.run_at(wide, codes["phase_code"])
    if case.expect(run is not None, f"lane {lane} phase {codes['phase_code']} is outside the wider eye"):
        expect_centred(case, result, lane, run, "ss")
    expect_steps(case, harness)
    case.figures = {"pw_code": codes["pw_code"], "phase_code": codes["phase_code"], "eyes": eyes,
                    "eye_ui": {code: (runs[0][1] - runs[0][0] + 1) / ui_codes for code, runs in eyes.items()},
                    "coarse_runs": coarse}


@cocotb.test()
async def tie_wider_eye(dut):
    await Case(dut, "tie_wider_eye").run(tie_wider_eye_case)


# copies of one eye a code apart

async def widest_copy_case(case):
    # The eye repeats every UI of 21 codes, as at ss, with the bit slips at phases 21 and 42
    # inside the closed bands. The first copy holds four coarse phases in 14 codes, and the
    # second, one code wider, holds only three.
    lane = 3
    code = 15
    ui_codes = 21
    copies = [(4, 17), (25, 39), (46, 59)]
    wanted = (25, 39)
    standin = EyeLane({code: copies}, ui_codes=ui_codes, phase_step_s=UI / ui_codes, seed=lane)
    coarse = coarse_runs(standin, code)
    harness = await started(case.dut, StandInLink(model_link(SS), {lane: standin}), case.name)
    harness.note(f"coarse runs of lane {lane}: {coarse}")
    case.expect([len(run) for run in coarse] == [4, 3, 3], f"the coarse runs are not 4, 3 and 3 points: {coarse}")
    fine = watch_fine_pass(harness)
    result = await wake(harness, case, "ss")
    expect_trained(case, result, "ss")
    codes = result["lanes"][lane]
    case.expect(codes["pw_code"] == code, f"lane {lane} took code {codes['pw_code']}, the eye is at {code}")
    offset = expect_centred(case, result, lane, wanted, "ss")
    expect_steps(case, harness)
    case.figures = {"pw_code": codes["pw_code"], "phase_code": codes["phase_code"], "copies": copies,
                    "coarse_runs": coarse, "centre_offset": offset, "clocks": result["clocks"],
                    "fine_clocks": fine.get("fine_clocks")}


@cocotb.test()
async def widest_copy(dut):
    await Case(dut, "widest_copy").run(widest_copy_case)


# wake-up causes on stand-in lanes

def standin_link(closed=(), seed=0):
    """Eight stand-ins open at the same two runs of codes 11, 15 and 19, the listed lanes shut."""
    eyes = {code: STANDIN_EYES for code in STANDIN_CODES}
    return StandInLink(None, {lane: EyeLane({} if lane in closed else eyes, bit_offset=lane, seed=seed + lane)
                              for lane in range(LANES)})


async def cause_case(case, cause, lane_errors, link=None, registers=(), observers=(), held=True):
    """One wake-up that must end in error with the given cause and lane error bits."""
    link = link or standin_link()
    harness = await started(case.dut, link, case.name)
    harness.observers.extend(observers)
    watched = []
    watcher = code_watch(watched)
    if held:
        harness.observers.append(watcher)
    registers = [(name, value) for name, value in registers]
    result = await wake(harness, case, case.name, registers=registers)
    package = harness.package
    case.expect(result["error"] == 1 and result["done"] == 0, f"error {result['error']} done {result['done']}")
    case.expect(result["cause"] == package[cause], f"cause {result['cause_name']}, {cause} expected")
    case.expect(result["lane_errors"] == lane_errors,
                f"lane error bits {result['lane_errors']:02x}, {lane_errors:02x} expected")
    calibration = cause in ("CAUSE_CAL_RANGE", "CAUSE_CAL_TIMEOUT")
    case.expect(result["cal_error"] == calibration, f"calibration error flag {result['cal_error']}")
    standins = getattr(link, "standins", None) or link.base.standins
    offsets = expect_standin_centred(case, standins, result, case.name)
    if held:
        await expect_codes_held(case, harness, watched, case.name)
        harness.observers.remove(watcher)
    expect_steps(case, harness)
    case.figures = {"cause": result["cause_name"], "lane_errors": result["lane_errors"], "clocks": result["clocks"],
                    "trained": result["trained"], "centre_offsets": offsets, "registers": registers}
    return harness, result


@cocotb.test()
async def cause_cal_timeout(dut):
    # Calibration needs 8 trials of 18 clocks, so 100 clocks cut it short.
    await Case(dut, "cause_cal_timeout").run(cause_case, "CAUSE_CAL_TIMEOUT", 0xFF, None,
                                            [("REG_TIMEOUT_CAL", 100)])


@cocotb.test()
async def cause_no_eye(dut):
    await Case(dut, "cause_no_eye").run(cause_case, "CAUSE_TRAIN_NO_EYE", 1 << 4, standin_link(closed=(4,)))


# The search starts only after the sideband settle count of 56 clocks and locks after 8 words.
@cocotb.test()
async def cause_align_timeout(dut):
    await Case(dut, "cause_align_timeout").run(cause_case, "CAUSE_ALIGN_TIMEOUT", 0xFF, None,
                                              [("REG_TIMEOUT_ALIGN", 60)])


# The first PRBS word needs the 32-clock sideband and the lane pipeline.
@cocotb.test()
async def cause_check_timeout(dut):
    await Case(dut, "cause_check_timeout").run(cause_case, "CAUSE_CHECK_TIMEOUT", 0xFF, None,
                                              [("REG_TIMEOUT_CHECK", 20)])


@cocotb.test()
async def cause_lane_order(dut):
    await Case(dut, "cause_lane_order").run(cause_case, "CAUSE_CHECK_ORDER", 0b1100,
                                           CrossedLink(standin_link(), [(2, 3)]))


def corrupt_after_start(standin, lane):
    """Start flipping bits in the stand-in once the lane's checker has seen its first PRBS word."""
    def observer(harness, now):
        if standin.corrupt_every is None and value_of(harness.dut.core.started)[0] >> lane & 1:
            standin.corrupt_every = 4
    return observer


@cocotb.test()
async def cause_check_errors(dut):
    link = standin_link()
    lane = 5
    await Case(dut, "cause_check_errors").run(cause_case, "CAUSE_CHECK_ERRORS", 1 << lane, link, (),
                                             [corrupt_after_start(link.standins[lane], lane)])


async def train_timeout_retry_case(case):
    link = standin_link()
    harness, result = await cause_case(case, "CAUSE_TRAIN_TIMEOUT", 0xFF, link, [("REG_TIMEOUT_TRAIN", 2000)])
    timed_out = result["clocks"]

    # retry with the default time-out
    await harness.write("REG_TIMEOUT_TRAIN", harness.package["TIMEOUT_TRAIN_DEFAULT"])
    written = harness.clock
    await harness.write("REG_CTRL", 1)
    await harness.clocks(4)
    case.expect(not harness.now["error"], "error is still set four clocks after the restart")
    retry = await wake_from(harness, case, "retry", start=written)
    expect_trained(case, retry, "retry")
    offsets = expect_standin_centred(case, link.standins, retry, "retry")
    expect_steps(case, harness)
    case.figures = {"timed_out_clocks": timed_out, "retry_clocks": retry["clocks"], "centre_offsets": offsets,
                    "codes": [(lane["pw_code"], lane["phase_code"]) for lane in retry["lanes"]]}


@cocotb.test()
async def train_timeout_retry(dut):
    await Case(dut, "train_timeout_retry").run(train_timeout_retry_case)


# skipped steps and overrides

async def skip_after_wakeup_case(case):
    link = standin_link()
    harness = await started(case.dut, link, case.name)
    first = await wake(harness, case, "first wake-up")
    expect_trained(case, first, "first wake-up")
    expect_standin_centred(case, link.standins, first, "first wake-up")
    codes = first["lanes"]

    # move lane 0 one code up by override, keep the rest from training
    lane = 0
    phase = codes[lane]["phase_code"] + 1
    value = phase | codes[lane]["trim_even"] << 8 | codes[lane]["trim_odd"] << 16 | codes[lane]["pw_code"] << 24
    await harness.write("REG_CODE_SET", value, lane)
    await harness.write("REG_OVERRIDE", 1 << lane)
    written = harness.clock
    await harness.write("REG_CTRL", 1 | 1 << 4 | 1 << 5)
    await harness.clocks(4)
    second = await wake_from(harness, case, "skipped", start=written)
    expect_trained(case, second, "skipped", lanes=())
    limit = harness.package["POWER_CLOCKS_DEFAULT"] + 4 * harness.package["SETTLE_SIDEBAND_DEFAULT"] + 400
    case.expect(second["clocks"] is not None and second["clocks"] < limit,
                f"the wake-up without calibration and training took {second['clocks']} clocks, {limit} allowed")
    for number, (before, after) in enumerate(zip(codes, second["lanes"])):
        wanted = dict(before, phase_code=phase) if number == lane else before
        for key in ("pw_code", "phase_code", "trim_even", "trim_odd"):
            case.expect(after[key] == wanted[key], f"lane {number} {key} {after[key]}, {wanted[key]} expected")
    expect_steps(case, harness)
    case.figures = {"clocks": second["clocks"], "override_phase": phase}


@cocotb.test()
async def skip_after_wakeup(dut):
    await Case(dut, "skip_after_wakeup").run(skip_after_wakeup_case)


# partner reset

def expect_clocked_resets(case, harness, label, link=None):
    """Every release of rx_rst after 8 clocks of it with the forwarded clock running.

    With a model link every divider must also have had a clocked reset since its clock last
    stopped.
    """
    needed = harness.package["RX_RESET_CLOCKS"]
    short = [(clock, clocked) for clock, clocked in harness.releases if clocked < needed]
    case.expect(harness.releases, f"{label}: rx_rst was never released")
    case.expect(not short, f"{label}: rx_rst released after fewer than {needed} clocked clocks "
                           f"(clock, clocked clocks) {short}")
    reset = getattr(link, "reset_clocked", None)
    if reset is not None:
        case.expect(all(reset), f"{label}: dividers of lanes {[lane for lane, done in enumerate(reset) if not done]} "
                                f"run without a reset while clocked")


def release_partner_after(clocks):
    """Release the held partner the given number of clocks after this die's reset release."""
    def observer(harness, now):
        released = harness.release_clock is not None
        if released and harness.partner_held and harness.clock - harness.release_clock >= clocks:
            harness.hold_partner(False)
            harness.note(f"partner released {clocks} clocks after this die")
    return observer


async def watch_done(harness, clocks):
    """Clocks until done falls, within the given count, or None, and the states seen."""
    fallen, states = None, []
    start = harness.clock
    for _ in range(clocks):
        await harness.edge()
        states.append(value_of(harness.dut.core.state)[0])
        if fallen is None and not harness.now["done"]:
            fallen = harness.clock - start
    return fallen, states


async def wake_again(harness, case, label, limit=RESTART_LIMIT):
    """Wait for the logic to leave done or error by itself, then run the wake-up to its end."""
    for _ in range(limit):
        if not harness.now["done"] and not harness.now["error"]:
            break
        await harness.edge()
    else:
        case.expect(False, f"{label}: the logic did not start again within {limit} clocks")
    return await wake_from(harness, case, label)


async def waiting_status(case, harness, label, cause, lane_errors=None):
    """STATUS while power-up waits: the cause that ended done, its lanes, no done and no error.

    Without lane_errors any lane may be flagged, but at least one must be.
    """
    package = harness.package
    status = status_fields(await harness.read("REG_STATUS"))
    causes = {value: name for name, value in package.items() if name.startswith("CAUSE_")}
    status["cause_name"] = causes.get(status["cause"], f"unknown {status['cause']}")
    case.expect(status["state"] == package["STATE_POWER"], f"{label}: state {status['state']}, power-up expected")
    case.expect(status["done"] == 0 and status["error"] == 0,
                f"{label}: done {status['done']} error {status['error']} while power-up waits")
    case.expect(status["cause"] == package[cause], f"{label}: cause {status['cause_name']}, {cause} expected")
    if lane_errors is None:
        case.expect(status["lane_errors"] != 0, f"{label}: no lane error bit")
    else:
        case.expect(status["lane_errors"] == lane_errors,
                    f"{label}: lane error bits {status['lane_errors']:02x}, {lane_errors:02x} expected")
    harness.note(f"{label}: power-up waits with cause {status['cause_name']}, lane errors {status['lane_errors']:02x}")
    return status


async def partner_reset_case(case):
    link = standin_link()
    harness = await started(case.dut, link, case.name)
    first = await wake(harness, case, "first wake-up")
    expect_trained(case, first, "first wake-up")
    expect_standin_centred(case, link.standins, first, "first wake-up")
    await harness.clocks(64)

    # hold the partner in reset, its sideband and forwarded clock off
    harness.hold_partner(True)
    fallen, states = await watch_done(harness, PARTNER_RESET_CLOCKS)
    case.expect(fallen is not None and fallen <= PARTNER_DONE_CLOCKS,
                f"done fell {fallen} clocks after the partner reset, {PARTNER_DONE_CLOCKS} allowed")
    waiting = states[PARTNER_DONE_CLOCKS:]
    case.expect(set(waiting) == {harness.package["STATE_POWER"]},
                f"states {sorted(set(waiting))} while the partner was in reset, power-up expected")

    # release it and wake up again
    harness.hold_partner(False)
    second = await wake_from(harness, case, "after the partner reset")
    expect_trained(case, second, "after the partner reset")
    offsets = expect_standin_centred(case, link.standins, second, "after the partner reset")
    expect_clocked_resets(case, harness, "after the partner reset")
    expect_steps(case, harness)
    case.figures = {"done_fell_clocks": fallen, "second_clocks": second["clocks"], "centre_offsets": offsets}


@cocotb.test()
async def partner_reset(dut):
    await Case(dut, "partner_reset").run(partner_reset_case)


async def partner_late_case(case):
    # Hold the partner in reset from before this die's release, so that its forwarded clock
    # first runs 200 clocks later.
    link = model_link(TT)
    harness = await started(case.dut, link, case.name, user_seed=17)
    harness.hold_partner(True)
    harness.observers.append(release_partner_after(PARTNER_LATE_CLOCKS))
    result = await wake(harness, case, "partner late")
    expect_trained(case, result, "partner late")
    expect_model_trims(case, harness, result, "partner late")
    latencies = await check_user_words(case, harness, "partner late")
    expect_clocked_resets(case, harness, "partner late", link)
    expect_steps(case, harness)
    case.figures = {"clocks": result["clocks"], "releases": harness.releases, "latencies": latencies,
                    "codes": [{key: lane[key] for key in ("pw_code", "phase_code", "trim_even", "trim_odd")}
                              for lane in result["lanes"]]}


@cocotb.test()
async def partner_late(dut):
    await Case(dut, "partner_late").run(partner_late_case)


async def partner_pulse_case(case):
    link = model_link(TT)
    harness = await started(case.dut, link, case.name, user_seed=19)
    first = await wake(harness, case, "first wake-up")
    expect_trained(case, first, "first wake-up")
    await check_user_words(case, harness, "first wake-up")

    # Pulse the partner's reset for fewer clocks than the sideband latency, so that its valid
    # bit is still high here when the clock stops.
    harness.hold_partner(True)
    fallen, _ = await watch_done(harness, PARTNER_PULSE_CLOCKS)
    harness.hold_partner(False)
    case.expect(fallen is not None and fallen <= STOPPED_DONE_CLOCKS,
                f"done fell {fallen} clocks after the partner's clock stopped, {STOPPED_DONE_CLOCKS} allowed")
    status = await waiting_status(case, harness, "partner reset", "CAUSE_LANE_STOPPED")

    # wake up again with the partner back
    second = await wake_from(harness, case, "after the partner reset")
    expect_trained(case, second, "after the partner reset")
    expect_model_trims(case, harness, second, "after the partner reset")
    latencies = await check_user_words(case, harness, "after the partner reset")
    expect_clocked_resets(case, harness, "after the partner reset", link)
    expect_steps(case, harness)
    case.figures = {"done_fell_clocks": fallen, "lane_errors": status["lane_errors"], "second_clocks": second["clocks"],
                    "releases": harness.releases, "latencies": latencies}


@cocotb.test()
async def partner_reset_pulse(dut):
    await Case(dut, "partner_reset_pulse").run(partner_pulse_case)


async def partner_timeout_case(case):
    link = standin_link()
    harness = await started(case.dut, link, case.name)
    harness.hold_partner(True)
    result = await wake(harness, case, "partner in reset", registers=[("REG_TIMEOUT_PARTNER", PARTNER_TIMEOUT)])
    package = harness.package
    case.expect(result["error"] == 1 and result["done"] == 0, f"error {result['error']} done {result['done']}")
    case.expect(result["cause"] == package["CAUSE_PARTNER_TIMEOUT"],
                f"cause {result['cause_name']}, CAUSE_PARTNER_TIMEOUT expected")
    case.expect(result["lane_errors"] == 0, f"lane error bits {result['lane_errors']:02x}, none expected")
    case.expect(result["cal_error"] == 0, "the calibration error flag is set")
    case.expect(result["clocks"] is not None and PARTNER_TIMEOUT <= result["clocks"] <= PARTNER_TIMEOUT + 8,
                f"the error came after {result['clocks']} clocks, the time-out is {PARTNER_TIMEOUT}")

    # still in error while the partner stays in reset
    held = True
    while harness.clock - harness.release_clock < PARTNER_TIMEOUT_RELEASE:
        await harness.edge()
        held = held and harness.now["error"]
    case.expect(held, "error fell while the partner was still in reset")

    # the partner's release starts the wake-up again
    harness.hold_partner(False)
    second = await wake_again(harness, case, "after the partner's release")
    expect_trained(case, second, "after the partner's release")
    offsets = expect_standin_centred(case, link.standins, second, "after the partner's release")
    expect_clocked_resets(case, harness, "after the partner's release")
    expect_steps(case, harness)
    case.figures = {"cause": result["cause_name"], "error_clocks": result["clocks"],
                    "second_clocks": second["clocks"], "centre_offsets": offsets}


@cocotb.test()
async def cause_partner_timeout(dut):
    await Case(dut, "cause_partner_timeout").run(partner_timeout_case)


async def lane_stopped_case(case):
    link = standin_link()
    lane = 2
    harness = await started(case.dut, link, case.name)
    first = await wake(harness, case, "first wake-up")
    expect_trained(case, first, "first wake-up")

    # stop one lane's word clock alone, with the partner still valid
    link.standins[lane].stalled = True
    stalled = harness.clock
    fallen, _ = await watch_done(harness, STOPPED_DONE_CLOCKS)
    case.expect(fallen is not None, f"done did not fall within {STOPPED_DONE_CLOCKS} clocks of lane {lane} stopping")
    status = await waiting_status(case, harness, "lane stopped", "CAUSE_LANE_STOPPED", 1 << lane)
    while harness.clock - stalled < STALL_CLOCKS:
        await harness.edge()
    link.standins[lane].stalled = False

    # power-up runs again once the lane is back
    second = await wake_from(harness, case, "after the lane stopped")
    expect_trained(case, second, "after the lane stopped")
    offsets = expect_standin_centred(case, link.standins, second, "after the lane stopped")
    expect_clocked_resets(case, harness, "after the lane stopped")
    expect_steps(case, harness)
    case.figures = {"done_fell_clocks": fallen, "cause": status["cause_name"], "lane_errors": status["lane_errors"],
                    "second_clocks": second["clocks"], "centre_offsets": offsets}


@cocotb.test()
async def cause_lane_stopped(dut):
    await Case(dut, "cause_lane_stopped").run(lane_stopped_case)


async def partner_lost_case(case):
    link = standin_link()
    harness = await started(case.dut, link, case.name)
    first = await wake(harness, case, "first wake-up")
    expect_trained(case, first, "first wake-up")

    # zero the sideband alone, with the forwarded clock still running
    dut = case.dut
    dut.partner_reset.value = 1
    fallen, _ = await watch_done(harness, LOST_DONE_CLOCKS)
    case.expect(fallen is not None, f"done did not fall within {LOST_DONE_CLOCKS} clocks of the valid bit's loss")
    status = await waiting_status(case, harness, "valid lost", "CAUSE_PARTNER_LOST", 0)
    await harness.clocks(SIDEBAND_OFF_CLOCKS)
    dut.partner_reset.value = 0

    # wake up again once the valid bit is back
    second = await wake_from(harness, case, "after the valid bit returned")
    expect_trained(case, second, "after the valid bit returned")
    offsets = expect_standin_centred(case, link.standins, second, "after the valid bit returned")
    expect_steps(case, harness)
    case.figures = {"done_fell_clocks": fallen, "cause": status["cause_name"], "second_clocks": second["clocks"],
                    "centre_offsets": offsets}


@cocotb.test()
async def cause_partner_lost(dut):
    await Case(dut, "cause_partner_lost").run(partner_lost_case)


# second wake-up

def oe_watch(record):
    """Note every clock on which calibration runs with the far driver on."""
    def observer(harness, now):
        if now["cal"] and now["tx_oe"]:
            record.append(harness.clock)
    return observer


def deskew_state(dut):
    """Each lane's deskew delay and lock, read inside word_align."""
    return [(value_of(dut.core.rx_lane[lane].align.delay)[0], value_of(dut.core.rx_lane[lane].align.locked)[0])
            for lane in range(LANES)]


async def second_wakeup_case(case, restart):
    name = case.name
    harness = await started(case.dut, model_link(TT), case.name)
    first = await wake(harness, case, "first wake-up")
    expect_trained(case, first, "first wake-up")
    await harness.clocks(64)
    deskew_before = deskew_state(case.dut)

    live = []
    harness.observers.append(oe_watch(live))
    if restart:
        written = harness.clock
        await harness.write("REG_CTRL", 1)
        await harness.clocks(4)
        case.expect(not harness.now["done"], "done is still set four clocks after the restart")
        after = deskew_state(case.dut)
        case.expect(all(state == (0, 0) for state in after),
                    f"deskew delay and lock (delay, locked) {after} four clocks after the restart, "
                    f"{deskew_before} before")
        second = await wake_from(harness, case, "restart", start=written)
    else:
        second = await wake(harness, case, "reset")
    expect_trained(case, second, name)
    expect_model_centred(case, harness, second, name)
    case.expect(not live, f"calibration ran with tx_oe on for {len(live)} clocks")
    for lane in range(LANES):
        for side in ("trim_even", "trim_odd"):
            before, after = first["lanes"][lane][side], second["lanes"][lane][side]
            case.expect(abs(before - after) <= 1, f"lane {lane} {side} {after} after, {before} before")
    expect_model_trims(case, harness, second, name)
    expect_steps(case, harness)
    case.figures = {"deskew_before_restart": deskew_before,
                    "trims_first": [(lane["trim_even"], lane["trim_odd"]) for lane in first["lanes"]],
                    "trims_second": [(lane["trim_even"], lane["trim_odd"]) for lane in second["lanes"]]}


@cocotb.test()
async def reset_after_wakeup(dut):
    await Case(dut, "reset_after_wakeup").run(second_wakeup_case, False)


@cocotb.test()
async def restart_after_wakeup(dut):
    await Case(dut, "restart_after_wakeup").run(second_wakeup_case, True)


# margin scans of both comparators of one lane

def band_bitmap(row, trim):
    """The bitmap that a row's kind and ends give, the start trim alone for a row without a band."""
    if row is None or row["kind"] == 1:
        return 0
    if row["kind"] == 2:
        return 1 << trim
    return (1 << (row["high"] + 1)) - (1 << row["low"])


def count_watch(record):
    """Keep the checked-bit count and the error counts on every clock of a busy scan."""
    def observer(harness, now):
        core = harness.dut.core
        if value_of(core.scan_busy)[0]:
            record.append((value_of(core.bits)[0], value_of(core.error_counts)[0]))
    return observer


def plain(value):
    """The value with numpy scalars turned into Python numbers, ready for the record."""
    return json.loads(json.dumps(value, default=lambda item: item.item() if hasattr(item, "item") else str(item)))


def model_comparison(case, harness, scan, codes, words):
    """The figures of farpel.scan's comparison with the model's own eye of the words sent, or None without that module."""
    try:
        from farpel import scan as scan_model
    except ImportError:
        harness.note("farpel.scan is not there, so the scan is not compared with the model's eye")
        return None
    if not (hasattr(scan_model, "model_eye") and hasattr(scan_model, "compare")):
        harness.note("farpel.scan has no model_eye and compare, so the scan is not compared with the model's eye")
        return None
    side = ("even", "odd")[scan["side"]]
    harness.note(f"comparing the {side} scan with the model's eye of lane {scan['lane']}")

    # Give the start phase and the words only where model_eye takes them.
    accepted = inspect.signature(scan_model.model_eye).parameters
    extra = {key: value for key, value in (("start_phase", scan["phase"]), ("words", words)) if key in accepted}
    try:
        eye = scan_model.model_eye(harness.link, scan["lane"], side, [lane["pw_code"] for lane in codes],
                                   [lane["trim_even"] for lane in codes], [lane["trim_odd"] for lane in codes], **extra)
        figures = plain(scan_model.compare(scan, eye))
    except Exception as failure:
        case.expect(False, f"{side}: farpel.scan failed on the scan: {failure!r}")
        return {"failure": repr(failure)}
    for name in ("width_error_pct", "height_error_pct"):
        found = figures.get(name)
        case.expect(found is not None and found <= SCAN_ERROR_PCT,
                    f"{side}: {name} {found} against the model's eye, {SCAN_ERROR_PCT} allowed")
    return figures


async def checked_scan(case, harness, lane, side, before):
    """Scan one comparator of the lane with the counts watched, and check its flags, rows and codes."""
    name = ("even", "odd")[side]
    counts = []
    watcher = count_watch(counts)
    harness.observers.append(watcher)
    scan = await harness.scan(lane, side, SCAN_LIMIT)
    harness.observers.remove(watcher)
    after = await harness.results()
    phase, trim = scan["phase"], scan["trim"]
    rows = scan["rows"]

    # flags, start codes and the run
    case.expect(scan["refused"] == 0 and scan["empty"] == 0 and scan["done"] == 1,
                f"{name}: refused {scan['refused']} empty {scan['empty']} done {scan['done']}")
    case.expect(scan["side"] == side, f"{name}: the scan reports side {scan['side']}")
    case.expect(phase == before[lane]["phase_code"],
                f"{name}: the scan started at phase {phase}, the trained phase is {before[lane]['phase_code']}")
    case.expect(trim == before[lane][f"trim_{name}"],
                f"{name}: the scan started at trim {trim}, the trained trim is {before[lane][f'trim_{name}']}")
    case.expect(scan["run_first"] <= phase <= scan["run_last"],
                f"{name}: the run {scan['run_first']} to {scan['run_last']} does not hold phase {phase}")
    inside = [row for row in range(scan["run_first"], scan["run_last"] + 1) if rows.get(row, {}).get("kind", 0) < 2]
    case.expect(not inside, f"{name}: rows {inside} inside the run did not pass at the start trim")
    for edge in (scan["run_first"] - 1, scan["run_last"] + 1):
        if 0 <= edge < SCAN_ROWS:
            case.expect(rows.get(edge, {}).get("kind") == 1, f"{name}: row {edge} next to the run is "
                                                            f"{rows.get(edge)}, a fail at the start trim expected")

    # bands and bitmaps
    bands = {row: found for row, found in rows.items() if found["kind"] == 3}
    case.expect(bands, f"{name}: no row was band searched")
    outside = {row: found for row, found in bands.items() if not found["low"] <= trim <= found["high"]}
    case.expect(not outside, f"{name}: bands {outside} do not hold the start trim {trim}")
    differ = [row for row in range(SCAN_ROWS) if scan["bitmap"][row] != band_bitmap(rows.get(row), trim)]
    case.expect(not differ, f"{name}: the bitmaps of rows {differ} disagree with their bands")
    unclipped = {row: found for row, found in bands.items() if found["low"] > 0 or found["high"] < 63}
    case.expect(unclipped, f"{name}: every band searched is clipped at both ends of the trim range")

    # codes back and counts held
    for number, (old, new) in enumerate(zip(before, after["lanes"])):
        for key in ("pw_code", "phase_code", "trim_even", "trim_odd"):
            case.expect(new[key] == old[key], f"{name}: lane {number} {key} {new[key]} after the scan, {old[key]} before")
        case.expect(new["prbs_errors"] == old["prbs_errors"],
                    f"{name}: lane {number} counted {new['prbs_errors'] - old['prbs_errors']} PRBS errors over the scan")
    case.expect(counts, f"{name}: the scan was never seen busy")
    case.expect(len(set(counts)) <= 1,
                f"{name}: the bit or error counts moved on {len(set(counts)) - 1} clocks of the scan")
    case.expect(after["done"] == 1 and after["error"] == 0,
                f"{name}: done {after['done']} error {after['error']} after the scan")
    case.expect(scan["clocks"] < SCAN_CLOCKS, f"{name}: the scan took {scan['clocks']} clocks, {SCAN_CLOCKS} allowed")
    return scan, {"band_rows": len(bands), "unclipped_rows": sorted(unclipped)}


async def margin_scan_case(case):
    # Offset lane 1's comparators by 8 trim steps at code 32, the even one up and the odd one
    # down, so that their trims train about 8 codes either side of mid-scale.
    lane = SCAN_LANE
    blocks = model.Blocks(tables_for(TT))
    step_v = float(blocks.threshold[33] - blocks.threshold[32])
    params = [None] * LANES
    params[lane] = {"offset_even_v": SCAN_OFFSET_STEPS * step_v, "offset_odd_v": -SCAN_OFFSET_STEPS * step_v}
    harness = await started(case.dut, model_link(TT, lane_params=params), case.name)

    # hold the PRBS after done, and try a scan during the wake-up
    await harness.reset()
    await harness.clocks(4)
    await harness.write("REG_CTRL", PRBS_HOLD)
    early = await harness.scan(lane, 0, SCAN_LIMIT)
    case.expect(early["refused"] == 1 and early["done"] == 0,
                f"a scan during the wake-up gave refused {early['refused']} done {early['done']}")
    case.expect(not early["rows"], f"a refused scan left rows {sorted(early['rows'])}")

    # wake up
    woken = await wake_from(harness, case, "wake-up", start=harness.release_clock)
    expect_trained(case, woken, "wake-up")
    expect_model_trims(case, harness, woken, "wake-up")
    before = woken["lanes"]

    # scan the even and then the odd comparator, one at a time because the error flag is lane-wide
    scans, checks, comparisons = {}, {}, {}
    harness.start_recording()
    for side, name in enumerate(("even", "odd")):
        scans[name], checks[name] = await checked_scan(case, harness, lane, side, before)
    harness.recording = False
    expect_steps(case, harness)

    # compare each side with the model's eye of the words that every lane sent during the scans
    words = [sent[-SCAN_EYE_WORDS:] for sent in harness.sent]
    for name, scan in scans.items():
        comparisons[name] = model_comparison(case, harness, scan, before, words)

    case.figures = {
        "scans": scans,
        "offset_even_v": params[lane]["offset_even_v"],
        "offset_odd_v": params[lane]["offset_odd_v"],
        "trim_step_v": step_v,
        "early_refused": early["refused"],
        "wake_clocks": woken["clocks"],
        "codes": [{key: entry[key] for key in ("pw_code", "phase_code", "trim_even", "trim_odd")} for entry in before],
        "checks": checks,
        "comparisons": comparisons,
    }


@cocotb.test()
async def margin_scan(dut):
    await Case(dut, "margin_scan").run(margin_scan_case)


# scan starts against the PRBS hold and a running scan

def scan_select(lane, side):
    return (lane & 0x7) << 1 | (side & 1) << 4


async def scan_status(harness):
    """SCAN_STATUS with its ready bit, and the lane, comparator and start phase that SCAN reads."""
    status = status_fields(await harness.read("REG_SCAN_STATUS"), {**SCAN_FIELDS, "ready": (4, 1)})
    scan = await harness.read("REG_SCAN")
    status.update(lane=scan >> 1 & 0x7, side=scan >> 4 & 1, phase=scan >> 16 & 0x3F)
    return status


async def start_scan(harness, lane, side):
    """Write a scan start and wait until it has reached the scan, so that SCAN_STATUS shows its outcome."""
    await harness.write("REG_SCAN", scan_select(lane, side) | 1)
    await harness.clocks(2)


async def scan_rows(harness, select):
    """Every row's kind, ends and bitmap, selected by writes that carry select without the start bit."""
    rows = {}
    for row in range(SCAN_ROWS):
        await harness.write("REG_SCAN", select | row << 8)
        band = await harness.read("REG_SCAN_BAND")
        low = await harness.read("REG_SCAN_LOW")
        high = await harness.read("REG_SCAN_HIGH")
        rows[row] = (band, high << 32 | low)
    return rows


async def wait_scan_ready(case, harness, label, limit=SCAN_READY_LIMIT):
    """Poll SCAN_STATUS until its ready bit is set, and give the clock it was seen, or None."""
    for _ in range(limit):
        status = await scan_status(harness)
        if status["ready"]:
            return harness.clock
    case.expect(False, f"{label}: SCAN_STATUS was not ready after {limit} polls")
    return None


def scan_watch(record):
    """Keep what the scan starts can move, on every clock."""
    def observer(harness, now):
        core = harness.dut.core
        record.append({
            "clock": harness.clock,
            "word_error": value_of(core.word_error)[0],
            "errors": value_of(core.error_counts)[0],
            "bits": value_of(core.bits)[0],
            "count_on": value_of(core.count_on)[0],
            "ready": value_of(core.prbs_ready)[0],
            "busy": value_of(core.scan_busy)[0],
            "codes": (value_of(core.phase_target)[0], now["trim_even"], now["trim_odd"]),
        })
    return observer


def expect_scan(case, scan, codes, label):
    """A finished scan of the lane and comparator asked for, at its trained codes, with rows that agree."""
    lane, side = scan["lane"], scan["side"]
    trim_key = ("trim_even", "trim_odd")[side]
    rows = scan["rows"]
    case.expect(scan["refused"] == 0 and scan["empty"] == 0 and scan["done"] == 1,
                f"{label}: refused {scan['refused']} empty {scan['empty']} done {scan['done']}")
    case.expect(scan["phase"] == codes[lane]["phase_code"] and scan["trim"] == codes[lane][trim_key],
                f"{label}: the scan started at phase {scan['phase']} trim {scan['trim']}, lane {lane} is at "
                f"phase {codes[lane]['phase_code']} {trim_key} {codes[lane][trim_key]}")
    case.expect(scan["run_first"] <= scan["phase"] <= scan["run_last"],
                f"{label}: the run {scan['run_first']} to {scan['run_last']} does not hold phase {scan['phase']}")
    bands = {row: found for row, found in rows.items() if found["kind"] == 3}
    case.expect(bands, f"{label}: no row was band searched")
    differ = [row for row in range(SCAN_ROWS) if scan["bitmap"][row] != band_bitmap(rows.get(row), scan["trim"])]
    case.expect(not differ, f"{label}: the bitmaps of rows {differ} disagree with their bands")
    return len(bands)


def expect_only_scanned(case, record, before, lane, side, label):
    """No code but the scanned lane's phase and the scanned comparator's trim moves while the scan is busy."""
    moved = set()
    for entry in record:
        if not entry["busy"]:
            continue
        for index, name in enumerate(("phase", "trim_even", "trim_odd")):
            width = 6
            for number in range(LANES):
                if (number == lane and (name == "phase" or name == ("trim_even", "trim_odd")[side])):
                    continue
                if fields(entry["codes"][index], width)[number] != fields(before[index], width)[number]:
                    moved.add(f"lane {number} {name}")
    case.expect(not moved, f"{label}: {', '.join(sorted(moved))} moved during the scan")


async def scan_hold_case(case):
    lane, side = SCAN_LANE, 0
    harness = await started(case.dut, model_link(TT), case.name, user_seed=SCAN_USER_SEED)
    woken = await wake(harness, case, "wake-up")
    expect_trained(case, woken, "wake-up")
    before = woken["lanes"]

    # hold the PRBS in done and start a scan at once
    record = []
    harness.observers.append(scan_watch(record))
    hold_clock = harness.clock
    await harness.write("REG_CTRL", PRBS_HOLD)
    await start_scan(harness, lane, side)
    early = await scan_status(harness)
    case.expect(early["refused"] == 1 and early["busy"] == 0 and early["done"] == 0 and early["ready"] == 0,
                f"a start just after the hold gave refused {early['refused']} busy {early['busy']} "
                f"done {early['done']} ready {early['ready']}")

    # start again once the PRBS has arrived
    ready_clock = await wait_scan_ready(case, harness, "hold")
    await harness.clocks(COUNTED_CLOCKS)
    scan_clock = harness.clock
    scan = await harness.scan(lane, side, SCAN_LIMIT)
    after = await harness.results()
    band_rows = expect_scan(case, scan, before, "scan after the wait")

    # counts held until the PRBS arrived
    since = [entry for entry in record if entry["clock"] > hold_clock]
    errors = [entry["clock"] - hold_clock for entry in since if entry["word_error"] and entry["clock"] <= scan_clock]
    arrival = max(errors) if errors else None
    enabled = next((entry["clock"] - hold_clock for entry in since if entry["count_on"]), None)
    ready = next((entry["clock"] - hold_clock for entry in since if entry["ready"]), None)
    case.expect(arrival is not None, "the checkers flagged no user word after the hold was written")
    case.expect(ready is not None and enabled is not None, f"ready at {ready}, counts enabled at {enabled}")
    if arrival is not None and ready is not None and enabled is not None:
        case.expect(arrival < ready <= enabled, f"the last word error came {arrival} clocks after the hold, "
                                                f"ready {ready} and the counts {enabled}")
    moved = sorted({entry["clock"] - hold_clock for entry in since if entry["errors"] != since[0]["errors"]})
    case.expect(not moved, f"the error counts moved {len(moved)} times after the hold, first {moved[:1]} clocks after it")
    for number, (old, new) in enumerate(zip(before, after["lanes"])):
        case.expect(new["prbs_errors"] == old["prbs_errors"],
                    f"lane {number} counted {new['prbs_errors'] - old['prbs_errors']} PRBS errors after the hold")
    counted = [entry["bits"] for entry in since if entry["clock"] - hold_clock <= (enabled or 0)]
    case.expect(len(set(counted)) <= 1, "the bit count moved before the counts were enabled")
    case.expect(after["bits"] > woken["bits"], f"the bit count stayed at {after['bits']} with the PRBS held")

    # change the pattern with the hold set, which starts the wait again
    pattern_clock = harness.clock
    await harness.write("REG_CTRL", PRBS_HOLD | PRBS15)
    await wait_scan_ready(case, harness, "PRBS15")
    await harness.clocks(COUNTED_CLOCKS)
    window = [entry for entry in record if entry["clock"] > pattern_clock]
    fell = next((index for index, entry in enumerate(window) if not entry["ready"]), None)
    rose = None if fell is None else next((index for index in range(fell, len(window)) if window[index]["ready"]), None)
    case.expect(rose is not None, "ready did not fall and rise again after the pattern changed")
    waited = window[: (rose or 0) + COUNTED_CLOCKS]
    switched = [entry["clock"] - pattern_clock for entry in waited if entry["word_error"]]
    case.expect(switched, "the checkers flagged no word after the pattern changed")
    case.expect(len({entry["errors"] for entry in waited}) <= 1,
                f"the error counts moved within {COUNTED_CLOCKS} clocks of ready after the change to PRBS15")
    harness.observers.clear()
    expect_steps(case, harness)
    case.figures = {
        "settle_sideband": harness.package["SETTLE_SIDEBAND_DEFAULT"],
        "last_word_error_clocks": arrival,
        "ready_clocks": ready,
        "counts_enabled_clocks": enabled,
        "ready_seen_clocks": None if ready_clock is None else ready_clock - hold_clock,
        "early": {key: early[key] for key in ("busy", "done", "refused", "ready")},
        "scan": {key: scan[key] for key in ("lane", "side", "phase", "trim", "run_first", "run_last", "clocks")},
        "band_rows": band_rows,
        "prbs15_last_word_error_clocks": max(switched) if switched else None,
        "prbs15_ready_clocks": None if rose is None else window[rose]["clock"] - pattern_clock,
        "prbs15_flags_after_ready": None if rose is None else sum(bool(entry["word_error"]) for entry in window[rose:]),
    }


@cocotb.test()
async def scan_hold_in_done(dut):
    await Case(dut, "scan_hold_in_done").run(scan_hold_case)


async def scan_busy_case(case):
    first, second = (SCAN_LANE, 0), (SECOND_SCAN_LANE, 1)
    harness = await started(case.dut, model_link(TT), case.name)
    await harness.reset()
    await harness.clocks(4)
    await harness.write("REG_CTRL", PRBS_HOLD)
    woken = await wake_from(harness, case, "wake-up", start=harness.release_clock)
    expect_trained(case, woken, "wake-up")
    before = woken["lanes"]
    watched = []
    harness.observers.append(scan_watch(watched))

    # start a scan, then another while it runs
    await start_scan(harness, *first)
    await harness.clocks(SECOND_START_CLOCKS)
    running = await scan_status(harness)
    await start_scan(harness, *second)
    during = await scan_status(harness)
    case.expect(running["busy"] == 1 and during["busy"] == 1 and during["refused"] == 1,
                f"busy {running['busy']} before the second start, then busy {during['busy']} "
                f"refused {during['refused']}")
    case.expect((during["lane"], during["side"]) == first,
                f"SCAN read lane {during['lane']} side {during['side']} during the scan of lane {first[0]} "
                f"side {first[1]}")

    # the first scan runs to its end on its own lane and comparator
    for _ in range(SCAN_LIMIT):
        ended = await scan_status(harness)
        if not ended["busy"]:
            break
    trim_key = ("trim_even", "trim_odd")[first[1]]
    case.expect(ended["busy"] == 0 and ended["done"] == 1 and ended["refused"] == 1 and ended["empty"] == 0,
                f"after the scan busy {ended['busy']} done {ended['done']} refused {ended['refused']} "
                f"empty {ended['empty']}")
    case.expect((ended["lane"], ended["side"]) == first and ended["phase"] == before[first[0]]["phase_code"]
                and ended["trim"] == before[first[0]][trim_key],
                f"SCAN read lane {ended['lane']} side {ended['side']} phase {ended['phase']} trim {ended['trim']} "
                f"after the scan of lane {first[0]} side {first[1]}")
    start_codes = next(entry["codes"] for entry in watched if not entry["busy"])
    expect_only_scanned(case, watched, start_codes, *first, "first scan")
    kept = await scan_rows(harness, scan_select(*second))
    kinds = {row: band >> 16 & 3 for row, (band, _) in kept.items() if band >> 16 & 3}
    case.expect(any(kind == 3 for kind in kinds.values()), f"the first scan left no band searched row, kinds {kinds}")

    # a refused start with the hold off leaves the finished scan readable
    await harness.write("REG_CTRL", 0)
    await harness.clocks(4)
    await start_scan(harness, *second)
    refused = await scan_status(harness)
    again = await scan_rows(harness, scan_select(*second))
    same = ("done", "empty", "run_first", "run_last", "trim", "lane", "side", "phase")
    changed = [key for key in same if refused[key] != ended[key]]
    case.expect(refused["refused"] == 1 and refused["busy"] == 0 and not changed,
                f"a start with the hold off gave refused {refused['refused']} busy {refused['busy']} "
                f"and changed {changed}")
    differ = [row for row in range(SCAN_ROWS) if again[row] != kept[row]]
    case.expect(not differ, f"rows {differ} changed after a refused start")

    # the hold again, and a start taken once the PRBS has arrived
    await harness.write("REG_CTRL", PRBS_HOLD)
    await start_scan(harness, *second)
    waiting = await scan_status(harness)
    case.expect(waiting["refused"] == 1 and waiting["done"] == 1 and (waiting["lane"], waiting["side"]) == first,
                f"a start before the PRBS arrived gave refused {waiting['refused']} done {waiting['done']} "
                f"lane {waiting['lane']} side {waiting['side']}")
    await wait_scan_ready(case, harness, "hold again")
    watched.clear()
    scan = await harness.scan(*second, SCAN_LIMIT)
    band_rows = expect_scan(case, scan, before, "second scan")
    latest = await scan_status(harness)
    case.expect((latest["lane"], latest["side"]) == second and latest["refused"] == 0,
                f"SCAN read lane {latest['lane']} side {latest['side']} refused {latest['refused']} after the scan "
                f"of lane {second[0]} side {second[1]}")
    start_codes = next(entry["codes"] for entry in watched if not entry["busy"])
    expect_only_scanned(case, watched, start_codes, *second, "second scan")
    harness.observers.clear()
    expect_steps(case, harness)
    case.figures = {
        "second_start_clocks": SECOND_START_CLOCKS,
        "first": {key: ended[key] for key in ("lane", "side", "phase", "trim", "run_first", "run_last")},
        "first_rows": kinds,
        "second": {key: scan[key] for key in ("lane", "side", "phase", "trim", "run_first", "run_last", "clocks")},
        "second_band_rows": band_rows,
    }


@cocotb.test()
async def scan_start_busy(dut):
    await Case(dut, "scan_start_busy").run(scan_busy_case)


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


# sideband at the other die's clock phase

async def sideband_timing_case(case):
    # Each wake-up resets both dies with the package at its own length and phase. The phases near
    # 1000 ps put every change of the valid bit and the toggle within the metastable window.
    link = standin_link()
    harness = await started(case.dut, link, case.name)
    dut = case.dut
    found = {}
    for clocks, phase in SIDEBAND_TIMINGS:
        label = f"{clocks} clocks at {phase} ps"
        dut.sb_clocks.value = clocks
        dut.sb_phase_ps.value = phase
        await harness.reset(2 * clocks)
        result = await wake(harness, case, label)
        expect_trained(case, result, label)
        expect_standin_centred(case, link.standins, result, label)

        # The transmit side must carry every code that the other die sent.
        await harness.clocks(2 * clocks)
        sent = [lane["pw_code"] for lane in result["lanes"]]
        carried = fields(harness.now["tx_pw_code"], 5)
        case.expect(carried == sent, f"{label}: tx_pw_code {carried}, the sideband sent {sent}")
        case.expect(harness.now["tx_oe"] == 1, f"{label}: tx_oe is off after done")
        found[label] = result["clocks"]
    expect_steps(case, harness)
    case.figures = {"wake_clocks": found}


@cocotb.test()
async def sideband_timing(dut):
    await Case(dut, "sideband_timing").run(sideband_timing_case)


# retime buffer

def distance_watch(record, lane):
    """Keep every retime distance of the lane while done is high."""
    def observer(harness, now):
        if now["done"]:
            record.add(value_of(harness.dut.core.rx_lane[lane].retiming.distance)[0])
    return observer


async def retime_jitter_case(case):
    # Lane 5's word clock comes within 20 ps of every clk edge, and its first synchroniser flop
    # takes the old or the new pointer by a fixed-seed draw.
    eyes = {code: STANDIN_EYES for code in STANDIN_CODES}
    lane = JITTER_LANE
    standins = {number: EyeLane(eyes, bit_offset=number, seed=number) for number in range(LANES)}
    standins[lane] = JitterLane(eyes, bit_offset=lane, seed=lane, jitter_seed=29)
    link = StandInLink(None, standins)
    harness = await started(case.dut, link, case.name, user_seed=29)
    harness.watch_metastable(lane, 31)
    result = await wake(harness, case, case.name)
    expect_trained(case, result, case.name)
    expect_standin_centred(case, standins, result, case.name)

    # hold done for the jittered clocks
    distances = set()
    harness.observers.append(distance_watch(distances, lane))
    picks = harness.metastable_picks
    held = True
    for _ in range(JITTER_CLOCKS):
        await harness.edge()
        held = held and bool(harness.now["done"])
    picks = harness.metastable_picks - picks
    status = status_fields(await harness.read("REG_STATUS"))
    case.expect(held, f"done fell within {JITTER_CLOCKS} clocks of jitter, cause {status['cause']}, "
                      f"lane errors {status['lane_errors']:02x}")
    case.expect(status["slip"] == 0 and status["cause"] == 0, f"STATUS {status} after the jitter")
    case.expect(picks >= JITTER_CLOCKS // 2, f"only {picks} synchroniser draws in {JITTER_CLOCKS} clocks")
    latencies = await check_user_words(case, harness, case.name)
    expect_steps(case, harness)
    harness.note(f"{picks} synchroniser draws, distances {sorted(distances)}")
    case.figures = {"metastable_draws": picks, "distances": sorted(distances), "latencies": latencies,
                    "wake_clocks": result["clocks"]}


@cocotb.test()
async def retime_jitter(dut):
    await Case(dut, "retime_jitter").run(retime_jitter_case)


def centre_watch(record):
    """Note every clock on which the read pointers are centred."""
    def observer(harness, now):
        if value_of(harness.dut.core.centre)[0]:
            record.append(harness.clock)
    return observer


async def retime_drift_case(case, ppm):
    # Every lane clock runs ppm off clk from reset on, slow for a positive ppm. Training sees the
    # buffers slip, and only the centring after it holds them.
    eyes = {code: STANDIN_EYES for code in STANDIN_CODES}
    standins = {lane: DriftLane(eyes, ppm, bit_offset=lane, seed=lane) for lane in range(LANES)}
    link = StandInLink(None, standins)
    harness = await started(case.dut, link, case.name, user_seed=37)
    centred = []
    harness.observers.append(centre_watch(centred))
    result = await wake(harness, case, "wake-up")
    expect_trained(case, result, "wake-up")

    # user words from done until done falls
    harness.start_recording()
    ends = []
    harness.observers.append(lambda harness, now: ends.append(bool(now["done"])))
    while ends[-1:] != [False] and len(ends) < SLIP_LIMIT:
        await harness.edge()
    held = ends.index(False) if False in ends else len(ends)
    slipped = harness.clock
    status = await harness.results()
    package = harness.package
    case.expect(status["error"] == 1 and status["done"] == 0, f"done {status['done']} error {status['error']} "
                                                              f"{held} clocks after done")
    case.expect(status["cause"] == package["CAUSE_RETIME_SLIP"],
                f"cause {status['cause_name']}, CAUSE_RETIME_SLIP expected")
    case.expect(status["slip"] == 1, "the slip bit of STATUS is clear")
    case.expect(status["lane_errors"] != 0, "no lane error bit")
    words = slipped - centred[-1] if centred else None
    case.expect(words is not None and SLIP_WORDS[0] <= words <= SLIP_WORDS[1],
                f"the slip came {words} words after the centring, {SLIP_WORDS} expected at {ppm} ppm")

    # every word delivered while done was high at one latency
    latencies = {}
    for lane in range(LANES):
        sent = [fields(word, 16)[lane] for word in harness.user_sent[:held]]
        received = [fields(word, 16)[lane] for word in harness.received[:held]]
        latencies[lane] = wakeup.word_latency(sent, received)
        case.expect(latencies[lane] is not None, f"lane {lane} delivered a wrong word in the {held} clocks before "
                                                 f"done fell")
    expect_steps(case, harness)
    harness.note(f"slip {words} words after the centring, {held} words checked, lane errors "
                 f"{status['lane_errors']:02x}, latencies {latencies}")
    case.figures = {"ppm": ppm, "wake_clocks": result["clocks"], "words_to_slip": words, "words_checked": held,
                    "lane_errors": status["lane_errors"], "latencies": latencies}


@cocotb.test()
async def retime_slow_lanes(dut):
    await Case(dut, "retime_slow_lanes").run(retime_drift_case, DRIFT_PPM)


@cocotb.test()
async def retime_fast_lanes(dut):
    await Case(dut, "retime_fast_lanes").run(retime_drift_case, -DRIFT_PPM)
