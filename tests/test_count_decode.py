import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECODER = ROOT / "scripts" / "count_decode.py"
CASES = ROOT / "tests" / "cases"

STEP = 20e-12
STOP = 1.45e-6
VDDD = 1.2
TCLK_PERIOD = 25e-9
TCLK_DELAY = 12.5e-9
TM_RISE = 50e-9
SEED = 0x1FF
HEADER = "time tank tclk tm tdo tvalid"


def lfsr_state(count):
    state = SEED
    for _ in range(count):
        state = ((state << 1) & 0x1FF) | (((state >> 8) ^ (state >> 4)) & 1)
    return state


def lfsr_count(state):
    return next(count for count in range(511) if lfsr_state(count) == state)


def samples(seconds):
    return int(round(seconds / STEP))


def rise(edge):
    # edge 1 is the first rising tclk edge after tm rises
    return samples(TCLK_DELAY + TCLK_PERIOD * (edge + 1))


def fall(edge):
    return rise(edge) + samples(TCLK_PERIOD / 2)


def write_wave(path, count, tank_ghz=2.45, msb_first=True, launch="falling", tdo_delay=3e-9,
               valid_cycles=9, divided=False, state=None):
    index = np.arange(samples(STOP) + 1)
    time = index * STEP
    period = samples(TCLK_PERIOD)
    start = samples(TCLK_DELAY)
    tclk = VDDD * ((index >= start) & ((index - start) % period < period // 2))
    tm = VDDD * (index >= samples(TM_RISE))

    tvalid = VDDD * ((index >= fall(45)) & (index < fall(45 + valid_cycles)))

    state = lfsr_state(count) if state is None else state
    bits = [(state >> (8 - k)) & 1 for k in range(9)]
    if not msb_first:
        bits.reverse()
    launches = [fall(45 + k) if launch == "falling" else rise(46 + k) for k in range(10)]
    tdo = np.zeros_like(time)
    for k, bit in enumerate(bits):
        tdo[(index >= launches[k] + samples(tdo_delay)) & (index < launches[k + 1] + samples(tdo_delay))] = VDDD * bit

    frequency = tank_ghz * 1e9
    if divided:
        tank = VDDD * (np.sin(2 * np.pi * frequency / 4 * time + 0.3) > 0)
    else:
        tank = 0.8 * np.sin(2 * np.pi * frequency * time + 0.3)

    np.savetxt(path, np.column_stack([time, tank, tclk, tm, tdo, tvalid]), fmt="%.8e", header=HEADER, comments="")
    return path


def decode(files, *flags, env=None):
    result = subprocess.run([sys.executable, str(DECODER), *map(str, files), *flags],
                            capture_output=True, text=True, cwd=ROOT, env=env)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result.returncode, figures


# known counts
@pytest.mark.parametrize("count, tank_ghz", [(245, 2.45), (230, 2.30)])
def test_known_count(tmp_path, count, tank_ghz):
    code, figures = decode([write_wave(tmp_path / "wave.txt", count, tank_ghz)])
    assert code == 0
    assert figures["count"] == count
    assert figures["f_tank_ghz"] == pytest.approx(tank_ghz, abs=1e-3)
    assert figures["expected_counts"] == pytest.approx(count, abs=0.1)
    assert figures["error_counts"] <= 1


def test_divided_column(tmp_path):
    code, figures = decode([write_wave(tmp_path / "wave.txt", 245, 2.45, divided=True)], "--divided")
    assert code == 0
    assert figures["count"] == 245
    assert figures["f_tank_ghz"] == pytest.approx(2.45, abs=1e-3)
    assert figures["error_counts"] <= 1


def test_default_file_in_run_folder(tmp_path):
    write_wave(tmp_path / "count_wave.txt", 245)
    code, figures = decode([], env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert code == 0
    assert figures["count"] == 245


# bit order and sampling edge
def test_lsb_first_is_caught(tmp_path):
    assert abs(lfsr_count(int(f"{lfsr_state(245):09b}"[::-1], 2)) - 245) > 1
    code, figures = decode([write_wave(tmp_path / "wave.txt", 245, msb_first=False)])
    assert code != 0 or figures["error_counts"] > 1


# a read one bit late gives the previous state whenever its top bit is 0, one
# count off, so these cases use a count where the slip lands far away
def test_sampled_on_rising_edge(tmp_path):
    assert abs(lfsr_count(lfsr_state(241) >> 1) - 241) > 1
    code, figures = decode([write_wave(tmp_path / "wave.txt", 241, 2.41, tdo_delay=6e-9)])
    assert code == 0
    assert figures["count"] == 241


def test_tdo_launched_on_rising_edge_is_caught(tmp_path):
    assert abs(lfsr_count(lfsr_state(241) >> 1) - 241) > 1
    code, figures = decode([write_wave(tmp_path / "wave.txt", 241, 2.41, launch="rising", tdo_delay=0.5e-9)])
    assert code != 0 or figures["error_counts"] > 1


# tank frequency scale
def test_tank_frequency_scales_expected_counts(tmp_path):
    expected = {}
    for tank_ghz in (2.45, 4.90, 1.225):
        code, figures = decode([write_wave(tmp_path / f"wave_{tank_ghz}.txt", 245, tank_ghz)])
        assert code == 0
        expected[tank_ghz] = figures["expected_counts"]
    assert expected[4.90] / expected[2.45] == pytest.approx(2, rel=1e-3)
    assert expected[2.45] / expected[1.225] == pytest.approx(2, rel=1e-3)
    assert expected[2.45] == pytest.approx(245, abs=0.1)


# readout faults
@pytest.mark.parametrize("cycles", [0, 8, 10])
def test_wrong_valid_length_fails(tmp_path, cycles):
    code, _ = decode([write_wave(tmp_path / "wave.txt", 245, valid_cycles=cycles)])
    assert code != 0


def test_unreachable_state_fails(tmp_path):
    code, _ = decode([write_wave(tmp_path / "wave.txt", 245, state=0)])
    assert code != 0


def test_dead_tank_fails(tmp_path):
    code, _ = decode([write_wave(tmp_path / "wave.txt", 245, tank_ghz=0)])
    assert code != 0


# bad files
def test_missing_file_fails(tmp_path):
    code, _ = decode([tmp_path / "absent.txt"])
    assert code != 0


def test_missing_run_folder_file_fails(tmp_path):
    code, _ = decode([], env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert code != 0


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    code, _ = decode([tmp_path / "empty.txt"])
    assert code != 0


def test_header_only_fails(tmp_path):
    (tmp_path / "header.txt").write_text(HEADER + "\n")
    code, _ = decode([tmp_path / "header.txt"])
    assert code != 0


def test_columns_found_by_name(tmp_path):
    lines = write_wave(tmp_path / "wave.txt", 241, 2.41).read_text().splitlines()
    order = [0, 4, 2, 3, 1, 5]
    moved = [" ".join(line.split()[k] for k in order) for line in lines]
    (tmp_path / "moved.txt").write_text("\n".join(moved) + "\n")
    code, figures = decode([tmp_path / "moved.txt"])
    assert code == 0
    assert figures["count"] == 241


def test_missing_column_fails(tmp_path):
    lines = write_wave(tmp_path / "wave.txt", 245).read_text().splitlines()
    lines[0] = lines[0].replace("tvalid", "valid")
    (tmp_path / "renamed.txt").write_text("\n".join(lines) + "\n")
    code, _ = decode([tmp_path / "renamed.txt"])
    assert code != 0


def test_paired_columns_fail():
    # wrdata without wr_singlescale repeats the time column before every vector
    code, _ = decode([CASES / "count_garbled.txt"])
    assert code != 0


def test_garbled_line_fails(tmp_path):
    lines = write_wave(tmp_path / "wave.txt", 245).read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    code, _ = decode([tmp_path / "garbled.txt"])
    assert code != 0


def test_truncated_file_fails(tmp_path):
    text = write_wave(tmp_path / "wave.txt", 245).read_text()
    cut = text.index("\n", len(text) * 99 // 100) + 20
    (tmp_path / "cut.txt").write_text(text[:cut])
    code, _ = decode([tmp_path / "cut.txt"])
    assert code != 0
