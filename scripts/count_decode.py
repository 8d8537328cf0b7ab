#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

WAVE_FILE = "count_wave.txt"
COLUMNS = ("time", "tank", "tclk", "tm", "tdo", "tvalid")

SEED = 0x1FF
BITS = 9
PERIOD = 511
DIVIDE = 4

# rising tclk edges counted from the rise of tm, as the sequencer sees them
GATE_OPEN_EDGE = 26
GATE_CLOSE_EDGE = 42
FIRST_BIT_EDGE = 46
MIN_TANK_CYCLES = 16


class DecodeError(Exception):
    pass


def read_wave(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DecodeError(f"cannot read {path}: {error.strerror}")

    if lines and lines[0].split()[:1] == ["time"]:
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(COLUMNS):
            raise DecodeError(f"{path}: line {number} has {len(words)} columns, not {len(COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DecodeError(f"{path}: line {number} is not numeric")
    if len(rows) < 2:
        raise DecodeError(f"{path} holds no waveform")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DecodeError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise DecodeError(f"{path}: time runs backwards")
    return dict(zip(COLUMNS, data.T))


def rising(time, signal, threshold):
    index = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def lfsr_steps(state):
    current = SEED
    for steps in range(PERIOD):
        if current == state:
            return steps
        feedback = ((current >> 8) ^ (current >> 4)) & 1
        current = ((current << 1) & (2**BITS - 1)) | feedback
    raise DecodeError(f"state 0x{state:03x} is not reached from the seed within {PERIOD} steps")


def read_count(wave):
    time, tclk = wave["time"], wave["tclk"]
    swing = tclk.max() - tclk.min()
    if swing < 0.1:
        raise DecodeError("tclk does not toggle")
    threshold = tclk.min() + swing / 2

    tm_rise = rising(time, wave["tm"], threshold)
    if not len(tm_rise):
        raise DecodeError("tm never rises")
    edges = rising(time, tclk, threshold)
    edges = edges[edges > tm_rise[0]]
    if len(edges) < FIRST_BIT_EDGE + BITS:
        raise DecodeError(f"only {len(edges)} tclk edges after tm rises, the readout needs {FIRST_BIT_EDGE + BITS}")

    valid = np.interp(edges, time, wave["tvalid"]) > threshold
    if not valid.any():
        raise DecodeError("tvalid never rises")
    high = np.nonzero(valid)[0] + 1
    if len(high) != BITS or high[-1] - high[0] != BITS - 1:
        raise DecodeError(f"tvalid is high on {len(high)} tclk edges, not {BITS} in a row")
    if high[0] != FIRST_BIT_EDGE:
        raise DecodeError(f"the first bit comes at tclk edge {high[0]}, not {FIRST_BIT_EDGE}")

    bits = np.interp(edges[high - 1], time, wave["tdo"]) > threshold
    state = 0
    for bit in bits:
        state = (state << 1) | int(bit)
    window = (edges[GATE_OPEN_EDGE - 1], edges[GATE_CLOSE_EDGE - 1])
    return lfsr_steps(state), window


def tank_frequency(wave, window, divided):
    time, signal = wave["time"], wave["tank"]
    inside = (time >= window[0]) & (time <= window[1])
    if divided:
        low, high = signal[inside].min(), signal[inside].max()
        threshold, scale = (low + high) / 2, DIVIDE
    else:
        threshold, scale = 0.0, 1
    crossings = rising(time, signal, threshold)
    crossings = crossings[(crossings >= window[0]) & (crossings <= window[1])]
    if len(crossings) < MIN_TANK_CYCLES:
        raise DecodeError(f"only {len(crossings)} rising crossings of the tank column in the gate window")
    return scale * (len(crossings) - 1) / (crossings[-1] - crossings[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave", nargs="?")
    parser.add_argument("--divided", action="store_true",
                        help="the tank column is a logic clock at the tank frequency divided by four")
    options = parser.parse_args()

    path = options.wave
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("give a waveform file or set SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], WAVE_FILE)

    try:
        wave = read_wave(path)
        count, window = read_count(wave)
        frequency = tank_frequency(wave, window, options.divided)
    except DecodeError as error:
        print(f"count_decode: {error}", file=sys.stderr)
        return 1

    expected = frequency * (window[1] - window[0]) / DIVIDE
    print(f"count = {count}")
    print(f"f_tank_ghz = {frequency / 1e9:.5f}")
    print(f"expected_counts = {expected:.3f}")
    print(f"error_counts = {abs(count - expected):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
