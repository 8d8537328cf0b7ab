import math
import os
import sys

import numpy as np

from waveform import WaveformError, crossings, read_table

COLUMNS = ["vin", "clock", "frequency", "supply"]
MIN_SAMPLES = 100
MIN_INPUT_CYCLES = 16

# divclk counts as switched between 30% and 70% of the supply
CLOCK_LEVEL = 0.5
CLOCK_HYSTERESIS = 0.2


def read(path):
    data = read_table(path, COLUMNS)
    if len(data["time"]) < MIN_SAMPLES:
        raise WaveformError(f"{path}: only {len(data['time'])} samples")
    for name in ("frequency", "supply"):
        if data[name].max() != data[name].min():
            raise WaveformError(f"{path}: {name} is not constant")
    if not 0.5 < data["supply"][0] < 2:
        raise WaveformError(f"{path}: supply of {data['supply'][0]} V")
    return data


def input_period(data):
    time, vin = data["time"], data["vin"]
    peak = np.abs(vin).max()
    if peak < 0.05:
        raise WaveformError("the input has no signal")
    upward = crossings(time, vin, 0.0, "rising", peak / 4)
    if len(upward) <= MIN_INPUT_CYCLES:
        raise WaveformError(f"only {len(upward)} input cycles")
    period = (upward[-1] - upward[0]) / (len(upward) - 1)
    if abs(period * data["frequency"][0] - 1) > 0.01:
        raise WaveformError(f"input period {period:.4g} s against a frequency of {data['frequency'][0]:.4g} Hz")
    return period


def clock_edges(data, edge):
    supply = data["supply"][0]
    return crossings(data["time"], data["clock"], CLOCK_LEVEL * supply, edge, CLOCK_HYSTERESIS * supply)


def count_errors(edges, start, stop, period):
    """Output edges missing, extra, or more than a quarter input period off 4 input periods after the one before."""
    spacing, tolerance = 4 * period, period / 4
    if not len(edges):
        return round((stop - start) / spacing)
    errors = max(0, math.floor((edges[0] - start - tolerance) / spacing))
    errors += max(0, math.floor((stop - edges[-1] - tolerance) / spacing))
    for gap in np.diff(edges):
        slots = max(1, math.floor(gap / spacing + 0.5))
        errors += slots - 1
        if abs(gap - slots * spacing) > tolerance:
            errors += 1
    return errors


def shape(data, rises, falls):
    """Worst duty-cycle error and smallest swing, both in percent, over the whole output cycles."""
    time, clock, supply = data["time"], data["clock"], data["supply"][0]
    duty, swing = [], []
    for start, stop in zip(rises, rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if len(fall) != 1:
            continue
        high = clock[(time >= start) & (time < fall[0])]
        low = clock[(time >= fall[0]) & (time < stop)]
        if not len(high) or not len(low):
            continue
        duty.append(abs((fall[0] - start) / (stop - start) - 0.5))
        swing.append(high.max() - low.min())
    if not duty:
        raise WaveformError("no whole output cycle to measure its duty cycle")
    return 100 * max(duty), 100 * min(swing) / supply


def figures(path):
    data = read(path)
    time = data["time"]
    if data["frequency"][0] <= 0:
        # no input: any vin that looks like a clock means that the columns are swapped
        if np.abs(data["vin"]).max() > 0.1:
            raise WaveformError("the idle input carries a signal")
        return {"idle_edges": len(clock_edges(data, "both"))}

    period = input_period(data)
    if time[-1] - time[0] < MIN_INPUT_CYCLES * period:
        raise WaveformError(f"a window of {(time[-1] - time[0]) / period:.1f} input cycles")
    rises, falls = clock_edges(data, "rising"), clock_edges(data, "falling")
    found = {"errors": count_errors(rises, time[0], time[-1], period)}
    if len(rises) > 1:
        found["duty_error_pct"], found["swing_pct"] = shape(data, rises, falls)
    return found


def main(arguments):
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "divider.dat")
    try:
        found = figures(path)
    except WaveformError as error:
        print(f"divider_edges: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
