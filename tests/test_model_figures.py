import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_figures  # noqa: E402
from waveform import WaveformError  # noqa: E402

STEP = 5e-12


def write_reference(path, ghz=2.45, amplitude=0.8, rate=1.0e9, start=1e-3, span=40e-9, output=0.55):
    """A tank growing as a logistic envelope from start to amplitude at the given rate."""
    time = np.arange(0, span, STEP)
    envelope = amplitude / (1 + (amplitude / start - 1) * np.exp(-rate * time))
    phase = 2 * np.pi * ghz * 1e9 * time
    tank = envelope * np.sin(phase)
    buffer = output * np.tanh(5 * envelope / amplitude) * np.sin(phase)
    np.savetxt(path, np.column_stack([time, tank, buffer]), header="time tank output", comments="", fmt="%.9e")
    return envelope, time


def test_measure_reference(tmp_path):
    path = tmp_path / "reference.txt"
    write_reference(path, ghz=2.45, amplitude=0.8, rate=1.0e9)
    found = model_figures.measure_reference(path)
    assert found["frequency_hz"] == pytest.approx(2.45e9, rel=1e-4)
    assert found["amplitude_v"] == pytest.approx(0.8, rel=2e-3)
    assert found["output_v"] == pytest.approx(0.55, rel=2e-3)
    # a logistic rises from 10 to 90% in 2 ln(9) over its rate
    assert found["rise_s"] == pytest.approx(2 * math.log(9) / 1.0e9, abs=0.25e-9)


def test_measure_reference_rise_follows_rate(tmp_path):
    slow, fast = tmp_path / "slow.txt", tmp_path / "fast.txt"
    write_reference(slow, rate=0.5e9)
    write_reference(fast, rate=1.0e9)
    ratio = model_figures.measure_reference(slow)["rise_s"] / model_figures.measure_reference(fast)["rise_s"]
    assert ratio == pytest.approx(2.0, rel=0.1)


def test_measure_reference_refuses(tmp_path):
    path = tmp_path / "reference.txt"
    write_reference(path, span=25e-9)
    with pytest.raises(WaveformError, match="too short"):
        model_figures.measure_reference(path)
    write_reference(path, ghz=0.2)
    with pytest.raises(WaveformError, match="does not oscillate"):
        model_figures.measure_reference(path)
    write_reference(path, start=0.5)
    with pytest.raises(WaveformError, match="does not rise"):
        model_figures.measure_reference(path)
    with pytest.raises(WaveformError, match="cannot read"):
        model_figures.measure_reference(tmp_path / "missing.txt")


def test_powerdown_current(tmp_path):
    path = tmp_path / "powerdown.txt"
    time = np.linspace(0, 200e-9, 401)
    current = np.where(time < 100e-9, 5e-6, 20e-9)
    np.savetxt(path, np.column_stack([time, current]), header="time supply_current", comments="")
    assert model_figures.powerdown_current(path) == pytest.approx(20e-9, rel=1e-6)
    np.savetxt(path, np.column_stack([time, -current]), header="time supply_current", comments="")
    with pytest.raises(WaveformError, match="takes"):
        model_figures.powerdown_current(path)


def test_read_model_output():
    found = model_figures.read_model_output((CASES / "model_tb_output.txt").read_text(), "icarus")
    assert found["settings"][(1, 0.55)]["frequency_hz"] == pytest.approx(2.44e9)
    assert found["settings"][(3, 1.0)]["amplitude_v"] == pytest.approx(0.9)
    assert found["settings"][(2, 0.1)]["rise_s"] == pytest.approx(4.2e-9)
    # the worse of the two wake-ups
    assert found["startup_s"] == pytest.approx(145e-9)
    assert found["powerdown_a"] == pytest.approx(13.5e-9)


def test_read_model_output_refuses():
    text = (CASES / "model_tb_output.txt").read_text()
    with pytest.raises(WaveformError, match="line 5: garbled"):
        model_figures.read_model_output((CASES / "model_tb_garbled.txt").read_text(), "icarus")
    with pytest.raises(WaveformError, match="did not finish"):
        model_figures.read_model_output(text.replace("done", ""), "icarus")
    lines = text.splitlines()
    with pytest.raises(WaveformError, match="no result at band1_vt0p55"):
        model_figures.read_model_output("\n".join(lines[:4] + lines[5:]), "icarus")
    with pytest.raises(WaveformError, match="1 start-ups"):
        model_figures.read_model_output("\n".join(lines[:12] + lines[13:]), "icarus")
    with pytest.raises(WaveformError, match="does not run at band0_vt0p1"):
        model_figures.read_model_output(text.replace("setting 0 0.100 2.400000000e+09", "setting 0 0.100 0.0"),
                                        "icarus")
    with pytest.raises(WaveformError, match="unknown mode"):
        model_figures.read_model_output(text + "error: unknown mode x\n", "icarus")


def test_worst_error_pct_in_both_orders():
    transistor = {"a": 100.0, "b": 200.0}
    assert model_figures.worst_error_pct({"a": 101.0, "b": 196.0}, transistor) == pytest.approx(2.0)
    assert model_figures.worst_error_pct({"a": 97.0, "b": 202.0}, transistor) == pytest.approx(3.0)
    with pytest.raises(WaveformError, match="different settings"):
        model_figures.worst_error_pct({"a": 100.0}, transistor)


def test_band_ends_ghz():
    frequencies = {(code, tune): (2.4 - 0.1 * code + 0.2 * tune) * 1e9 for code in range(4) for tune in (0.1, 1.0)}
    ends = model_figures.band_ends_ghz(frequencies)
    assert ends[(2, "0.1")] == pytest.approx(2.22)
    assert ends[(0, "1.0")] == pytest.approx(2.6)
    del frequencies[(3, 1.0)]
    with pytest.raises(WaveformError, match="band3_vt1p0"):
        model_figures.band_ends_ghz(frequencies)
