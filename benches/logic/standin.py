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

    def clock(self, tx_word, pw_code, tx_oe, phase_code, trim_even, trim_odd, cal, term_en, rx_rst, ck_oe=True):
        live = tx_oe and not cal
        self.bits.extend((tx_word >> index) & 1 if live else None for index in range(WORD))
        self.words += 1
        if len(self.bits) > 64 * WORD:
            del self.bits[:32 * WORD]
            self.dropped += 32 * WORD
        if rx_rst or not ck_oe or self.stalled:
            return []

        # sample the bits of this word
        start = WORD * (self.words - 1 - self.latency_words) + self.bit_offset + phase_code // self.ui_codes
        open_eye = self.is_open(pw_code, phase_code)
        samples = []
        for index in range(WORD):
            position = start + index - self.dropped
            bit = self.bits[position] if 0 <= position < len(self.bits) else None
            offset, trim = (self.offset_even_v, trim_even) if index % 2 == 0 else (self.offset_odd_v, trim_odd)
            if bit is None:
                samples.append(self.decide(0.0, offset, trim))
            elif open_eye:
                samples.append(bit)
            else:
                samples.append(self.random.getrandbits(1))

        # flip one bit in every few words once asked to
        if self.corrupt_every and self.words % self.corrupt_every == 0:
            samples[5] ^= 1
        even = sum(samples[2 * index] << index for index in range(8))
        odd = sum(samples[2 * index + 1] << index for index in range(8))
        return [(self.ck1_delay_s + phase_code * self.phase_step_s, even, odd)]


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
