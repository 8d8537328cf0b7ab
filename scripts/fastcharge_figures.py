import os
import sys

import numpy as np

from waveform import WaveformError, report, crossings, read_table

SETTLED_COLUMNS = ["filt", "vvar_p", "vvar_n"]
WAKE_COLUMNS = ["en", "boostb", "fc", "filt", "vvar_p", "vvar_n"]

FILT_BAND = 1e-3
CHANNEL_BAND = 2e-3
# the one-shot's own edges kick tdiode through the gates of the opening
# devices, which recovers while s_fc still conducts, so the charge is judged
# against the level reached this long before the pulse ends
TRIP_GUARD = 5e-9
# s_fc opens on a ramp of fc from vdd towards tdiode, and at every corner it
# is off within this long after fc has fallen by a tenth
OPENING = 0.9
OPEN_GUARD = 60e-9
MIN_LOGIC_SWING = 0.1


def rising_after(path, time, signal, name, start=None):
    if signal.max() - signal.min() < MIN_LOGIC_SWING:
        raise WaveformError(f"{path}: {name} never switches")
    edges = crossings(time, signal, signal.max() / 2, "rising")
    if start is not None:
        edges = edges[edges > start]
    if not len(edges):
        raise WaveformError(f"{path}: {name} never rises" + ("" if start is None else " after en"))
    return edges[0]


def entry_time(time, signal, band, stop):
    """Time after which the signal stays within band of the level it holds at stop."""
    level = np.interp(stop, time, signal)
    outside = np.nonzero((np.abs(signal - level) > band) & (time <= stop))[0]
    return time[outside[-1] + 1] if len(outside) else time[0]


def figures(folder):
    settled_path = os.path.join(folder, "fastcharge_settled.txt")
    settled = read_table(settled_path, SETTLED_COLUMNS)
    final = {name: float(settled[name][-1]) for name in SETTLED_COLUMNS}

    path = os.path.join(folder, "fastcharge_wake.txt")
    wake = read_table(path, WAKE_COLUMNS)
    time = wake["time"]

    start = rising_after(path, time, wake["en"], "en")
    trip = rising_after(path, time, wake["boostb"], "boostb", start)
    stop = trip - TRIP_GUARD
    if stop <= start:
        raise WaveformError(f"{path}: the fast-charge pulse ends {(trip - start) * 1e9:.3g} ns after en rises")

    fc = wake["fc"]
    opened = crossings(time, fc, OPENING * fc.max(), "falling")
    opened = opened[opened > start]
    if not len(opened):
        raise WaveformError(f"{path}: fc never falls after en rises")
    if time[-1] < opened[0] + OPEN_GUARD:
        raise WaveformError(f"{path} ends {(time[-1] - opened[0]) * 1e9:.3g} ns after fc starts to fall")

    # the time to charge to the level that the fast-charge path holds; how far
    # that level lies from the settled one is the error after the pulse
    bands = {"filt": FILT_BAND, "vvar_p": CHANNEL_BAND, "vvar_n": CHANNEL_BAND}
    charge = max(entry_time(time, wake[name], band, stop) for name, band in bands.items()) - start
    if charge <= 0:
        raise WaveformError(f"{path}: filt and the channels are settled when en rises, "
                            "so the run did not start from power-down")

    pulse = trip - start
    return {
        "pulse_ns": pulse * 1e9,
        "charge_ns": charge * 1e9,
        "margin": pulse / charge,
        "filt_error_mv": abs(wake["filt"][-1] - final["filt"]) * 1e3,
        "channel_error_mv": max(abs(wake[name][-1] - final[name]) for name in ("vvar_p", "vvar_n")) * 1e3,
    }


def main(arguments):
    return report("fastcharge_figures", figures, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
