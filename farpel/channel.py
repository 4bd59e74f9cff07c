"""Channel measurements"""

from pathlib import Path

import numpy as np

from farpel.sim import SimError, read_raw

UI = 62.5e-12
PULSE_DELAY = 20e-12
PULSE_EDGE = 2e-12

AC_FILE = "channel_ac.raw"
FEXT_FILE = "channel_fext.raw"
TRAN_FILE = "channel_tran.raw"


class ChannelError(SimError):
    pass


def require_finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise ChannelError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ChannelError(f"{name} holds NaN or infinite values")
    return values


def db(ratio):
    return 20.0 * np.log10(np.abs(ratio))


def db_at(freq, ratio, at):
    """20 log10 |ratio| at one frequency, linear in dB between sweep points."""
    freq = require_finite("frequency", np.real(freq))
    ratio = require_finite("ratio", ratio)
    if len(freq) != len(ratio):
        raise ChannelError(f"{len(freq)} frequencies against {len(ratio)} values")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ChannelError("the sweep must rise in frequency")
    if not freq[0] <= at <= freq[-1]:
        raise ChannelError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    # Interpolate between the two neighbours only, since a coupling can be zero at DC
    upper = min(max(int(np.searchsorted(freq, at)), 1), len(freq) - 1)
    lower = upper - 1
    weight = (at - freq[lower]) / (freq[upper] - freq[lower])
    if np.any(ratio[[lower, upper]] == 0):
        raise ChannelError(f"the ratio is zero next to {at:g} Hz")
    levels = db(ratio[[lower, upper]])
    return float(levels[0] + weight * (levels[1] - levels[0]))


def differential_s21(vout_p, vout_n, source_diff=1.0):
    """Sdd21 of a pair driven from source_diff volts of differential EMF into 50 ohm a line."""
    return 2.0 * (np.asarray(vout_p) - np.asarray(vout_n)) / source_diff


def insertion_loss_db(freq, s21, at):
    return -db_at(freq, s21, at)


def fext_ratio(victim_p, victim_n, aggressor_p, aggressor_n):
    """Victim far-end differential over the aggressor near-end (transmitted) differential.

    Both come from one sweep with the aggressor driven through 50 ohm a line and
    every other end of the four lines in 50 ohm.
    """
    victim = np.asarray(victim_p) - np.asarray(victim_n)
    aggressor = np.asarray(aggressor_p) - np.asarray(aggressor_n)
    if np.any(aggressor == 0):
        raise ChannelError("the aggressor is not driven at every frequency")
    return victim / aggressor


def fext_db(freq, ratio, at):
    return db_at(freq, ratio, at)


def trapezoid(time, width=UI, edge=PULSE_EDGE, delay=PULSE_DELAY):
    """Unit pulse that starts to rise at delay and lasts width between its 50% points."""
    time = np.asarray(time, dtype=float)
    rise = np.clip((time - delay) / edge, 0.0, 1.0)
    fall = np.clip((time - delay - width) / edge, 0.0, 1.0)
    return rise - fall


def trapezoid_spectrum(freq, width=UI, edge=PULSE_EDGE, delay=PULSE_DELAY):
    """Fourier transform of trapezoid(): a width-long rect convolved with an edge-long unit box."""
    freq = np.asarray(freq, dtype=float)
    centre = delay + edge / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def uniform_spectrum(freq, values):
    """Return (step, spectrum from DC) for a linear sweep that starts at 0 or at one step."""
    freq = require_finite("frequency", np.real(freq))
    values = require_finite("spectrum", values).astype(complex)
    if len(freq) != len(values) or len(freq) < 3:
        raise ChannelError("a linear sweep of at least three points is needed")
    step = freq[-1] / (len(freq) - 1) if freq[0] == 0 else freq[0]
    expected = step * np.arange(len(freq)) if freq[0] == 0 else step * np.arange(1, len(freq) + 1)
    if step <= 0 or np.max(np.abs(freq - expected)) > 1e-6 * step:
        raise ChannelError("the sweep is not linear from DC")

    # Fill DC from the even real part, because a real response has no imaginary part at DC
    if freq[0] == 0:
        dc = values[0].real
        upper = values[1:]
    else:
        f1, f2 = freq[0], freq[1]
        dc = (values[0].real * f2**2 - values[1].real * f1**2) / (f2**2 - f1**2)
        upper = values
    return step, np.concatenate(([dc], upper))


def band_edge_taper(count, share=0.1):
    """Unity over the band and a raised-cosine roll-off to zero over its top share."""
    taper = np.ones(count)
    width = max(int(round(share * (count - 1))), 1)
    phase = np.linspace(0.0, np.pi, width + 1)
    taper[-(width + 1):] = 0.5 * (1 + np.cos(phase))
    return taper


def fft_pulse_response(freq, transfer, time_step, width=UI, edge=PULSE_EDGE, delay=PULSE_DELAY):
    """Output for the trapezoid() input, by inverse FFT of transfer times the pulse spectrum."""
    step, spectrum = uniform_spectrum(freq, transfer)
    bins = np.arange(len(spectrum)) * step
    output = spectrum * trapezoid_spectrum(bins, width, edge, delay)

    # Roll off the top of the band to avoid ringing from the cut, and zero-pad to time_step
    output *= band_edge_taper(len(output))
    count = 2 * int(np.ceil(0.5 / (step * time_step)))
    if count < 2 * (len(output) - 1):
        raise ChannelError("time_step is coarser than the sweep's own band")
    response = np.fft.irfft(output, count) * count * step
    return np.arange(count) / (count * step), response


def pulse_error_pct(time, response, reference_time, reference):
    """Largest difference from the reference over the response, in percent of the response's peak."""
    time = require_finite("time", time)
    response = require_finite("response", response)
    reference_time = require_finite("reference time", reference_time)
    reference = require_finite("reference", reference)
    if time[-1] > reference_time[-1] or time[0] < reference_time[0]:
        raise ChannelError("the reference does not cover the response")
    peak = np.max(np.abs(response))
    if peak == 0:
        raise ChannelError("the response is zero")
    difference = response - np.interp(time, reference_time, reference)
    return float(100.0 * np.max(np.abs(difference)) / peak)


def read_vectors(path, names):
    data = read_raw(path)
    vectors = {}
    for name in names:
        if name not in data:
            raise ChannelError(f"{path}: no vector {name}")
        vectors[name] = require_finite(f"{path}: {name}", data[name])
    return vectors


def load_bench(directory):
    """The sweeps and the pulse that benches/channel.sp writes into its run folder."""
    directory = Path(directory)
    victim = read_vectors(directory / AC_FILE, ["frequency", "v(vout_p)", "v(vout_n)"])
    crosstalk = read_vectors(
        directory / FEXT_FILE,
        ["frequency", "v(vout_p)", "v(vout_n)", "v(ain_p)", "v(ain_n)"],
    )
    pulse = read_vectors(
        directory / TRAN_FILE, ["time", "v(src_p)", "v(src_n)", "v(vout_p)", "v(vout_n)"]
    )
    return {
        "freq": np.real(victim["frequency"]),
        "s21": differential_s21(victim["v(vout_p)"], victim["v(vout_n)"]),
        "fext_freq": np.real(crosstalk["frequency"]),
        "fext": fext_ratio(
            crosstalk["v(vout_p)"], crosstalk["v(vout_n)"], crosstalk["v(ain_p)"], crosstalk["v(ain_n)"]
        ),
        "time": np.real(pulse["time"]),
        "source": np.real(pulse["v(src_p)"] - pulse["v(src_n)"]),
        "pulse": np.real(pulse["v(vout_p)"] - pulse["v(vout_n)"]),
    }


def measure(directory, at=8e9):
    """loss_8g_db, fext_8g_db and pulse_vs_fft_error_pct from one run of the channel bench."""
    bench = load_bench(directory)
    time = bench["time"]

    # Check that the deck sent the pulse that the FFT side assumes
    mismatch = np.max(np.abs(bench["source"] - trapezoid(time)))
    if mismatch > 0.01:
        raise ChannelError(f"the deck's source differs from the reference pulse by {mismatch:.3f} V")

    # Compare the transient with the inverse FFT of S21 (transfer is S21 / 2 from the EMF)
    fft_time, fft_response = fft_pulse_response(bench["freq"], bench["s21"] / 2, time_step=0.25e-12)
    figures = {
        "loss_8g_db": insertion_loss_db(bench["freq"], bench["s21"], at),
        "fext_8g_db": fext_db(bench["fext_freq"], bench["fext"], at),
        "pulse_vs_fft_error_pct": pulse_error_pct(time, bench["pulse"], fft_time, fft_response),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ChannelError(f"{name} is not a finite number")
    return figures
