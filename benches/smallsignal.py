import math
import os
import sys

import readout

ZIN_LIMIT_FREQUENCY = 10e6
DETECTOR_SERIES = 20.0       # ohm between the detector and the input
PULSE_BASELINE = 50e-9       # s before the event where the shaper baseline is read
DEVICE_TOTALS = ("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1")
PREAMP = ".xpreamp."


def largest_impedance(path):
    """Largest |v(in)/i(in)| up to 10 MHz, the current taken through the detector's series resistor."""
    largest = 0.0
    for frequency, in_re, in_im, det_re, det_im in readout.load_rows(path, 5):
        if frequency > ZIN_LIMIT_FREQUENCY * (1 + 1e-9):
            continue
        node, source = complex(in_re, in_im), complex(det_re, det_im)
        if source == node:
            raise readout.ReadoutError(f"{path}: no current at {frequency:g} Hz")
        largest = max(largest, abs(node * DETECTOR_SERIES / (source - node)))
    return largest


def zin(folder):
    return {
        "zin_2pc_ohm": largest_impedance(os.path.join(folder, "zin_2pc")),
        "zin_20pc_ohm": largest_impedance(os.path.join(folder, "zin_20pc")),
    }


def enc(folder):
    """Output noise over the charge gain of a small event, in fC rms."""
    total = readout.load_rows(os.path.join(folder, "noise_total"), 2)
    noise = total[0][1]
    if not noise > 0:
        raise readout.ReadoutError("no output noise")
    rows = readout.load_rows(os.path.join(folder, "noise_pulse"), 3)
    time = [row[0] for row in rows]
    current = [row[1] for row in rows]
    shaper = [row[2] for row in rows]
    onsets = readout.crossings(time, current, readout.EVENT_THRESHOLD, rising=True)
    if len(onsets) != 1:
        raise readout.ReadoutError(f"{len(onsets)} events in the noise pulse, expected one")
    start = onsets[0]
    charge = readout.integrate(time, current, start - 5e-9, start + readout.EVENT_WINDOW)
    baseline = readout.interpolate(time, shaper, start - PULSE_BASELINE)
    peak = max(value for moment, value in zip(time, shaper) if start <= moment <= start + readout.PEAK_WINDOW)
    if peak <= baseline:
        raise readout.ReadoutError("the shaper output does not rise for the event")
    return {"enc_fc": 1e15 * noise * charge / (peak - baseline)}


def device_noise(path):
    """Integrated output noise of each device from an ngspice 'print all' of the noise2 plot."""
    if not os.path.isfile(path):
        raise readout.ReadoutError(f"no file {path}")
    total, devices = None, {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if "=" not in line:
                continue
            name, _, value = line.partition("=")
            name = name.strip()
            if not name.startswith("onoise_total"):
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise readout.ReadoutError(f"{path}:{number}: not a number") from None
            if name == "onoise_total":
                total = number_value
            elif name.rsplit(".", 1)[-1] in DEVICE_TOTALS:
                devices[name] = number_value
    if total is None or not devices:
        raise readout.ReadoutError(f"{path}: no output noise by device")
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if abs(summed - total) > 0.02 * total:
        raise readout.ReadoutError(f"{path}: devices add up to {summed:.3g} V, the total is {total:.3g} V")
    return total, devices


def noise(folder):
    figures = enc(folder)
    total, devices = device_noise(os.path.join(folder, "noise_devices"))
    preamp = sum(value * value for name, value in devices.items() if PREAMP in name)
    figures["preamp_noise_pct"] = 100 * preamp / total ** 2
    return figures


BENCHES = {"zin": zin, "noise": noise}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: smallsignal.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return readout.report("smallsignal", lambda: BENCHES[arguments[0]](os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
