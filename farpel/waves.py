"""Crossings, edge skew and supply energy"""

import numpy as np


class WaveError(ValueError):
    pass


def crossings(time, value, level, direction=0):
    """Interpolated times where value crosses level; direction +1 rising, -1 falling, 0 both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveError("crossings need matching time and value arrays")
    if not np.all(np.isfinite(value)):
        raise WaveError("waveform has non-finite values")
    before, after = value[:-1], value[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    mask = rising if direction > 0 else falling if direction < 0 else rising | falling
    index = np.nonzero(mask)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def supply_energy(time, current, voltage, start, stop):
    """Energy drawn from a supply between start and stop.

    ngspice gives a source's current flowing into its positive node, so a supply
    that delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise WaveError("energy needs matching time and current arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError("energy window lies outside the waveform")
    if not np.all(np.isfinite(current)):
        raise WaveError("supply current has non-finite values")
    keep = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[keep], [stop]))
    drawn = -np.interp(grid, time, current) * voltage
    return float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid)))


def complement_skew(edge_times, out_time, out_value, bits_before, bits_after, window):
    """Delta: mean output delay after a clock edge for repeated bits less that for toggles.

    At every clock edge the pre-emphasis output goes to the complement of the bit
    before it. For a toggle that is the plain data edge, for a repeated bit it is
    the start of a complement, so the two delays must agree.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    bits_before = np.asarray(bits_before)
    bits_after = np.asarray(bits_after)
    if not (edge_times.shape == bits_before.shape == bits_after.shape):
        raise WaveError("one bit pair is needed for every clock edge")
    edges = crossings(out_time, out_value, 0.0)
    delays = {True: [], False: []}
    for edge, before, after in zip(edge_times, bits_before, bits_after):
        found = edges[(edges >= edge) & (edges < edge + window)]
        if found.size == 0:
            raise WaveError(f"no output edge within {window:g} s of the clock edge at {edge:g} s")
        delays[bool(before == after)].append(found[0] - edge)
    if not delays[True] or not delays[False]:
        raise WaveError("Delta needs both repeated and toggling bits")
    return float(np.mean(delays[True]) - np.mean(delays[False]))
