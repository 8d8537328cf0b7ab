import math

import numpy as np

from waveform import WaveformError, crossings, frequency, half_cycle_peaks, read_table, time_mean

SETTINGS = [(code, tune) for code in range(4) for tune in (0.1, 0.55, 1.0)]
KEEP_S = 20e-9
RISE_SHARES = (0.1, 0.9)
MIN_CROSSINGS = 20


def setting_label(code, tune):
    text = f"{tune:.2f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return f"band{code}_vt{text.replace('.', 'p')}"


def measure_reference(path):
    """Frequency, tank and output amplitude over the last 20 ns of a transistor run, and the
    time that its tank amplitude takes to rise from 10 to 90% of that."""
    table = read_table(path, ["tank", "output"])
    time, tank, output = table["time"], table["tank"], table["output"]
    keep = time >= time[-1] - KEEP_S
    if time[-1] - time[0] < 1.5 * KEEP_S:
        raise WaveformError(f"{path} spans {(time[-1] - time[0]) * 1e9:.3g} ns, too short to settle")

    rising = crossings(time[keep], tank[keep], 0.0)
    if len(rising) < MIN_CROSSINGS:
        raise WaveformError(f"{path}: the tank crosses zero {len(rising)} times in the last 20 ns, so it does "
                            f"not oscillate")
    _, peaks = half_cycle_peaks(time[keep], tank[keep])
    _, output_peaks = half_cycle_peaks(time[keep], output[keep])
    amplitude = float(peaks.mean())

    peak_times, all_peaks = half_cycle_peaks(time, tank)
    return {
        "frequency_hz": frequency(rising),
        "amplitude_v": amplitude,
        "output_v": float(output_peaks.mean()),
        "rise_s": rise_time(peak_times, all_peaks, amplitude),
    }


def rise_time(times, peaks, final):
    """Time from the first peak at 10% of final to the first at 90%."""
    early = np.nonzero(peaks >= RISE_SHARES[0] * final)[0]
    late = np.nonzero(peaks >= RISE_SHARES[1] * final)[0]
    if len(late) == 0 or early[0] == 0:
        raise WaveformError("the amplitude does not rise from under 10% to 90% of its final value")
    return float(times[late[0]] - times[early[0]])


def powerdown_current(path):
    """Mean supply current over the second half of a power-down run."""
    table = read_table(path, ["supply_current"])
    time = table["time"]
    keep = time >= 0.5 * (time[0] + time[-1])
    current = time_mean(time[keep], table["supply_current"][keep])
    if current < 0:
        raise WaveformError(f"{path}: the supply takes {current:.4g} A in power-down")
    return current


def read_model_output(text, simulator):
    """Settings, start-ups and power-down current printed by the model's testbench."""
    settings, startups, powerdown, done = {}, [], None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "setting" and len(words) == 7:
                code, tune = int(words[1]), float(words[2])
                settings[(code, tune)] = {
                    "frequency_hz": float(words[3]),
                    "amplitude_v": float(words[4]),
                    "output_v": float(words[5]),
                    "rise_s": float(words[6]),
                }
            elif words[0] == "startup" and len(words) == 6:
                startups.append(float(words[4]))
            elif words[0] == "powerdown" and len(words) == 2:
                powerdown = float(words[1])
            elif words[0] == "done" and len(words) == 1:
                done = True
            elif words[0] in ("setting", "startup", "powerdown", "done", "error:"):
                raise ValueError
        except ValueError:
            raise WaveformError(f"{simulator}, line {number}: garbled '{line.strip()}'") from None
    if not done:
        raise WaveformError(f"{simulator}: the testbench did not finish")
    missing = [setting for setting in SETTINGS if setting not in settings]
    if missing:
        raise WaveformError(f"{simulator}: no result at {', '.join(setting_label(*setting) for setting in missing)}")
    if len(startups) != 2 or powerdown is None:
        raise WaveformError(f"{simulator}: {len(startups)} start-ups and "
                            f"{'a' if powerdown is not None else 'no'} power-down current")
    for (code, tune), result in settings.items():
        if not all(math.isfinite(value) and value > 0 for value in result.values()):
            raise WaveformError(f"{simulator}: the model does not run at {setting_label(code, tune)}")
    if not all(math.isfinite(value) and value > 0 for value in startups):
        raise WaveformError(f"{simulator}: the model does not start up")
    return {"settings": settings, "startup_s": max(startups), "powerdown_a": powerdown}


def worst_error_pct(model, transistor):
    """Largest |model - transistor| / transistor over the settings that both hold, in percent."""
    if set(model) != set(transistor) or not model:
        raise WaveformError("the model and the transistors hold different settings")
    return max(abs(model[key] - transistor[key]) / abs(transistor[key]) * 100 for key in model)


def band_ends_ghz(frequencies):
    """Frequencies at the vtune ends in GHz, keyed as the tuning bench keys them."""
    ends = {}
    for code in range(4):
        for tune, name in ((0.1, "0.1"), (1.0, "1.0")):
            if (code, tune) not in frequencies:
                raise WaveformError(f"no frequency at {setting_label(code, tune)}")
            ends[(code, name)] = frequencies[(code, tune)] / 1e9
    return ends
