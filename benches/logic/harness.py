"""Logic bench harness"""

import json
import os
import random
import sys
import zlib
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from farpel import wakeup

LANES = 8
SLOTS = 2
WORD_PS = 1000
STEP_LIMIT = 4
APB_WAIT_LIMIT = 16
HISTORY = 4096
SETTLE_PHASE = 12

# package sideband: clocks beyond SB_LATENCY, drawn from the case's seed
SIDEBAND_EXTRA = (2, 3)

# edges closer than this are metastable at a synchroniser
WINDOW_PS = 20

# train_search's step code while it evaluates a point
EVAL_STEP = 3

# scan status fields as (lowest bit, width)
SCAN_FIELDS = {
    "busy": (0, 1),
    "done": (1, 1),
    "refused": (2, 1),
    "empty": (3, 1),
    "run_first": (8, 6),
    "run_last": (16, 6),
    "trim": (24, 6),
}
SCAN_ROWS = 64

# status register fields as (lowest bit, width)
STATUS_FIELDS = {
    "done": (0, 1),
    "error": (1, 1),
    "cal_error": (2, 1),
    "slip": (3, 1),
    "cause": (4, 4),
    "state": (8, 4),
    "trained": (16, 8),
    "lane_errors": (24, 8),
}

OUTPUTS = [
    "prdata", "pready", "pslverr", "rx_rst", "term_en", "cal", "phase_code", "trim_even", "trim_odd",
    "rx_data", "sb_out", "tx_word", "tx_pw_code", "tx_oe", "ck_oe", "done", "error",
]


class HarnessError(RuntimeError):
    pass


class CaseFault(RuntimeError):
    """A fault of the logic or the model that ends the case as a miss."""


class ModelFault(CaseFault):
    pass


class LogicFault(CaseFault):
    pass


def value_of(handle):
    """The handle's value as an int with unknown bits read as 0, and the count of unknown bits."""
    text = str(handle.value)
    unknown = len(text) - text.count("0") - text.count("1")
    if unknown:
        text = "".join(bit if bit in "01" else "0" for bit in text)
    return int(text, 2), unknown


def gray_of(number):
    return number ^ (number >> 1)


def binary_of(gray):
    number = 0
    while gray:
        number ^= gray
        gray >>= 1
    return number


def fields(number, width, count=LANES):
    mask = (1 << width) - 1
    return [(number >> (width * index)) & mask for index in range(count)]


def pack(values, width):
    number = 0
    for index, value in enumerate(values):
        number |= (int(value) & ((1 << width) - 1)) << (width * index)
    return number


def status_fields(status, table=STATUS_FIELDS):
    return {name: (status >> low) & ((1 << width) - 1) for name, (low, width) in table.items()}


def constants():
    return wakeup.read_package(wakeup.package_path())


def tables_for(corner):
    """The named corner's committed tables, or the file the wake-up runner gives."""
    given = os.environ.get("FARPEL_TABLES")
    path = Path(given) if given else wakeup.TABLES / f"{corner}.json"
    if not path.is_file():
        raise HarnessError(f"{path} is missing")
    return json.loads(path.read_text())


class Harness:
    """Clock, reset, sideband, APB and the link of one case."""

    def __init__(self, dut, link, name="case"):
        self.dut = dut
        self.link = link
        self.name = name
        self.package = constants()
        self.clock = 0
        self.release_clock = None
        self.end_clock = None
        self.toggle = 0
        self.step_faults = []
        self.settle_faults = []
        self.evaluated = 0
        self.phase_changed = None
        self.search_step = getattr(getattr(dut, "core", None), "training", None)
        self.observers = []
        self.now = {}
        self.user_words = None
        self.clock_held_off = False
        self.partner_held = False
        self.clocked_reset = 0
        self.reset_before = False
        self.releases = []
        self.trace = None
        self.trace_handles = None

        # The other die's clk runs at this die's frequency with a phase of its own, and the
        # package adds two or three clocks to SB_LATENCY, both fixed by the case's name.
        draw = random.Random(zlib.crc32(name.encode()))
        self.sb_clocks = self.package["SB_LATENCY"] + draw.choice(SIDEBAND_EXTRA)
        self.sb_phase_ps = draw.randrange(WORD_PS)
        self.sb_seed = draw.randrange(1, 1 << 30)

        # lanes whose write pointer synchroniser is metastable, each with its own draw
        self.metastable = {}
        self.metastable_picks = 0
        self.ck1_edges = {}

        # words kept for the checks, lane by lane
        self.recording = False
        self.sent = [[] for _ in range(LANES)]
        self.delivered = [[] for _ in range(LANES)]
        self.ck1_ps = [[] for _ in range(LANES)]
        self.user_sent = []
        self.received = []
        self.previous_phase = None
        self.watching = False
        self.fault = None
        self.events = []

    def note(self, text):
        print(f"[logic] {self.name}: {text}", file=sys.stderr, flush=True)

    # start the clock and the link loop
    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "tx_data", "lane_events", "partner_reset"):
            getattr(dut, name).value = 0
        dut.sb_clocks.value = self.sb_clocks
        dut.sb_phase_ps.value = self.sb_phase_ps
        dut.sb_seed.value = self.sb_seed
        dut.rst_n.value = 0
        self.note(f"sideband of {self.sb_clocks} clocks at a phase of {self.sb_phase_ps} ps")

        # Assert the reset ahead of the first clock edge, so that the sideband pipeline never
        # takes an sb_out that no reset has set yet.
        await Timer(1, unit="ps")
        cocotb.start_soon(Clock(dut.clk, WORD_PS, unit="ps").start())
        cocotb.start_soon(self.run_link())
        await RisingEdge(dut.clk)

    async def reset(self, clocks=8):
        self.watching = False
        self.dut.rst_n.value = 0
        for _ in range(clocks):
            await self.edge()
        self.dut.rst_n.value = 1
        self.release_clock = self.clock
        self.end_clock = None
        self.previous_phase = None
        self.phase_changed = None
        self.watching = True

    def hold_partner(self, held):
        """Hold the partner in reset or release it: its sideband reads zero and its ck_oe is low."""
        self.partner_held = bool(held)
        self.dut.partner_reset.value = int(self.partner_held)

    def sample(self):
        """The outputs the link and the checks need, as they stand at this edge."""
        names = ("tx_word", "tx_pw_code", "tx_oe", "ck_oe", "phase_code", "trim_even", "trim_odd",
                 "cal", "term_en", "rx_rst", "done", "error", "rx_data", "tx_data")
        return {name: value_of(getattr(self.dut, name))[0] for name in names}

    # run the link on every word clock
    async def run_link(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.clock += 1
            if self.metastable:
                self.settle_synchronisers()
            now = self.sample()
            self.now = now

            # step limit of the sampling phase while out of reset
            phases = fields(now["phase_code"], 6)
            if self.previous_phase is not None and self.watching:
                for lane, (old, new) in enumerate(zip(self.previous_phase, phases)):
                    if abs(new - old) > STEP_LIMIT:
                        self.step_faults.append((self.clock, lane, old, new))
            if self.previous_phase is not None and phases != self.previous_phase:
                self.phase_changed = self.clock
            self.previous_phase = phases

            # every point evaluated on a phase that has settled
            if self.watching and self.search_step is not None:
                step, _ = value_of(self.search_step.step)
                since = None if self.phase_changed is None else self.clock - self.phase_changed
                self.evaluated += step == EVAL_STEP
                if step == EVAL_STEP and since is not None and since < SETTLE_PHASE:
                    self.settle_faults.append((self.clock, since))

            # The forwarded clock runs on the partner's ck_oe. The harness loops the logic back
            # as its own partner, so that is the logic's own ck_oe unless the partner is held.
            forwarded = bool(now["ck_oe"]) and not self.partner_held and not self.clock_held_off

            # clocks of rx_rst with the forwarded clock running, at each release
            if now["rx_rst"]:
                self.clocked_reset = self.clocked_reset + 1 if forwarded else 0
            elif self.reset_before:
                self.releases.append((self.clock, self.clocked_reset))
                self.clocked_reset = 0
            self.reset_before = bool(now["rx_rst"])

            # hand the edge to the model
            inputs = (
                fields(now["tx_word"], 16),
                fields(now["tx_pw_code"], 5),
                bool(now["tx_oe"]),
                phases,
                fields(now["trim_even"], 6),
                fields(now["trim_odd"], 6),
                bool(now["cal"]),
                bool(now["term_en"]),
                bool(now["rx_rst"]),
                forwarded,
            )
            try:
                dut.lane_events.value = self.encode(self.link.clock(*inputs))
            except Exception as failure:
                self.fault = f"the model failed at clock {self.clock} on {inputs}: {failure!r}"
                self.note(self.fault)
                return
            if self.metastable:
                self.keep_edges()

            # drive user words and keep what the checks compare
            if self.user_words is not None:
                dut.tx_data.value = pack(self.user_words(self.clock), 16)
            if self.recording:
                self.keep(inputs[0], self.events, now)

            released = self.release_clock is not None
            if released and self.end_clock is None and (now["done"] or now["error"]):
                self.end_clock = self.clock
            if self.trace is not None:
                self.record_trace(now, phases)
            for observer in self.observers:
                observer(self, now)

    def watch_metastable(self, lane, seed):
        """Draw the lane's write pointer synchroniser from a seed whenever ck1 comes near clk."""
        self.metastable[lane] = random.Random(seed)
        self.ck1_edges[lane] = []

    def keep_edges(self):
        now = get_sim_time(unit="ps")
        for lane, edges in self.ck1_edges.items():
            edges.extend(now + int(round(delay_s * 1e12)) for delay_s, _, _ in self.events[lane])

    def settle_synchronisers(self):
        """Set each watched first synchroniser flop to the old or the new pointer by its draw.

        A ck1 edge within the window of this clk edge leaves the flop's value to the draw, the
        pointer before the edge or after it. The value is written 1 ps after the clk edge, once
        the flop has taken its own.
        """
        now = get_sim_time(unit="ps")
        for lane, edges in self.ck1_edges.items():
            edges[:] = [edge for edge in edges if edge > now - WORD_PS]
            near = [edge for edge in edges if abs(edge - now) < WINDOW_PS]
            if not near:
                continue
            retiming = self.dut.core.rx_lane[lane].retiming
            pointer, _ = value_of(retiming.write_gray)
            before = binary_of(pointer) - sum(edge <= now for edge in near)
            after = binary_of(pointer) + sum(edge > now for edge in near)
            taken = before if self.metastable[lane].random() < 0.5 else after
            self.metastable_picks += 1
            cocotb.start_soon(self.deposit(retiming.write_gray_meta, gray_of(taken % 8)))

    async def deposit(self, handle, value):
        await Timer(1, unit="ps")
        handle.value = value

    def encode(self, events):
        self.events = events
        if len(events) != LANES:
            raise ModelFault(f"the model returned events for {len(events)} lanes, not {LANES}")
        self.toggle ^= 1
        bus = 0
        for lane, lane_events in enumerate(events):
            if len(lane_events) > SLOTS:
                raise ModelFault(f"lane {lane} has {len(lane_events)} events in one word clock")
            for slot, (delay_s, even, odd) in enumerate(lane_events):
                delay_ps = int(round(delay_s * 1e12))
                if not 0 <= delay_ps < 2 * WORD_PS:
                    raise ModelFault(f"lane {lane} event {delay_s:.3e} s is outside 0 to 2 ns")
                field = (int(even) & 0xFF) | (int(odd) & 0xFF) << 8 | delay_ps << 16 | 1 << 28
                bus |= field << (32 * (SLOTS * lane + slot))
            bus |= self.toggle << (32 * SLOTS * lane + 31)
        return bus

    def keep(self, tx_words, events, now):
        for lane in range(LANES):
            self.sent[lane].append(tx_words[lane])
            for delay_s, even, odd in events[lane]:
                self.delivered[lane].append((even, odd))
                self.ck1_ps[lane].append(delay_s * 1e12 % WORD_PS)
        self.user_sent.append(now["tx_data"])
        self.received.append(now["rx_data"])
        for store in (*self.sent, *self.delivered, *self.ck1_ps, self.user_sent, self.received):
            if len(store) > HISTORY:
                del store[: len(store) - HISTORY]

    def start_recording(self):
        self.recording = True
        for store in (*self.sent, *self.delivered, *self.ck1_ps, self.user_sent, self.received):
            store.clear()

    def record_trace(self, now, phases):
        if self.release_clock is None:
            return
        state, errors = (value_of(handle)[0] for handle in self.trace_handles)
        self.trace.append({
            "clock": self.clock - self.release_clock,
            "state": state,
            "pw_code": fields(now["tx_pw_code"], 5)[0],
            "phase_code": phases[0],
            "error": errors & 1,
        })

    # APB access
    async def apb(self, address, data=None):
        dut = self.dut
        dut.psel.value = 1
        dut.penable.value = 0
        dut.paddr.value = address
        dut.pwrite.value = 0 if data is None else 1
        dut.pwdata.value = 0 if data is None else data
        await RisingEdge(dut.clk)
        dut.penable.value = 1
        for _ in range(APB_WAIT_LIMIT):
            await RisingEdge(dut.clk)
            ready, _ = value_of(dut.pready)
            if ready:
                value, unknown = value_of(dut.prdata)
                slverr, _ = value_of(dut.pslverr)
                break
        else:
            raise LogicFault(f"APB access to 0x{address:02x} got no pready in {APB_WAIT_LIMIT} clocks")
        dut.psel.value = 0
        dut.penable.value = 0
        if slverr:
            raise LogicFault(f"APB access to 0x{address:02x} ended with pslverr")
        if data is None and unknown:
            raise LogicFault(f"APB read of 0x{address:02x} has {unknown} unknown bits")
        return value

    async def read(self, name, lane=None):
        address = self.package[name] + (0 if lane is None else 4 * lane)
        return await self.apb(address)

    async def write(self, name, data, lane=None):
        address = self.package[name] + (0 if lane is None else 4 * lane)
        await self.apb(address, data)

    # wake-up and its results
    async def edge(self):
        await RisingEdge(self.dut.clk)
        if self.fault:
            raise ModelFault(self.fault)

    async def wait_end(self, limit):
        """Clocks from reset release to done or error, or None past the limit."""
        for _ in range(limit):
            await self.edge()
            if self.end_clock is not None:
                return self.end_clock - self.release_clock
        return None

    async def clocks(self, count):
        for _ in range(count):
            await self.edge()

    async def falling(self):
        await FallingEdge(self.dut.clk)

    async def results(self):
        """Status, each lane's codes and PRBS errors, and the bits checked, read over APB."""
        status = status_fields(await self.read("REG_STATUS"))
        causes = {value: name for name, value in self.package.items() if name.startswith("CAUSE_")}
        status["cause_name"] = causes.get(status["cause"], f"unknown {status['cause']}")
        lanes = []
        for lane in range(LANES):
            code = await self.read("REG_CODE", lane)
            errors = await self.read("REG_ERRORS", lane)
            lanes.append({
                "phase_code": code & 0x3F,
                "trim_even": code >> 8 & 0x3F,
                "trim_odd": code >> 16 & 0x3F,
                "pw_code": code >> 24 & 0x1F,
                "prbs_errors": errors,
            })
        status["bits"] = await self.read("REG_BITS")
        status["align"] = await self.read("REG_ALIGN")
        status["lanes"] = lanes
        return status

    async def scan(self, lane, side, limit):
        """Start a margin scan of one comparator, wait for it and read back every row.

        side is 0 for the even comparator and 1 for the odd one. A scan still busy after limit
        clocks is a fault of the logic.
        """
        select = (lane & 0x7) << 1 | (side & 1) << 4
        started = self.clock
        await self.write("REG_SCAN", select | 1)
        while True:
            status = status_fields(await self.read("REG_SCAN_STATUS"), SCAN_FIELDS)
            if not status["busy"]:
                break
            if self.clock - started > limit:
                raise LogicFault(f"the scan of lane {lane} side {side} was still busy after {limit} clocks")
        clocks = self.clock - started
        phase = (await self.read("REG_SCAN")) >> 16 & 0x3F

        # read every row, its band and its bitmap
        rows, bitmap = {}, {}
        for row in range(SCAN_ROWS):
            await self.write("REG_SCAN", select | row << 8)
            band = await self.read("REG_SCAN_BAND")
            low = await self.read("REG_SCAN_LOW")
            high = await self.read("REG_SCAN_HIGH")
            kind = band >> 16 & 0x3
            if kind:
                rows[row] = {"kind": kind, "low": band & 0x3F, "high": band >> 8 & 0x3F}
            bitmap[row] = high << 32 | low
        self.note(f"scan of lane {lane} side {side}: {clocks} clocks, phase {phase}, trim {status['trim']}, "
                  f"run {status['run_first']} to {status['run_last']}, {len(rows)} rows, "
                  f"refused {status['refused']}, empty {status['empty']}")
        return {
            "lane": lane,
            "side": side,
            "phase": phase,
            "trim": status["trim"],
            "run_first": status["run_first"],
            "run_last": status["run_last"],
            "refused": status["refused"],
            "empty": status["empty"],
            "done": status["done"],
            "rows": rows,
            "bitmap": bitmap,
            "clocks": clocks,
        }
