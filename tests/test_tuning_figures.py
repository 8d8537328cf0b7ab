import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import tuning_figures  # noqa: E402
from figures import run_main  # noqa: E402

SETTINGS = [(band, vtune) for band in range(4) for vtune in ("0.1", "1.0")] + [(1, "0.55")]
GHZ = {
    (0, "0.1"): 2.62, (0, "1.0"): 2.80,
    (1, "0.1"): 2.50, (1, "1.0"): 2.66,
    (2, "0.1"): 2.40, (2, "1.0"): 2.54,
    (3, "0.1"): 2.30, (3, "1.0"): 2.43,
    (1, "0.55"): 2.58,
}
FIRST, LAST = SETTINGS[0], SETTINGS[-1]
VDD = 1.2
STEP = 10e-12
SAMPLES = 2001


def name(setting):
    return f"tuning_band{setting[0]}_vt{setting[1]}.txt"


def write_setting(folder, setting, ghz=None, tank=0.5, buffer=0.6, current=7.5e-3, spikes=()):
    band, vtune = setting
    ghz = GHZ[setting] if ghz is None else ghz
    time = 20e-9 + STEP * np.arange(SAMPLES)
    wave = np.sin(2 * np.pi * ghz * 1e9 * time + 0.4)
    columns = {
        "time": time,
        "tank_p": VDD + tank / 2 * wave,
        "tank_n": VDD - tank / 2 * wave,
        "cs": np.full_like(time, 0.45),
        "outp": 0.9 + buffer / 2 * wave,
        "outn": 0.9 - buffer / 2 * wave,
        "idd": -current * (1 + 0.1 * np.sin(4 * np.pi * ghz * 1e9 * time)),
        "vvar_p": 0.9 + 0.1 * wave,
        "vvar_n": 0.9 - 0.1 * wave,
        "vtune_gate": np.full_like(time, float(vtune)),
    }
    for unit, on in (("0", band & 1), ("1a", band & 2), ("1b", band & 2)):
        if on:
            columns[f"plate_p_{unit}"] = 0.01 * wave
            columns[f"plate_n_{unit}"] = -0.01 * wave
            columns[f"gate_{unit}"] = np.full_like(time, VDD)
        else:
            columns[f"plate_p_{unit}"] = 0.6 + 0.2 * wave
            columns[f"plate_n_{unit}"] = 0.6 - 0.2 * wave
            columns[f"gate_{unit}"] = np.zeros_like(time)
    for column, index, value in spikes:
        columns[column][index] = value
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / name(setting), table, fmt="%.9e", header=" ".join(columns), comments="")


def write_tail(folder, resonance_ghz=5.0, sign=1):
    # a parallel tank of 0.37 pF with 25 mS across it, as the .ac of cs reads it
    frequency = np.linspace(2e9, 10e9, 801)
    omega = 2 * np.pi * frequency
    capacitance = 0.37e-12
    inductance = 1 / ((2 * np.pi * resonance_ghz * 1e9) ** 2 * capacitance)
    susceptance = sign * (omega * capacitance - 1 / (omega * inductance))
    table = np.column_stack([frequency, np.full_like(frequency, 25e-3), susceptance])
    np.savetxt(folder / "tuning_cs_ac.txt", table, fmt="%.9e", header="frequency y_real y_imag", comments="")


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    for setting in SETTINGS:
        write_setting(folder, setting)
    write_tail(folder)
    return folder


@pytest.fixture
def write_all(nominal):
    def write(folder, changes=None):
        changes = changes or {}
        for setting in SETTINGS:
            if setting in changes:
                write_setting(folder, setting, **changes[setting])
            else:
                shutil.copy(nominal / name(setting), folder)
        shutil.copy(nominal / "tuning_cs_ac.txt", folder)
        return folder
    return write


def run(folder, capsys, monkeypatch, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return run_main(tuning_figures.main, [str(folder)], capsys)


def measured(folder, capsys, monkeypatch, vdd=VDD):
    code, figures = run(folder, capsys, monkeypatch, vdd)
    assert code == 0, figures
    return figures


# frequencies

def test_frequencies_of_known_sines(tmp_path, capsys, monkeypatch, write_all):
    figures = measured(write_all(tmp_path), capsys, monkeypatch)
    for (band, vtune), ghz in GHZ.items():
        assert figures[f"f_band{band}_vt{vtune.replace('.', 'p')}_ghz"] == pytest.approx(ghz, rel=1e-5)
    assert figures["osc_points"] == 8
    assert figures["f_low_ghz"] == pytest.approx(2.30, rel=1e-5)
    assert figures["f_high_ghz"] == pytest.approx(2.80, rel=1e-5)
    assert figures["f_nominal_ghz"] == pytest.approx(2.58, rel=1e-5)


def test_half_rate_tank_reads_half(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {LAST: {"ghz": 1.29}})
    assert measured(tmp_path, capsys, monkeypatch)["f_nominal_ghz"] == pytest.approx(1.29, rel=1e-5)


def test_small_swing_does_not_oscillate(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {(3, "0.1"): {"tank": 0.099}, (0, "1.0"): {"tank": 0.101}})
    figures = measured(tmp_path, capsys, monkeypatch)
    assert math.isnan(figures["f_band3_vt0p1_ghz"])
    assert figures["f_band0_vt1p0_ghz"] == pytest.approx(2.80, rel=1e-5)
    assert figures["osc_points"] == 7
    assert figures["f_low_ghz"] == pytest.approx(2.40, rel=1e-5)


def test_few_crossings_do_not_oscillate(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {(0, "1.0"): {"ghz": 0.5}})
    figures = measured(tmp_path, capsys, monkeypatch)
    assert math.isnan(figures["f_band0_vt1p0_ghz"])
    assert figures["f_high_ghz"] == pytest.approx(2.66, rel=1e-5)


def test_nothing_oscillates(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {setting: {"tank": 0.0} for setting in SETTINGS})
    figures = measured(tmp_path, capsys, monkeypatch)
    assert figures["osc_points"] == 0
    for key in ("f_low_ghz", "f_high_ghz", "f_nominal_ghz"):
        assert math.isnan(figures[key])
    assert figures["overlap_mhz"] == -1000


# band overlap

def test_overlap_counts_pairs_in_the_target_range(tmp_path, capsys, monkeypatch, write_all):
    # the pair of bands 0 and 1 lies above 2.55 GHz, so its smaller overlap is not counted
    write_all(tmp_path, {(1, "1.0"): {"ghz": 2.64}})
    assert measured(tmp_path, capsys, monkeypatch)["overlap_mhz"] == pytest.approx(30, abs=0.1)


def test_gap_is_negative(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {(3, "1.0"): {"ghz": 2.38}})
    assert measured(tmp_path, capsys, monkeypatch)["overlap_mhz"] == pytest.approx(-20, abs=0.1)


def test_gap_outside_the_target_range_is_not_counted(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {(1, "1.0"): {"ghz": 2.57}})
    assert measured(tmp_path, capsys, monkeypatch)["overlap_mhz"] == pytest.approx(30, abs=0.1)


def test_no_pair_in_range_takes_the_smallest(tmp_path, capsys, monkeypatch, write_all):
    shifted = {setting: {"ghz": ghz + 1.0} for setting, ghz in GHZ.items()}
    assert measured(write_all(tmp_path, shifted), capsys, monkeypatch)["overlap_mhz"] == pytest.approx(30, abs=0.1)


def test_dead_band_end_is_a_gap(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {(1, "0.1"): {"tank": 0.0}})
    assert measured(tmp_path, capsys, monkeypatch)["overlap_mhz"] == -1000


# band order

def test_band_step_of_known_sines(tmp_path, capsys, monkeypatch, write_all):
    assert measured(write_all(tmp_path), capsys, monkeypatch)["band_step_mhz"] == pytest.approx(100, abs=0.1)


def test_codes_out_of_order_read_negative(tmp_path, capsys, monkeypatch, write_all):
    # codes 1 and 2 trade their frequencies at vtune 0.1 V
    write_all(tmp_path, {(1, "0.1"): {"ghz": 2.40}, (2, "0.1"): {"ghz": 2.50}})
    assert measured(tmp_path, capsys, monkeypatch)["band_step_mhz"] == pytest.approx(-100, abs=0.1)


@pytest.mark.parametrize("small", ["first", "last"])
def test_band_step_smallest_either_order(tmp_path, capsys, monkeypatch, write_all, small):
    # 40 MHz between the first two codes and 50 MHz between the last two, or the other way round
    if small == "first":
        changes = {(0, "1.0"): {"ghz": 2.70}, (3, "0.1"): {"ghz": 2.35}}
    else:
        changes = {(0, "1.0"): {"ghz": 2.71}, (3, "0.1"): {"ghz": 2.36}}
    figures = measured(write_all(tmp_path, changes), capsys, monkeypatch)
    assert figures["band_step_mhz"] == pytest.approx(40, abs=0.1)


def test_dead_setting_breaks_the_order(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {(2, "1.0"): {"tank": 0.0}})
    assert measured(tmp_path, capsys, monkeypatch)["band_step_mhz"] == -1000


# buffer, power, stress

@pytest.mark.parametrize("low", [FIRST, LAST])
def test_buffer_minimum_either_order(tmp_path, capsys, monkeypatch, write_all, low):
    high = LAST if low == FIRST else FIRST
    write_all(tmp_path, {low: {"buffer": 0.42}, high: {"buffer": 0.48}})
    figures = measured(tmp_path, capsys, monkeypatch)
    assert figures["buffer_min_mv"] == pytest.approx(420, rel=2e-3)
    assert figures["buffer_band1_vt0p55_mv"] == pytest.approx(420 if low == LAST else 480, rel=2e-3)


@pytest.mark.parametrize("high", [FIRST, LAST])
def test_power_maximum_either_order(tmp_path, capsys, monkeypatch, write_all, high):
    low = LAST if high == FIRST else FIRST
    write_all(tmp_path, {high: {"current": 9e-3}, low: {"current": 8e-3}})
    assert measured(tmp_path, capsys, monkeypatch)["power_mw"] == pytest.approx(9e-3 * VDD * 1e3, rel=1e-3)


def test_power_follows_the_corner_supply(tmp_path, capsys, monkeypatch, write_all):
    figures = measured(write_all(tmp_path), capsys, monkeypatch, vdd=1.32)
    assert figures["power_mw"] == pytest.approx(7.5e-3 * 1.32 * 1e3, rel=1e-3)


def test_supply_that_absorbs_power_fails(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {LAST: {"current": -7.5e-3}})
    code, message = run(tmp_path, capsys, monkeypatch)
    assert code == 1 and "absorbs power" in message


@pytest.mark.parametrize("vdd", ["", "1.2V", "nan"])
def test_bad_supply_fails(tmp_path, capsys, monkeypatch, write_all, vdd):
    code, message = run(write_all(tmp_path), capsys, monkeypatch, vdd=vdd)
    assert code == 1 and "SIGNOFF_VDD" in message


def test_supply_unset_fails(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert tuning_figures.main([str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_stress_from_the_sine_tanks(tmp_path, capsys, monkeypatch, write_all):
    figures = measured(write_all(tmp_path), capsys, monkeypatch)
    # an on switch holds its gate at vdd over plates near ground, and the pair drains peak at vdd + 0.25 V
    assert figures["stress_oxide_v"] == pytest.approx(VDD + 0.01, abs=2e-3)
    assert figures["stress_vds_v"] == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("order", [(FIRST, LAST), (LAST, FIRST)])
def test_stress_maximum_either_order(tmp_path, capsys, monkeypatch, write_all, order):
    worst, other = order
    write_all(tmp_path, {
        worst: {"spikes": [("gate_1b", 900, 1.9), ("plate_p_1b", 900, 0.0), ("plate_n_1b", 900, 0.0),
                           ("plate_p_0", 300, 1.6), ("plate_n_0", 300, 0.0)]},
        other: {"spikes": [("vvar_p", 500, float(other[1]) + 1.8),
                           ("gate_1a", 700, 0.75), ("plate_p_1a", 700, 0.0), ("plate_n_1a", 700, 1.5)]},
    })
    figures = measured(tmp_path, capsys, monkeypatch)
    assert figures["stress_oxide_v"] == pytest.approx(1.9, abs=1e-6)
    assert figures["stress_vds_v"] == pytest.approx(1.6, abs=1e-6)


def test_pair_stress_uses_the_tail_node(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path, {(2, "1.0"): {"spikes": [("cs", 1000, -0.4)]}})
    figures = measured(tmp_path, capsys, monkeypatch)
    index_time = 20e-9 + 1000 * STEP
    wave = np.sin(2 * np.pi * GHZ[(2, "1.0")] * 1e9 * index_time + 0.4)
    expected = VDD + 0.25 * abs(wave) + 0.4
    assert figures["stress_vds_v"] == pytest.approx(expected, abs=1e-6)
    assert figures["stress_oxide_v"] == pytest.approx(expected, abs=1e-6)


# tail resonance

def test_tail_resonance_of_a_known_tank(tmp_path, capsys, monkeypatch, write_all):
    figures = measured(write_all(tmp_path), capsys, monkeypatch)
    assert figures["tail_resonance_ghz"] == pytest.approx(5.0, abs=0.005)
    assert figures["tail_ratio"] == pytest.approx(5.0 / (2 * 2.58), abs=0.002)


@pytest.mark.parametrize("resonance", [4.2, 6.1])
def test_tail_ratio_follows_the_resonance(tmp_path, capsys, monkeypatch, write_all, resonance):
    write_all(tmp_path)
    write_tail(tmp_path, resonance)
    figures = measured(tmp_path, capsys, monkeypatch)
    assert figures["tail_ratio"] == pytest.approx(resonance / 5.16, abs=0.002)


def test_tail_susceptance_of_wrong_sign_fails(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path)
    write_tail(tmp_path, sign=-1)
    code, message = run(tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "tuning_cs_ac.txt" in message


def test_tail_resonance_out_of_the_sweep_fails(tmp_path, capsys, monkeypatch, write_all):
    write_all(tmp_path)
    write_tail(tmp_path, 12.0)
    code, message = run(tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "0 times" in message


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bad_tail_file_fails(tmp_path, capsys, monkeypatch, write_all, damage):
    write_all(tmp_path)
    path = tmp_path / "tuning_cs_ac.txt"
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 2)
        path.write_text("\n".join(lines) + "\n")
    code, message = run(tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "tuning_cs_ac.txt" in message


# bad input

@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "column", "short"])
def test_bad_file_fails(tmp_path, capsys, monkeypatch, write_all, damage):
    write_all(tmp_path)
    path = tmp_path / name((2, "0.1"))
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        lines[500] = lines[500].replace("e", "x", 3)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "column":
        header = lines[0].split()
        header[header.index("gate_1a")] = "gate_2"
        path.write_text("\n".join([" ".join(header)] + lines[1:]) + "\n")
    else:
        lines[1000] = " ".join(lines[1000].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    code, message = run(tmp_path, capsys, monkeypatch)
    assert code == 1
    assert name((2, "0.1")) in message


def test_command_line(tmp_path, write_all):
    write_all(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, "scripts/tuning_figures.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["overlap_mhz"]) == pytest.approx(30, abs=0.1)
    assert len(figures) == len(done.stdout.splitlines())


def test_folder_unset_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert tuning_figures.main([]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_DIR" in captured.err and not captured.out
