import math
import os
import sys

COLUMNS = ["time", "vin", "clock", "frequency", "supply"]


def read(path):
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: the header is not {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise ValueError(f"{path}, line {number}: {len(words)} columns")
        values = [float(word) for word in words]
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 100:
        raise ValueError(f"{path}: only {len(rows)} samples")
    data = dict(zip(COLUMNS, map(list, zip(*rows))))
    if any(later < earlier for earlier, later in zip(data["time"], data["time"][1:])):
        raise ValueError(f"{path}: time runs backwards")
    for name in ("frequency", "supply"):
        if max(data[name]) != min(data[name]):
            raise ValueError(f"{path}: {name} is not constant")
    if not 0.5 < data["supply"][0] < 2:
        raise ValueError(f"{path}: supply of {data['supply'][0]} V")
    return data


def crossings(time, signal, low, high, rising=True, falling=False):
    """Times at which the signal passes the middle of low and high, counted once for each full swing between them."""
    middle = (low + high) / 2
    found, state, last = [], None, None
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if (before - middle) * (after - middle) <= 0 and before != after:
            last = time[index - 1] + (middle - before) / (after - before) * (time[index] - time[index - 1])
        if after >= high and state != "high":
            if state == "low" and rising:
                found.append(last)
            state = "high"
        elif after <= low and state != "low":
            if state == "high" and falling:
                found.append(last)
            state = "low"
    return found


def input_period(data):
    time, vin = data["time"], data["vin"]
    peak = max(map(abs, vin))
    if peak < 0.05:
        raise ValueError("the input has no signal")
    upward = crossings(time, vin, -peak / 4, peak / 4)
    if len(upward) < 17:
        raise ValueError(f"only {len(upward)} input cycles")
    period = (upward[-1] - upward[0]) / (len(upward) - 1)
    if abs(period * data["frequency"][0] - 1) > 0.01:
        raise ValueError(f"input period {period:.4g} s against a frequency of {data['frequency'][0]:.4g} Hz")
    return period


def count_errors(edges, start, stop, period):
    """Output edges missing, extra, or more than a quarter input period off 4 input periods after the one before."""
    spacing, tolerance = 4 * period, period / 4
    if not edges:
        return round((stop - start) / spacing)
    errors = max(0, math.floor((edges[0] - start - tolerance) / spacing))
    errors += max(0, math.floor((stop - edges[-1] - tolerance) / spacing))
    for before, after in zip(edges, edges[1:]):
        gap = after - before
        slots = max(1, math.floor(gap / spacing + 0.5))
        errors += slots - 1
        if abs(gap - slots * spacing) > tolerance:
            errors += 1
    return errors


def main(arguments):
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "divider.dat")
    try:
        data = read(path)
        supply, time = data["supply"][0], data["time"]
        if data["frequency"][0] <= 0:
            # no input: any vin that looks like a clock means that the columns are swapped
            if max(map(abs, data["vin"])) > 0.1:
                raise ValueError("the idle input carries a signal")
            edges = crossings(time, data["clock"], 0.3 * supply, 0.7 * supply, falling=True)
            print(f"idle_edges = {len(edges)}")
            return 0
        period = input_period(data)
        if time[-1] - time[0] < 16 * period:
            raise ValueError(f"a window of {(time[-1] - time[0]) / period:.1f} input cycles")
        edges = crossings(time, data["clock"], 0.3 * supply, 0.7 * supply)
        print(f"errors = {count_errors(edges, time[0], time[-1], period)}")
        return 0
    except (OSError, ValueError) as error:
        print(f"divider_edges: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
