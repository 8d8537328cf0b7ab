import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from waveform import WaveformError, crossings, frequency, half_cycle_peaks, read_table, time_mean  # noqa: E402


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sine(ghz, amplitude=1.0, step=5e-12, stop=20e-9, phase=0.3):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * ghz * 1e9 * time + phase)


# reading

def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path / "table.txt", ["time", "v(tank_p)", "idd"], [[0, 1, -2], [1e-9, 3, -4]])
    table = read_table(path, ["idd", "tank_p"])
    assert list(table["time"]) == [0, 1e-9]
    assert list(table["tank_p"]) == [1, 3]
    assert list(table["idd"]) == [-2, -4]


def test_first_column_is_time_whatever_its_name(tmp_path):
    path = write(tmp_path / "table.txt", ["TIME", "tank"], [[0, 1], [2e-9, 3]])
    assert list(read_table(path, ["tank"])["time"]) == [0, 2e-9]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("time tank\n0 1\n1e-9 2 3\n", "line 3 is garbled"),
    ("time tank\n\n0 1\n1e-9 x\n", "line 4 is garbled"),
    ("time tank\n0 1 5\n1e-9 2 6\n", "3 values a line under 2 names"),
    ("time tank\n0 1\n1e-9 nan\n", "not finite"),
    ("time tank\n1e-9 1\n0 2\n", "backwards"),
    ("time tank\n0 1\n", "1 samples"),
    ("time tank tank\n0 1 1\n1e-9 2 2\n", "twice"),
    ("time other\n0 1\n1e-9 2\n", "no column tank"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_table(path, ["tank"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(tmp_path / "absent.txt", ["tank"])


# crossings

def test_crossings_interpolate_on_the_asked_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25, "rising") == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, "falling") == pytest.approx([1.75, 3.75])


def test_frequency_of_a_sine():
    time, signal = sine(2.45)
    assert frequency(crossings(time, signal, 0.0)) == pytest.approx(2.45e9, rel=1e-5)
    time, signal = sine(1.225)
    assert frequency(crossings(time, signal, 0.0)) == pytest.approx(1.225e9, rel=1e-5)


def test_frequency_needs_two_crossings():
    assert np.isnan(frequency(np.array([1e-9])))


# envelope

def test_half_cycle_peaks_of_a_sine():
    time, signal = sine(2.4, amplitude=0.7, step=2e-12)
    peak_times, peaks = half_cycle_peaks(time, signal)
    assert len(peaks) == pytest.approx(2 * 2.4 * 20, abs=2)
    assert peaks == pytest.approx(0.7, rel=1e-3)
    assert np.diff(peak_times) == pytest.approx(1 / 4.8e9, rel=0.02)


def test_half_cycle_peaks_between_coarse_samples():
    # eight samples a cycle, half a step off the peaks, where the largest sample alone reads 7.6% low
    step = 1 / (2.4e9 * 8)
    time = np.arange(400) * step + step / 2
    peak_times, peaks = half_cycle_peaks(time, 0.8 * np.sin(2 * np.pi * 2.4e9 * time))
    assert peaks == pytest.approx(0.8, rel=0.01)
    assert peak_times[1:] - peak_times[:-1] == pytest.approx(step * 4, rel=0.01)


def test_half_cycle_peaks_skip_partial_half_cycles():
    time = np.arange(9.0)
    signal = np.array([5.0, 1, -1, -2, -1, 1, 3, 1, -1])
    peak_times, peaks = half_cycle_peaks(time, signal)
    assert list(peaks) == [2, 3]
    assert list(peak_times) == [3, 6]


def test_half_cycle_peaks_of_a_flat_line():
    peak_times, peaks = half_cycle_peaks(np.arange(5.0), np.zeros(5))
    assert len(peaks) == 0 and len(peak_times) == 0


# mean

def test_time_mean_weights_uneven_steps():
    time = np.array([0.0, 1.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0])
    assert time_mean(time, signal) == pytest.approx(2.5 / 3)
    assert time_mean(time, -signal) == pytest.approx(-2.5 / 3)


# crossings with hysteresis

def test_hysteresis_ignores_a_glitch():
    time = np.arange(8.0)
    signal = np.array([0.0, 1.0, 0.0, 0.6, 0.4, 0.0, 1.0, 0.0])
    assert crossings(time, signal, 0.5) == pytest.approx([0.5, 2 + 5 / 6, 5.5])
    assert crossings(time, signal, 0.5, "rising", 0.25) == pytest.approx([0.5, 5.5])
    assert crossings(time, signal, 0.5, "falling", 0.25) == pytest.approx([1.5, 6.5])


def test_hysteresis_keeps_the_last_crossing_of_a_swing():
    time = np.arange(7.0)
    signal = np.array([0.0, 0.6, 0.4, 0.6, 1.0, 0.2, 0.0])
    assert crossings(time, signal, 0.5, "rising", 0.25) == pytest.approx([2.5])
    assert crossings(time, signal, 0.5, "falling", 0.25) == pytest.approx([4.625])


def test_both_edges_in_time_order():
    time = np.arange(6.0)
    signal = np.array([1.0, 0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, signal, 0.5, "both", 0.25) == pytest.approx([0.5, 1.5, 2.5, 3.5, 4.5])
    with pytest.raises(ValueError):
        crossings(time, signal, 0.5, "up")
