import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import fastcharge_figures  # noqa: E402
from figures import damage as damage_file, run_main  # noqa: E402

VDD = 1.2
WAKE = 5e-9
TRIP = 305e-9
RAMP = 40e-9
STOP = 805e-9
EDGE = 100e-12
STEP = 0.5e-9
FILT = 0.40
CHANNEL = 0.85
FILT_TAU = 20e-9
CHANNEL_TAU = 15e-9
FILT_KICK = -0.4e-3


def entry_ns(size, band, tau, trip=TRIP):
    # an exponential approach from size away, judged against the level it holds 5 ns before the trip
    held = math.exp(-(trip - 5e-9 - WAKE) / tau)
    return -tau * math.log(band / size + held) * 1e9


def ramp(time, points):
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def approach(time, final, start_value, tau, trip=TRIP, kick=0.0):
    value = final - (final - start_value) * np.exp(-np.clip(time - WAKE, 0, None) / tau)
    return value + np.where(time > trip + RAMP, kick, 0.0)


def write(path, columns):
    table = np.column_stack(list(columns.values()))
    np.savetxt(path, table, fmt="%.10e", header=" ".join(columns), comments="")


def write_settled(folder, filt=FILT, channel=CHANNEL):
    time = np.arange(0, 5e-9, 10e-12)
    write(folder / "fastcharge_settled.txt", {
        "time": time, "filt": np.full_like(time, filt),
        "vvar_p": np.full_like(time, channel), "vvar_n": np.full_like(time, channel)})


def write_wake(folder, filt_tau=FILT_TAU, tau_p=CHANNEL_TAU, tau_n=CHANNEL_TAU, trip=TRIP, kick=FILT_KICK,
               channel_end=(0.0, 0.0), invert_boost=False, fc_stuck=False, stop=STOP, asleep=(0.0, 0.3)):
    time = np.arange(0, stop, STEP)
    en = ramp(time, [(0, 0.0), (WAKE - EDGE / 2, 0.0), (WAKE + EDGE / 2, VDD)])
    boost = ramp(time, [(0, VDD), (WAKE - EDGE / 2, VDD), (WAKE + EDGE / 2, 0.0),
                        (trip - EDGE / 2, 0.0), (trip + EDGE / 2, VDD)])
    fc_points = [(0, VDD), (trip, VDD), (trip + RAMP, FILT)]
    columns = {
        "time": time,
        "en": en,
        "boostb": VDD - boost if invert_boost else boost,
        "fc": np.full_like(time, VDD) if fc_stuck else ramp(time, fc_points),
        "filt": approach(time, FILT, asleep[0], filt_tau, trip, kick),
        "vvar_p": approach(time, CHANNEL, asleep[1], tau_p, trip, channel_end[0]),
        "vvar_n": approach(time, CHANNEL, asleep[1], tau_n, trip, channel_end[1]),
    }
    write(folder / "fastcharge_wake.txt", columns)


@pytest.fixture
def folder(tmp_path):
    write_settled(tmp_path)
    write_wake(tmp_path)
    return tmp_path


def run(folder, capsys):
    return run_main(fastcharge_figures.main, [str(folder)], capsys)


def measured(folder, capsys):
    code, figures = run(folder, capsys)
    assert code == 0, figures
    return figures


# known signals

def test_nominal_figures(folder, capsys):
    figures = measured(folder, capsys)
    charge = entry_ns(FILT, 1e-3, FILT_TAU)
    assert figures["pulse_ns"] == pytest.approx((TRIP - WAKE) * 1e9, abs=0.1)
    assert figures["charge_ns"] == pytest.approx(charge, abs=STEP * 1e9)
    assert figures["margin"] == pytest.approx(300 / charge, rel=0.01)
    assert figures["filt_error_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["channel_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_slower_filter_about_halves_the_margin(folder, capsys):
    nominal = measured(folder, capsys)
    write_wake(folder, filt_tau=2 * FILT_TAU)
    figures = measured(folder, capsys)
    assert figures["charge_ns"] == pytest.approx(entry_ns(FILT, 1e-3, 2 * FILT_TAU), abs=STEP * 1e9)
    assert figures["margin"] == pytest.approx(300 / entry_ns(FILT, 1e-3, 2 * FILT_TAU), rel=0.01)
    assert figures["margin"] < 0.55 * nominal["margin"]


def test_longer_pulse_raises_the_margin(folder, capsys):
    write_wake(folder, trip=2 * TRIP - WAKE)
    figures = measured(folder, capsys)
    assert figures["pulse_ns"] == pytest.approx(600, abs=0.1)
    assert figures["margin"] == pytest.approx(600 / entry_ns(FILT, 1e-3, FILT_TAU, 2 * TRIP - WAKE), rel=0.01)


def test_filter_still_charging_at_the_trip_reads_a_margin_near_one(folder, capsys):
    write_wake(folder, filt_tau=100e-9)
    figures = measured(folder, capsys)
    assert figures["charge_ns"] == pytest.approx(entry_ns(FILT, 1e-3, 100e-9), abs=STEP * 1e9)
    assert 1.0 < figures["margin"] < 1.05


@pytest.mark.parametrize("order", ["p", "n"])
def test_slowest_channel_sets_the_charge_time(folder, capsys, order):
    slow, fast = (40e-9, 25e-9) if order == "p" else (25e-9, 40e-9)
    write_wake(folder, filt_tau=10e-9, tau_p=slow, tau_n=fast)
    figures = measured(folder, capsys)
    assert figures["charge_ns"] == pytest.approx(entry_ns(CHANNEL - 0.3, 2e-3, 40e-9), abs=STEP * 1e9)


@pytest.mark.parametrize("ends", [(3e-3, -1e-3), (-1e-3, 3e-3)])
def test_worst_channel_error_either_order(folder, capsys, ends):
    write_wake(folder, channel_end=ends)
    assert measured(folder, capsys)["channel_error_mv"] == pytest.approx(3.0, abs=0.01)


def test_filt_error_against_its_own_settled_value(folder, capsys):
    write_settled(folder, filt=FILT - 2e-3)
    assert measured(folder, capsys)["filt_error_mv"] == pytest.approx(1.6, abs=0.01)


# edges

def test_inverted_boost_fails(folder, capsys):
    write_wake(folder, invert_boost=True)
    code, message = run(folder, capsys)
    assert code == 1 and "boostb never rises after en" in message


def test_switch_that_never_opens_fails(folder, capsys):
    write_wake(folder, fc_stuck=True)
    code, message = run(folder, capsys)
    assert code == 1 and "fc never" in message


def test_settled_at_wake_fails(folder, capsys):
    write_wake(folder, kick=0.0, asleep=(FILT, CHANNEL))
    code, message = run(folder, capsys)
    assert code == 1 and "did not start from power-down" in message


# bad input

@pytest.mark.parametrize("file", ["fastcharge_wake.txt", "fastcharge_settled.txt"])
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "column"])
def test_bad_file_fails(folder, capsys, file, damage):
    damage_file(folder / file, damage, 200, -1)
    code, message = run(folder, capsys)
    assert code == 1 and file in message


def test_run_that_ends_as_the_switch_opens_fails(folder, capsys):
    write_wake(folder, stop=TRIP + 40e-9)
    code, message = run(folder, capsys)
    assert code == 1 and "ns after fc starts to fall" in message


def test_command_line(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "scripts/fastcharge_figures.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "pulse_ns = 300" in done.stdout


def test_pulse_shorter_than_the_guard_fails(folder, capsys):
    write_wake(folder, trip=WAKE + 3e-9)
    code, message = run(folder, capsys)
    assert code == 1 and "pulse ends 3 ns after en" in message
