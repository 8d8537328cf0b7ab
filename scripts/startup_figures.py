import math
import os
import sys

import numpy as np

from waveform import WaveformError, report, crossings, frequency, half_cycle_peaks, read_table

CASES = {
    "fresh_band3_vt0.1": "band3_vt0.1",
    "fresh_band0_vt1.0": "band0_vt1.0",
    "sleep10n": "band3_vt0.1",
    "sleep150n": "band3_vt0.1",
    "sleep2u": "band3_vt0.1",
}
STARTUP_COLUMNS = ["tank", "en", "filt", "fc"]

SETTLED_WINDOW = 15e-9
TOLERANCE = 0.1
FREQUENCY_WINDOW = (480e-9, 520e-9)
# s_fc opens on a ramp of fc from vdd towards tdiode, and at every corner it
# is off within this long after fc has fallen by a tenth
OPENING = 0.9
OPEN_GUARD = 60e-9
MIN_SWING = 0.1
MIN_CROSSINGS = 10
MIN_LOGIC_SWING = 0.1


def label(name):
    return name.replace(".", "p")


def worst(values):
    values = list(values)
    return math.nan if any(map(math.isnan, values)) else max(values)


def steady(path):
    table = read_table(path, ["tank", "filt"])
    time, tank = table["time"], table["tank"]
    start = time[-1] - SETTLED_WINDOW
    if time[0] > start:
        raise WaveformError(f"{path} covers {(time[-1] - time[0]) * 1e9:.3g} ns, less than the settled window")

    # the steady runs start from the operating point, which is where filt
    # settles; as the tank grows, the tail node moves filt through m_tail's
    # gate-drain capacitance for the 20 us of r_filt and c_filt
    filt = float(table["filt"][0])

    settled = time >= start
    swing = (tank[settled].max() - tank[settled].min()) / 2
    rising = crossings(time, tank, 0.0)
    rising = rising[rising >= start]
    peak_times, peaks = half_cycle_peaks(time, tank)
    peaks = peaks[peak_times >= start]
    if swing <= MIN_SWING or len(rising) < MIN_CROSSINGS or not len(peaks):
        return math.nan, math.nan, filt
    return float(peaks.mean()), frequency(rising), filt


def edge_level(path, name, signal):
    if signal.max() - signal.min() < MIN_LOGIC_SWING:
        raise WaveformError(f"{path}: {name} never switches")
    return signal.max() / 2


def startup(path, amplitude, steady_hz, steady_filt, fresh):
    table = read_table(path, STARTUP_COLUMNS)
    time, tank = table["time"], table["tank"]

    rises = crossings(time, table["en"], edge_level(path, "en", table["en"]), "rising")
    if not len(rises):
        raise WaveformError(f"{path}: en never rises")
    start = rises[-1]
    if time[-1] < start + FREQUENCY_WINDOW[1]:
        raise WaveformError(f"{path} ends {(time[-1] - start) * 1e9:.4g} ns after en rises")

    # settling
    peak_times, peaks = half_cycle_peaks(time, tank)
    after = peak_times > start
    peak_times, peaks = peak_times[after], peaks[after]
    if math.isnan(amplitude):
        settle = math.nan
    elif not len(peaks):
        settle = time[-1] - start
    else:
        outside = np.abs(peaks - amplitude) > TOLERANCE * amplitude
        if outside[-1]:
            settle = time[-1] - start
        elif outside.any():
            settle = peak_times[outside][-1] - start
        elif fresh:
            raise WaveformError(f"{path}: the tank is at its final amplitude from the rise of en, "
                                "so it did not start from power-down")
        else:
            settle = 0.0

    # filter error once the fast charge has ended, against filt's own settled
    # value, which includes the leakage through r_filt. After s_fc opens, filt
    # moves only through r_filt, so it is read at the end of the run
    fc = table["fc"]
    if fc.max() - fc.min() < MIN_LOGIC_SWING:
        raise WaveformError(f"{path}: fc never switches")
    level = OPENING * fc.max()
    opens = crossings(time, fc, level, "falling")
    opens = opens[opens > start]
    if not len(opens):
        raise WaveformError(f"{path}: fc never falls after en rises")
    if time[-1] < opens[0] + OPEN_GUARD:
        raise WaveformError(f"{path} ends {(time[-1] - opens[0]) * 1e9:.3g} ns after fc starts to fall")
    if fc[-1] > level:
        raise WaveformError(f"{path}: fc is high at the end of the run, so s_fc never opened")
    gap = table["filt"][-1] - steady_filt

    # frequency half a microsecond after enable
    rising = crossings(time, tank, 0.0)
    rising = rising[(rising >= start + FREQUENCY_WINDOW[0]) & (rising <= start + FREQUENCY_WINDOW[1])]
    hz = frequency(rising) if len(rising) >= MIN_CROSSINGS else math.nan

    return {
        "settle_ns": settle * 1e9,
        "filt_mv": abs(gap) * 1e3,
        "freq_mhz": abs(hz - steady_hz) / 1e6,
    }


def figures(folder):
    references = {}
    for reference in sorted(set(CASES.values())):
        references[reference] = steady(os.path.join(folder, f"steady_{reference}.txt"))
    results = {}
    for case, reference in CASES.items():
        amplitude, steady_hz, steady_filt = references[reference]
        results[case] = startup(os.path.join(folder, f"startup_{case}.txt"), amplitude, steady_hz, steady_filt,
                                case.startswith("fresh"))

    found = {f"t_settle_{label(case)}_ns": result["settle_ns"] for case, result in results.items()}
    found.update({f"filt_error_{label(case)}_mv": result["filt_mv"] for case, result in results.items()})
    found.update({f"freq_error_{label(case)}_mhz": result["freq_mhz"] for case, result in results.items()})
    found["t_settle_ns"] = worst(result["settle_ns"] for result in results.values())
    found["filt_error_mv"] = worst(result["filt_mv"] for result in results.values())
    found["freq_error_mhz"] = worst(result["freq_mhz"] for result in results.values())
    for reference, (amplitude, steady_hz, steady_filt) in references.items():
        found[f"amplitude_final_{label(reference)}_v"] = amplitude
    return found


def main(arguments):
    return report("startup_figures", lambda folder: figures(folder), arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
