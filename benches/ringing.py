import os
import sys

import readout

EVENT_SHARE = 0.01           # share of the peak detector current that marks the event's start
WINDOW = (30e-9, 130e-9)     # s after the event's start
# A swing must reverse by this much to count. At 20 ps steps the integration's own wiggle stays under a
# microvolt, while the loop without decoupling rang the input by over 100 mV.
HYSTERESIS = 0.2e-3          # V

COLUMNS = ("time", "idet", "input")


def event_start(time, current):
    """Time where the detector current first passes a small share of its peak."""
    peak = max(current, key=abs)
    if peak == 0:
        raise readout.ReadoutError("no event in the detector current")
    for moment, value in zip(time, current):
        if abs(value) >= EVENT_SHARE * abs(peak):
            return moment
    raise readout.ReadoutError("no event in the detector current")


def extremes(values, hysteresis=HYSTERESIS):
    """Local extremes of a sequence, each confirmed by a reversal of at least the hysteresis.

    The first sample is no extreme: a decay that starts at the window's edge counts none.
    """
    if hysteresis <= 0:
        raise ValueError("hysteresis must be positive")
    if not values:
        return 0
    count = 0
    start = values[0]
    direction = 0
    turn = start
    for value in values[1:]:
        if direction == 0:
            if value > start + hysteresis:
                direction, turn = 1, value
            elif value < start - hysteresis:
                direction, turn = -1, value
        elif direction > 0:
            if value > turn:
                turn = value
            elif value < turn - hysteresis:
                count += 1
                direction, turn = -1, value
        else:
            if value < turn:
                turn = value
            elif value > turn + hysteresis:
                count += 1
                direction, turn = 1, value
    return count


def ringing(folder):
    data = readout.load(os.path.join(folder, "ringing"), COLUMNS)
    start = event_start(data["time"], data["idet"])
    first, last = start + WINDOW[0], start + WINDOW[1]
    if data["time"][-1] < last:
        raise readout.ReadoutError(f"the run ends at {data['time'][-1]:g} s, before the window's end at {last:g} s")
    window = [value for moment, value in zip(data["time"], data["input"]) if first <= moment <= last]
    if len(window) < 100:
        raise readout.ReadoutError(f"only {len(window)} samples in the window")
    return {
        "input_extremes": extremes(window),
        "input_swing_mv": 1e3 * (max(window) - min(window)),
    }


def main(arguments):
    return readout.report("ringing", lambda: ringing(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
