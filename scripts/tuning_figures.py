import math
import os
import sys

import numpy as np

from waveform import WaveformError, report, crossings, frequency, read_table, time_mean

BAND_ENDS = [(band, vtune) for band in range(4) for vtune in ("0.1", "1.0")]
NOMINAL = (1, "0.55")
UNITS = ("0", "1a", "1b")
COLUMNS = ["tank_p", "tank_n", "cs", "outp", "outn", "idd", "vvar_p", "vvar_n", "vtune_gate"] + [
    f"{kind}_{unit}" for unit in UNITS for kind in ("plate_p", "plate_n", "gate")]

MIN_SWING = 0.1
MIN_CROSSINGS = 20
TARGET_GHZ = (2.35, 2.55)
GAP_MHZ = -1000.0


def label(band, vtune):
    return f"band{band}_vt{vtune.replace('.', 'p')}"


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise WaveformError(f"SIGNOFF_VDD is {text!r}, not a supply voltage") from None
    if not 0 < vdd < 5:
        raise WaveformError(f"SIGNOFF_VDD is {vdd} V")
    return vdd


def measure(path, vdd):
    table = read_table(path, COLUMNS)
    time = table["time"]
    tank = table["tank_p"] - table["tank_n"]

    rising = crossings(time, tank, 0.0)
    swing = (tank.max() - tank.min()) / 2
    oscillates = swing > MIN_SWING and len(rising) >= MIN_CROSSINGS
    ghz = frequency(rising) / 1e9 if oscillates else math.nan

    output = table["outp"] - table["outn"]
    buffer_mv = (output.max() - output.min()) / 2 * 1e3

    current = time_mean(time, table["idd"])
    if current >= 0:
        # ngspice counts a source's current into its positive node, so a supply that delivers power reads negative
        raise WaveformError(f"{path}: mean idd is {current * 1e3:+.4g} mA, so the vdd source absorbs power")
    power_mw = -current * vdd * 1e3

    # gate to source and gate to drain of every tank device
    oxide = [table["tank_n"] - table["cs"], table["tank_n"] - table["tank_p"],
             table["tank_p"] - table["cs"], table["tank_p"] - table["tank_n"],
             table["vtune_gate"] - table["vvar_p"], table["vtune_gate"] - table["vvar_n"]]
    drain = [table["tank_p"] - table["cs"], table["tank_n"] - table["cs"]]
    for unit in UNITS:
        gate, plate_p, plate_n = (table[f"{kind}_{unit}"] for kind in ("gate", "plate_p", "plate_n"))
        oxide += [gate - plate_n, gate - plate_p]
        drain.append(plate_p - plate_n)

    return {
        "ghz": ghz,
        "buffer_mv": buffer_mv,
        "power_mw": power_mw,
        "oxide_v": max(np.abs(voltage).max() for voltage in oxide),
        "vds_v": max(np.abs(voltage).max() for voltage in drain),
    }


def tail_resonance_ghz(path):
    # the susceptance at cs turns from inductive to capacitive at the tail resonance
    table = read_table(path, ["y_real", "y_imag"])
    rising = crossings(table["time"], table["y_imag"], 0.0)
    if len(rising) != 1:
        raise WaveformError(f"{path}: the susceptance at cs changes from inductive to capacitive "
                            f"{len(rising)} times, not once")
    return rising[0] / 1e9


def overlap_mhz(ghz):
    pairs = []
    for band in range(3):
        bottom, top = ghz[(band, "0.1")], ghz[(band + 1, "1.0")]
        if math.isnan(bottom) or math.isnan(top):
            pairs.append((True, GAP_MHZ))
            continue
        low, high = sorted((bottom, top))
        pairs.append((low <= TARGET_GHZ[1] and high >= TARGET_GHZ[0], (top - bottom) * 1e3))
    counted = [value for counts, value in pairs if counts]
    return min(counted or [value for _, value in pairs])


def band_step_mhz(ghz):
    # every code switches in one unit more, so at equal vtune the frequency falls with the code
    steps = []
    for band in range(3):
        for vtune in ("0.1", "1.0"):
            upper, lower = ghz[(band, vtune)], ghz[(band + 1, vtune)]
            steps.append(GAP_MHZ if math.isnan(upper) or math.isnan(lower) else (upper - lower) * 1e3)
    return min(steps)


def figures(folder, vdd):
    settings = BAND_ENDS + [NOMINAL]
    results = {setting: measure(os.path.join(folder, f"tuning_band{setting[0]}_vt{setting[1]}.txt"), vdd)
               for setting in settings}
    ghz = {setting: result["ghz"] for setting, result in results.items()}
    running = [ghz[setting] for setting in BAND_ENDS if not math.isnan(ghz[setting])]

    found = {f"f_{label(*setting)}_ghz": ghz[setting] for setting in settings}
    tail_ghz = tail_resonance_ghz(os.path.join(folder, "tuning_cs_ac.txt"))
    found.update({
        "tail_resonance_ghz": tail_ghz,
        "tail_ratio": tail_ghz / (2 * ghz[NOMINAL]),
        "osc_points": len(running),
        "f_low_ghz": min(running, default=math.nan),
        "f_high_ghz": max(running, default=math.nan),
        "f_nominal_ghz": ghz[NOMINAL],
        "overlap_mhz": overlap_mhz(ghz),
        "band_step_mhz": band_step_mhz(ghz),
        "buffer_min_mv": min(result["buffer_mv"] for result in results.values()),
        "power_mw": max(result["power_mw"] for result in results.values()),
        "stress_oxide_v": max(result["oxide_v"] for result in results.values()),
        "stress_vds_v": max(result["vds_v"] for result in results.values()),
    })
    for setting, result in results.items():
        found[f"buffer_{label(*setting)}_mv"] = result["buffer_mv"]
        found[f"power_{label(*setting)}_mw"] = result["power_mw"]
    return found


def main(arguments):
    return report("tuning_figures", lambda folder: figures(folder, supply()), arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
