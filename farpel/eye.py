"""Eye of a sampled waveform against the bits it carries"""

import numpy as np

UI = 62.5e-12


class EyeError(ValueError):
    pass


def resample(time, value, step):
    """Put a waveform on a uniform grid by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise EyeError("waveform needs matching time and value arrays")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise EyeError("waveform has non-finite values or time runs backwards")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def eye_opening(time, value, bits, start, ui=UI, step=0.25e-12):
    """Height and width of the eye when bit k occupies [start + k ui, start + (k+1) ui).

    At each instant of the folded UI the opening is the lowest one minus the highest
    zero. Height is the largest opening, width the share of the UI where it is positive.
    """
    bits = np.asarray(bits)
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise EyeError("bits must be a non-empty array of 0 and 1")
    if bits.min() == bits.max():
        raise EyeError("an eye needs both ones and zeros")
    time = np.asarray(time, dtype=float)
    if start < time[0] or start + len(bits) * ui > time[-1] + 1e-15:
        raise EyeError("the bits run outside the waveform")
    phases = np.arange(0.0, ui, step)
    sample_times = start + np.arange(len(bits))[:, None] * ui + phases[None, :]
    samples = np.interp(sample_times, time, np.asarray(value, dtype=float))
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    opening = ones.min(axis=0) - zeros.max(axis=0)
    height = float(opening.max())
    width = float(np.count_nonzero(opening > 0) / len(phases))
    return height, width, phases, opening


def best_eye(time, value, bits, first_start, ui=UI, step=0.25e-12, search_step=0.5e-12):
    """The eye within one UI after first_start: its largest height with the alignment that gives
    it (the wider on a tie), and its largest width.

    Many alignments give the same height to rounding, and a fold whose edge lies inside the
    open part of the eye counts only the part that it holds, so the width at the height's own
    alignment depends on rounding. The width is therefore the largest over the alignments.
    """
    best, widest = None, 0.0
    for offset in np.arange(0.0, ui, search_step):
        height, width, _, _ = eye_opening(time, value, bits, first_start + offset, ui, step)
        widest = max(widest, width)
        if best is None or (height, width) > (best[0], best[1]):
            best = (height, width, first_start + offset)
    return best[0], widest, best[2]
