import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402
from figures import damage, run_main  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.2
STEP = 8e-12
SAMPLES = 1001
TUNINGS = ("0.1", "0.55", "1.0")


def ghz_of(band, vtune):
    return 2.70 - 0.12 * band + 0.15 * float(vtune)


def write_sweep(path, ghz, tank=0.9, buffer=0.6, current=7.0e-3):
    time = 8e-9 + STEP * np.arange(SAMPLES)
    wave = np.sin(2 * np.pi * ghz * 1e9 * time + 0.3)
    rows = np.column_stack([time, tank * wave, buffer * wave, np.full_like(time, -current)])
    np.savetxt(path, rows, header="time tank buffer idd", comments="")


def sweep_folder(folder, changes=None):
    changes = changes or {}
    folder.mkdir(parents=True, exist_ok=True)
    for band in range(4):
        for vtune in TUNINGS:
            write_sweep(folder / f"sweep_band{band}_vt{vtune}.txt", changes.get((band, vtune), ghz_of(band, vtune)))
    return folder


def test_sweep_point_reads_the_frequency(tmp_path):
    write_sweep(tmp_path / "one.txt", 2.437)
    assert plots.sweep_point(tmp_path / "one.txt") == pytest.approx(2.437, rel=1e-4)


def test_sweep_point_is_nan_for_a_dead_tank(tmp_path):
    write_sweep(tmp_path / "dead.txt", 2.4, tank=0.01)
    assert math.isnan(plots.sweep_point(tmp_path / "dead.txt"))


def test_sweep_figures_per_setting_and_extremes(tmp_path):
    found = plots.sweep_figures(sweep_folder(tmp_path / "tt"), VDD)
    assert found["f_band0_vt1p0_ghz"] == pytest.approx(ghz_of(0, "1.0"), rel=1e-4)
    assert found["f_band3_vt0p1_ghz"] == pytest.approx(ghz_of(3, "0.1"), rel=1e-4)
    assert found["f_low_ghz"] == pytest.approx(ghz_of(3, "0.1"), rel=1e-4)
    assert found["f_high_ghz"] == pytest.approx(ghz_of(0, "1.0"), rel=1e-4)
    assert found["buffer_min_mv"] == pytest.approx(600, rel=1e-3)
    assert found["power_max_mw"] == pytest.approx(7.0 * VDD, rel=1e-6)


@pytest.mark.parametrize("low, high", [((1, "0.55"), (2, "0.55")), ((2, "0.55"), (1, "0.55"))])
def test_sweep_extremes_in_both_orders(tmp_path, low, high):
    folder = sweep_folder(tmp_path / "tt", {low: 2.0, high: 3.0})
    found = plots.sweep_figures(folder, VDD)
    assert found["f_low_ghz"] == pytest.approx(2.0, rel=1e-4)
    assert found["f_high_ghz"] == pytest.approx(3.0, rel=1e-4)


def test_sweep_curves_are_in_vtune_order(tmp_path):
    curves = plots.sweep_curves(sweep_folder(tmp_path / "tt"))
    vtunes, ghz = curves[2]
    assert list(vtunes) == [0.1, 0.55, 1.0]
    assert ghz[0] < ghz[1] < ghz[2]


def test_power_from_a_supply_that_absorbs_fails(tmp_path):
    write_sweep(tmp_path / "one.txt", 2.4, current=-7e-3)
    with pytest.raises(WaveformError, match="absorbs"):
        plots.sweep_setting(tmp_path / "one.txt", VDD)


def test_dead_setting_fails_the_figures(tmp_path):
    folder = sweep_folder(tmp_path / "tt")
    write_sweep(folder / "sweep_band1_vt0.55.txt", 2.5, tank=0.01)
    with pytest.raises(WaveformError, match="band 1 at vtune 0.55"):
        plots.sweep_figures(folder, VDD)


def test_band_without_files_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    for vtune in TUNINGS:
        write_sweep(folder / f"sweep_band0_vt{vtune}.txt", 2.5)
    with pytest.raises(WaveformError, match="band 1, 2, 3"):
        plots.sweep_files(folder)


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "column"])
def test_damaged_sweep_file_fails(tmp_path, kind):
    folder = sweep_folder(tmp_path / "tt")
    damage(folder / "sweep_band2_vt0.55.txt", kind, 40, 1)
    with pytest.raises(WaveformError):
        plots.sweep_figures(folder, VDD)


def test_corner_folders_by_name(tmp_path):
    sweep_folder(tmp_path / "ss_cold")
    sweep_folder(tmp_path / "tt")
    (tmp_path / "empty").mkdir()
    assert sorted(plots.corner_folders(tmp_path)) == ["ss_cold", "tt"]
    with pytest.raises(WaveformError, match="no sweep run folder"):
        plots.corner_folders(tmp_path / "empty")


def test_envelope_follows_a_growing_tank():
    time = np.arange(0, 40e-9, 5e-12)
    amplitude = 0.8 * (1 - np.exp(-time / 5e-9)) + 1e-3
    times, peaks = plots.envelope(time, amplitude * np.sin(2 * np.pi * 2.4e9 * time))
    assert peaks[-1] == pytest.approx(amplitude[-1], rel=2e-3)
    middle = np.argmin(np.abs(times - 5e-9))
    assert peaks[middle] == pytest.approx(0.8 * (1 - math.exp(-times[middle] / 5e-9)) + 1e-3, rel=0.02)
    assert np.all(np.diff(peaks) > -1e-3)


def test_envelope_of_a_flat_line_fails():
    time = np.arange(0, 1e-9, 5e-12)
    with pytest.raises(WaveformError, match="fewer than two half cycles"):
        plots.envelope(time, np.full_like(time, 0.1))


def test_frequency_command_prints_one_figure(tmp_path, capsys):
    write_sweep(tmp_path / "pushing_tank.txt", 2.471)
    code, figures = run_main(plots.main, ["frequency", "pushing_tank.txt", str(tmp_path)], capsys)
    assert code == 0
    assert figures == {"f_ghz": pytest.approx(2.471, rel=1e-4)}


def test_frequency_command_fails_on_a_dead_tank(tmp_path, capsys):
    write_sweep(tmp_path / "pushing_tank.txt", 2.471, tank=0.01)
    code, message = run_main(plots.main, ["frequency", "pushing_tank.txt", str(tmp_path)], capsys)
    assert code == 1
    assert "does not oscillate" in message


def test_figures_command_prints_every_setting(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code, figures = run_main(plots.main, ["figures", str(sweep_folder(tmp_path / "tt"))], capsys)
    assert code == 0
    assert len([name for name in figures if name.startswith("f_band")]) == 12
    assert figures["f_band1_vt0p55_ghz"] == pytest.approx(ghz_of(1, "0.55"), rel=1e-4)


def test_figures_command_needs_a_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code, message = run_main(plots.main, ["figures", str(sweep_folder(tmp_path / "tt"))], capsys)
    assert code == 1
    assert "SIGNOFF_VDD" in message


def write_startup(folder, final=0.56):
    time = np.arange(0, 300e-9, 10e-12)
    amplitude = final * (1 - np.exp(-time / 20e-9)) + 1e-3
    wave = amplitude * np.sin(2 * np.pi * 2.1e9 * time)
    rows = np.column_stack([time, wave, np.full_like(time, VDD), np.full_like(time, 0.4), np.full_like(time, 0.4)])
    np.savetxt(folder / plots.STARTUP_FILE, rows, header="time tank en filt fc", comments="")
    steady = np.arange(0, 40e-9, 10e-12)
    growing = final * np.minimum(1, np.exp((steady - 20e-9) / 2e-9))
    rows = np.column_stack([steady, growing * np.sin(2 * np.pi * 2.1e9 * steady)])
    np.savetxt(folder / plots.STEADY_FILE, rows, header="time tank", comments="")


def test_startup_traces_take_the_final_amplitude_from_the_steady_run(tmp_path):
    write_startup(tmp_path, final=0.56)
    _, times, peaks, final = plots.startup_traces(tmp_path)
    assert final == pytest.approx(0.56, rel=2e-3)
    assert peaks[0] < 0.1 * final


def test_startup_traces_without_the_steady_run_fail(tmp_path):
    write_startup(tmp_path)
    (tmp_path / plots.STEADY_FILE).unlink()
    with pytest.raises(WaveformError):
        plots.startup_traces(tmp_path)
