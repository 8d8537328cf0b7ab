import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import drift_figures  # noqa: E402
from figures import damage as damage_file, run_main  # noqa: E402

VDD = 1.2
CASES = {"band3_vt0.1": (0.8, 2.2e9), "band0_vt1.0": (0.6, 2.8e9)}
WAKE = 5e-9
STOP = 10.045e-6
EDGE = 50e-12
FILT = 0.40
CHANNEL = 0.85


def sine(time, amplitude, hz):
    return amplitude * np.sin(2 * np.pi * hz * time)


def write(path, columns):
    table = np.column_stack(list(columns.values()))
    np.savetxt(path, table, fmt="%.12e", header=" ".join(columns), comments="")


def write_steady(folder, case, scale=1.0, offset_hz=0.0):
    amplitude, hz = CASES[case]
    time = np.arange(0, 40e-9, 1 / (32 * hz))
    write(folder / f"steady_{case}.txt", {
        "time": time, "tank": sine(time, amplitude * scale, hz + offset_hz), "en": np.full_like(time, VDD),
        "filt": np.full_like(time, FILT), "vvar_p": np.full_like(time, CHANNEL),
        "vvar_n": np.full_like(time, CHANNEL)})


def write_drift(folder, case, middle_scale=1.0, middle_offset_hz=0.0, filt_creep=0.0, channel_creep=(0.0, 0.0),
                stop=STOP, dead=False):
    amplitude, hz = CASES[case]
    # 32 samples a cycle around 0.5 us and at the end, coarse elsewhere, as a long run would be written
    middle = WAKE + 500e-9
    time = np.unique(np.concatenate([np.arange(0, stop, 1e-9), np.arange(middle - 25e-9, middle + 5e-9, 1 / (32 * hz)),
                                     np.arange(stop - 25e-9, stop, 1 / (32 * hz))]))
    early = time < (middle + stop) / 2
    tank = np.where(early, sine(time, amplitude * middle_scale, hz + middle_offset_hz), sine(time, amplitude, hz))
    # a microvolt ring stands in for the dead tank before it starts
    ring = sine(time, 1e-6, hz)
    tank = np.where((time < WAKE + 100e-9) | dead, ring, tank)
    en = np.interp(time, [0, WAKE - EDGE / 2, WAKE + EDGE / 2], [0, 0, VDD])
    write(folder / f"drift_{case}.txt", {
        "time": time, "tank": tank, "en": en,
        "filt": FILT + np.where(early, -filt_creep, 0.0),
        "vvar_p": CHANNEL + np.where(early, -channel_creep[0], 0.0),
        "vvar_n": CHANNEL + np.where(early, -channel_creep[1], 0.0)})


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    for case in CASES:
        write_steady(folder, case)
        write_drift(folder, case)
    return folder


@pytest.fixture
def folder(tmp_path, nominal):
    for path in nominal.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    return tmp_path


def run(folder, capsys):
    return run_main(drift_figures.main, [str(folder)], capsys)


def measured(folder, capsys):
    code, figures = run(folder, capsys)
    assert code == 0, figures
    return figures


# known signals

def test_steady_tank_has_no_drift(folder, capsys):
    figures = measured(folder, capsys)
    assert figures["band3_vt0p1_amplitude_v"] == pytest.approx(0.8, rel=1e-3)
    assert figures["band0_vt1p0_freq_ghz"] == pytest.approx(2.8, rel=1e-5)
    assert figures["amplitude_drift_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["freq_drift_mhz"] == pytest.approx(0.0, abs=0.05)


def test_reference_off_the_end(folder, capsys):
    write_steady(folder, "band0_vt1.0", scale=1.02, offset_hz=-3e6)
    figures = measured(folder, capsys)
    assert figures["band0_vt1p0_reference_amplitude_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["band0_vt1p0_reference_freq_mhz"] == pytest.approx(3.0, abs=0.05)
    assert figures["band0_vt1p0_middle_amplitude_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["reference_amplitude_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["reference_freq_mhz"] == pytest.approx(3.0, abs=0.05)
    assert figures["amplitude_drift_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["freq_drift_mhz"] == pytest.approx(0.0, abs=0.05)


def test_half_microsecond_off_the_end(folder, capsys):
    write_drift(folder, "band3_vt0.1", middle_scale=0.95, middle_offset_hz=6e6)
    figures = measured(folder, capsys)
    assert figures["band3_vt0p1_middle_amplitude_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["band3_vt0p1_middle_freq_mhz"] == pytest.approx(6.0, abs=0.05)
    assert figures["band3_vt0p1_reference_amplitude_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["amplitude_drift_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["freq_drift_mhz"] == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("order", [("band3_vt0.1", "band0_vt1.0"), ("band0_vt1.0", "band3_vt0.1")])
def test_worst_case_either_order(folder, capsys, order):
    worst, other = order
    write_drift(folder, worst, middle_scale=0.97, middle_offset_hz=4e6)
    write_drift(folder, other, middle_scale=1.015, middle_offset_hz=-2.5e6)
    write_steady(folder, worst, scale=0.98, offset_hz=1.5e6)
    write_steady(folder, other, scale=1.01, offset_hz=-1e6)
    figures = measured(folder, capsys)
    assert figures["amplitude_drift_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["freq_drift_mhz"] == pytest.approx(4.0, abs=0.05)
    assert figures["reference_amplitude_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["reference_freq_mhz"] == pytest.approx(1.5, abs=0.05)


def test_bias_creep_keeps_its_sign(folder, capsys):
    write_drift(folder, "band0_vt1.0", filt_creep=0.5e-3, channel_creep=(-1e-3, 4e-3))
    figures = measured(folder, capsys)
    assert figures["band0_vt1p0_filt_creep_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["band0_vt1p0_channel_creep_mv"] == pytest.approx(4.0, abs=1e-3)


def test_dead_tank_is_not_measured(folder, capsys):
    write_drift(folder, "band3_vt0.1", dead=True)
    figures = measured(folder, capsys)
    assert math.isnan(figures["amplitude_drift_pct"])
    assert math.isnan(figures["freq_drift_mhz"])
    assert math.isnan(figures["reference_freq_mhz"])


# bad input

def test_short_run_fails(folder, capsys):
    write_drift(folder, "band3_vt0.1", stop=2e-6)
    code, message = run(folder, capsys)
    assert code == 1 and "before 10 us" in message


@pytest.mark.parametrize("file", ["drift_band0_vt1.0.txt", "steady_band3_vt0.1.txt"])
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "column"])
def test_bad_file_fails(folder, capsys, file, damage):
    damage_file(folder / file, damage, 300, 1)
    code, message = run(folder, capsys)
    assert code == 1 and file in message


def test_command_line(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "scripts/drift_figures.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "amplitude_drift_pct = " in done.stdout
