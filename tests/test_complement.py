"""Tests of the complement responses"""

import numpy as np
import pytest

from farpel import complement, pwm

UI = pwm.UI
VDD = 0.7
LAG = 30e-12
EDGE = 8e-12


def ramp(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / EDGE + 0.5, 0.0, 1.0)


def synthetic_run(width_per_code=1e-12):
    """ck8, driver input and pads of the complement deck, with code c giving a c ps complement."""
    codes = complement.slot_codes()
    time = np.arange(0.0, pwm.stop_time(len(codes), complement.PATTERN) + complement.TAIL, 0.25e-12)

    # ck8 rises at every even UI start and falls at every odd one
    phase = ((time - pwm.FIRST_EDGE) % pwm.PERIOD) / pwm.PERIOD
    ck8 = np.where(phase < 0.5, VDD, 0.0)

    # driver input from the bits, each complement a dip at the start of its UI, and the bits go on after the last slot
    drive = np.full_like(time, -VDD)
    level = -VDD
    first = pwm.slot_start(0, complement.PATTERN)
    for slot, code in enumerate(codes + [0]):
        for k, bit in enumerate(complement.PATTERN):
            start = first + (slot * len(complement.PATTERN) + k) * UI + LAG
            target = VDD if bit else -VDD
            drive = np.where(time >= start - EDGE, ramp(time, start, level, target), drive) if target != level else drive
            if k in complement.COMPLEMENTS and code:
                width = code * width_per_code
                dip = ramp(time, start, 0.0, -2 * target) - ramp(time, start + width, 0.0, -2 * target)
                drive = drive + np.where((time > start - EDGE) & (time < start + width + EDGE), dip, 0.0)
            level = target

    # pads: the driver input 40 ps later through a 15 ps pole
    delayed = np.interp(time - 40e-12, time, drive, left=-VDD)
    pads = np.empty_like(delayed)
    pads[0] = delayed[0]
    keep = np.exp(-0.25e-12 / 15e-12)
    for index in range(1, time.size):
        pads[index] = keep * pads[index - 1] + (1 - keep) * 0.3 * delayed[index]
    return {"time": time, "v(ck8)": ck8, "v(outp)": drive / 2, "v(outn)": -drive / 2,
            "v(rxp)": pads / 2, "v(rxn)": -pads / 2}, codes


def test_widths_and_responses_follow_the_code():
    print("complement widths and pad responses from a synthetic run")
    data, codes = synthetic_run()
    result = complement.analyse(data, VDD)
    rows = result["rows"]
    assert [row["code"] for row in rows] == list(complement.CODES[1:])
    for row in rows:
        assert row["width_s"] == pytest.approx(row["code"] * 1e-12, abs=0.3e-12)

        # a complement of a one pulls the pads down, one of a zero up, by about its area
        one, zero = (np.asarray(pads) - np.asarray(base) for pads, base in zip(row["pad_v"], row["base_pad_v"]))
        area = 0.3 * 2 * VDD * row["code"] * 1e-12
        step = complement.RESPONSE_GRID
        assert -np.sum(one) * step == pytest.approx(area, rel=0.1)
        assert np.sum(zero) * step == pytest.approx(area, rel=0.1)


def test_a_garbled_reference_slot_fails():
    print("a reference slot whose bits are wrong")
    data, _ = synthetic_run()
    start = pwm.slot_start(complement.REFERENCE_SLOT, complement.PATTERN)
    late = (data["time"] > start) & (data["time"] < start + 2 * UI)
    data["v(outp)"] = np.where(late, -data["v(outp)"], data["v(outp)"])
    data["v(outn)"] = -data["v(outp)"]
    with pytest.raises((complement.ComplementError, pwm.PwmError)):
        complement.analyse(data, VDD)
