import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "divider_edges.py"
# the synthetic waveforms are written afresh on every run, so they go to a
# scratch folder rather than into the tree
CASES = Path(tempfile.mkdtemp(prefix="divider_cases_"))
FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
SUPPLY = 1.2
EDGE = 20e-12


def write_case(name, rising, falling, frequency=FREQUENCY, cycles=64, swap=False, idle=False, header=None,
               heights=None, low=0.0):
    time = np.arange(0, cycles * PERIOD, 10e-12)
    vin = 0.002 * np.sin(2 * math.pi * 7.3e8 * time) if idle else 0.35 * np.sin(2 * math.pi * time / PERIOD)
    ramp = lambda at: np.clip((time - at) / EDGE + 0.5, 0, 1)
    # heights scales the rise at that index and the fall after it, as a weak output cycle would
    height = lambda index: (heights or {}).get(index, 1)
    before = lambda fall: max([index for index, edge in enumerate(rising) if edge < fall], default=-1)
    clock = (sum((height(index) * ramp(PERIOD * edge) for index, edge in enumerate(rising)), np.zeros_like(time))
             - sum((height(before(edge)) * ramp(PERIOD * edge) for edge in falling), np.zeros_like(time)))
    clock = SUPPLY * (low + (1 - low) * clock)
    columns = [time, clock, vin] if swap else [time, vin, clock]
    columns += [np.full_like(time, 0 if idle else frequency), np.full_like(time, SUPPLY)]
    path = CASES / f"divider_{name}.dat"
    lines = [header or "time vin clock frequency supply"]
    lines += [" ".join(f"{value:.7e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def divide(ratio, start=0.3, cycles=64):
    rising = [start + ratio * k for k in range(int(cycles / ratio)) if start + ratio * k < cycles]
    return rising, [edge + ratio / 2 for edge in rising if edge + ratio / 2 < cycles]


def run(path, env=None):
    done = subprocess.run([sys.executable, SCRIPT, *([str(path)] if path else [])], capture_output=True, text=True,
                          env=os.environ | (env or {}))
    return done.returncode, done.stdout.strip()


def figures(path):
    code, text = run(path)
    assert code == 0, text
    return dict((key, float(value)) for key, value in (line.split(" = ") for line in text.splitlines()))


def figure(path, name="errors"):
    return int(figures(path)[name])


def test_clean_divide_by_four():
    assert figure(write_case("by4", *divide(4))) == 0


def test_run_folder_from_environment():
    folder = CASES / "divider_run"
    folder.mkdir(exist_ok=True)
    path = write_case("by4", *divide(4))
    (folder / "divider.dat").write_text(path.read_text())
    code, text = run(None, {"SIGNOFF_DIR": str(folder)})
    assert code == 0
    assert text.splitlines()[0] == "errors = 0"


def test_divide_by_two():
    assert figure(write_case("by2", *divide(2))) == 31


def test_divide_by_eight():
    assert figure(write_case("by8", *divide(8))) == 8


def test_missing_edge():
    rising, falling = divide(4)
    assert figure(write_case("missing", rising[:5] + rising[6:], falling[:5] + falling[6:])) == 1


def test_extra_edge():
    rising, falling = divide(4)
    assert figure(write_case("extra", sorted(rising + [22.8]), sorted(falling + [23.3]))) == 2


def test_edge_shifted_past_a_quarter_period():
    rising, falling = divide(4)
    rising[5] += 0.4
    falling[5] += 0.4
    assert figure(write_case("shifted", rising, falling)) == 2


def test_edge_shifted_within_a_quarter_period():
    rising, falling = divide(4)
    rising[5] += 0.2
    falling[5] += 0.2
    assert figure(write_case("jitter", rising, falling)) == 0


def test_rising_edges_are_counted():
    rising, falling = divide(4)
    late_fall = falling[:5] + [falling[5] + 1] + falling[6:]
    assert figure(write_case("late_fall", rising, late_fall)) == 0
    late_rise = rising[:5] + [rising[5] + 1] + rising[6:]
    assert figure(write_case("late_rise", late_rise, falling)) == 2


# duty cycle and swing

def test_even_clock_shape():
    found = figures(write_case("even", *divide(4)))
    assert found["duty_error_pct"] == pytest.approx(0, abs=0.3)
    assert found["swing_pct"] == pytest.approx(100, abs=0.5)


def test_duty_known_answer():
    rising, _ = divide(4)
    falling = [edge + 1.6 for edge in rising if edge + 1.6 < 64]
    assert figures(write_case("duty40", rising, falling))["duty_error_pct"] == pytest.approx(10, abs=0.3)
    falling = [edge + 2.8 for edge in rising if edge + 2.8 < 64]
    assert figures(write_case("duty70", rising, falling))["duty_error_pct"] == pytest.approx(20, abs=0.3)


@pytest.mark.parametrize("order", [(1.8, 2.32), (2.32, 1.8)])
def test_worst_duty_in_both_orders(order):
    rising, falling = divide(4)
    falling[3] = rising[3] + order[0]
    falling[9] = rising[9] + order[1]
    assert figures(write_case("duty_pair", rising, falling))["duty_error_pct"] == pytest.approx(8, abs=0.3)


@pytest.mark.parametrize("order", [(0.8, 0.9), (0.9, 0.8)])
def test_smallest_swing_in_both_orders(order):
    rising, falling = divide(4)
    found = figures(write_case("swing_pair", rising, falling, heights={4: order[0], 11: order[1]}))
    assert found["swing_pct"] == pytest.approx(80, abs=0.3)
    assert found["errors"] == 0


def test_swing_of_a_weak_output():
    rising, falling = divide(4)
    heights = {index: 0.75 for index in range(len(rising))}
    found = figures(write_case("weak", rising, falling, heights=heights, low=0.05))
    assert found["swing_pct"] == pytest.approx(100 * 0.95 * 0.75, abs=0.3)


def test_output_short_of_the_upper_threshold():
    # divclk from 2% to 68% of the supply, as the undersized driver gave under its real load
    rising, falling = divide(4)
    heights = {index: 0.67 for index in range(len(rising))}
    assert figures(write_case("short_swing", rising, falling, heights=heights, low=0.02)) == {"errors": 16}


def test_no_output():
    found = figures(write_case("stuck", [], []))
    assert found == {"errors": 16}


def test_frequency_column_off_by_two_fails():
    code, _ = run(write_case("double_frequency", *divide(4), frequency=2 * FREQUENCY))
    assert code != 0


def test_swapped_columns_fail():
    code, _ = run(write_case("swapped", *divide(4), swap=True))
    assert code != 0


def test_idle_without_edges():
    assert figure(write_case("idle_quiet", [], [], idle=True), "idle_edges") == 0


def test_idle_edges_counted_both_ways():
    assert figure(write_case("idle_running", [3, 11, 19], [7, 15, 23], idle=True), "idle_edges") == 6


def test_idle_swapped_columns_fail():
    code, _ = run(write_case("idle_swapped", [3, 11, 19], [7, 15, 23], idle=True, swap=True))
    assert code != 0


def test_short_window_fails():
    code, _ = run(write_case("short", *divide(4, cycles=8), cycles=8))
    assert code != 0


def test_missing_file_fails():
    code, _ = run(CASES / "divider_absent.dat")
    assert code != 0


def test_empty_file_fails():
    path = CASES / "divider_empty.dat"
    path.write_text("")
    assert run(path)[0] != 0


def test_wrong_header_fails():
    assert run(write_case("header", *divide(4), header="time clock vin frequency supply"))[0] != 0


@pytest.mark.parametrize("damage", ["word", "short_line", "nan", "truncated"])
def test_garbled_file_fails(damage):
    path = write_case(f"garbled_{damage}", *divide(4))
    lines = path.read_text().split("\n")
    words = lines[500].split()
    if damage == "word":
        words[2] = "1.2e-0x"
    elif damage == "short_line":
        words = words[:3]
    elif damage == "nan":
        words[1] = "nan"
    lines[500] = " ".join(words)
    if damage == "truncated":
        lines = lines[:40]
    path.write_text("\n".join(lines))
    assert run(path)[0] != 0


def test_time_running_backwards_fails():
    path = write_case("backwards", *divide(4))
    lines = path.read_text().split("\n")
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines))
    assert run(path)[0] != 0
