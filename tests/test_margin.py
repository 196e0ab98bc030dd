import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import margin  # noqa: E402
import readout  # noqa: E402


def sweep(gain, poles, sign=1.0, zeros=()):
    rows = []
    for step in range(0, 201):
        frequency = 10 ** (step / 20)
        value = complex(sign * gain)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        for zero in zeros:
            value *= 1 + 1j * frequency / zero
        rows.append((frequency, value))
    return rows


def expected(gain, poles, zeros=()):
    low, high = 1.0, 1e10
    def magnitude(frequency):
        value = gain
        for pole in poles:
            value /= abs(1 + 1j * frequency / pole)
        for zero in zeros:
            value *= abs(1 + 1j * frequency / zero)
        return value
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    phase = -sum(math.degrees(math.atan(low / pole)) for pole in poles)
    phase += sum(math.degrees(math.atan(low / zero)) for zero in zeros)
    return 180 + phase


def test_single_pole_is_near_ninety():
    assert margin.phase_margin(sweep(1000, [1e3])) == pytest.approx(90, abs=0.5)


def test_two_poles_known_answer():
    rows = sweep(1000, [1e3, 1e6])
    assert margin.phase_margin(rows) == pytest.approx(expected(1000, [1e3, 1e6]), abs=0.5)


def test_three_poles_past_180_unwraps():
    poles = [1e2, 1e4, 2e4]
    value = margin.phase_margin(sweep(1e4, poles))
    assert value == pytest.approx(expected(1e4, poles), abs=1)
    assert value < 0


def test_zero_adds_phase():
    poles, zeros = [1e3, 1e5, 1e6], [2e5]
    assert margin.phase_margin(sweep(1e4, poles, zeros=zeros)) == pytest.approx(expected(1e4, poles, zeros), abs=0.5)


def test_positive_feedback_has_no_margin():
    assert margin.phase_margin(sweep(1000, [1e3], sign=-1)) == pytest.approx(-90, abs=0.5)


def test_gain_halved_moves_crossing():
    full = margin.phase_margin(sweep(1000, [1e3, 1e5]))
    half = margin.phase_margin(sweep(500, [1e3, 1e5]))
    assert half > full + 5


def test_no_crossing_fails():
    with pytest.raises(margin.MarginError):
        margin.phase_margin(sweep(0.5, [1e3]))
    with pytest.raises(margin.MarginError):
        margin.phase_margin([(10 ** (step / 20), complex(100, 0)) for step in range(50)])


def test_band_pass_loop_judged_at_its_falling_crossing():
    # a servo corner at 10 kHz takes the gain away at low frequency
    def loop(frequency):
        value = 1000 * (1j * frequency / 1e4) / (1 + 1j * frequency / 1e4)
        return value / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e7))
    rows = [(10 ** (step / 20), loop(10 ** (step / 20))) for step in range(0, 201)]
    assert abs(rows[0][1]) < 1
    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    expected_margin = 180 + math.degrees(math.atan2(loop(low).imag, loop(low).real))
    assert margin.phase_margin(rows) == pytest.approx(expected_margin, abs=1)


def test_phase_lead_of_a_full_turn_is_no_margin():
    # the phase rises through 180 degrees at high gain, then falls to -106 (wrapped) at the crossing
    rows = []
    for step in range(0, 201):
        frequency = 10 ** (step / 20)
        magnitude = 100.0 / (1 + frequency / 1e5)
        phase = 254 * min(1.0, step / 100)
        rows.append((frequency, magnitude * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))))
    assert margin.phase_margin(rows) == pytest.approx(74, abs=1)
    # the same phase reached by falling stays a negative margin
    falling = [(frequency, abs(value) * complex(math.cos(math.radians(-466 * min(1.0, step / 100))),
                                                math.sin(math.radians(-466 * min(1.0, step / 100)))))
               for step, (frequency, value) in enumerate(rows)]
    assert margin.phase_margin(falling) == pytest.approx(-286, abs=1)


def unilateral_files(folder, gain, poles, name="preamp"):
    """Write both injections for an amplifier with zero output and infinite input impedance."""
    voltage = ["frequency v(lo) v(lo) v(li) v(li)"]
    current = ["frequency i(vp) i(vp)"]
    for frequency, value in sweep(gain, poles):
        injected = 1 / (1 + value)
        returned = -value * injected
        voltage.append(f"{frequency:.9e} {returned.real:.9e} {returned.imag:.9e} {injected.real:.9e} {injected.imag:.9e}")
        current.append(f"{frequency:.9e} -0.999999999 0")
    (folder / f"loop_voltage_{name}").write_text("\n".join(voltage) + "\n")
    (folder / f"loop_current_{name}").write_text("\n".join(current) + "\n")


def test_injections_give_the_loop_gain(tmp_path):
    unilateral_files(tmp_path, 1000, [1e3, 1e6])
    voltage = margin.load(str(tmp_path / "loop_voltage_preamp"), 2)
    current = margin.load(str(tmp_path / "loop_current_preamp"), 1)
    rows = margin.loop_gain(voltage, current)
    assert abs(rows[0][1]) == pytest.approx(1000, rel=0.01)
    assert margin.phase_margin(rows) == pytest.approx(expected(1000, [1e3, 1e6]), abs=0.5)


def test_bilateral_break_known_answer():
    # a source of -100 v(li) behind 1 kohm into 1 kohm: return ratio 50, each injection alone reads 101
    voltage_rows = [(frequency, [101 / 102, -1 / 102]) for frequency in (1.0, 10.0)]
    current_rows = [(frequency, [-101 / 102]) for frequency in (1.0, 10.0)]
    rows = margin.loop_gain(voltage_rows, current_rows)
    assert rows[0][1].real == pytest.approx(50, rel=1e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(readout.ReadoutError):
        margin.load(str(tmp_path / "loop_voltage_preamp"), 2)
    path = tmp_path / "loop_current_preamp"
    path.write_text("frequency i i\n1 2 x\n")
    with pytest.raises(readout.ReadoutError):
        margin.load(str(path), 1)
    path.write_text("frequency i\n1 2\n")
    with pytest.raises(readout.ReadoutError):
        margin.load(str(path), 1)


def test_command_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margin.main([]) == 1


def all_loop_files(folder, preamp_poles, buffer_poles=None):
    """Every loop and buffer read at two well-separated poles, the points given by name at theirs."""
    for loop in margin.LOOPS:
        unilateral_files(folder, 100, [1e3, 1e7], name=loop)
    for level in margin.BUFFER_READS:
        unilateral_files(folder, 100, [1e3, 1e7], name=f"buffer_read_{level}")
    for point, poles in dict(preamp_poles, **(buffer_poles or {})).items():
        unilateral_files(folder, 100, poles, name=point)


PREAMP_NAMES = ["preamp"] + [f"preamp_{point}" for point in margin.PREAMP_POINTS]


@pytest.mark.parametrize("worst", [PREAMP_NAMES[0], PREAMP_NAMES[-1]])
def test_preamp_margin_is_the_worst_point(tmp_path, worst):
    poles = {name: [1e3, 1e7] for name in PREAMP_NAMES}
    poles[worst] = [1e3, 1e5]
    all_loop_files(tmp_path, poles)
    figures = margin.margins(str(tmp_path))
    low, high = expected(100, [1e3, 1e5]), expected(100, [1e3, 1e7])
    assert low < high - 20
    assert figures["pm_preamp_deg"] == pytest.approx(low, abs=0.5)
    assert figures["pm_integrator_deg"] == pytest.approx(high, abs=0.5)
    best = PREAMP_NAMES[-1] if worst == PREAMP_NAMES[0] else PREAMP_NAMES[0]
    best_key = "pm_preamp_rest_2pc_deg" if best == "preamp" else f"pm_{best}_deg"
    assert figures[best_key] == pytest.approx(high, abs=0.5)


def test_missing_preamp_point_fails(tmp_path, monkeypatch):
    poles = {name: [1e3, 1e7] for name in PREAMP_NAMES}
    all_loop_files(tmp_path, poles)
    (tmp_path / "loop_current_preamp_full_20pc").unlink()
    with pytest.raises(readout.ReadoutError):
        margin.margins(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margin.main([]) == 1


BUFFER_NAMES = ["buffer"] + [f"buffer_read_{level}" for level in margin.BUFFER_READS]


@pytest.mark.parametrize("worst", BUFFER_NAMES)
def test_buffer_margin_is_the_worst_of_parked_and_reading(tmp_path, worst):
    poles = {name: [1e3, 1e7] for name in BUFFER_NAMES}
    poles[worst] = [1e3, 1e5]
    all_loop_files(tmp_path, {name: [1e3, 1e7] for name in PREAMP_NAMES}, poles)
    figures = margin.margins(str(tmp_path))
    low, high = expected(100, [1e3, 1e5]), expected(100, [1e3, 1e7])
    assert figures["pm_buffer_deg"] == pytest.approx(low, abs=0.5)
    for name in BUFFER_NAMES:
        key = "pm_buffer_parked_deg" if name == "buffer" else f"pm_{name}_deg"
        assert figures[key] == pytest.approx(low if name == worst else high, abs=0.5)


def test_missing_buffer_read_fails(tmp_path):
    all_loop_files(tmp_path, {name: [1e3, 1e7] for name in PREAMP_NAMES})
    margin.margins(str(tmp_path))
    (tmp_path / "loop_voltage_buffer_read_top").unlink()
    with pytest.raises(readout.ReadoutError):
        margin.margins(str(tmp_path))
