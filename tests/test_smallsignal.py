import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import readout  # noqa: E402
import smallsignal  # noqa: E402


def write_zin(path, impedance):
    """One ampere drawn through 20 ohm from an input of the given impedance."""
    rows = ["frequency v(in) v(in) v(det) v(det)"]
    for step in range(0, 81):
        frequency = 10 ** (3 + step / 20)
        node = -impedance(frequency)
        source = node - 20.0
        rows.append(f"{frequency:.9e} {node.real:.9e} {node.imag:.9e} {source.real:.9e} {source.imag:.9e}")
    path.write_text("\n".join(rows) + "\n")


def test_zin_known_answer(tmp_path):
    # 100 ohm rising through a zero at 5 MHz: 100 * sqrt(1 + 4) at 10 MHz
    write_zin(tmp_path / "zin_2pc", lambda f: 100 * (1 + 1j * f / 5e6))
    write_zin(tmp_path / "zin_20pc", lambda f: complex(50))
    figures = smallsignal.zin(str(tmp_path))
    assert figures["zin_2pc_ohm"] == pytest.approx(100 * math.sqrt(5), rel=0.01)
    assert figures["zin_20pc_ohm"] == pytest.approx(50, rel=0.01)


def test_zin_ignores_points_above_10_mhz_and_finds_a_peak(tmp_path):
    write_zin(tmp_path / "zin_2pc", lambda f: 100 * (1 + 1j * f / 1e6) / (1 + 1j * f / 2e6))
    write_zin(tmp_path / "zin_20pc", lambda f: complex(300 if 1e6 < f < 2e6 else 10))
    figures = smallsignal.zin(str(tmp_path))
    assert figures["zin_2pc_ohm"] < 200
    assert figures["zin_2pc_ohm"] > 180
    assert figures["zin_20pc_ohm"] == pytest.approx(300, rel=0.01)


def write_noise(folder, noise, gain, charge=0.2e-12):
    (folder / "noise_total").write_text(f"frequency onoise_total\n1.0e2 {noise:.9e}\n")
    rows = ["time idet shaper"]
    for step in range(0, 4001):
        time = step * 1e-9
        current = 0.0 if time < 2e-6 else charge / 40e-9 * math.exp(-(time - 2e-6) / 40e-9)
        x = max(time - 2e-6, 0) / 250e-9
        shaper = 0.3 + gain * charge * x * math.exp(1 - x)
        rows.append(f"{time:.9e} {current:.9e} {shaper:.9e}")
    (folder / "noise_pulse").write_text("\n".join(rows) + "\n")


def test_enc_known_answer(tmp_path):
    # 0.5 mV rms at 250 mV/pC is 2 fC
    write_noise(tmp_path, 0.5e-3, 0.25e12)
    assert smallsignal.enc(str(tmp_path))["enc_fc"] == pytest.approx(2.0, rel=0.02)
    write_noise(tmp_path, 0.5e-3, 0.125e12)
    assert smallsignal.enc(str(tmp_path))["enc_fc"] == pytest.approx(4.0, rel=0.02)


def test_enc_fails_on_inverted_pulse(tmp_path):
    write_noise(tmp_path, 0.5e-3, -0.25e12)
    with pytest.raises(readout.ReadoutError):
        smallsignal.enc(str(tmp_path))


def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch):
    with pytest.raises(readout.ReadoutError):
        smallsignal.zin(str(tmp_path))
    (tmp_path / "noise_total").write_text("frequency onoise_total\n1.0e2 nan?\n")
    with pytest.raises(readout.ReadoutError):
        smallsignal.enc(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "empty"))
    assert smallsignal.main(["zin"]) == 1
    assert smallsignal.main(["other"]) == 2


def write_devices(folder, preamp, others):
    lines = [f"onoise_total = {math.sqrt(sum(v * v for v in preamp + others)):.6e}"]
    lines.append("inoise_total = 1.0e-05")
    for number, value in enumerate(preamp):
        lines.append(f"onoise_total_n.xcore.xpreamp.xm{number}.nsg13_lv_pmos = {value:.6e}")
        lines.append(f"onoise_total_n.xcore.xpreamp.xm{number}.nsg13_lv_pmos_flicker = {value / 2:.6e}")
    for number, value in enumerate(others):
        lines.append(f"onoise_total_n.xcore.xshaper.xr{number}.nr1 = {value:.6e}")
    (folder / "noise_devices").write_text("\n".join(lines) + "\n")


def test_preamp_share_known_answer(tmp_path):
    write_noise(tmp_path, 0.5e-3, 0.25e12)
    write_devices(tmp_path, [3e-4, 0], [4e-4])
    figures = smallsignal.noise(str(tmp_path))
    assert figures["preamp_noise_pct"] == pytest.approx(36, abs=0.1)
    write_devices(tmp_path, [4e-4], [3e-4, 0])
    assert smallsignal.noise(str(tmp_path))["preamp_noise_pct"] == pytest.approx(64, abs=0.1)


def test_incomplete_device_list_fails(tmp_path):
    write_noise(tmp_path, 0.5e-3, 0.25e12)
    write_devices(tmp_path, [3e-4], [4e-4])
    text = (tmp_path / "noise_devices").read_text().replace("xr0.nr1", "xr0.nr1_flicker")
    (tmp_path / "noise_devices").write_text(text)
    with pytest.raises(readout.ReadoutError):
        smallsignal.noise(str(tmp_path))
