import math
import os
import sys

import numpy as np

from waveform import WaveformError, report, crossings, frequency, half_cycle_peaks, read_table

CASES = ["band3_vt0.1", "band0_vt1.0"]
COLUMNS = ["tank", "en", "filt", "vvar_p", "vvar_n"]
LEVELS = ["filt", "vvar_p", "vvar_n"]

WINDOW = 15e-9
MIDDLE = 500e-9
MIN_RUN = 10e-6
MIN_SWING = 0.1
MIN_CROSSINGS = 10
MIN_LOGIC_SWING = 0.1


def label(name):
    return name.replace(".", "p")


def state(path, table, stop):
    """Amplitude, frequency and bias levels over the window that ends at stop."""
    time = table["time"]
    inside = (time >= stop - WINDOW) & (time <= stop)
    if inside.sum() < 2 or time[0] > stop - WINDOW:
        raise WaveformError(f"{path} does not cover {(stop - WINDOW) * 1e9:.5g} to {stop * 1e9:.5g} ns")
    tank = table["tank"]
    rising = crossings(time, tank, 0.0)
    rising = rising[(rising >= stop - WINDOW) & (rising <= stop)]
    peak_times, peaks = half_cycle_peaks(time, tank)
    peaks = peaks[(peak_times >= stop - WINDOW) & (peak_times <= stop)]
    if np.abs(tank[inside]).max() <= MIN_SWING or len(rising) < MIN_CROSSINGS or not len(peaks):
        amplitude = hz = math.nan
    else:
        amplitude, hz = float(peaks.mean()), frequency(rising)
    levels = {name: float(table[name][inside].mean()) for name in LEVELS}
    return amplitude, hz, levels


def wake_time(path, table):
    en = table["en"]
    if en.max() - en.min() < MIN_LOGIC_SWING:
        raise WaveformError(f"{path}: en never switches")
    rises = crossings(table["time"], en, en.max() / 2, "rising")
    if not len(rises):
        raise WaveformError(f"{path}: en never rises")
    return rises[0]


def drift(folder, case):
    steady_path = os.path.join(folder, f"steady_{case}.txt")
    steady = read_table(steady_path, COLUMNS)
    reference = state(steady_path, steady, steady["time"][-1])

    path = os.path.join(folder, f"drift_{case}.txt")
    table = read_table(path, COLUMNS)
    start = wake_time(path, table)
    end = table["time"][-1]
    if end - start < MIN_RUN:
        raise WaveformError(f"{path} ends {(end - start) * 1e6:.4g} us after en rises, before {MIN_RUN * 1e6:.3g} us")
    middle = state(path, table, start + MIDDLE)
    last = state(path, table, end)

    def amplitude_pct(earlier):
        return abs(earlier[0] / last[0] - 1) * 100

    def freq_mhz(earlier):
        return abs(earlier[1] - last[1]) / 1e6

    return {
        "amplitude_v": last[0],
        "freq_ghz": last[1] / 1e9,
        "reference_amplitude_pct": amplitude_pct(reference),
        "reference_freq_mhz": freq_mhz(reference),
        "middle_amplitude_pct": amplitude_pct(middle),
        "middle_freq_mhz": freq_mhz(middle),
        "filt_creep_mv": (last[2]["filt"] - middle[2]["filt"]) * 1e3,
        "channel_creep_mv": max((last[2][name] - middle[2][name] for name in ("vvar_p", "vvar_n")), key=abs) * 1e3,
    }


def worst(values):
    values = list(values)
    return math.nan if any(map(math.isnan, values)) else max(values)


def figures(folder):
    results = {case: drift(folder, case) for case in CASES}
    found = {}
    for case, result in results.items():
        found.update({f"{label(case)}_{name}": value for name, value in result.items()})
    # the drift after a wake-up, and apart from it how far the steady reference
    # lies from the state reached 10 us after enable
    found["amplitude_drift_pct"] = worst(result["middle_amplitude_pct"] for result in results.values())
    found["freq_drift_mhz"] = worst(result["middle_freq_mhz"] for result in results.values())
    found["reference_amplitude_pct"] = worst(result["reference_amplitude_pct"] for result in results.values())
    found["reference_freq_mhz"] = worst(result["reference_freq_mhz"] for result in results.values())
    return found


def main(arguments):
    return report("drift_figures", figures, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
