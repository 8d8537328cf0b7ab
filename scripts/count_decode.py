#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

from waveform import WaveformError, crossings, read_table

WAVE_FILE = "count_wave.txt"
COLUMNS = ["tank", "tclk", "tm", "tdo", "tvalid"]

SEED = 0x1FF
BITS = 9
PERIOD = 511
DIVIDE = 4

# rising tclk edges counted from the rise of tm, as the sequencer sees them
GATE_OPEN_EDGE = 26
GATE_CLOSE_EDGE = 42
FIRST_BIT_EDGE = 46
MIN_TANK_CYCLES = 16


def lfsr_steps(state):
    current = SEED
    for steps in range(PERIOD):
        if current == state:
            return steps
        feedback = ((current >> 8) ^ (current >> 4)) & 1
        current = ((current << 1) & (2**BITS - 1)) | feedback
    raise WaveformError(f"state 0x{state:03x} is not reached from the seed within {PERIOD} steps")


def read_count(wave):
    time, tclk = wave["time"], wave["tclk"]
    swing = tclk.max() - tclk.min()
    if swing < 0.1:
        raise WaveformError("tclk does not toggle")
    threshold = tclk.min() + swing / 2

    tm_rise = crossings(time, wave["tm"], threshold)
    if not len(tm_rise):
        raise WaveformError("tm never rises")
    edges = crossings(time, tclk, threshold)
    edges = edges[edges > tm_rise[0]]
    if len(edges) < FIRST_BIT_EDGE + BITS:
        raise WaveformError(f"only {len(edges)} tclk edges after tm rises, the readout needs {FIRST_BIT_EDGE + BITS}")

    valid = np.interp(edges, time, wave["tvalid"]) > threshold
    if not valid.any():
        raise WaveformError("tvalid never rises")
    high = np.nonzero(valid)[0] + 1
    if len(high) != BITS or high[-1] - high[0] != BITS - 1:
        raise WaveformError(f"tvalid is high on {len(high)} tclk edges, not {BITS} in a row")
    if high[0] != FIRST_BIT_EDGE:
        raise WaveformError(f"the first bit comes at tclk edge {high[0]}, not {FIRST_BIT_EDGE}")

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
    rises = crossings(time, signal, threshold)
    rises = rises[(rises >= window[0]) & (rises <= window[1])]
    if len(rises) < MIN_TANK_CYCLES:
        raise WaveformError(f"only {len(rises)} rising crossings of the tank column in the gate window")
    return scale * (len(rises) - 1) / (rises[-1] - rises[0])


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
        wave = read_table(path, COLUMNS)
        count, window = read_count(wave)
        frequency = tank_frequency(wave, window, options.divided)
    except WaveformError as error:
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
