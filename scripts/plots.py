#!/usr/bin/env python3
import argparse
import glob
import os
import re
import sys

import numpy as np

from tuning_figures import supply
from waveform import WaveformError, crossings, frequency, half_cycle_peaks, read_table, time_mean

SWEEP_FILE = re.compile(r"sweep_band(\d)_vt([0-9.]+)\.txt$")
BANDS = 4
MIN_SWING = 0.1
MIN_CROSSINGS = 10
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")

STARTUP_FILE = "startup_fresh_band3_vt0.1.txt"
STEADY_FILE = "steady_band3_vt0.1.txt"
SETTLED_WINDOW = 15e-9
STARTUP_COLUMNS = ["tank", "en", "filt", "fc"]


def sweep_point(path):
    """Tank frequency in GHz of one sweep file, nan where the tank does not oscillate."""
    table = read_table(path, ["tank"])
    tank = table["tank"]
    rising = crossings(table["time"], tank, 0.0)
    if (tank.max() - tank.min()) / 2 < MIN_SWING or len(rising) < MIN_CROSSINGS:
        return float("nan")
    return frequency(rising) / 1e9


def sweep_setting(path, vdd):
    """Frequency in GHz, buffer swing in mV peak differential and power in mW of one sweep file."""
    table = read_table(path, ["tank", "buffer", "idd"])
    ghz = sweep_point(path)
    current = time_mean(table["time"], table["idd"])
    if current >= 0:
        # a supply that delivers power reads negative in ngspice
        raise WaveformError(f"{path}: mean idd is {current * 1e3:+.4g} mA, so the vdd source absorbs power")
    buffer = table["buffer"]
    return {"ghz": ghz, "buffer_mv": (buffer.max() - buffer.min()) / 2 * 1e3, "power_mw": -current * vdd * 1e3}


def sweep_files(folder):
    """{band: [(vtune, its text in the name, path), ...] in vtune order} of one corner's run folder."""
    files = {}
    for path in glob.glob(os.path.join(folder, "sweep_band*_vt*.txt")):
        match = SWEEP_FILE.search(os.path.basename(path))
        if match:
            files.setdefault(int(match[1]), []).append((float(match[2]), match[2], path))
    missing = [band for band in range(BANDS) if len(files.get(band, [])) < 2]
    if missing:
        raise WaveformError(f"{folder}: band {', '.join(map(str, missing))} has fewer than two sweep files")
    grid = {band: sorted(entries) for band, entries in sorted(files.items())}
    tunings = set(text for entries in grid.values() for _, text, _ in entries)
    for band, entries in grid.items():
        if lacking := sorted(tunings - {text for _, text, _ in entries}):
            raise WaveformError(f"{folder}: band {band} has no sweep file at vtune {', '.join(lacking)} V")
    return grid


def sweep_curves(folder):
    """{band: (vtune array, GHz array)} from every sweep file in one corner's run folder."""
    return {band: (np.array([vtune for vtune, _, _ in entries]),
                   np.array([sweep_point(path) for _, _, path in entries]))
            for band, entries in sweep_files(folder).items()}


def corner_folders(root):
    """{corner: run folder} under a sweep's output, corners from the folder names."""
    folders = {}
    for folder in sorted(glob.glob(os.path.join(root, "*"))):
        if glob.glob(os.path.join(folder, "sweep_band*_vt*.txt")):
            folders[os.path.basename(folder)] = folder
    if not folders:
        raise WaveformError(f"no sweep run folder under {root}")
    return folders


def envelope(time, tank):
    """(time, peak |tank|) of every half cycle."""
    times, peaks = half_cycle_peaks(time, tank)
    if len(peaks) < 2:
        raise WaveformError("the tank makes fewer than two half cycles")
    return times, peaks


def startup_traces(folder):
    """The wake-up's table, its envelope and the final amplitude from the steady reference run."""
    table = read_table(os.path.join(folder, STARTUP_FILE), STARTUP_COLUMNS)
    times, peaks = envelope(table["time"], table["tank"])
    steady = read_table(os.path.join(folder, STEADY_FILE), ["tank"])
    steady_times, steady_peaks = envelope(steady["time"], steady["tank"])
    settled = steady_peaks[steady_times >= steady["time"][-1] - SETTLED_WINDOW]
    if not len(settled):
        raise WaveformError(f"{STEADY_FILE} has no half cycle in its last {SETTLED_WINDOW * 1e9:g} ns")
    return table, times, peaks, float(np.mean(settled))


def sweep_figures(folder, vdd):
    found = {}
    settings = []
    for band, entries in sweep_files(folder).items():
        for _, text, path in entries:
            setting = sweep_setting(path, vdd)
            if np.isnan(setting["ghz"]):
                raise WaveformError(f"{folder}: band {band} at vtune {text} V does not oscillate")
            found[f"f_band{band}_vt{text.replace('.', 'p')}_ghz"] = setting["ghz"]
            settings.append(setting)
    found["f_low_ghz"] = min(setting["ghz"] for setting in settings)
    found["f_high_ghz"] = max(setting["ghz"] for setting in settings)
    found["buffer_min_mv"] = min(setting["buffer_mv"] for setting in settings)
    found["buffer_max_mv"] = max(setting["buffer_mv"] for setting in settings)
    found["power_min_mw"] = min(setting["power_mw"] for setting in settings)
    found["power_max_mw"] = max(setting["power_mw"] for setting in settings)
    return found


def draw_tuning(root, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folders = corner_folders(root)
    corners = [corner for corner in CORNER_ORDER if corner in folders] + sorted(set(folders) - set(CORNER_ORDER))
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for corner in corners:
        for band, (vtunes, ghz) in sweep_curves(folders[corner]).items():
            axes.plot(vtunes, ghz, styles.get(corner, "-."), color=f"C{band}", marker="o", markersize=3,
                      label=f"band {band}" if corner == corners[0] else None)
    for corner in corners:
        axes.plot([], [], styles.get(corner, "-."), color="grey", label=corner)
    axes.axhspan(2.35, 2.55, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("tank frequency (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def draw_startup(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table, times, peaks, final = startup_traces(folder)
    time_ns = table["time"] * 1e9
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.plot(times * 1e9, peaks, color="C0")
    for level in (0.9, 1.1):
        upper.axhline(level * final, color="0.5", linewidth=0.5)
    upper.set_ylabel("tank envelope (V)")
    upper.grid(True, linewidth=0.3)
    lower.plot(time_ns, table["en"], color="C1", label="en")
    lower.plot(time_ns, table["fc"], color="C2", label="fc (fast charge)")
    lower.plot(time_ns, table["filt"], color="C3", label="filt")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("voltage (V)")
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("figures", help="print the sweep's frequencies from one run folder")
    figures.add_argument("folder", nargs="?")
    single = commands.add_parser("frequency", help="print the tank frequency of one file in the run folder")
    single.add_argument("file")
    single.add_argument("folder", nargs="?")
    draw = commands.add_parser("draw", help="write the tuning and start-up plots")
    draw.add_argument("--sweep", required=True, help="the sweep bench's folder of corner run folders")
    draw.add_argument("--startup", required=True, help="the startup bench's run folder at tt")
    draw.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)

    try:
        if options.command in ("figures", "frequency"):
            folder = options.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise WaveformError("give a run folder or set SIGNOFF_DIR")
            if options.command == "figures":
                found = sweep_figures(folder, supply())
            else:
                ghz = sweep_point(os.path.join(folder, options.file))
                if np.isnan(ghz):
                    raise WaveformError(f"{options.file}: the tank does not oscillate")
                found = {"f_ghz": ghz}
            for name, value in found.items():
                print(f"{name} = {value:.6g}")
        else:
            draw_tuning(options.sweep, os.path.join(options.out, "huitone_tuning.png"))
            draw_startup(options.startup, os.path.join(options.out, "huitone_startup.png"))
    except WaveformError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
