import cmath
import math
import os
import sys

import readout

LOOPS = ("preamp", "integrator", "shaper", "buffer", "servo", "track")
PREAMP_POINTS = ("eighth_2pc", "quarter_2pc", "half_2pc", "full_2pc",
                 "rest_20pc", "eighth_20pc", "quarter_20pc", "half_20pc", "full_20pc")
BUFFER_READS = ("mid", "top")


class MarginError(readout.ReadoutError):
    pass


def load(path, parts):
    """Rows of frequency and complex values from an ngspice wrdata file."""
    rows = []
    for numbers in readout.load_rows(path, 1 + 2 * parts):
        rows.append((numbers[0], [complex(numbers[1 + 2 * part], numbers[2 + 2 * part]) for part in range(parts)]))
    if len(rows) < 2:
        raise MarginError(f"{path}: no samples")
    return rows


def loop_gain(voltage_rows, current_rows):
    """Loop gain from a voltage and a current injection at one break (Tian's method)."""
    if len(voltage_rows) != len(current_rows):
        raise MarginError("the two injections have different sweeps")
    rows = []
    for (frequency, (returned, injected)), (other, (forward,)) in zip(voltage_rows, current_rows):
        if not math.isclose(frequency, other, rel_tol=1e-6):
            raise MarginError("the two injections have different sweeps")
        if injected == 0 or forward + 1 == 0:
            raise MarginError(f"degenerate injection at {frequency:g} Hz")
        voltage_ratio = -returned / injected
        current_ratio = -forward / (forward + 1)
        rows.append((frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)))
    return rows


def phase_margin(rows):
    """Least phase left where the loop gain falls through one.

    A loop inside the baseline servo's band has little gain at the lowest frequencies and
    rises through one first, so every falling crossing is judged.
    """
    frequencies = [frequency for frequency, _ in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MarginError("frequencies do not rise")
    phases = [math.degrees(cmath.phase(gain)) for _, gain in rows]
    # a loop that starts near 180 degrees feeds back positively, so count it from -180
    unwrapped = [phases[0] - 360 if phases[0] > 90 else phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        step -= 360 * round(step / 360)
        unwrapped.append(unwrapped[-1] + step)
    margins = []
    for index in range(1, len(rows)):
        low, high = abs(rows[index - 1][1]), abs(rows[index][1])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            found = 180 + unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            # a loop broken inside a slower closed loop can gain a full turn of phase lead below its
            # crossing (the shaper inside the servo), which is no margin
            while found > 180:
                found -= 360
            margins.append(found)
    if not margins:
        raise MarginError("loop gain never falls through one")
    return min(margins)


def margin_at(folder, name):
    voltage = load(os.path.join(folder, f"loop_voltage_{name}"), 2)
    current = load(os.path.join(folder, f"loop_current_{name}"), 1)
    return phase_margin(loop_gain(voltage, current))


def margins(folder):
    """Each loop at rest, the preamplifier's worst over its signal currents in both ranges, and the
    buffer's worst of parked and reading."""
    figures = {f"pm_{loop}_deg": margin_at(folder, loop) for loop in LOOPS}
    figures["pm_buffer_parked_deg"] = figures["pm_buffer_deg"]
    for level in BUFFER_READS:
        figures[f"pm_buffer_read_{level}_deg"] = margin_at(folder, f"buffer_read_{level}")
    figures["pm_buffer_deg"] = min([figures["pm_buffer_parked_deg"]]
                                   + [figures[f"pm_buffer_read_{level}_deg"] for level in BUFFER_READS])
    figures["pm_preamp_rest_2pc_deg"] = figures["pm_preamp_deg"]
    for point in PREAMP_POINTS:
        figures[f"pm_preamp_{point}_deg"] = margin_at(folder, f"preamp_{point}")
    figures["pm_preamp_deg"] = min(figures[f"pm_preamp_{point}_deg"] for point in ("rest_2pc",) + PREAMP_POINTS)
    return figures


def main(arguments):
    return readout.report("margin", lambda: margins(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
