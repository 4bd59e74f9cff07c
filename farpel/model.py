"""Bit-by-bit model of eight lanes"""

import math
import sys

import numpy as np
from scipy import optimize, signal, special

from farpel import eye as eyes

UI = 62.5e-12
PERIOD = 2 * UI
WORD = 16 * UI
GRID = 0.25e-12
SUB_STEP = 0.5e-12
SOLVE_STEP = 0.5e-12
PAD_STEP = 2e-12
TAIL_SAMPLES = 64
SOLVE_ITERATIONS = 80
SOLVE_TOLERANCE = 20e-6
SOURCE_POLES = np.array([1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1024]) * 1e-12
SHAPING_POLES = np.array([3, 6, 12, 25, 50, 100]) * 1e-12
SHAPING_ITERATIONS = 5
SHAPING_PROBE = 0.02
# the terminated step counts half as much as the toggles in the shaping fit
SHAPING_STEP_WEIGHT = 0.5
SHAPING_STEP_SPAN = 0.8e-9
BIT_WEIGHTS = 1 << np.arange(8)


class TableError(ValueError):
    pass


def note(text):
    print(f"[model] {text}", file=sys.stderr, flush=True)


# table access

def table_array(tables, path, length=None, minimum=2):
    """A finite float array from the tables, by a dotted path."""
    value = tables
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise TableError(f"the tables have no {path}")
        value = value[key]
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{path} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum or (length is not None and array.size != length):
        raise TableError(f"{path} has shape {array.shape}, expected {length or 'at least ' + str(minimum)} values")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{path} holds non-finite values")
    return array


def table_value(tables, path):
    value = tables
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise TableError(f"the tables have no {path}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{path} is not a finite number")
    return float(value)


def increasing(values, name):
    if np.any(np.diff(values) <= 0):
        raise TableError(f"{name} must rise strictly")


class Blocks:
    """The measured blocks of one corner, on the model's time grid."""

    def __init__(self, tables, shape=True):
        if not isinstance(tables, dict):
            raise TableError("the tables must be a dict")
        self.corner = tables.get("corner", "?")
        self.filters = {}
        self.vdd = table_value(tables, "vdd")

        # driver and route: steps at the pads with rx_term on them, and the far-end impedance
        time = table_array(tables, "step.time_s", minimum=100)
        increasing(time, "step.time_s")
        victim = table_array(tables, "step.victim_pad_v", len(time))
        crosstalk = table_array(tables, "step.crosstalk_pad_v", len(time))
        source = table_array(tables, "step.source_ohm", len(time))
        self.grid = np.arange(0.0, time[-1], GRID)
        self.settled = float(victim[-1])
        if self.settled <= 0:
            raise TableError("the victim step settles at or below zero")

        # rx_term as a measured nonlinear stage
        self.term_pad = table_array(tables, "term.pad_v", minimum=10)
        increasing(self.term_pad, "term.pad_v")
        self.term_out = table_array(tables, "term.out_v", len(self.term_pad))
        self.current = table_array(tables, "term.current_a", len(self.term_pad))
        self.cal_pad = table_array(tables, "term.pad_cal_v", len(self.term_pad))
        increasing(self.cal_pad, "term.pad_cal_v")
        self.cal_current = table_array(tables, "term.current_cal_a", len(self.term_pad))
        self.pole = table_value(tables, "term.pole_s")
        if not 0 < self.pole < 50e-12:
            raise TableError("the rx_term pole is out of range")

        # the line as a source behind its impedance, with rx_term's own current taken out of the steps
        self.fit_source(time, source)
        low = -self.settled / 2
        self.open_step = self.deembed(np.interp(self.grid, time, victim), low)
        self.open_crosstalk = self.deembed(np.interp(self.grid, time, crosstalk), low)

        # complements as the pads measured them through tx_pwm, tx_mux2 and tx_driver
        self.complement_codes = self.load_complements(tables)

        # transmitter and clock timing
        self.complement = table_array(tables, "pwm.c_s", 32)
        self.delta = table_value(tables, "pwm.delta_s")
        self.tx_latency = table_value(tables, "pwm.latency_s")
        self.delay_even = table_array(tables, "sdelay.d_even_s", 64)
        self.delay_odd = table_array(tables, "sdelay.d_odd_s", 64)
        self.clock_latency = table_value(tables, "clock.latency_s")
        if np.any(self.complement < 0) or np.any(self.complement >= UI):
            raise TableError("pwm.c_s must lie within one UI")

        # comparators
        self.threshold = table_array(tables, "cmp.threshold_v", 64)
        self.resolution = table_value(tables, "cmp.resolution_v")
        self.aperture = table_value(tables, "cmp.aperture_s")
        if self.threshold[-1] <= self.threshold[0]:
            raise TableError("cmp.threshold_v must rise with the trim code")
        if self.resolution < 0 or abs(self.aperture) > UI:
            raise TableError("cmp.resolution_v or cmp.aperture_s is out of range")

        # mismatch as the mismatch run measured it, seed by seed
        self.offset_spread(tables)

        self.pulses = {}
        self.xpulses = {}
        self.cpulses = {}

        # the line's step, shaped so that it gives the measured toggles as well
        self.shaping = np.zeros(len(SHAPING_POLES))
        self.shaping_misfit = (None, None)
        if shape:
            self.fit_shaping(tables)

    def offset_spread(self, tables):
        """Comparator offsets, carry errors and termination offsets of the mismatch run's seeds.

        Each seed gives its comparator's offset at trim code 31, its carry error (its
        threshold step from code 31 to 32 less the matched one) and its termination's
        offset, with their sigmas over the seeds. An offset section without the seeds'
        lists is that of the old offset bench, which the model no longer reads.
        """
        section = tables.get("offset")
        if not isinstance(section, dict):
            raise TableError("the tables have no offset section")
        if "sigma_cmp_v" in section and "carry_error_v" not in section:
            raise TableError("the offset section holds the old offset bench's sigmas without the seeds' offsets and "
                             "carry errors; measure the tables again (python -m farpel.tables)")
        self.cmp_offsets = table_array(tables, "offset.cmp_offset_v")
        self.carry_errors = table_array(tables, "offset.carry_error_v", len(self.cmp_offsets))
        self.term_offsets = table_array(tables, "offset.term_offset_v", len(self.cmp_offsets))
        seeds = table_value(tables, "offset.seeds")
        if seeds != len(self.cmp_offsets):
            raise TableError(f"offset.seeds is {seeds:g} but the offset lists hold {len(self.cmp_offsets)} seeds")
        for name, values in (("cmp", self.cmp_offsets), ("carry", self.carry_errors), ("term", self.term_offsets)):
            sigma = table_value(tables, f"offset.sigma_{name}_v")
            if not 0 < sigma < 0.1:
                raise TableError(f"offset.sigma_{name}_v must lie between 0 and 100 mV")
            if abs(sigma - np.std(values, ddof=1)) > 1e-3 * sigma:
                raise TableError(f"offset.sigma_{name}_v is {sigma * 1e3:.3f} mV, but its seeds spread by "
                                 f"{np.std(values, ddof=1) * 1e3:.3f} mV")
            setattr(self, f"sigma_{name}", sigma)

    # step shaping

    def shaped_step(self, weights):
        """The open-circuit step plus weighted parts of it above each shaping pole."""
        shaped = self.base_step.copy()
        for weight, tau in zip(weights, SHAPING_POLES):
            keep = math.exp(-GRID / tau)
            shaped += weight * (self.base_step - signal.lfilter([1 - keep], [1, -keep], self.base_step))
        return shaped

    def shaping_residual(self, weights, toggles, step):
        """Model pads less the measured ones: the code-0 toggles of the complement run and the terminated step."""
        self.open_step = self.shaped_step(weights)
        self.pulses = {}
        pattern, uis, time, windows = toggles
        repeats = 8
        when, pads = self.pads_of(np.tile(pattern, repeats))
        parts = []
        for ui, window in zip(uis, windows):
            edge = ((repeats - 2) * len(pattern) + ui) * UI
            parts.append(np.interp(edge + time, when, pads) - window)
        step_time, step_pads = step
        bits = np.concatenate([np.zeros(24), np.ones(int(math.ceil(SHAPING_STEP_SPAN / UI)) + 2)])
        when, pads = self.pads_of(bits.astype(int))
        edge = 24 * UI
        keep = step_time < SHAPING_STEP_SPAN
        moved = np.interp(edge + step_time[keep], when, pads) - np.interp(edge - GRID, when, pads)
        parts.append(SHAPING_STEP_WEIGHT * (moved - step_pads[keep]))
        return np.concatenate(parts)

    def settled_source(self, bits):
        """Line levels with a settled history ahead of bit 0, the history's length in bits, and the open-circuit line."""
        levels = line_levels(np.asarray(bits))
        pulse = self.pulse()
        history = int(math.ceil(pulse.size * GRID / UI)) + 1
        levels = np.concatenate([np.full(history, levels[0]), levels])
        length = int(math.ceil(((len(levels) + 2) * UI + pulse.size * GRID) / GRID))
        return levels, history, sum_at(levels, pulse, 0.0, length)

    def pads_of(self, bits):
        """Pads of lane 0 for bits at code 0, after a settled history; returns bit 0's time and the pads."""
        _, history, source = self.settled_source(bits)
        coarse = np.arange(0.0, source.size * GRID, SOLVE_STEP)
        pads, _ = self.solve(np.interp(coarse, np.arange(source.size) * GRID, source), SOLVE_STEP)
        return coarse - history * UI, pads[0]

    def fit_shaping(self, tables):
        """Gauss-Newton fit of the shaping weights.

        The step taken back through rx_term's DC current and the far-end impedance
        measured with the driver at rest gives toggles 20 to 30 % too small at ss, because
        tx_driver does not stay one linear source while it switches into rx_term. The
        shaping restores the toggles of the complement run's code-0 slot while keeping the
        terminated step.
        """
        measured = tables["complement"]
        try:
            pattern = np.array([int(bit) for bit in measured["pattern"]])
            uis = [int(ui) for ui in measured["uis"]]
        except (KeyError, TypeError, ValueError):
            raise TableError("the complement table has no pattern and complement UIs") from None
        time = table_array(measured, "time_s", minimum=10)
        windows = [table_array({"pads": pads}, "pads", len(time)) for pads in measured["base_pad_v"][0]]
        if len(windows) != len(uis):
            raise TableError("the complement table needs one reference window for each complement UI")
        step_time = table_array(tables, "step.time_s", minimum=100)
        step_pads = table_array(tables, "step.victim_pad_v", len(step_time))
        toggles, step = (pattern, uis, time, windows), (step_time, step_pads)

        self.base_step = self.open_step.copy()
        weights = np.zeros(len(SHAPING_POLES))
        residual = self.shaping_residual(weights, toggles, step)
        before = float(np.sqrt(np.mean(residual ** 2)))
        for _ in range(SHAPING_ITERATIONS):
            columns = []
            for index in range(len(weights)):
                probe = weights.copy()
                probe[index] += SHAPING_PROBE
                columns.append((self.shaping_residual(probe, toggles, step) - residual) / SHAPING_PROBE)
            weights = weights + np.linalg.lstsq(np.array(columns).T, -residual, rcond=None)[0]
            residual = self.shaping_residual(weights, toggles, step)
        after = float(np.sqrt(np.mean(residual ** 2)))
        if not after <= before:
            raise TableError(f"the step shaping made the fit worse ({before * 1e3:.1f} to {after * 1e3:.1f} mV rms)")
        self.shaping = weights
        self.shaping_misfit = (before, after)

    # source impedance

    def fit_source(self, time, impedance):
        """Far-end impedance as a sum of one-pole terms, so the line can be stepped with rx_term's current."""
        taus = SOURCE_POLES
        basis = 1 - np.exp(-time[:, None] / taus[None, :])
        weights, _ = optimize.nnls(basis, impedance)
        misfit = np.sqrt(np.mean((basis @ weights - impedance) ** 2))
        if not impedance[-1] > 0 or misfit > 0.02 * impedance[-1]:
            raise TableError(f"the far-end impedance does not fit a sum of poles ({misfit:.1f} ohm rms)")
        keep = weights > 0
        self.source_taus = taus[keep]
        self.source_weights = weights[keep]

    def load_current(self, pads, cal=False):
        if cal:
            return np.interp(pads, self.cal_pad, self.cal_current)
        return np.interp(pads, self.term_pad, self.current)

    def deembed(self, step, low):
        """Open-circuit step of the line: the measured pad step plus the drop of rx_term's own current."""
        current = self.load_current(low + step)
        numerator, denominator, _, _ = self.source_filters(GRID, False)
        return step + signal.lfilter(numerator, denominator, current - current[0])

    def settle(self, source, cal=False):
        """Pad voltage of a line held at one open-circuit level."""
        total = self.source_weights.sum()
        low, high = -2 * abs(source) - 1.0, 2 * abs(source) + 1.0
        for _ in range(60):
            middle = (low + high) / 2
            if middle + total * self.load_current(middle, cal) > source:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def source_filters(self, step, cal):
        """The impedance as one filter of load current to voltage drop, and the loop closed on a mean conductance."""
        key = (step, cal)
        if key not in self.filters:
            keep = np.exp(-step / self.source_taus)
            gain = (1 - keep) * self.source_weights
            denominator = np.array([1.0])
            for factor in keep:
                denominator = np.polymul(denominator, [1.0, -factor])
            numerator = np.zeros(len(keep) + 1)
            for index, weight in enumerate(gain):
                others = np.array([1.0])
                for other, factor in enumerate(keep):
                    if other != index:
                        others = np.polymul(others, [1.0, -factor])
                numerator[1:] += weight * others
            pads = self.cal_pad if cal else self.term_pad
            slope = np.gradient(self.cal_current if cal else self.current, pads)
            conductance = 0.5 * (slope.max() + slope.min())
            closed = denominator + conductance * numerator
            if np.any(np.abs(np.roots(closed)) >= 1):
                raise TableError("the line closed on rx_term's conductance is unstable")
            self.filters[key] = (numerator, denominator, closed, conductance)
        return self.filters[key]

    def solve(self, source, step, cal=False, state=None):
        """Pad voltages of lanes (rows) whose open-circuit waveforms are `source`, sampled every `step`.

        The pads obey v = source - Z i(v). The linear part g v of rx_term's current is
        closed around the impedance exactly, and the rest is iterated to convergence.
        Returns the pads and the filter state for the next call.
        """
        source = np.atleast_2d(np.asarray(source, dtype=float))
        numerator, denominator, closed, conductance = self.source_filters(step, cal)
        if state is None:
            settled = np.array([self.settle(first, cal) for first in source[:, 0]])
            rest = self.load_current(settled, cal) - conductance * settled
            driven = source[:, 0] - self.source_weights.sum() * rest
            drop_state = signal.lfilter_zi(numerator, denominator)[None, :] * rest[:, None]
            pad_state = signal.lfilter_zi(denominator, closed)[None, :] * driven[:, None]
            state = (drop_state, pad_state)
        # The pads are linear in the rest of the current: pads = free - (numerator / closed) rest,
        # where free holds the source and both filters' states. So each iteration takes one
        # filter, and the two filters run once more on the settled rest for the next call's state.
        drop_free = signal.lfilter(numerator, denominator, np.zeros_like(source), axis=1, zi=state[0])[0]
        free = signal.lfilter(denominator, closed, source - drop_free, axis=1, zi=state[1])[0]
        pads = free
        for _ in range(SOLVE_ITERATIONS):
            rest = self.load_current(pads, cal) - conductance * pads
            update = free - signal.lfilter(numerator, closed, rest, axis=1)
            change = np.max(np.abs(update - pads))
            pads = update
            if change < SOLVE_TOLERANCE:
                drop, drop_end = signal.lfilter(numerator, denominator, rest, axis=1, zi=state[0])
                _, pad_end = signal.lfilter(denominator, closed, source - drop, axis=1, zi=state[1])
                return pads, (drop_end, pad_end)
        raise TableError(f"the pad voltages did not settle within {SOLVE_ITERATIONS} iterations ({change:.2g} V)")

    # pulse responses

    def pulse(self):
        """Open-circuit pad response to one bit without its complement, for a line held at zero around it."""
        if "data" not in self.pulses:
            self.pulses["data"] = self.make_pulse(self.open_step)
        return self.pulses["data"]

    def crosstalk_pulse(self, code):
        if code not in self.xpulses:
            self.xpulses[code] = self.make_pulse(self.open_crosstalk, code)
        return self.xpulses[code]

    def complement_pulse(self, code):
        """Pad response that one bit's level adds through the complements at `code`.

        A bit that repeats the one before it carries a complement, so a bit's level
        counts half at the start of its own UI and half at the start of the next.
        """
        if code not in self.cpulses:
            response = self.complement_response(code)
            late = np.concatenate([np.zeros(int(round(UI / GRID))), response])
            self.cpulses[code] = -0.5 * (np.concatenate([response, np.zeros(late.size - response.size)]) + late)
        return self.cpulses[code]

    def load_complements(self, tables):
        """Pad response to the complement of each measured code, aligned to the data edge.

        Each slot's pads less those of a code-0 slot carrying the same bits give the
        complement's pad response. It is added at the pads rather than taken back to the
        line, because the measured response hardly changes between a pad near balance
        and one at a settled level, where rx_term's DC conductance differs fivefold.
        A complement of a one counts negative.
        """
        measured = tables.get("complement")
        if not isinstance(measured, dict):
            raise TableError("the tables have no complement responses")
        time = table_array(measured, "time_s", minimum=10)
        increasing(time, "complement.time_s")
        codes = [int(code) for code in measured.get("codes", [])]
        rows = measured.get("pad_v")
        bases = measured.get("base_pad_v")
        bits = measured.get("bits")
        if not codes or codes[0] != 0 or np.any(np.diff(codes) <= 0) or codes[-1] != 31:
            raise TableError("complement.codes must rise from 0 to 31")
        if not (isinstance(rows, list) and isinstance(bases, list) and len(rows) == len(bases) == len(codes) - 1):
            raise TableError("complement.pad_v and base_pad_v need one entry for every measured code but 0")
        if bits != [1, 0]:
            raise TableError("complement.bits must be [1, 0]")
        grid = np.arange(0.0, time[-1], GRID)
        responses = [np.zeros(grid.size)]
        for row, base in zip(rows, bases):
            if len(row) != 2 or len(base) != 2:
                raise TableError("every complement row needs the complement of a one and of a zero")
            both = []
            for sign, pads, reference in zip((-1.0, 1.0), row, base):
                pads = table_array({"pads": pads}, "pads", len(time))
                reference = table_array({"reference": reference}, "reference", len(time))
                both.append(sign * np.interp(grid, time, pads - reference))
            responses.append(np.mean(both, axis=0))
        self.pad_complements = np.array(responses)
        return np.array(codes)

    def complement_response(self, code):
        """Pad response to one complement at `code`, between the measured codes."""
        if not 0 <= code < 32:
            raise ValueError(f"pulse-width code {code} is outside 0..31")
        codes = self.complement_codes
        upper = int(np.searchsorted(codes, code))
        if codes[upper] == code:
            return self.pad_complements[upper]
        lower = upper - 1
        share = (code - codes[lower]) / (codes[upper] - codes[lower])
        return (1 - share) * self.pad_complements[lower] + share * self.pad_complements[upper]

    def make_pulse(self, step, code=0):
        """One bit of a step response; the aggressor's complement is taken as two shifted steps."""
        # extend by two UI so that the delayed copies settle inside the array
        extra = int(round(2 * UI / GRID)) + 1
        padded = np.concatenate([step, np.full(extra, step[-1])])
        grid = np.arange(padded.size) * GRID

        def late(wave, delay, hold):
            return np.interp(grid - delay, grid, wave, left=0.0, right=hold)

        width = self.complement[code] if code else 0.0
        if width <= 0:
            complement = np.zeros_like(padded)
        else:
            complement = late(padded, self.delta, padded[-1]) - late(padded, self.delta + width, padded[-1])
        return 0.5 * (padded - late(padded, UI, padded[-1])) - 0.5 * (complement + late(complement, UI, 0.0))

    # rx_term stage

    def terminate(self, pads):
        """rx_term's DC transfer from the differential pad voltage to its output."""
        return np.interp(pads, self.term_pad, self.term_out)

    def pole_weights(self):
        count = int(math.ceil(6 * self.pole / SUB_STEP)) + 1
        keep = math.exp(-SUB_STEP / self.pole)
        weights = (1 - keep) * keep ** np.arange(count)
        return weights / weights.sum()


def line_levels(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty array of 0 and 1")
    return 2.0 * bits - 1.0


def sum_at(levels, pulse, offset_s, length):
    """Sum of pulses launched at offset_s + k UI, on the model grid."""
    per_bit = int(round(UI / GRID))
    whole = int(math.floor(offset_s / GRID))
    fraction = offset_s / GRID - whole
    if fraction:
        index = np.arange(pulse.size)
        pulse = np.interp(index - fraction, index, pulse, left=0.0, right=0.0)
    train = np.zeros(length)
    places = whole + per_bit * np.arange(len(levels))
    keep = (places >= 0) & (places < length)
    train[places[keep]] = levels[keep]
    return signal.fftconvolve(train, pulse)[:length]


def comparator_waveform(tables, bits, pw_code, aggressor_bits=None, aggressor_delay_s=0.0, step_s=GRID,
                        blocks=None):
    """Differential comparator input of lane 0, with bit k at the driver input at k UI."""
    blocks = blocks or Blocks(tables)
    if not 0 <= pw_code < 32:
        raise ValueError(f"pulse-width code {pw_code} is outside 0..31")
    # settled history ahead of bit 0
    levels, history, source = blocks.settled_source(bits)
    start = history * UI
    length = source.size
    complements = sum_at(levels, blocks.complement_pulse(pw_code), 0.0, length)

    # aggressor pair, plain NRZ from its own driver
    if aggressor_bits is not None:
        aggressor = line_levels(aggressor_bits)
        aggressor = np.concatenate([np.full(history, aggressor[0]), aggressor])
        source += sum_at(aggressor, blocks.crosstalk_pulse(0), aggressor_delay_s, length)

    # the pads against rx_term's own current, then its output stage and pole
    fine = np.arange(length) * GRID
    coarse = np.arange(0.0, fine[-1], SOLVE_STEP)
    pads, _ = blocks.solve(np.interp(coarse, fine, source), SOLVE_STEP)
    out = blocks.terminate(np.interp(fine, coarse, pads[0]) + complements)
    keep = math.exp(-GRID / blocks.pole)
    out = signal.lfilter([1 - keep], [1, -keep], out, zi=[keep * out[0]])[0]

    time = np.arange(length) * GRID - start
    stop = len(bits) * UI + cursor_time(blocks, pw_code) + UI
    window = (time >= 0) & (time <= stop)
    time, out = time[window], out[window]
    if step_s != GRID:
        grid = np.arange(0.0, time[-1], step_s)
        out = np.interp(grid, time, out)
        time = grid
    return time, out


def cursor_time(blocks, pw_code):
    """Time of the main cursor of one bit at the comparator input."""
    return float(np.argmax(blocks.pulse()) * GRID + blocks.pole)


def eye(tables, bits, pw_code, aggressor_bits=None, aggressor_delay_s=0.0, step_s=GRID, first=0, count=None,
        blocks=None):
    """Eye height and width at the comparator input over bits[first:first + count]."""
    blocks = blocks or Blocks(tables)
    bits = np.asarray(bits)
    count = len(bits) - first if count is None else count
    if first < 0 or count <= 0 or first + count > len(bits):
        raise ValueError("the folded bits lie outside the bit stream")
    stop = first + count + 4
    time, value = comparator_waveform(
        tables, bits[:stop], pw_code,
        None if aggressor_bits is None else np.asarray(aggressor_bits)[:stop],
        aggressor_delay_s, step_s, blocks,
    )
    coarse = first * UI + cursor_time(blocks, pw_code) - UI
    height, width, _ = eyes.best_eye(time, value, bits[first:first + count], coarse)
    return height, width


def bathtub(tables, pw_code, noise_v=1e-3, jitter_s=1e-12, blocks=None):
    """Estimated bit error rate of lane 0 at each phase of the UI, from the model eye of PRBS7.

    Each bit's error probability at a phase takes the Gaussian noise and the random
    jitter times the local slope of that bit's waveform. It is an estimate only.
    Returns the phases in seconds from the start of the folded UI and the rate at each.
    """
    from farpel import prbs

    blocks = blocks or Blocks(tables)
    bits = prbs.prbs(7, 127 * 3)
    first, count = 127, 254
    time, value = comparator_waveform(tables, bits, pw_code, blocks=blocks)
    coarse = first * UI + cursor_time(blocks, pw_code) - UI
    _, _, start = eyes.best_eye(time, value, bits[first:first + count], coarse)

    # fold the checked bits at every phase of the UI
    phases = np.arange(0.0, UI, GRID)
    when = start + np.arange(count)[:, None] * UI + phases[None, :]
    samples = np.interp(when, time, value)
    slope = np.gradient(value, time)
    slopes = np.interp(when, time, slope)
    sign = 2.0 * bits[first:first + count, None] - 1.0
    sigma = np.sqrt(noise_v ** 2 + (slopes * jitter_s) ** 2)
    errors = 0.5 * special.erfc(sign * samples / (sigma * math.sqrt(2)))
    return phases, errors.mean(axis=0)


def timing_margin_ui(tables, pw_code, noise_v=1e-3, jitter_s=1e-12, ber=1e-12, blocks=None):
    """Bathtub estimate of the open share of the UI at `ber`: the longest run of phases at or below it."""
    phases, rate = bathtub(tables, pw_code, noise_v, jitter_s, blocks)
    good = rate <= ber
    best = run = 0
    for flag in np.concatenate([good, good]):
        run = run + 1 if flag else 0
        best = max(best, run)
    return min(best, len(phases)) * GRID / UI


# eight lanes

def per_lane(value, count):
    if isinstance(value, (list, tuple, np.ndarray)):
        if len(value) != count:
            raise ValueError(f"{len(value)} values for {count} lanes")
        return [bool(item) for item in value]
    return [bool(value)] * count


def launched(array, first, count, mode):
    """Columns first to first + count of a lane-by-bit array, padded past either end by np.pad's mode."""
    stop = first + count
    low, high = max(first, 0), min(stop, array.shape[1])
    if low >= high:
        edge = array[:, :1] if stop <= 0 else array[:, -1:]
        return np.repeat(edge, count, axis=1) if mode == "edge" else np.zeros((array.shape[0], count), array.dtype)
    part = array[:, low:high]
    if low > first or stop > high:
        part = np.pad(part, ((0, 0), (low - first, stop - high)), mode=mode)
    return part


class Lane:
    """One lane's skew, divider start state and mismatch.

    A comparator's threshold at trim code k is the matched threshold of k plus its
    offset, plus its carry error from code 32 on.
    """

    def __init__(self, index, skew_s, offset_even_v, offset_odd_v, term_offset_v, divider_state,
                 carry_even_v=0.0, carry_odd_v=0.0):
        self.index = index
        self.skew_s = skew_s
        self.offset_even_v = offset_even_v
        self.offset_odd_v = offset_odd_v
        self.carry_even_v = carry_even_v
        self.carry_odd_v = carry_odd_v
        self.term_offset_v = term_offset_v
        self.divider_state = divider_state

    def as_dict(self):
        return {key: getattr(self, key) for key in
                ("skew_s", "offset_even_v", "offset_odd_v", "carry_even_v", "carry_odd_v", "term_offset_v",
                 "divider_state")}

    def threshold_v(self, matched, side, codes=None):
        """Thresholds of the even or odd comparator at `codes` (all 64 by default), from the matched table."""
        matched = np.asarray(matched, dtype=float)
        codes = np.arange(matched.size) if codes is None else np.asarray(codes, dtype=int)
        offset = getattr(self, f"offset_{side}_v")
        carry = getattr(self, f"carry_{side}_v")
        return matched[codes] + offset + np.where(codes >= 32, carry, 0.0)


def mismatch_picks(draw, count, seeds):
    """Indices of `count` measured seeds, each used once while they last."""
    return draw.choice(seeds, size=count, replace=count > seeds)


class Link:
    """Eight lanes clocked word by word from the bench.

    Lane 0 is the twin of the transistor lane: no skew, no mismatch, divider state 0.
    Every other lane draws its skew and divider state, and resamples the seeds of the
    mismatch run rather than drawing from normals: each of its comparators takes the
    offset and carry error of one seed together, which keeps their correlation and the
    carry's skew, and its termination the offset of a seed from a separate draw. No seed
    serves two comparators, nor two terminations, while the seeds last. Both draws come
    from generators fixed by `seed`. lane_params override any lane's values by name
    (skew_s, offset_even_v, carry_even_v, term_offset_v, ...).

    rx_rst acts only on a word in which ck_oe is on, as it does on rx_clkdiv. reset_clocked
    says, lane by lane, whether the divider has had such a reset since the clock last stopped.
    """

    pipeline_words = 1

    def __init__(self, tables, lanes=8, seed=1, lane_params=None, blocks=None):
        self.blocks = blocks or Blocks(tables)
        blocks = self.blocks
        self.tables = tables
        draw = np.random.default_rng(seed)
        pick = np.random.default_rng([seed, 2])
        seeds = len(blocks.cmp_offsets)
        comparators = iter(mismatch_picks(pick, 2 * max(lanes - 1, 0), seeds))
        terminations = iter(mismatch_picks(pick, max(lanes - 1, 0), seeds))
        self.lanes = []
        for index in range(lanes):
            skew = float(draw.uniform(-0.5 * UI, 0.5 * UI))
            state = int(draw.integers(0, 8))
            if index == 0:
                lane = Lane(index, 0.0, 0.0, 0.0, 0.0, 0)
            else:
                even, odd, term = next(comparators), next(comparators), next(terminations)
                lane = Lane(index, skew, float(blocks.cmp_offsets[even]), float(blocks.cmp_offsets[odd]),
                            float(blocks.term_offsets[term]), state,
                            float(blocks.carry_errors[even]), float(blocks.carry_errors[odd]))
            given = (lane_params or [None] * lanes)[index] if lane_params and index < len(lane_params) else None
            for key, value in (given or {}).items():
                if not hasattr(lane, key):
                    raise KeyError(f"no lane parameter {key}")
                setattr(lane, key, type(getattr(lane, key))(value))
            self.lanes.append(lane)
        note(f"{self.blocks.corner}: lanes resample {seeds} mismatch seeds, sigmas {blocks.sigma_cmp * 1e3:.2f} mV "
             f"a comparator offset, {blocks.sigma_carry * 1e3:.2f} mV a carry error, "
             f"{blocks.sigma_term * 1e3:.2f} mV a termination, seed {seed}")

        # line state: levels launched, codes, and each lane's neighbour on the route
        self.count = lanes
        self.levels = np.zeros((lanes, 0))
        self.codes = np.zeros((lanes, 0), dtype=int)
        self.taps = int(math.ceil(blocks.pulse().size * GRID / UI)) + 2
        self.neighbour = [index + 1 if index + 1 < lanes else max(index - 1, 0) for index in range(lanes)]
        self.neighbour_index = np.array(self.neighbour)
        self.has_neighbour = (self.neighbour_index != np.arange(lanes))[:, None].astype(float)

        self.word = 0
        self.dropped = 0
        self.next_edge = [None] * lanes
        self.counter = [None] * lanes
        self.start_state = [lane.divider_state for lane in self.lanes]
        self.reset_clocked = [False] * lanes
        self.clocked = True
        self.restart_draw = np.random.default_rng([seed, 3])
        # one odd decision ahead of the first edge, which the first word's odd bit 0 takes
        self.decisions = [np.zeros((2, 1), dtype=int) for _ in range(lanes)]
        self.last = [[0, 0] for _ in range(lanes)]
        self.phases = {}
        self.pad_state = None
        self.pad_tail = None
        self.word_pads = None
        self.weights = blocks.pole_weights()
        self.sub = np.arange(self.weights.size) * SUB_STEP
        self.window = np.arange(int(round(WORD / PAD_STEP))) * PAD_STEP
        self.repeat = int(round(4 * UI / PAD_STEP))

    def phase_matrix(self, kind, code):
        """Pulse values that map a run of launched levels onto the pad samples of four UI.

        The samples repeat their place in the UI every four UI, so row r serves samples
        r, r + 125, ... and column u the level launched u - TAPS + 1 bits after the first
        bit of the run.
        """
        key = (kind, code)
        if key not in self.phases:
            if kind == "victim":
                pulse = self.blocks.pulse()
            elif kind == "crosstalk":
                pulse = self.blocks.crosstalk_pulse(code)
            else:
                pulse = self.blocks.complement_pulse(code)
            position = self.window[:self.repeat] - self.blocks.tx_latency
            newest = np.floor(position / UI).astype(int)
            fraction = position - newest * UI
            matrix = np.zeros((self.repeat, self.taps + 4))
            for tap in range(self.taps):
                values = np.interp((fraction + tap * UI) / GRID, np.arange(pulse.size), pulse, left=0.0, right=0.0)
                matrix[np.arange(self.repeat), newest - newest[0] - tap + self.taps - 1] = values
            self.phases[key] = matrix
        return self.phases[key]

    def grow(self, tx_words, tx_pw_codes, tx_oe):
        """Append one word a lane to the launched levels."""
        enabled = np.array(per_lane(tx_oe, self.count), dtype=float)
        words = np.asarray(tx_words, dtype=np.int64)
        fresh = (2.0 * ((words[:, None] >> np.arange(16)[None, :]) & 1) - 1.0) * enabled[:, None]
        codes = np.repeat(np.asarray(tx_pw_codes, dtype=int)[:, None], 16, axis=1)
        self.levels = np.concatenate([self.levels, fresh], axis=1)
        self.codes = np.concatenate([self.codes, codes], axis=1)

    def line_sources(self, start):
        """Open-circuit line waveform of every lane over this word, and what the complements add at its pads.

        Both come on the PAD_STEP grid.
        """
        first = int(np.floor(-self.blocks.tx_latency / UI)) + int(round(start / UI)) - self.taps + 1 - self.dropped
        width = self.taps + 4
        groups = self.window.size // self.repeat
        span = 4 * (groups - 1) + width
        # the launched levels of this word's taps, zero before the first bit and after the newest;
        # the codes reach four bits further and repeat the nearest launched code
        levels = launched(self.levels, first, span, "constant")
        codes = launched(self.codes, first, span + 4, "edge")
        present = np.unique(codes)
        codes = codes[:, :span]
        # group g of four UI reads the taps from 4 g on
        taps = 4 * np.arange(groups)[:, None] + np.arange(width)[None, :]
        source = np.zeros((self.count, groups, self.repeat))
        complements = np.zeros((self.count, groups, self.repeat))
        parts = (
            ("victim", slice(None), source, [0]),
            ("crosstalk", self.neighbour_index, source, present),
            ("complement", slice(None), complements, present),
        )
        for kind, lanes, total, kind_codes in parts:
            if kind == "crosstalk" and not self.has_neighbour.any():
                continue
            for code in kind_codes:
                matrix = self.phase_matrix(kind, int(code))
                chosen = levels[lanes][:, taps]
                if kind != "victim" and len(kind_codes) > 1:
                    chosen = np.where(codes[lanes][:, taps] == code, chosen, 0.0)
                if kind == "crosstalk":
                    chosen = chosen * self.has_neighbour[:, :, None]
                total += chosen @ matrix.T
        return source.reshape(self.count, -1), complements.reshape(self.count, -1)

    def inputs(self, times, pads, pad_times):
        """rx_term output through its pole at each lane's even (row 0) and odd (row 1) sampling times."""
        sampled = np.empty(times.shape)
        for lane in range(self.count):
            when = times[lane][..., None] - self.sub
            level = np.interp(when, pad_times, pads[lane])
            sampled[lane] = self.blocks.terminate(level) @ self.weights
        return sampled

    def clock(self, tx_words, tx_pw_codes, tx_oe, phase_codes, trims_even, trims_odd, cal, term_en, rx_rst,
              ck_oe=True):
        blocks = self.blocks
        start = self.word * WORD
        self.grow(tx_words, tx_pw_codes, tx_oe)
        events = [[] for _ in range(self.count)]
        terminated = np.array(per_lane(term_en, self.count))

        # pads of every lane over this word, against rx_term's own current
        source, complements = self.line_sources(start)
        pads, self.pad_state = blocks.solve(source, PAD_STEP, bool(cal), self.pad_state)
        pads = pads + complements
        pad_times = start + self.window
        self.word_pads = (pad_times, pads)
        if self.pad_tail is not None:
            pad_times = np.concatenate([self.pad_tail[0], pad_times])
            pads = np.concatenate([self.pad_tail[1], pads], axis=1)
        self.pad_tail = (pad_times[-TAIL_SAMPLES:], pads[:, -TAIL_SAMPLES:])

        # Without the forwarded clock no comparator samples and no divider counts. A
        # divider that lost its clock comes back in a random state, because rx_rst reaches
        # its stages only while the clock runs.
        if not ck_oe:
            if self.clocked:
                self.start_state = [int(state) for state in self.restart_draw.integers(0, 8, self.count)]
                self.counter = [None] * self.count
                self.next_edge = [None] * self.count
                self.reset_clocked = [False] * self.count
            self.clocked = False
            self.word += 1
            self.trim_history()
            return events
        self.clocked = True

        # ckd edges whose odd sample falls in this word, lane by lane
        spans = []
        for number, lane in enumerate(self.lanes):
            phase = int(phase_codes[number])
            even_offset = blocks.clock_latency + blocks.delay_even[phase] + lane.skew_s
            odd_offset = blocks.clock_latency + blocks.delay_odd[phase] + lane.skew_s
            first = self.next_edge[number]
            if first is None:
                first = int(math.ceil((start - odd_offset - blocks.aperture) / PERIOD))
            last = max(first, int(math.ceil((start + WORD - odd_offset - blocks.aperture) / PERIOD)))
            self.next_edge[number] = last
            spans.append((first, last, even_offset, odd_offset))
        width = max(last - first for first, last, _, _ in spans)
        if width == 0:
            self.word += 1
            return events

        # sampling instants, padded to the widest lane
        times = np.empty((self.count, 2, width))
        for number, (first, last, even_offset, odd_offset) in enumerate(spans):
            edges = first + np.minimum(np.arange(width), max(last - first - 1, 0))
            times[number, 0] = edges * PERIOD + even_offset
            times[number, 1] = edges * PERIOD + odd_offset
        sampled = self.inputs(times + blocks.aperture, pads, pad_times) * terminated[:, None, None]

        # each comparator against its own threshold at its trim, with the termination's offset
        trims = np.stack([np.asarray(trims_even, dtype=int), np.asarray(trims_odd, dtype=int)], axis=1)
        thresholds = self.thresholds_v(trims)
        term_offsets = np.array([lane.term_offset_v for lane in self.lanes])
        margin = sampled + term_offsets[:, None, None] - thresholds[:, :, None]
        decided = np.where(margin > blocks.resolution, 1, np.where(margin < -blocks.resolution, 0, -1))

        for number, lane in enumerate(self.lanes):
            first, last, _, _ = spans[number]
            count = last - first
            if count == 0:
                continue
            local = decided[number, :, :count]

            # hold the last decision below the resolution
            if (local < 0).any():
                for side in range(2):
                    for position in range(count):
                        if local[side, position] < 0:
                            local[side, position] = local[side, position - 1] if position else self.last[number][side]
            self.last[number] = [int(local[0, -1]), int(local[1, -1])]
            held = self.decisions[number].shape[1]
            history = np.concatenate([self.decisions[number], local], axis=1)
            self.decisions[number] = history[:, -9:]
            if rx_rst:
                self.counter[number] = None
                self.start_state[number] = lane.divider_state
                self.reset_clocked[number] = True
                continue

            # divide ckd by 8 from the divider start state
            if self.counter[number] is None:
                self.counter[number] = self.start_state[number]
            counts = self.counter[number] + np.arange(count)
            for position in np.nonzero(counts % 8 == 0)[0]:
                # the word holds the eight even decisions ahead of this edge, and the odd decision
                # ahead of each, one UI earlier, as the odd rx_demux8 pairs them
                end = held + position
                if end >= 9:
                    # report each edge one word late, so that it always lies ahead of this call
                    when = times[number, 0, position] + self.pipeline_words * WORD
                    events[number].append((float(when - start),
                                           int(history[0, end - 8:end] @ BIT_WEIGHTS),
                                           int(history[1, end - 9:end - 1] @ BIT_WEIGHTS)))
            self.counter[number] += count
        self.word += 1
        self.trim_history()
        return events

    def thresholds_v(self, trims):
        """Each lane's even (column 0) and odd (column 1) threshold at its trims, as Lane.threshold_v gives them."""
        matched = np.asarray(self.blocks.threshold, dtype=float)
        offsets = np.array([[lane.offset_even_v, lane.offset_odd_v] for lane in self.lanes])
        carries = np.array([[lane.carry_even_v, lane.carry_odd_v] for lane in self.lanes])
        return matched[trims] + offsets + np.where(trims >= 32, carries, 0.0)

    def trim_history(self):
        keep = self.taps + 64
        if self.levels.shape[1] > 4 * keep:
            drop = self.levels.shape[1] - keep
            drop -= drop % 16
            self.levels = self.levels[:, drop:]
            self.codes = self.codes[:, drop:]
            self.dropped += drop
