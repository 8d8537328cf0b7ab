#!/usr/bin/env python3
import math
import os
import re
import sys

import numpy as np

from waveform import WaveformError, crossings, frequency, half_cycle_peaks, read_table, report

BOLTZMANN = 1.380649e-23
COIL_H = 2e-9
OFFSET_HZ = 1e6
CASES = ("tuned", "detuned")
MIN_SWING = 0.1
MIN_CROSSINGS = 10

# noise sources by instance path, with the rest of xdut counted as tank loss
PAIR = re.compile(r"xdut\.xcore\.xm[12]\.")
TAIL = re.compile(r"xdut\.(xcore\.(xmtail|xmtd|xtd_switch|xtail_switch|xdummy_tail_src|xdummy_cs"
                  r"|xctail_\w+|xccs|xcfilt_\w+)\.|xtail\.|xbias\.)")
MACRO = re.compile(r"xdut\.")
NOT_TANK = re.compile(PAIR.pattern + "|" + TAIL.pattern)
OUTSIDE = re.compile(r"^(?!.*xdut\.)")


def read_raw(path):
    """{vector name: values} of an ASCII ngspice raw file with one plot."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path} is not text") from None

    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise WaveformError(f"{path} has no variable list")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path} gives no number of variables or points") from None
    complex_values = "complex" in header.get("flags", "")

    # fields are tab-separated, and a generator's name may hold spaces
    names = []
    for line in lines[start:start + count]:
        fields = [field for field in line.split("\t") if field.strip()]
        if len(fields) < 2:
            raise WaveformError(f"{path}: variable line '{line}' is garbled")
        names.append(fields[1].strip().lower())
    if len(names) != count or lines[start + count].strip() != "Values:":
        raise WaveformError(f"{path}: the variable list is cut short")

    words = " ".join(lines[start + count + 1:]).split()
    if len(words) != points * (count + 1):
        raise WaveformError(f"{path}: {len(words)} values for {points} points of {count} vectors")
    try:
        if complex_values:
            numbers = [complex(*map(float, word.split(","))) if "," in word else float(word) for word in words]
        else:
            numbers = [float(word) for word in words]
    except (ValueError, TypeError):
        raise WaveformError(f"{path}: a value is garbled") from None
    table = np.array(numbers).reshape(points, count + 1)
    if not np.isfinite(table[:, 1:]).all():
        raise WaveformError(f"{path}: a value is not finite")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def at_frequency(freq, values, target):
    """values at target by linear interpolation, within the swept span only."""
    if not freq[0] <= target <= freq[-1]:
        raise WaveformError(f"{target / 1e9:.4g} GHz lies outside the sweep of {freq[0] / 1e9:.4g} "
                            f"to {freq[-1] / 1e9:.4g} GHz")
    return float(np.interp(target, freq, values))


def referred_densities(raw, target):
    """Input-referred power densities at target of the total and of every source, by instance path.

    Each source's output density is divided by the gain squared, the ratio of the total output and
    input densities, so that each is the current that it stands for at the probe.
    """
    freq = np.real(raw.get("frequency", np.array([])))
    if "onoise_spectrum" not in raw or "inoise_spectrum" not in raw or len(freq) < 2:
        raise WaveformError("the noise table has no frequency, onoise_spectrum or inoise_spectrum")
    output = at_frequency(freq, np.abs(raw["onoise_spectrum"]) ** 2, target)
    referred = at_frequency(freq, np.abs(raw["inoise_spectrum"]) ** 2, target)
    if output <= 0 or referred <= 0:
        raise WaveformError("the total noise density is zero")
    gain = output / referred
    # ngspice lists each device's total and then its generators under the total's name and a suffix
    names = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    sources = {name[len("onoise_"):]: at_frequency(freq, np.abs(raw[name]) ** 2, target) / gain
               for name in totals}
    if not sources:
        raise WaveformError("the noise table lists no source of its own")
    return referred, sources


def group_sum(sources, pattern, exclude=None):
    return sum(value for name, value in sources.items()
               if pattern.search(name) and not (exclude and exclude.search(name)))


def resonance_hz(freq, susceptance):
    """The one frequency at which a susceptance turns from inductive to capacitive."""
    rising = crossings(freq, susceptance, 0.0)
    if len(rising) != 1:
        raise WaveformError(f"the susceptance turns from inductive to capacitive {len(rising)} times, not once")
    return float(rising[0])


def tank_wave(path):
    """(frequency in Hz, peak differential amplitude in V) of a settled tank."""
    table = read_table(path, ["tank"])
    time, tank = table["time"], table["tank"]
    rising = crossings(time, tank, 0.0)
    if (tank.max() - tank.min()) / 2 < MIN_SWING or len(rising) < MIN_CROSSINGS:
        raise WaveformError(f"{path}: the tank does not oscillate")
    _, peaks = half_cycle_peaks(time, tank)
    return frequency(rising), float(np.mean(peaks))


def commutation_c2(path):
    """Second Fourier coefficient of the sensitivity of the tank's phase to a current into cs.

    A current into cs leaves through the pair's drains in the ratio of their transconductances, so
    its sensitivity is the tank's, -sin, times (gm1 - gm2) / (gm1 + gm2). Tail noise near 2 f0
    reaches the phase through this coefficient, 8 / (3 pi) for a pair that switches hard.
    """
    table = read_table(path, ["tank", "gm1", "gm2"])
    time, tank = table["time"], table["tank"]
    rising = crossings(time, tank, 0.0)
    if (tank.max() - tank.min()) / 2 < MIN_SWING or len(rising) < MIN_CROSSINGS:
        raise WaveformError(f"{path}: the tank does not oscillate")
    total = table["gm1"] + table["gm2"]
    if np.any(total <= 0):
        raise WaveformError(f"{path}: the pair's transconductance is not positive throughout")
    omega = 2 * np.pi * frequency(rising)
    _, peaks = half_cycle_peaks(time, tank)

    # whole periods on an even grid, because the simulator's steps are uneven
    grid = np.linspace(rising[0], rising[-1], 200 * (len(rising) - 1), endpoint=False)
    wave = np.interp(grid, time, tank)
    steering = np.interp(grid, time, (table["gm1"] - table["gm2"]) / total)
    sensitivity = -np.gradient(wave, grid) / (omega * np.mean(peaks)) * steering
    return float(2 * abs(np.mean(sensitivity * np.exp(-2j * omega * (grid - grid[0])))))


def leeson_dbc(f0, q, resistance, amplitude, noise_factor, kelvin, offset=OFFSET_HZ):
    """Leeson's form in the notation of Hegazi, Sjoland and Abidi: 4kTFR/V0^2 (f0/(2 Q df))^2."""
    density = 4 * BOLTZMANN * kelvin * noise_factor * resistance / amplitude ** 2 * (f0 / (2 * q * offset)) ** 2
    return 10 * math.log10(density)


def fm_dbc(kvco, density, offset=OFFSET_HZ):
    """Single-sideband level of a noise voltage density on the tuning control."""
    return 10 * math.log10(kvco ** 2 * density / (2 * offset ** 2))


def power_sum_dbc(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def resistor_ratio(raw, kelvin, target=OFFSET_HZ):
    """Noise of a current-fed resistor against 4kT/R, from the .noise densities alone."""
    freq = np.real(raw.get("frequency", np.array([])))
    if "onoise_spectrum" not in raw or "inoise_spectrum" not in raw or len(freq) < 2:
        raise WaveformError("the resistor's noise table has no onoise_spectrum or inoise_spectrum")
    voltage = at_frequency(freq, np.abs(raw["onoise_spectrum"]), target)
    current = at_frequency(freq, np.abs(raw["inoise_spectrum"]), target)
    # onoise = sqrt(4kTR) and inoise = sqrt(4kT/R) for a resistor that makes thermal noise
    return voltage * current / (4 * BOLTZMANN * kelvin)


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        celsius = float(text)
    except (TypeError, ValueError):
        raise WaveformError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None
    if not -60 <= celsius <= 200:
        raise WaveformError(f"SIGNOFF_TEMP is {celsius} C")
    return celsius + 273.15


def read_ac(path):
    table = read_table(path, ["y_real", "y_imag"])
    return table["time"], table["y_real"], table["y_imag"]


def output_density(raw, pattern, target):
    """Output power density at target of the sources whose instance path matches pattern."""
    _, sources = referred_densities(raw, target)
    freq = np.real(raw["frequency"])
    gain = at_frequency(freq, np.abs(raw["onoise_spectrum"]) ** 2, target) / \
        at_frequency(freq, np.abs(raw["inoise_spectrum"]) ** 2, target)
    return group_sum(sources, pattern) * gain


def figures(folder, kelvin):
    def path(name):
        return os.path.join(folder, name)

    thermal = 4 * BOLTZMANN * kelvin

    waves = {name: tank_wave(path(f"phasenoise_{name}_tank.txt"))
             for name in ("tuned", "detuned", "kvco_vt0.5", "kvco_vt0.6")}
    kvco = (waves["kvco_vt0.6"][0] - waves["kvco_vt0.5"][0]) / 0.1
    f0, amplitude = waves["tuned"]

    # tank loss and the pair's noise at f0, referred to a differential current across the tank
    _, sources = referred_densities(read_raw(path("phasenoise_tank_noise.raw")), f0)
    tank_density = group_sum(sources, MACRO, exclude=NOT_TANK)
    if tank_density <= 0:
        raise WaveformError("no source of the tank makes noise at f0")
    resistance = thermal / tank_density
    q = resistance / (2 * math.pi * f0 * COIL_H)

    # the pair's excess noise factor, its noise against its own negative conductance at the balance point
    freq, y_real, y_imag = read_ac(path("phasenoise_tank_ac.txt"))
    small_signal = resonance_hz(freq, y_imag)
    negative = 1 / resistance - at_frequency(freq, y_real, small_signal)
    if negative <= 0:
        raise WaveformError("the pair shows no negative conductance at the operating point")
    gamma = group_sum(sources, PAIR) / (thermal * negative)

    # noise on the varactors' control at 1 MHz from the macro's own sources
    control_raw = read_raw(path("phasenoise_control_noise.raw"))
    control = output_density(control_raw, MACRO, OFFSET_HZ)
    if control <= 0:
        raise WaveformError("no source of the macro makes noise on the varactors' control")
    fm = fm_dbc(kvco, control)

    # the testbench's own vtune driver, 1 kohm, kept out of the estimate and printed alone
    driver = output_density(control_raw, OUTSIDE, OFFSET_HZ)
    if driver <= 0:
        raise WaveformError("the vtune driver makes no noise on the varactors' control")

    found = {}
    for case in CASES:
        case_f0, case_amplitude = waves[case]
        cs_freq, _, cs_imag = read_ac(path(f"phasenoise_{case}_cs_ac.txt"))
        ratio = resonance_hz(cs_freq, cs_imag) / (2 * case_f0)

        # tail noise near 2 f0 at cs, which the commutating pair turns into phase through c2
        _, cs_sources = referred_densities(read_raw(path(f"phasenoise_{case}_cs_noise.raw")), 2 * case_f0)
        tail_density = group_sum(cs_sources, TAIL)
        c2 = commutation_c2(path(f"phasenoise_{case}_tank.txt"))
        tail_factor = tail_density * c2 ** 2 / 4 * resistance / thermal
        noise_factor = 1 + gamma + tail_factor
        leeson = leeson_dbc(case_f0, resistance / (2 * math.pi * case_f0 * COIL_H), resistance, case_amplitude,
                            noise_factor, kelvin)

        prefix = "" if case == "tuned" else "detuned_"
        found[f"pn_{prefix}1mhz_dbc"] = power_sum_dbc(leeson, fm)
        found[f"pn_{prefix}tank_1mhz_dbc"] = leeson
        found[f"{prefix}tail_ratio"] = ratio
        found[f"{prefix}f0_ghz"] = case_f0 / 1e9
        found[f"{prefix}amplitude_v"] = case_amplitude
        found[f"{prefix}noise_factor"] = noise_factor
        found[f"{prefix}tail_factor"] = tail_factor
        found[f"{prefix}tail_noise_pa"] = math.sqrt(tail_density) * 1e12
        found[f"{prefix}commutation_c2"] = c2

    found.update({
        "tank_r_ohm": resistance,
        "tank_q": q,
        "pair_gamma": gamma,
        "kvco_mhz_per_v": kvco / 1e6,
        "pn_fm_1mhz_dbc": fm,
        "pn_vtune_driver_1mhz_dbc": fm_dbc(kvco, driver),
        "rppd_noise_ratio": resistor_ratio(read_raw(path("phasenoise_rppd_noise.raw")), kelvin),
        "rhigh_noise_ratio": resistor_ratio(read_raw(path("phasenoise_rhigh_noise.raw")), kelvin),
    })
    return found


def main(arguments):
    code = report("phasenoise_figures", lambda folder: figures(folder, temperature()), arguments)
    if not code:
        print("phasenoise_figures: every pn_ figure is an estimate in Leeson's form from .noise at the operating "
              "point and the transient amplitude, not a periodic noise analysis", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
