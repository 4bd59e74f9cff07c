"""Synthetic lane stand-in"""

import random

WORD = 16


class EyeLane:
    """A lane whose eye is open over given phase codes at each pulse-width code.

    eyes maps a pulse-width code to a list of (first, last) phase codes, both open. Every other
    point gives random bits. One UI spans ui_codes phase codes, so the bit offset of the words moves
    by one bit for every ui_codes of phase.
    """

    def __init__(self, eyes, ui_codes=32, phase_step_s=1.95e-12, bit_offset=0, ck1_delay_s=0.6e-9,
                 offset_even_v=1.1e-3, offset_odd_v=-0.8e-3, trim_step_v=2.3e-3, resolution_v=0.3e-3,
                 latency_words=3, seed=1):
        self.eyes = {int(code): [tuple(run) for run in runs] for code, runs in eyes.items()}
        self.ui_codes = ui_codes
        self.phase_step_s = phase_step_s
        self.bit_offset = bit_offset
        self.ck1_delay_s = ck1_delay_s
        self.offset_even_v = offset_even_v
        self.offset_odd_v = offset_odd_v
        self.term_offset_v = 0.0
        self.skew_s = 0.0
        self.divider_state = 0
        self.trim_step_v = trim_step_v
        self.resolution_v = resolution_v
        self.latency_words = latency_words
        self.random = random.Random(seed)
        self.bits = []
        self.words = 0
        self.dropped = 0
        self.corrupt_every = None
        self.stalled = False

    def is_open(self, pw_code, phase_code):
        return any(first <= phase_code <= last for first, last in self.eyes.get(pw_code, ()))

    def run_at(self, pw_code, phase_code):
        """The open run that holds the point, or None."""
        for first, last in self.eyes.get(pw_code, ()):
            if first <= phase_code <= last:
                return first, last
        return None

    def decide(self, input_v, offset_v, trim):
        """Comparator output with the trim lifting its threshold by one step a code."""
        margin = input_v - offset_v - (trim - 32) * self.trim_step_v
        if abs(margin) < self.resolution_v:
            return self.random.getrandbits(1)
        return int(margin > 0)

    def record(self, tx_word, tx_oe, cal):
        """Append one transmitted word to the stream, None for bits sent with the driver off."""
        live = tx_oe and not cal
        self.bits.extend((tx_word >> index) & 1 if live else None for index in range(WORD))
        self.words += 1
        if len(self.bits) > 64 * WORD:
            del self.bits[:32 * WORD]
            self.dropped += 32 * WORD

    def clock(self, tx_word, pw_code, tx_oe, phase_code, trim_even, trim_odd, cal, term_en, rx_rst, ck_oe=True):
        self.record(tx_word, tx_oe, cal)
        if rx_rst or not ck_oe or self.stalled:
            return []

        # sample the bits of this word
        start = WORD * (self.words - 1 - self.latency_words) + self.bit_offset + phase_code // self.ui_codes
        even, odd = self.sample(start, pw_code, phase_code, trim_even, trim_odd)
        return [(self.ck1_delay_s + phase_code * self.phase_step_s, even, odd)]

    def sample(self, start, pw_code, phase_code, trim_even, trim_odd):
        """The even and odd words of the 16 bits from stream bit start on."""
        open_eye = self.is_open(pw_code, phase_code)
        samples = []
        for index in range(WORD):
            position = start + index - self.dropped
            bit = self.bits[position] if 0 <= position < len(self.bits) else None
            offset, trim = (self.offset_odd_v, trim_odd) if index % 2 == 0 else (self.offset_even_v, trim_even)
            if bit is None:
                samples.append(self.decide(0.0, offset, trim))
            elif open_eye:
                samples.append(bit)
            else:
                samples.append(self.random.getrandbits(1))

        # flip one bit in every few words once asked to
        if self.corrupt_every and self.words % self.corrupt_every == 0:
            samples[5] ^= 1
        # the odd comparator takes the first bit of each pair
        even = sum(samples[2 * index + 1] << index for index in range(8))
        odd = sum(samples[2 * index] << index for index in range(8))
        return even, odd


class DriftLane(EyeLane):
    """A stand-in whose word clock runs ppm off clk.

    Its edges come every (1 + ppm * 1e-6) ns from ck1_delay_s after rx_rst releases it, each
    returned in the call whose clk edge lies 0.5 to 1.5 ns before it, so a call returns no edge
    or two now and then. Each edge carries the next 16 bits of the stream, which starts
    latency_words behind the first edge.
    """

    def __init__(self, eyes, ppm, latency_words=16, **others):
        super().__init__(eyes, latency_words=latency_words, **others)
        self.period_s = 1e-9 * (1 + ppm * 1e-6)
        self.next_edge_s = None
        self.first_word = None
        self.edges = 0

    def clock(self, tx_word, pw_code, tx_oe, phase_code, trim_even, trim_odd, cal, term_en, rx_rst, ck_oe=True):
        self.record(tx_word, tx_oe, cal)
        if rx_rst or not ck_oe or self.stalled:
            self.next_edge_s = None
            return []

        # edges of the lane clock, from the start of this call
        if self.next_edge_s is None:
            self.next_edge_s = self.ck1_delay_s
            self.first_word = self.words - 1 - self.latency_words
            self.edges = 0
        events = []
        while self.next_edge_s < 1.5e-9:
            start = WORD * (self.first_word + self.edges) + self.bit_offset + phase_code // self.ui_codes
            even, odd = self.sample(start, pw_code, phase_code, trim_even, trim_odd)
            events.append((self.next_edge_s, even, odd))
            self.next_edge_s += self.period_s
            self.edges += 1
        self.next_edge_s -= 1e-9
        return events


class JitterLane(EyeLane):
    """A stand-in whose word clock edge lies within jitter_s of a clk edge, by a fixed-seed draw."""

    def __init__(self, eyes, jitter_s=20e-12, jitter_seed=1, **others):
        super().__init__(eyes, ck1_delay_s=1e-9, **others)
        self.jitter_ps = int(round(jitter_s * 1e12))
        self.jitter = random.Random(jitter_seed)

    def clock(self, *arguments, **others):
        events = super().clock(*arguments, **others)
        shifts = [self.jitter.randint(1, self.jitter_ps) * self.jitter.choice((-1, 1)) for _ in events]
        return [(self.ck1_delay_s + shift * 1e-12, even, odd) for shift, (_, even, odd) in zip(shifts, events)]


class StandInLink:
    """A model link with some of its lanes replaced by stand-ins."""

    def __init__(self, base, standins, lanes=8):
        self.base = base
        self.standins = dict(standins)
        self.lane_count = lanes
        if base is None and len(self.standins) != lanes:
            raise ValueError("without a model link every lane needs a stand-in")
        self.pipeline_words = max(getattr(base, "pipeline_words", 0), 4)

    @property
    def lanes(self):
        base = list(self.base.lanes) if self.base is not None else [None] * self.lane_count
        for lane, standin in self.standins.items():
            base[lane] = standin
        return base

    def clock(self, tx_words, tx_pw_codes, tx_oe, phase_codes, trims_even, trims_odd, cal, term_en, rx_rst,
              ck_oe=True):
        if self.base is not None:
            events = list(self.base.clock(tx_words, tx_pw_codes, tx_oe, phase_codes, trims_even, trims_odd,
                                          cal, term_en, rx_rst, ck_oe))
        else:
            events = [[] for _ in range(self.lane_count)]
        for lane, standin in self.standins.items():
            events[lane] = standin.clock(tx_words[lane], tx_pw_codes[lane], tx_oe, phase_codes[lane],
                                         trims_even[lane], trims_odd[lane], cal, term_en, rx_rst, ck_oe)
        return events


class CrossedLink:
    """A link whose transmit words reach swapped lanes, as crossed package routes would."""

    def __init__(self, base, pairs):
        self.base = base
        self.route = list(range(len(base.lanes)))
        for first, second in pairs:
            self.route[first], self.route[second] = second, first
        self.pipeline_words = base.pipeline_words

    @property
    def lanes(self):
        return self.base.lanes

    def clock(self, tx_words, tx_pw_codes, *others):
        return self.base.clock([tx_words[source] for source in self.route],
                               [tx_pw_codes[source] for source in self.route], *others)
