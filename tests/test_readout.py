import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import readout  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
STEP = 1e-9
READ_LEAD = 40e-9       # s from the read switches closing to the valid toggle
RING_DECAY = 10e-9      # s, decay of a read that has not settled by its toggle


def exponential(start, charge, now):
    if now < start:
        return 0.0
    return charge / 40e-9 * math.exp(-(now - start) / 40e-9)


class Waves:
    """A channel run drawn by hand: reset, two baselines, then one read per event."""

    def __init__(self, resets=(0.0,), stop=30e-6):
        self.resets = resets
        self.stop = stop
        self.events = []          # (start, charge, range)
        self.toggles = []         # (time, capacitor, level)
        self.peaks = {}           # start -> peak delay
        self.drift = 0.0          # V/s on the output after the last toggle
        self.open_slew = 0.0      # V/s on the output while the buffer is open loop
        self.range_moves = None   # times at which the range pin toggles, else it moves in each reset
        self.kick = 0.0           # V on the shaper for 2 ns from each hold, 140 ns before valid
        self.unsettled = {}       # toggle time in ns -> distance from the held level at the toggle

    def baseline(self, time, capacitor, level):
        self.toggles.append((time, capacitor, level))

    def event(self, start, charge, amplitude, capacitor, baseline, range_=0, peak=280e-9):
        self.events.append((start, charge, range_))
        self.peaks[start] = peak
        if amplitude is not None:
            self.toggles.append((start + 0.5e-6, capacitor, baseline + amplitude))

    def rows(self):
        toggles = sorted(self.toggles)
        grid = {step * 20e-9 for step in range(int(self.stop / 20e-9) + 1)}
        for start, _, _ in self.events:
            grid.add(start - 1e-12)
            grid.update(start + step * STEP for step in range(-50, 2000))
        for toggle, _, _ in self.toggles:
            grid.update(toggle - 60e-9 + step * STEP for step in range(0, 21))
            grid.update((toggle - READ_LEAD - 1e-12, toggle - 1e-12))
            grid.update(toggle + step * STEP for step in range(0, 50))
        for time in sorted(grid):
            active = [reset for reset in self.resets if reset <= time]
            rst_n = VDD if active and time >= active[-1] + 5e-6 else 0.0
            current = sum(exponential(start, charge, time) for start, charge, _ in self.events)
            if self.range_moves is None:
                upcoming = [number for start, _, number in self.events if start >= (active[-1] if active else 0.0)]
                range_ = VDD * upcoming[0] if upcoming else 0.0
            else:
                range_ = VDD * (sum(move <= time for move in self.range_moves) % 2)
            shaper = 0.3
            for start, peak in self.peaks.items():
                if time >= start:
                    x = (time - start) / peak
                    shaper += 0.2 * x * math.exp(1 - x)
            for toggle, _, _ in toggles:
                if toggle - 140e-9 <= time < toggle - 138e-9:
                    shaper += self.kick
            passed = [toggle for toggle in toggles if toggle[0] <= time]
            valid = VDD * (len(passed) % 2)
            selected = VDD * passed[-1][1] if passed else 0.0
            made = [toggle for toggle in toggles if toggle[0] - READ_LEAD <= time]
            out = made[-1][2] if made else 0.3
            if made:
                out += self.unsettled.get(round(made[-1][0] * 1e9), 0.0) * math.exp(-(time - made[-1][0]) / RING_DECAY)
            if made and made[-1] is toggles[-1]:
                out += self.drift * max(0.0, time - made[-1][0])
            for toggle, _, _ in toggles:
                if toggle - 60e-9 <= time < toggle - 40e-9:
                    out += self.open_slew * (time - (toggle - 60e-9))
            if not rst_n:
                out, selected = 0.3, 0.0
            yield (time, current, range_, rst_n, shaper, out, valid, selected)

    def write(self, folder):
        path = os.path.join(folder, "waves.txt")
        with open(path, "w") as handle:
            handle.write(" ".join(readout.WAVE_COLUMNS + ("park", "ra", "rb")) + "\n")
            for row in self.rows():
                switches = self.switches(row[0])
                handle.write(" ".join(f"{value:.9e}" for value in row + switches) + "\n")
        return readout.load(path)

    def switches(self, time):
        """Park closed, but open for 20 ns before every read, where the output slews at open_slew."""
        for toggle, _, _ in self.toggles:
            if toggle - 60e-9 <= time < toggle - 40e-9:
                return (0.0, 0.0, 0.0)
        return (VDD, 0.0, 0.0)


def burst(gain, errors=(0, 0, 0), peak=280e-9):
    waves = Waves(stop=19e-6)
    waves.baseline(10.4e-6, 0, 0.300)
    waves.baseline(10.8e-6, 1, 0.320)
    for number, (charge, error) in enumerate(zip((1e-12, 0.5e-12, 1.5e-12), errors)):
        capacitor = number % 2
        waves.event(12e-6 + 2e-6 * number, charge, gain * charge + error, capacitor,
                    (0.300, 0.320)[capacitor], peak=peak)
    return waves


def test_charge_and_start_of_each_event(tmp_path):
    data = burst(0.25e12).write(tmp_path)
    found = readout.events(data)
    assert [round(event["charge"] * 1e15) for event in found] == [1000, 500, 1500]
    assert found[0]["start"] == pytest.approx(12e-6, abs=2e-9)


def test_amplitude_against_own_baseline(tmp_path):
    data = burst(0.25e12).write(tmp_path)
    amplitudes = [result["amplitude"] for result in readout.amplitudes(data)]
    assert amplitudes == pytest.approx([0.25, 0.125, 0.375], abs=2e-3)


def test_held_error_known_answer(tmp_path):
    assert readout.channel(burst(0.25e12).write(tmp_path))["held_error_pct"] < 0.5
    assert readout.channel(burst(0.125e12).write(tmp_path))["held_error_pct"] == pytest.approx(50, abs=0.5)


def test_held_error_picks_worst_in_either_order(tmp_path):
    first = readout.channel(burst(0.25e12, errors=(0.025, -0.005, 0)).write(tmp_path))
    second = readout.channel(burst(0.25e12, errors=(-0.005, 0, 0.0375)).write(tmp_path))
    assert first["held_error_pct"] == pytest.approx(10, abs=0.5)
    assert second["held_error_pct"] == pytest.approx(10, abs=0.5)


def test_sign_of_amplitude_is_kept(tmp_path):
    data = burst(-0.25e12).write(tmp_path)
    amplitudes = [result["amplitude"] for result in readout.amplitudes(data)]
    assert all(amplitude < 0 for amplitude in amplitudes)
    assert readout.channel(data)["held_error_pct"] == pytest.approx(200, abs=1)


def test_missing_read_counts_as_full_error(tmp_path):
    waves = burst(0.25e12)
    waves.toggles = [toggle for toggle in waves.toggles if toggle[0] < 15e-6]
    assert readout.channel(waves.write(tmp_path))["held_error_pct"] == 100


def transfer_waves(gain_low, gain_high, bend=0.0, peaks=(280e-9, 280e-9)):
    waves = Waves(resets=(0.0, 40e-6), stop=80e-6)
    waves.baseline(10.4e-6, 0, 0.300)
    waves.baseline(10.8e-6, 1, 0.310)
    for number, share in enumerate((0.05, 0.1, 0.25, 0.5, 0.75, 1.0)):
        capacitor = number % 2
        charge = 2e-12 * share
        error = bend if share == 0.5 else 0.0
        waves.event(12e-6 + 4e-6 * number, charge, gain_low * charge + error, capacitor,
                    (0.300, 0.310)[capacitor], peak=peaks[number % 2])
    waves.baseline(50.4e-6, 0, 0.305)
    waves.baseline(50.8e-6, 1, 0.315)
    for number, share in enumerate((0.05, 0.1, 0.25, 0.5, 0.75, 1.0)):
        capacitor = number % 2
        charge = 20e-12 * share
        waves.event(52e-6 + 4e-6 * number, charge, gain_high * charge, capacitor,
                    (0.305, 0.315)[capacitor], range_=1)
    return waves


def test_transfer_known_answer(tmp_path):
    figures = readout.transfer(transfer_waves(0.25e12, 0.025e12).write(tmp_path))
    assert figures["gain_2pc_mv_per_pc"] == pytest.approx(250, rel=0.01)
    assert figures["inl_2pc_pct"] < 0.3
    assert figures["inl_20pc_pct"] < 0.3
    assert figures["peak_2pc_ns"] == pytest.approx(280, abs=3)


def test_transfer_gain_halved(tmp_path):
    figures = readout.transfer(transfer_waves(0.125e12, 0.025e12).write(tmp_path))
    assert figures["gain_2pc_mv_per_pc"] == pytest.approx(125, rel=0.01)


def test_nonlinearity_of_a_bent_point(tmp_path):
    figures = readout.transfer(transfer_waves(0.25e12, 0.025e12, bend=0.02).write(tmp_path))
    # a 20 mV bump at mid-scale on a 500 mV span, less what the fit absorbs
    assert 2.5 < figures["inl_2pc_pct"] < 4.0


def test_worst_peak_in_either_order(tmp_path):
    early_first = readout.transfer(transfer_waves(0.25e12, 0.025e12, peaks=(230e-9, 300e-9)).write(tmp_path))
    late_first = readout.transfer(transfer_waves(0.25e12, 0.025e12, peaks=(300e-9, 230e-9)).write(tmp_path))
    assert early_first["peak_2pc_ns"] == pytest.approx(230, abs=3)
    assert late_first["peak_2pc_ns"] == pytest.approx(230, abs=3)


def test_ratio_known_answer(tmp_path):
    figures = readout.ratio(transfer_waves(0.25e12, 0.025e12).write(tmp_path))
    assert figures["ratio_20pc"] == pytest.approx(0.1, rel=0.01)
    figures = readout.ratio(transfer_waves(0.25e12, 0.05e12).write(tmp_path))
    assert figures["ratio_20pc"] == pytest.approx(0.2, rel=0.01)


def test_droop_known_answer(tmp_path):
    waves = Waves(stop=24e-6)
    waves.baseline(10.4e-6, 0, 0.300)
    waves.baseline(10.8e-6, 1, 0.320)
    waves.event(12e-6, 2e-12, 0.5, 0, 0.300)
    waves.drift = -1e3          # 1 mV/us
    assert readout.droop(waves.write(tmp_path))["droop_mv"] == pytest.approx(10, abs=0.2)


def test_power_known_answer(tmp_path):
    path = tmp_path / "waves.txt"
    rows = ["time idet rst_n supply_v supply_i"]
    for step in range(0, 2001):
        time = step * 10e-9
        current = exponential(12e-6, 2e-12, time)
        rows.append(f"{time:.9e} {current:.9e} 1.2 1.2 {1e-3 if time < 14e-6 else 2e-3}")
    path.write_text("\n".join(rows) + "\n")
    data = readout.load(str(path), ("time", "idet", "rst_n", "supply_v", "supply_i"))
    # 3 us at 1.2 mW and 2 us at 2.4 mW
    assert readout.power(data)["analog_supply_mw"] == pytest.approx(1.68, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(readout.ReadoutError):
        readout.load(str(tmp_path / "waves.txt"))


def test_garbled_file_fails():
    with pytest.raises(readout.ReadoutError):
        readout.load(os.path.join(CASES, "garbled_waves.txt"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time idet range\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(readout.ReadoutError):
        readout.load(str(path))


def test_command_fails_without_waves(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readout.main(["channel"]) == 1
    assert readout.main(["nothing"]) == 2


def test_levels_list_every_read_and_event(tmp_path):
    lines = readout.levels(burst(0.25e12).write(tmp_path))
    assert sum("capacitor" in line for line in lines) == 5
    assert any("1.000 pC" in line and "250.0 mV" in line for line in lines)


def test_open_loop_excursion_known_answer(tmp_path):
    waves = burst(0.25e12)
    waves.open_slew = 1e6           # 1 mV/ns for 20 ns
    assert readout.channel(waves.write(tmp_path))["open_loop_mv"] == pytest.approx(19, abs=1.5)
    waves.open_slew = -2e6
    assert readout.channel(waves.write(tmp_path))["open_loop_mv"] == pytest.approx(38, abs=3)
    assert readout.channel(burst(0.25e12).write(tmp_path))["open_loop_mv"] < 0.5


def test_peak_still_rising_at_the_hold_is_not_a_figure(tmp_path):
    waves = transfer_waves(0.25e12, 0.025e12, peaks=(450e-9, 450e-9))
    figures = readout.transfer(waves.write(tmp_path))
    # read 500 ns after the start, so the search ends on the rising edge 81 ns before that
    assert "peak_2pc_ns" not in figures
    assert figures["peak_20pc_ns"] == pytest.approx(280, abs=3)
    assert figures["gain_2pc_mv_per_pc"] == pytest.approx(250, rel=0.01)


def pulse(peak, sign=1.0, step=10e-9):
    start = 1e-6
    time = [step * index for index in range(300)]
    shaper = []
    for moment in time:
        x = max(moment - start, 0.0) / peak
        shaper.append(0.3 + sign * 0.2 * x * math.exp(1 - x))
    return {"time": time, "shaper": shaper}, start


def test_peak_between_coarse_samples():
    # samples every 10 ns put the largest one at 280 ns, 3 ns early
    data, start = pulse(283e-9)
    assert readout.peak_time(data, start) == pytest.approx(283e-9, abs=1e-9)
    data, start = pulse(287e-9)
    assert readout.peak_time(data, start) == pytest.approx(287e-9, abs=1e-9)


def test_peak_of_a_falling_pulse_fails():
    data, start = pulse(283e-9, sign=-1.0)
    with pytest.raises(readout.ReadoutError):
        readout.peak_time(data, start)


def test_peak_still_rising_at_the_search_end_fails():
    data, start = pulse(283e-9)
    with pytest.raises(readout.ReadoutError):
        readout.peak_time(data, start, start + 200e-9)
    assert readout.peak_time(data, start, start + 400e-9) == pytest.approx(283e-9, abs=1e-9)


def test_read_is_sampled_before_a_following_reset(tmp_path):
    waves = burst(0.25e12)
    waves.resets = (0.0, 16.6e-6)
    waves.stop = 17e-6
    amplitudes = [result["amplitude"] for result in readout.amplitudes(waves.write(tmp_path))]
    assert amplitudes[-1] == pytest.approx(0.375, abs=2e-3)


def test_peaking_time_needs_a_large_event(tmp_path):
    data = burst(0.25e12).write(tmp_path)
    with pytest.raises(readout.ReadoutError):
        readout.worst_peak_ns(data, readout.by_range(readout.amplitudes(data), 0), 20e-12)


def test_events_one_and_a_half_us_apart_are_both_found(tmp_path):
    waves = Waves(stop=16e-6)
    waves.baseline(10.4e-6, 0, 0.300)
    waves.baseline(10.8e-6, 1, 0.320)
    waves.event(11.5e-6, 0.1e-12, 0.025, 0, 0.300)
    waves.event(13.0e-6, 1.5e-12, 0.375, 1, 0.320)
    found = readout.events(waves.write(tmp_path))
    assert [round(event["charge"] * 1e15) for event in found] == [100, 1500]


def test_peak_with_a_repeated_time_point():
    data, start = pulse(283e-9)
    index = data["time"].index(min(data["time"], key=lambda moment: abs(moment - start - 280e-9)))
    data["time"].insert(index, data["time"][index])
    data["shaper"].insert(index, data["shaper"][index])
    assert readout.peak_time(data, start) == pytest.approx(283e-9, abs=1e-9)


def test_peak_after_the_hold_is_found(tmp_path):
    # held 360 ns after the start, the released capacitor tracks from 420 ns
    waves = transfer_waves(0.25e12, 0.025e12, peaks=(400e-9, 400e-9))
    waves.kick = 0.05
    figures = readout.transfer(waves.write(tmp_path))
    assert figures["peak_2pc_ns"] == pytest.approx(400, abs=3)
    assert figures["peak_20pc_ns"] == pytest.approx(280, abs=3)


def test_kick_at_the_hold_is_not_the_peak(tmp_path):
    waves = transfer_waves(0.25e12, 0.025e12, peaks=(340e-9, 340e-9))
    waves.kick = 0.05
    assert readout.transfer(waves.write(tmp_path))["peak_2pc_ns"] == pytest.approx(340, abs=3)


def test_range_change_without_reset_takes_new_baselines(tmp_path):
    waves = Waves(stop=70e-6)
    waves.range_moves = (30e-6,)
    waves.baseline(10.4e-6, 0, 0.300)
    waves.baseline(10.8e-6, 1, 0.310)
    waves.event(12e-6, 1e-12, 0.25, 0, 0.300)
    waves.event(16e-6, 2e-12, 0.5, 1, 0.310)
    waves.baseline(34.4e-6, 0, 0.350)
    waves.baseline(34.8e-6, 1, 0.370)
    waves.event(36e-6, 10e-12, 0.25, 0, 0.350, range_=1)
    waves.event(40e-6, 20e-12, 0.5, 1, 0.370, range_=1)
    results = readout.amplitudes(waves.write(tmp_path))
    assert [result["range"] for result in results] == [0, 0, 1, 1]
    assert [result["amplitude"] for result in results] == pytest.approx([0.25, 0.5, 0.25, 0.5], abs=2e-3)


def phase_waves(first, second, peak=280e-9, range_=0):
    waves = Waves(stop=22e-6)
    waves.baseline(10.4e-6, 0, 0.300)
    waves.baseline(10.8e-6, 1, 0.320)
    full_scale = readout.FULL_SCALE[range_]
    waves.event(12e-6, full_scale, 0.45, 0, 0.300, range_=range_, peak=peak)
    waves.event(15e-6, full_scale, first, 1, 0.320, range_=range_, peak=peak)
    waves.event(18e-6, full_scale, second, 0, 0.300, range_=range_, peak=peak)
    return waves


def test_phase_known_answer(tmp_path):
    figures = readout.phase(phase_waves(0.5, 0.49).write(tmp_path))
    assert figures["phase_change_pct"] == pytest.approx(2.0, abs=0.05)
    # held 360 ns after the start
    assert figures["hold_after_peak_0_ns"] == pytest.approx(80, abs=3)
    assert figures["hold_after_peak_10_ns"] == pytest.approx(80, abs=3)
    assert readout.phase(phase_waves(0.5, 0.5).write(tmp_path))["phase_change_pct"] < 0.05


def test_phase_change_in_either_order(tmp_path):
    assert readout.phase(phase_waves(0.5, 0.49).write(tmp_path))["phase_change_pct"] == pytest.approx(2.0, abs=0.05)
    assert readout.phase(phase_waves(0.49, 0.5).write(tmp_path))["phase_change_pct"] == pytest.approx(2.04, abs=0.05)


def test_phase_hold_before_the_peak(tmp_path):
    figures = readout.phase(phase_waves(0.5, 0.5, peak=390e-9, range_=1).write(tmp_path))
    assert figures["hold_after_peak_0_ns"] == pytest.approx(-30, abs=3)


def test_phase_needs_two_held_events(tmp_path):
    waves = phase_waves(0.5, 0.49)
    waves.toggles = [toggle for toggle in waves.toggles if toggle[0] < 18e-6]
    with pytest.raises(readout.ReadoutError):
        readout.phase(waves.write(tmp_path))
    waves = phase_waves(0.5, 0.49)
    waves.events.pop()
    with pytest.raises(readout.ReadoutError):
        readout.phase(waves.write(tmp_path))
    waves = phase_waves(0.5, 0.49)
    waves.range_moves = (17e-6,)
    with pytest.raises(readout.ReadoutError):
        readout.phase(waves.write(tmp_path))


def test_phase_command_fails_without_waves(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readout.main(["phase"]) == 1


def test_settled_reads_give_no_settling_figure(tmp_path):
    assert readout.channel(burst(0.25e12).write(tmp_path))["read_settling_mv"] == pytest.approx(0, abs=0.01)


def test_read_still_settling_at_its_toggle(tmp_path):
    waves = burst(0.25e12)
    waves.unsettled[14500] = 0.002
    data = waves.write(tmp_path)
    assert readout.channel(data)["read_settling_mv"] == pytest.approx(2, abs=0.05)
    # the level is the one at the toggle, on the capacitor that selected names after it
    assert [read["capacitor"] for read in readout.reads(data)] == [0, 1, 0, 1, 0]
    amplitudes = [result["amplitude"] for result in readout.amplitudes(data)]
    assert amplitudes == pytest.approx([0.25, 0.127, 0.375], abs=2e-4)


@pytest.mark.parametrize("first, last", [(0.003, -0.001), (-0.001, 0.003), (-0.004, 0.001)])
def test_read_settling_picks_the_worst_read(tmp_path, first, last):
    waves = burst(0.25e12)
    waves.unsettled[12500] = first
    waves.unsettled[16500] = last
    worst = 1e3 * max(abs(first), abs(last))
    assert readout.channel(waves.write(tmp_path))["read_settling_mv"] == pytest.approx(worst, abs=0.05)


def test_read_settling_needs_a_read(tmp_path):
    waves = burst(0.25e12)
    waves.toggles = []
    with pytest.raises(readout.ReadoutError):
        readout.read_settling_mv(waves.write(tmp_path))


def test_read_settling_of_an_output_not_a_number_fails():
    data = readout.load(os.path.join(CASES, "read_not_a_number.txt"))
    with pytest.raises(readout.ReadoutError):
        readout.read_settling_mv(data)
