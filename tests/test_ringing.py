import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import readout  # noqa: E402
import ringing  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 20e-12


def damped_sine(amplitude, decay, frequency, length, sign=1.0):
    count = int(round(length / STEP)) + 1
    return [sign * amplitude * math.exp(-k * STEP / decay) * math.sin(2 * math.pi * frequency * k * STEP)
            for k in range(count)]


# 10 mV, 30 ns, 50 MHz over 90 ns: extremes every 10 ns from 4.7 ns, 8.5 mV down to 0.59 mV at 84.7 ns
def test_damped_sine_counts_every_reversal():
    assert ringing.extremes(damped_sine(10e-3, 30e-9, 50e6, 90e-9)) == 9


def test_damped_sine_sign_does_not_matter():
    assert ringing.extremes(damped_sine(10e-3, 30e-9, 50e6, 90e-9, sign=-1.0)) == 9


def test_twice_the_frequency_twice_the_count():
    assert ringing.extremes(damped_sine(10e-3, 30e-9, 100e6, 90e-9)) == 18


def test_hysteresis_drops_the_small_swings():
    # the fifth extreme (1.6 mV) reverses by 2.8 mV, the sixth by only 2.0 mV
    assert ringing.extremes(damped_sine(10e-3, 30e-9, 50e6, 90e-9), 3e-3) == 5
    assert ringing.extremes(damped_sine(10e-3, 30e-9, 50e6, 90e-9), 1e-3) == 8


def test_monotone_decay_has_none():
    values = [0.3 - 20e-3 * math.exp(-k * STEP / 40e-9) for k in range(5000)]
    assert ringing.extremes(values) == 0
    assert ringing.extremes(list(reversed(values))) == 0


def test_numeric_wiggle_is_no_extreme():
    values = [0.3 - 20e-3 * math.exp(-k * STEP / 40e-9) + 20e-6 * math.sin(2 * math.pi * k / 7)
              for k in range(5000)]
    assert ringing.extremes(values) == 0


def test_bad_hysteresis_refused():
    with pytest.raises(ValueError):
        ringing.extremes([0.0, 1.0], 0.0)


def write_run(path, event, ring_start, length=200e-9, frequency=50e6):
    lines = ["time idet input"]
    for k in range(int(round(length / STEP)) + 1):
        time = k * STEP
        current = 0.0 if time < event else 500e-6 * math.exp(-(time - event) / 40e-9)
        voltage = 0.28
        if time >= event + ring_start:
            voltage += 5e-3 * math.sin(2 * math.pi * frequency * (time - event - ring_start))
        lines.append(f"{time:.6e} {current:.6e} {voltage:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_window_follows_the_event(tmp_path):
    # a steady 50 MHz ring from 40 ns after the event gives 9 extremes up to 130 ns
    write_run(tmp_path / "ringing", 20e-9, 40e-9)
    figures = ringing.ringing(str(tmp_path))
    assert figures["input_extremes"] == 9
    assert figures["input_swing_mv"] == pytest.approx(10, rel=0.01)
    # the same ring from 140 ns after the event lies past the window
    write_run(tmp_path / "ringing", 20e-9, 140e-9, length=300e-9)
    assert ringing.ringing(str(tmp_path))["input_extremes"] == 0
    # moving the event moves the window: 100 ns after an event at 50 ns is 90 ns into the ring
    write_run(tmp_path / "ringing", 50e-9, 40e-9, length=250e-9)
    assert ringing.ringing(str(tmp_path))["input_extremes"] == 9


def test_missing_garbled_and_short_runs_fail(tmp_path, monkeypatch):
    with pytest.raises(readout.ReadoutError):
        ringing.ringing(str(tmp_path))
    with open(os.path.join(CASES, "garbled_ringing.txt")) as handle:
        (tmp_path / "ringing").write_text(handle.read())
    with pytest.raises(readout.ReadoutError):
        ringing.ringing(str(tmp_path))
    (tmp_path / "ringing").write_text("time idet\n0 0\n1e-9 1e-4\n")
    with pytest.raises(readout.ReadoutError):
        ringing.ringing(str(tmp_path))
    write_run(tmp_path / "ringing", 20e-9, 40e-9, length=120e-9)
    with pytest.raises(readout.ReadoutError):
        ringing.ringing(str(tmp_path))
    write_run(tmp_path / "ringing", 400e-9, 40e-9, length=200e-9)
    with pytest.raises(readout.ReadoutError):
        ringing.ringing(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "none"))
    assert ringing.main([]) == 1
