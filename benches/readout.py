import math
import os
import sys

NOMINAL_GAIN = 0.25e12          # V/C at the held output
EVENT_THRESHOLD = 0.5e-6        # A of detector current that marks an event
EVENT_WINDOW = 1.0e-6           # s of detector current integrated for each event
READ_WINDOW = 1.0e-6            # s from an event to the read that holds it
SETTLED_AFTER = 300e-9          # s from a valid toggle to the settled output
PEAK_WINDOW = 1.0e-6            # s after an event searched for the shaper peak
PEAK_CENTRE = 280e-9            # s, middle of the peaking-time limits
PEAK_SHARE = 0.25               # least share of full scale whose pulse gives a peaking time
HOLD_BEFORE_VALID = 120e-9      # s from the input-side switch opening to valid
TRACK_BEFORE_VALID = 140e-9     # s from the vtrk-side switch opening to valid
RELEASE_BEFORE_VALID = 80e-9    # s from the released capacitor's tracking switches closing to valid
RELEASE_MARGIN = 1e-9           # s that the peak search stops short of that closing
SWITCH_KICKS = (140e-9, 120e-9, 100e-9)   # s before valid of the hold's switch edges up to the release
KICK_LENGTH = 10e-9             # s after each of them that the shaper rings
FULL_SCALE = (2e-12, 20e-12)    # C, by range

WAVE_COLUMNS = ("time", "idet", "range", "rst_n", "shaper", "out", "valid", "selected")


class ReadoutError(Exception):
    pass


def load(path, columns=WAVE_COLUMNS):
    if not os.path.isfile(path):
        raise ReadoutError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in columns if name not in header]
        if missing:
            raise ReadoutError(f"{path}: missing columns {' '.join(missing)}")
        data = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ReadoutError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ReadoutError(f"{path}:{number}: not a number") from None
            for name, value in zip(header, values):
                data[name].append(value)
    if len(data["time"]) < 2:
        raise ReadoutError(f"{path}: no samples")
    time = data["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ReadoutError(f"{path}: time runs backwards")
    return data


def load_rows(path, columns):
    """Rows of numbers below a header line, as ngspice's wrdata writes them."""
    if not os.path.isfile(path):
        raise ReadoutError(f"no file {path}")
    rows = []
    with open(path) as handle:
        handle.readline()
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ReadoutError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ReadoutError(f"{path}:{number}: not a number") from None
    if not rows:
        raise ReadoutError(f"{path}: no samples")
    return rows


def interpolate(time, values, at):
    if at <= time[0]:
        return values[0]
    if at >= time[-1]:
        return values[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    share = (at - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising=None):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        up = before < 0 <= after
        down = before >= 0 > after
        if (up and rising is not False) or (down and rising is not True):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def integrate(time, values, start, stop):
    total = 0.0
    for index in range(1, len(time)):
        low, high = time[index - 1], time[index]
        if high <= start or low >= stop:
            continue
        left, right = max(low, start), min(high, stop)
        total += 0.5 * (interpolate(time, values, left) + interpolate(time, values, right)) * (right - left)
    return total


def logic_level(data):
    level = 0.5 * max(data["rst_n"])
    if level <= 0:
        raise ReadoutError("rst_n never rises")
    return level


def events(data):
    time, current = data["time"], data["idet"]
    found = []
    for onset in crossings(time, current, EVENT_THRESHOLD, rising=True):
        if found and onset < found[-1]["start"] + EVENT_WINDOW:
            continue
        charge = integrate(time, current, onset - 5e-9, onset + EVENT_WINDOW)
        selected_range = 0
        if "range" in data:
            selected_range = 1 if interpolate(time, data["range"], onset) > logic_level(data) else 0
        found.append({"start": onset, "charge": charge, "range": selected_range})
    return found


def reads(data):
    """The output at every valid toggle, as a user of the pins reads it, and the level it settles to.

    selected changes on the same clock as valid, so the capacitor is taken where the settled level is.
    """
    time = data["time"]
    level = logic_level(data)
    toggles = crossings(time, data["valid"], level)
    resets = crossings(time, data["rst_n"], level, rising=False)
    found = []
    for number, toggle in enumerate(toggles):
        later = toggle + SETTLED_AFTER
        if number + 1 < len(toggles):
            later = min(later, 0.5 * (toggle + toggles[number + 1]))
        later_resets = [reset for reset in resets if reset > toggle]
        if later_resets:
            later = min(later, 0.5 * (toggle + later_resets[0]))
        found.append({
            "time": toggle,
            "capacitor": 1 if interpolate(time, data["selected"], later) > level else 0,
            "level": interpolate(time, data["out"], toggle),
            "settled": interpolate(time, data["out"], later),
        })
    return found


def read_settling_mv(data):
    """Largest distance of the output at a valid toggle from the level that it settles to."""
    found = reads(data)
    if not found:
        raise ReadoutError("valid never toggles")
    distances = [abs(read["level"] - read["settled"]) for read in found]
    if not all(math.isfinite(distance) for distance in distances):
        raise ReadoutError("the output is not a number at a read")
    return 1e3 * max(distances)


def amplitudes(data):
    """Held amplitude of each event against its own capacitor's last baseline after reset.

    A range change restarts the baselines as a reset does, so it also starts a new segment.
    """
    time = data["time"]
    level = logic_level(data)
    resets = crossings(time, data["rst_n"], level, rising=True)
    if not resets:
        raise ReadoutError("rst_n never rises")
    starts = list(resets)
    if "range" in data:
        starts += [change for change in crossings(time, data["range"], level) if change > resets[0]]
    starts.sort()
    all_events, all_reads = events(data), reads(data)
    if not all_events:
        raise ReadoutError("no detector events")
    results = []
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else math.inf
        segment_events = [event for event in all_events if start <= event["start"] < stop]
        segment_reads = [read for read in all_reads if start <= read["time"] < stop]
        if not segment_events:
            continue
        first = segment_events[0]["start"]
        baseline = {}
        for read in segment_reads:
            if read["time"] < first:
                baseline[read["capacitor"]] = read["level"]
        for event in segment_events:
            held = [read for read in segment_reads
                    if event["start"] < read["time"] <= event["start"] + READ_WINDOW]
            result = dict(event, held=None, amplitude=None, capacitor=None, read_time=None)
            if held and held[0]["capacitor"] in baseline:
                result["read_time"] = held[0]["time"]
                result["held"] = held[0]["level"]
                result["capacitor"] = held[0]["capacitor"]
                result["amplitude"] = held[0]["level"] - baseline[held[0]["capacitor"]]
            results.append(result)
    return results


def peak_time(data, start, stop=None, skip=()):
    """Delay of the shaper maximum after an event, searched up to stop if one is given.

    The maximum is refined by a parabola through the largest sample and its neighbours, because
    the run's time points can be 10 ns apart on a flat top. A maximum on the last sample means the
    shaper was still rising where the search had to end, so the peak was not seen. Samples inside
    the (from, to) spans of skip are left out.
    """
    time, shaper = data["time"], data["shaper"]
    stop = start + PEAK_WINDOW if stop is None else min(stop, start + PEAK_WINDOW)
    window = [index for index, moment in enumerate(time)
              if start <= moment <= stop and not any(low <= moment <= high for low, high in skip)]
    if len(window) < 3:
        raise ReadoutError("no shaper samples after an event")
    place = max(range(len(window)), key=lambda number: shaper[window[number]])
    if place == len(window) - 1:
        raise ReadoutError(f"the shaper still rises {1e9 * (stop - start):.0f} ns after an event, where the search ends")
    if place == 0:
        raise ReadoutError("the shaper only falls after an event")
    # neighbours at distinct times, because a breakpoint can repeat a time point
    best = window[place]
    before, after = place - 1, place + 1
    while before > 0 and time[window[before]] >= time[best]:
        before -= 1
    while after < len(window) - 1 and time[window[after]] <= time[best]:
        after += 1
    before, after = window[before], window[after]
    if not time[before] < time[best] < time[after]:
        return time[best] - start
    return vertex((time[before], time[best], time[after]), (shaper[before], shaper[best], shaper[after])) - start


def vertex(times, values):
    """Time of the top of the parabola through three samples, within their span."""
    (t0, t1, t2), (y0, y1, y2) = times, values
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    curvature = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
    if curvature >= 0:
        return t1
    slope = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
    return min(max(-slope / (2 * curvature), t0), t2)


def fit(points):
    count = len(points)
    if count < 2:
        raise ReadoutError("a line needs two points")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ReadoutError("all charges equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def nonlinearity_pct(points, full_scale):
    slope, offset = fit(points)
    span = slope * full_scale
    if span <= 0:
        return 100.0
    return 100 * max(abs(y - (slope * x + offset)) for x, y in points) / span


def worst_peak_ns(data, chosen, full_scale):
    """Peaking time farthest from the middle of its limits, over events of a quarter of range or more.

    Smaller pulses sit on baseline movements of a few mV, which move their maximum. The hold can
    come before the peak, so the search runs past it and ends just before the released capacitor
    starts tracking, whose old charge kicks the shaper.
    """
    times = []
    for event in [event for event in chosen if event["charge"] >= PEAK_SHARE * full_scale]:
        times.append(peak_time(data, event["start"], search_end(event), kicks(event)))
    if not times:
        raise ReadoutError("no event of a quarter of range or more for the peaking time")
    return 1e9 * max(times, key=lambda value: abs(value - PEAK_CENTRE))


def search_end(event):
    if event["read_time"] is None:
        return None
    return event["read_time"] - RELEASE_BEFORE_VALID - RELEASE_MARGIN


def kicks(event):
    """Spans after the hold's switch edges, where charge injection rings on the shaper output."""
    if event["read_time"] is None:
        return ()
    return tuple((event["read_time"] - before - RELEASE_MARGIN, event["read_time"] - before + KICK_LENGTH)
                 for before in SWITCH_KICKS)


def by_range(results, number):
    chosen = [result for result in results if result["range"] == number]
    if not chosen:
        raise ReadoutError(f"no events in range {number}")
    return chosen


def points(chosen):
    return [(event["charge"], event["amplitude"] or 0.0) for event in chosen]


def transfer(data):
    results = amplitudes(data)
    low, high = by_range(results, 0), by_range(results, 1)
    slope, _ = fit(points(low))
    figures = {
        "gain_2pc_mv_per_pc": slope * 1e3 / 1e12,
        "inl_2pc_pct": nonlinearity_pct(points(low), FULL_SCALE[0]),
        "inl_20pc_pct": nonlinearity_pct(points(high), FULL_SCALE[1]),
    }
    # a peak that cannot be seen leaves its own figure out, so only its row fails
    for name, chosen, full_scale in (("peak_2pc_ns", low, FULL_SCALE[0]), ("peak_20pc_ns", high, FULL_SCALE[1])):
        try:
            figures[name] = worst_peak_ns(data, chosen, full_scale)
        except ReadoutError as error:
            print(f"readout: {name}: {error}", file=sys.stderr)
    return figures


def two_point_slope(chosen):
    ordered = sorted(points(chosen))
    (q_low, a_low), (q_high, a_high) = ordered[0], ordered[-1]
    if q_high == q_low:
        raise ReadoutError("two equal charges")
    return (a_high - a_low) / (q_high - q_low)


def ratio(data):
    results = amplitudes(data)
    low = two_point_slope(by_range(results, 0))
    if low == 0:
        raise ReadoutError("no gain in the 2 pC range")
    return {"ratio_20pc": two_point_slope(by_range(results, 1)) / low}


def phase(data):
    """Change of a full-scale level held at two phases of the clock, and each hold against its peak.

    The deck's first event primes the channel, so that both measured events follow the same
    history, and the last two are compared.
    """
    results = amplitudes(data)
    if len(results) != 3:
        raise ReadoutError(f"{len(results)} events, expected three")
    if len({result["range"] for result in results}) != 1:
        raise ReadoutError("the events are in different ranges")
    if any(result["amplitude"] is None for result in results):
        raise ReadoutError("an event was never held")
    _, first, second = results
    if first["amplitude"] <= 0:
        raise ReadoutError("the first measured event holds no amplitude")
    figures = {"phase_change_pct": 100 * abs(second["amplitude"] - first["amplitude"]) / first["amplitude"]}
    for name, result in (("hold_after_peak_0_ns", first), ("hold_after_peak_10_ns", second)):
        try:
            peak = peak_time(data, result["start"], search_end(result), kicks(result))
        except ReadoutError as error:
            print(f"readout: {name}: {error}", file=sys.stderr)
            continue
        hold = result["read_time"] - TRACK_BEFORE_VALID - result["start"]
        figures[name] = 1e9 * (hold - peak)
    return figures


def open_loop_mv(data):
    """Largest move of the output, out of reset, while neither park nor a capacitor closes the buffer."""
    level = logic_level(data)
    largest, start_level = 0.0, None
    for index, value in enumerate(data["out"]):
        running = data["rst_n"][index] > level
        closed = max(data["park"][index], data["ra"][index], data["rb"][index]) > level
        if running and not closed:
            start_level = value if start_level is None else start_level
            largest = max(largest, abs(value - start_level))
        else:
            start_level = None
    return 1e3 * largest


def channel(data):
    errors = []
    for result in amplitudes(data):
        if result["amplitude"] is None:
            errors.append(100.0)
        else:
            gain = result["amplitude"] / result["charge"]
            errors.append(100 * abs(gain - NOMINAL_GAIN) / NOMINAL_GAIN)
    return {"held_error_pct": max(errors), "open_loop_mv": open_loop_mv(data), "read_settling_mv": read_settling_mv(data)}


def droop(data):
    results = amplitudes(data)
    held = [read for read in reads(data) if read["time"] > results[-1]["start"]]
    if not held:
        raise ReadoutError("the event was never held")
    hold = held[0]["time"] - HOLD_BEFORE_VALID
    early = interpolate(data["time"], data["out"], hold + 0.5e-6)
    late = interpolate(data["time"], data["out"], hold + 10.5e-6)
    if data["time"][-1] < hold + 10.5e-6:
        raise ReadoutError("the run ends before the late sample")
    return {"droop_mv": 1e3 * abs(late - early)}


def power(data, figure="analog_supply_mw"):
    found = events(data)
    if len(found) != 1:
        raise ReadoutError(f"{len(found)} events, expected one")
    start = found[0]["start"] - 1e-6
    stop = start + 5e-6
    if data["time"][-1] < stop:
        raise ReadoutError("the run ends inside the power window")
    product = [voltage * current for voltage, current in zip(data["supply_v"], data["supply_i"])]
    return {figure: 1e3 * integrate(data["time"], product, start, stop) / (stop - start)}


BENCHES = {
    "transfer": (transfer, WAVE_COLUMNS),
    "ratio": (ratio, WAVE_COLUMNS),
    "channel": (channel, WAVE_COLUMNS + ("park", "ra", "rb")),
    "droop": (droop, WAVE_COLUMNS),
    "phase": (phase, WAVE_COLUMNS),
    "power": (power, ("time", "idet", "rst_n", "supply_v", "supply_i")),
    "power_cells": (lambda data: power(data, "supply_mw"), ("time", "idet", "rst_n", "supply_v", "supply_i")),
}


def levels(data):
    """Every held level of a run, for reading by eye."""
    lines = []
    for read in reads(data):
        lines.append(f"{read['time'] * 1e6:8.3f} us  capacitor {'AB'[read['capacitor']]}  held {read['level'] * 1e3:7.1f} mV")
    for result in amplitudes(data):
        amplitude = "not held" if result["amplitude"] is None else f"{result['amplitude'] * 1e3:7.1f} mV"
        lines.append(f"event at {result['start'] * 1e6:7.3f} us  {result['charge'] * 1e12:6.3f} pC  {amplitude}")
    return lines


def report(program, measure):
    """Print each figure of measure() as 'name = value', or the error with exit status 1."""
    try:
        figures = measure()
    except ReadoutError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if arguments == ["levels"]:
        try:
            print("\n".join(levels(load(os.path.join(folder, "waves.txt")))))
        except ReadoutError as error:
            print(f"readout: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: readout.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    measure, columns = BENCHES[arguments[0]]
    return report("readout", lambda: measure(load(os.path.join(folder, "waves.txt"), columns)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
