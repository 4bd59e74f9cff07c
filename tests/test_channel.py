"""Channel measurement tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from farpel import channel
from farpel.sim import SimError

ROOT = Path(__file__).resolve().parent.parent

CORNER = 2e9
TAU = 1 / (2 * np.pi * CORNER)
STEP = 0.125e9
TOP = 100e9


def single_pole(freq):
    return 1 / (1 + 1j * np.asarray(freq) / CORNER)


def single_pole_pulse(time, width=channel.UI, edge=channel.PULSE_EDGE, delay=channel.PULSE_DELAY):
    """Closed-form response of single_pole() to channel.trapezoid(), built from four ramps."""

    def ramp(t):
        t = np.maximum(t, 0.0)
        return t - TAU * (1 - np.exp(-t / TAU))

    t = np.asarray(time) - delay
    return (ramp(t) - ramp(t - edge) - ramp(t - width) + ramp(t - width - edge)) / edge


def write_raw(path, scale, vectors):
    """Write an ngspice binary raw file, complex when any vector is complex."""
    columns = [np.asarray(scale)] + [np.asarray(values) for values in vectors.values()]
    complex_data = any(np.iscomplexobj(column) for column in columns)
    names = [("frequency" if complex_data else "time")] + list(vectors)
    lines = [
        "Title: channel test",
        "Plotname: test",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns[0])}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack(columns).astype(np.complex128 if complex_data else np.float64)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def write_bench(folder, fext_level=0.01, pulse_width=channel.UI):
    """Bench files for a single-pole route and a flat crosstalk of fext_level."""
    freq = np.arange(0, TOP + STEP / 2, STEP)
    transfer = single_pole(freq) / 2
    write_raw(folder / channel.AC_FILE, freq + 0j, {"v(vout_p)": transfer / 2, "v(vout_n)": -transfer / 2})

    aggressor = np.full(len(freq), 0.5 + 0j)
    victim = fext_level * aggressor
    write_raw(
        folder / channel.FEXT_FILE,
        freq + 0j,
        {"v(vout_p)": victim, "v(vout_n)": -victim, "v(ain_p)": aggressor, "v(ain_n)": -aggressor},
    )

    time = np.arange(0, 2e-9, 0.25e-12)
    source = channel.trapezoid(time, width=pulse_width)
    output = single_pole_pulse(time, width=pulse_width) / 2
    write_raw(
        folder / channel.TRAN_FILE,
        time,
        {"v(src_p)": source / 2, "v(src_n)": -source / 2, "v(vout_p)": output / 2, "v(vout_n)": -output / 2},
    )


# Loss and crosstalk


def test_loss_of_single_pole_between_sweep_points():
    print("single-pole loss at 8.06 GHz, between sweep points")
    freq = np.arange(0, TOP + STEP / 2, STEP)
    expected = 10 * np.log10(1 + (8.06e9 / CORNER) ** 2)
    assert channel.insertion_loss_db(freq, single_pole(freq), 8.06e9) == pytest.approx(expected, abs=0.01)


def test_db_sign_and_differential_scale():
    print("sign of dB and the factor 2 of Sdd21")
    s21 = channel.differential_s21(np.array([0.125]), np.array([-0.125]))
    assert s21[0] == pytest.approx(0.5)
    assert channel.db(0.1) == pytest.approx(-20.0)
    assert channel.db(10.0) == pytest.approx(20.0)
    freq = np.array([7e9, 9e9])
    assert channel.insertion_loss_db(freq, np.array([0.1, 0.1]), 8e9) == pytest.approx(20.0)


def test_db_at_interpolates_in_both_directions():
    print("interpolation on a rising and a falling ratio")
    freq = np.array([7e9, 9e9])
    assert channel.db_at(freq, np.array([0.1, 0.01]), 8.5e9) == pytest.approx(-35.0)
    assert channel.db_at(freq, np.array([0.01, 0.1]), 8.5e9) == pytest.approx(-25.0)


def test_db_at_refuses_bad_sweeps():
    print("out-of-range, falling and zero sweeps")
    with pytest.raises(channel.ChannelError):
        channel.db_at(np.array([1e9, 2e9]), np.array([0.5, 0.5]), 8e9)
    with pytest.raises(channel.ChannelError):
        channel.db_at(np.array([9e9, 7e9]), np.array([0.5, 0.5]), 8e9)
    with pytest.raises(channel.ChannelError):
        channel.db_at(np.array([7e9, 9e9]), np.array([0.0, 0.5]), 8e9)


def test_fext_is_victim_over_aggressor():
    print("FEXT of a 1% differential coupling")
    ratio = channel.fext_ratio(
        np.array([0.005, 0.005]), np.array([-0.005, -0.005]), np.array([0.5, 0.5]), np.array([-0.5, -0.5])
    )
    assert channel.fext_db(np.array([7e9, 9e9]), ratio, 8e9) == pytest.approx(-40.0)
    swapped = channel.fext_ratio(np.array([0.5]), np.array([-0.5]), np.array([0.005]), np.array([-0.005]))
    assert channel.db(swapped[0]) == pytest.approx(40.0)


# Pulse and inverse FFT


def test_trapezoid_edges_and_area():
    print("trapezoid 50% points and area")
    delay, edge, width = channel.PULSE_DELAY, channel.PULSE_EDGE, channel.UI
    times = np.array([delay, delay + edge / 2, delay + edge, delay + edge / 2 + width, delay + width + edge])
    assert channel.trapezoid(times) == pytest.approx([0.0, 0.5, 1.0, 0.5, 0.0])
    time = np.arange(0, 200e-12, 0.01e-12)
    assert np.trapezoid(channel.trapezoid(time), time) == pytest.approx(width, rel=1e-4)


def test_trapezoid_spectrum_matches_its_pulse():
    print("closed-form pulse spectrum against a numerical transform")
    time = np.arange(0, 400e-12, 0.05e-12)
    pulse = channel.trapezoid(time)
    for freq in (0.0, 5e9, 12e9, 30e9):
        numeric = np.trapezoid(pulse * np.exp(-2j * np.pi * freq * time), time)
        assert channel.trapezoid_spectrum(freq) == pytest.approx(numeric, abs=1e-4 * channel.UI)


def test_fft_pulse_of_single_pole_matches_closed_form():
    print("inverse-FFT pulse of a single pole against its closed form")
    freq = np.arange(0, TOP + STEP / 2, STEP)
    time, response = channel.fft_pulse_response(freq, single_pole(freq), time_step=0.25e-12)
    exact = single_pole_pulse(time)
    window = time < 2e-9
    error = np.max(np.abs(response[window] - exact[window])) / np.max(exact)
    assert error < 0.01
    assert time[np.argmax(response)] == pytest.approx(time[np.argmax(exact)], abs=1e-12)


def test_fft_pulse_catches_a_conjugate_transfer():
    print("a conjugated S21 runs backwards in time")
    freq = np.arange(0, TOP + STEP / 2, STEP)
    time, response = channel.fft_pulse_response(freq, np.conj(single_pole(freq)), time_step=0.25e-12)
    assert channel.pulse_error_pct(time[time < 2e-9], single_pole_pulse(time[time < 2e-9]), time, response) > 50


def test_dc_is_filled_from_a_sweep_without_it():
    print("DC bin from a sweep that starts at one step")
    freq = np.arange(STEP, TOP + STEP / 2, STEP)
    step, spectrum = channel.uniform_spectrum(freq, single_pole(freq))
    assert step == pytest.approx(STEP)
    assert spectrum[0] == pytest.approx(1.0, abs=1e-4)
    assert spectrum[0].imag == 0
    assert len(spectrum) == len(freq) + 1


def test_uneven_sweep_is_refused():
    print("a logarithmic sweep is refused")
    freq = np.logspace(8, 11, 50)
    with pytest.raises(channel.ChannelError):
        channel.uniform_spectrum(freq, single_pole(freq))


def test_band_edge_taper_ends_at_zero():
    print("band-edge taper")
    taper = channel.band_edge_taper(801)
    assert taper[0] == 1.0 and taper[700] == 1.0
    assert taper[-1] == pytest.approx(0.0)
    assert np.all(np.diff(taper) <= 0)


def test_pulse_error_takes_the_largest_difference_in_both_orders():
    print("largest difference, early and late")
    time = np.linspace(0, 1e-9, 1001)
    response = single_pole_pulse(time)
    peak = np.max(response)
    bumps = np.zeros_like(time)
    bumps[100], bumps[800] = 0.02 * peak, 0.05 * peak
    assert channel.pulse_error_pct(time, response, time, response + bumps) == pytest.approx(5.0)
    assert channel.pulse_error_pct(time, response, time, response + bumps[::-1]) == pytest.approx(5.0)


def test_pulse_error_uses_the_magnitude_of_a_negative_peak():
    print("negative response")
    time = np.linspace(0, 1e-9, 1001)
    response = -single_pole_pulse(time)
    shifted = response.copy()
    shifted[500] += 0.1 * np.max(np.abs(response))
    assert channel.pulse_error_pct(time, response, time, shifted) == pytest.approx(10.0)


# Bench files


def test_measure_on_single_pole_bench(tmp_path):
    print("whole measurement on a written single-pole bench")
    write_bench(tmp_path)
    figures = channel.measure(tmp_path)
    assert figures["loss_8g_db"] == pytest.approx(10 * np.log10(1 + (8e9 / CORNER) ** 2), abs=0.01)
    assert figures["fext_8g_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["pulse_vs_fft_error_pct"] < 1.0


def test_measure_refuses_a_different_source_pulse(tmp_path):
    print("a deck pulse of two UI is refused")
    write_bench(tmp_path, pulse_width=2 * channel.UI)
    with pytest.raises(channel.ChannelError):
        channel.measure(tmp_path)


@pytest.mark.parametrize("name", [channel.AC_FILE, channel.FEXT_FILE, channel.TRAN_FILE])
def test_missing_file_raises(tmp_path, name):
    print(f"missing {name}")
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SimError):
        channel.measure(tmp_path)


@pytest.mark.parametrize(
    "damage",
    [
        lambda data: b"",
        lambda data: b"not a raw file\n" * 20,
        lambda data: data[: len(data) // 2],
        lambda data: data.replace(b"No. Points:", b"No. Pints:"),
    ],
    ids=["empty", "text", "cut", "header"],
)
def test_garbled_file_raises(tmp_path, damage):
    print("garbled raw file")
    write_bench(tmp_path)
    path = tmp_path / channel.AC_FILE
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(SimError):
        channel.measure(tmp_path)


def test_nan_in_file_raises(tmp_path):
    print("NaN in the pulse")
    write_bench(tmp_path)
    time = np.arange(0, 2e-9, 0.25e-12)
    source = channel.trapezoid(time)
    output = single_pole_pulse(time) / 2
    output[100] = np.nan
    write_raw(
        tmp_path / channel.TRAN_FILE,
        time,
        {"v(src_p)": source / 2, "v(src_n)": -source / 2, "v(vout_p)": output / 2, "v(vout_n)": -output / 2},
    )
    with pytest.raises(channel.ChannelError):
        channel.measure(tmp_path)


def test_missing_vector_raises(tmp_path):
    print("raw file without the far-end vectors")
    write_bench(tmp_path)
    freq = np.arange(0, TOP + STEP / 2, STEP) + 0j
    write_raw(tmp_path / channel.AC_FILE, freq, {"v(vin_p)": freq * 0 + 0.5})
    with pytest.raises(channel.ChannelError):
        channel.measure(tmp_path)


# Post script


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "benches/channel_post.py"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def test_post_prints_the_figures_and_the_deck_time(tmp_path):
    print("post script on a written bench")
    write_bench(tmp_path)
    (tmp_path / "run.log").write_text("No. of Data Rows : 8020\nTotal analysis time (seconds) = 4.46357\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "loss_8g_db", "fext_8g_db", "pulse_vs_fft_error_pct", "deck_analysis_seconds", "post_cpu_seconds"]
    assert float(lines[1].split(" = ")[1]) == pytest.approx(-40.0, abs=0.01)
    assert float(lines[3].split(" = ")[1]) == pytest.approx(4.5)


@pytest.mark.parametrize("log", [None, "No. of Data Rows : 8020\n",
                                 "Total analysis time (seconds) = 1.0\nTotal analysis time (seconds) = 2.0\n"])
def test_post_fails_without_one_deck_time(tmp_path, log):
    print("post script with a missing or doubled analysis time")
    write_bench(tmp_path)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "analysis time" in result.stderr


def test_post_fails_on_an_empty_folder(tmp_path):
    print("post script without bench files")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert " = " not in result.stdout
