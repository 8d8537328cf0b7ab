import math

import numpy as np

BOLTZMANN = 1.380649e-23


class FitError(Exception):
    pass


def read_point(path, columns):
    """The single row of an ngspice wrdata file as {column: value}, the scale under "scale"."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FitError(f"{path} is not text") from None
    if len(lines) != 2:
        raise FitError(f"{path} holds {len(lines)} lines, not a header and one row")
    header, row = lines
    if len(header) != len(row):
        raise FitError(f"{path}: {len(row)} values under {len(header)} names")
    try:
        values = [float(word) for word in row]
    except ValueError:
        raise FitError(f"{path}: the row is garbled") from None
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{path} holds a value that is not finite")
    found = {"scale": values[0]}
    found.update(zip((name.lower() for name in header[1:]), values[1:]))
    missing = [name for name in columns if name not in found]
    if missing:
        raise FitError(f"{path} has no column {', '.join(missing)}")
    return found


def read_printed(text, names):
    """Values that ngspice printed as 'name = value' in text."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise FitError(f"garbled value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"no printed value of {', '.join(missing)}")
    return found


def capacitance(susceptance, frequency):
    return susceptance / (2 * math.pi * frequency)


# tank coil

def coil(resistance, reactance, frequency):
    """Differential inductance and series resistance of the coil from its impedance."""
    if reactance <= 0 or resistance <= 0:
        raise FitError(f"coil impedance {resistance:+.4g} {reactance:+.4g}j ohm is not a lossy inductor")
    return reactance / (2 * math.pi * frequency), resistance


def coil_conductance(inductance, resistance, frequency):
    """Parallel conductance of a series L-R coil at the frequency."""
    quality = 2 * math.pi * frequency * inductance / resistance
    return 1 / (resistance * (1 + quality * quality))


# varactor channel

CHANNEL_NAMES = ("low", "junction", "step", "width", "tail", "tail_offset", "tail_width",
                 "midpoint", "midpoint_slope")


def channel_capacitance(parameters, tune, channel):
    """Capacitance of a varactor channel node to ac ground, coupling capacitor excluded.

    Two tanh steps from depletion to inversion, a sharp one where the channel inverts and a
    broad one for the rest of the inversion charge, both at a midpoint that follows vtune,
    over a junction term that is linear in the channel voltage.
    """
    low, junction, step, width, tail, tail_offset, tail_width, midpoint, midpoint_slope = parameters
    channel = np.asarray(channel)
    offset = channel - (midpoint + midpoint_slope * np.asarray(tune))
    return (low + junction * channel + 0.5 * step * (1 + np.tanh(offset / width))
            + 0.5 * tail * (1 + np.tanh((offset - tail_offset) / tail_width)))


def fit_channel(tunes, channels, capacitances):
    """Least-squares fit of channel_capacitance to a grid of small-signal readings."""
    tunes, channels, capacitances = (np.asarray(values, dtype=float).ravel()
                                     for values in (tunes, channels, capacitances))
    if not len(tunes) == len(channels) == len(capacitances) or len(tunes) < 2 * len(CHANNEL_NAMES):
        raise FitError(f"{len(capacitances)} channel readings are too few to fit")
    if not np.isfinite(capacitances).all():
        raise FitError("a channel reading is not finite")
    low, high = np.percentile(capacitances, 2), np.percentile(capacitances, 98)
    if high - low < 0.1 * high:
        raise FitError("the channel capacitance does not move with its voltage")

    # midpoint of each vtune row, where the reading crosses half way
    halfway = []
    for tune in np.unique(tunes):
        row = tunes == tune
        order = np.argsort(channels[row])
        voltage, value = channels[row][order], capacitances[row][order]
        above = np.nonzero(value >= 0.5 * (low + high))[0]
        if len(above) and 0 < above[0]:
            k = above[0]
            halfway.append((tune, np.interp(0.5 * (low + high), value[k - 1:k + 1], voltage[k - 1:k + 1])))
    if len(halfway) < 2:
        raise FitError("the channel capacitance crosses half way in fewer than two vtune rows")
    row_tunes, row_midpoints = np.array(halfway).T
    midpoint_slope, midpoint = np.polyfit(row_tunes, row_midpoints, 1)
    swing = high - low
    guess = np.array([low, 0.0, 0.7 * swing, 0.05, 0.3 * swing, 0.15, 0.2, midpoint, midpoint_slope])
    scale = np.array([high, high, high, 0.1, high, 0.1, 0.1, 1.0, 1.0])

    def residual(normalised):
        return (channel_capacitance(normalised * scale, tunes, channels) - capacitances) / high

    # levenberg-marquardt with a numerical jacobian
    point = guess / scale
    damping = 1e-3
    error = residual(point)
    for _ in range(400):
        jacobian = np.empty((len(error), len(point)))
        for k in range(len(point)):
            step = np.zeros_like(point)
            step[k] = 1e-7
            jacobian[:, k] = (residual(point + step) - error) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        trial = point - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
        trial_error = residual(trial)
        if trial_error @ trial_error < error @ error:
            converged = error @ error - trial_error @ trial_error < 1e-16
            point, error, damping = trial, trial_error, damping / 3
            if converged:
                break
        else:
            damping *= 10
    parameters = point * scale
    if parameters[3] <= 0 or parameters[6] <= 0 or parameters[2] <= 0:
        raise FitError("the channel fit gives no step from depletion to inversion")
    worst = float(np.abs(error).max() * high)
    return parameters, worst


def log_cosh(value):
    magnitude = np.abs(value)
    return magnitude + np.log1p(np.exp(-2 * magnitude)) - math.log(2)


def channel_charge(parameters, tune, channel):
    """Integral of channel_capacitance over the channel voltage from 0."""
    low, junction, step, width, tail, tail_offset, tail_width, midpoint, midpoint_slope = parameters
    channel = np.asarray(channel)
    centre = midpoint + midpoint_slope * tune
    return (low * channel + 0.5 * junction * channel * channel
            + 0.5 * step * (channel + width * log_cosh((channel - centre) / width))
            + 0.5 * tail * (channel + tail_width * log_cosh((channel - centre - tail_offset) / tail_width)))


def branch_capacitance(parameters, coupling, tune, bias, swing, points=16, passes=3):
    """Single-ended capacitance of a varactor branch for a tank swing of the given peak.

    The coupling capacitor and the channel node form a nonlinear divider that keeps its charge,
    because the channel's 1 Mohm feed is far too slow to move within a run. The channel voltage
    is solved at each point of a cycle, and the fundamental of the branch charge gives the
    capacitance.
    """
    if swing <= 0:
        channel = float(channel_capacitance(parameters, tune, bias))
        return coupling * channel / (coupling + channel)
    angle = (np.arange(points) + 0.5) * math.pi / points
    tank = swing * np.cos(angle)
    rest = channel_charge(parameters, tune, bias)
    offset = tank * coupling / (coupling + float(channel_capacitance(parameters, tune, bias)))
    for _ in range(passes):
        error = coupling * (tank - offset) - (channel_charge(parameters, tune, bias + offset) - rest)
        offset = offset + error / (coupling + channel_capacitance(parameters, tune, bias + offset))
    charge = coupling * (tank - offset)
    return float(2 / points * np.sum(charge * np.cos(angle)) / swing)


# tank load

def band_capacitances(tunes, readings, branch):
    """Differential capacitance beside the varactor branches for each band code.

    readings[code] holds the small-signal differential capacitance at each vtune, and
    branch(tune) the differential share of both varactor branches at no swing.
    """
    found, spread = [], 0.0
    for code, values in enumerate(readings):
        if len(values) != len(tunes):
            raise FitError(f"band code {code} has {len(values)} readings for {len(tunes)} vtune values")
        rest = np.array(values) - np.array([branch(tune) for tune in tunes])
        found.append(float(rest.mean()))
        spread = max(spread, float(rest.max() - rest.min()))
    return found, spread


def pair_conductance(enabled, disabled):
    """Differential negative conductance of the pair, from the load with the tail on and off."""
    difference = np.asarray(disabled, dtype=float) - np.asarray(enabled, dtype=float)
    if difference.size == 0:
        raise FitError("no tank readings")
    if (difference <= 0).any():
        raise FitError("the tank loses no conductance when the tail is on")
    return float(difference.mean())


# bias and supply

def crossing_time(time, signal, level):
    """First interpolated time at which the signal reaches level from below."""
    above = np.nonzero(signal >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise FitError(f"the signal never rises through {level:.4g}")
    k = above[0]
    return float(time[k - 1] + (level - signal[k - 1]) / (signal[k] - signal[k - 1]) * (time[k] - time[k - 1]))


def tail_rise(time, current, enable_time):
    """Delay and time constant of a first-order rise of the tail current after enable."""
    final = float(current[-1])
    if final <= 0:
        raise FitError(f"the tail current ends at {final:.4g} A")
    early = crossing_time(time, current, 0.1 * final)
    late = crossing_time(time, current, 0.9 * final)
    if early < enable_time:
        raise FitError("the tail current rises before enable")
    rise = (late - early) / math.log(9)
    delay = early + rise * math.log(0.9) - enable_time
    return max(delay, 0.0), rise


def window_mean(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise FitError(f"fewer than two samples from {start:.3g} to {stop:.3g} s")
    span_time, span_signal = time[keep], signal[keep]
    return float(np.sum(0.5 * (span_signal[1:] + span_signal[:-1]) * np.diff(span_time))
                 / (span_time[-1] - span_time[0]))


def buffer_output(gain, limit, sharpness, drive):
    """Peak output of a buffer that limits at limit, the sharper the larger sharpness."""
    linear = gain * drive
    return linear / (1 + (linear / limit) ** sharpness) ** (1 / sharpness)


def buffer_limit(gain, drives, outputs):
    """Limit and sharpness of buffer_output through two readings at small-signal gain."""
    (small, large), (small_output, large_output) = drives, outputs
    if not (0 < small < large and 0 < small_output < large_output):
        raise FitError(f"buffer outputs {small_output:.4g} and {large_output:.4g} V do not rise with the drive")
    if large_output >= gain * large or small_output >= gain * small:
        raise FitError("the buffer is not compressed at its drive")

    def limit_for(sharpness):
        low, high = large_output, 1e3 * large_output
        for _ in range(100):
            middle = 0.5 * (low + high)
            if buffer_output(gain, middle, sharpness, large) < large_output:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def error(sharpness):
        return buffer_output(gain, limit_for(sharpness), sharpness, small) - small_output

    low, high = 0.5, 50.0
    if error(low) * error(high) > 0:
        raise FitError("no buffer sharpness gives both readings")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    sharpness = 0.5 * (low + high)
    return limit_for(sharpness), sharpness


def noise_amplitude(capacitance_value, temperature_c):
    """Peak differential tank voltage of kT/C noise."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance_value)
