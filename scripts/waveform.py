import os
import re
import sys
import warnings

import numpy as np


class WaveformError(Exception):
    pass


def column_name(word):
    # wrdata keeps a probe as written, so v(tank_p) and tank_p name the same column
    match = re.fullmatch(r"v\((\w+)\)", word.lower())
    return match[1] if match else word.lower()


def read_table(path, columns):
    """The wrdata table at path as {"time": ..., column: ...}, whatever ngspice called its scale."""
    try:
        with open(path) as stream:
            header_line, header = next(((number, line.split()) for number, line in enumerate(stream, 1)
                                        if line.strip()), (0, []))
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path} is not text") from None
    if not header:
        raise WaveformError(f"{path} is empty")

    names = [column_name(word) for word in header]
    names[0] = "time"
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column name appears twice in '{' '.join(header)}'")
    missing = [name for name in columns if name not in names[1:]]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)}")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=header_line, comments=None, ndmin=2)
    except (ValueError, UnicodeDecodeError):
        raise WaveformError(f"{path}, line {bad_line(path, header_line, len(names))} is garbled") from None
    if data.shape[0] < 2:
        raise WaveformError(f"{path} holds {data.shape[0]} samples")
    if data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape[1]} values a line under {len(names)} names")
    if not np.isfinite(data).all():
        row = int(np.nonzero(~np.isfinite(data).all(axis=1))[0][0])
        raise WaveformError(f"{path}: sample {row + 1} holds a value that is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if time[-1] <= time[0]:
        raise WaveformError(f"{path} spans no time")
    table = {"time": time}
    table.update((name, data[:, names.index(name)]) for name in columns)
    return table


def bad_line(path, header_line, width):
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if number > header_line and words and (len(words) != width or not all(map(is_number, words))):
                return number
    return "?"


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(time, signal, level, edge="rising", hysteresis=0.0):
    """Interpolated times at which the signal passes level on the given edge ("rising", "falling" or "both").

    With a hysteresis, a crossing counts only as part of a whole swing from below level - hysteresis to above
    level + hysteresis, or back, and each swing gives the last crossing of level before it completes.
    """
    if edge not in ("rising", "falling", "both"):
        raise ValueError(f"edge {edge!r}")
    before, after = signal[:-1] - level, signal[1:] - level
    upward = np.nonzero((before < 0) & (after >= 0))[0]
    downward = np.nonzero((before > 0) & (after <= 0))[0]

    if hysteresis > 0:
        zone = np.where(signal >= level + hysteresis, 1, np.where(signal <= level - hysteresis, -1, 0))
        entered = np.nonzero(zone)[0]
        change = entered[1:][np.diff(zone[entered]) != 0]
        # the last crossing before each completed swing; one always lies between the two zones
        rises = change[zone[change] > 0]
        falls = change[zone[change] < 0]
        upward = upward[np.searchsorted(upward, rises) - 1]
        downward = downward[np.searchsorted(downward, falls) - 1]

    index = {"rising": upward, "falling": downward, "both": np.sort(np.concatenate([upward, downward]))}[edge]
    fraction = -before[index] / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(times):
    """Mean rate of a run of crossing times, nan with fewer than two."""
    if len(times) < 2:
        return float("nan")
    return (len(times) - 1) / (times[-1] - times[0])


def half_cycle_peaks(time, signal):
    """Peak |signal| of every whole half cycle between zero crossings, and the time of each peak."""
    positive = signal >= 0
    change = np.nonzero(positive[1:] != positive[:-1])[0] + 1
    if len(change) < 2:
        return np.array([]), np.array([])
    magnitude = np.abs(signal)
    peaks = np.maximum.reduceat(magnitude, change)[:-1]
    segment = np.repeat(np.arange(len(change) - 1), np.diff(change))
    hits = np.nonzero(magnitude[change[0]:change[-1]] == peaks[segment])[0]
    index = change[0] + hits[np.unique(segment[hits], return_index=True)[1]]
    return vertex(time, magnitude, index)


def vertex(time, magnitude, index):
    # a parabola through the largest sample and its neighbours, because a step of a tenth of a period
    # alone reads the peak several percent low
    before, after = time[index - 1] - time[index], time[index + 1] - time[index]
    rise_before = magnitude[index - 1] - magnitude[index]
    rise_after = magnitude[index + 1] - magnitude[index]
    with np.errstate(divide="ignore", invalid="ignore"):
        curve = (rise_after / after - rise_before / before) / (after - before)
        slope = rise_before / before - curve * before
        offset = -slope / (2 * curve)
    usable = (before < 0) & (after > 0) & (curve < 0) & (offset >= before) & (offset <= after)
    peaks = np.where(usable, magnitude[index] - slope * slope / (4 * curve), magnitude[index])
    times = np.where(usable, time[index] + offset, time[index])
    return times, peaks


def time_mean(time, signal):
    """Trapezoid mean over the samples, so that the simulator's uneven steps carry their own weight."""
    area = np.sum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))
    return area / (time[-1] - time[0])


def report(program, compute, arguments):
    """Print compute(folder)'s figures as 'name = value'; 1 on any fault of the waveforms."""
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise WaveformError("SIGNOFF_DIR is not set")
        found = compute(folder)
    except WaveformError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.7g}")
    return 0
