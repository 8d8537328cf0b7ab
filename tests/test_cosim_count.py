import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "huitone_count.so"
DECK = ROOT / "tests" / "cases" / "cosim_count.sp"
DECODER = ROOT / "scripts" / "count_decode.py"

GATE_OPEN_EDGE = 26
GATE_CLOSE_EDGE = 42


def rising(time, signal, threshold):
    index = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    return time[index] + (threshold - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def edges_in_gate(path):
    time, divclk, tclk, tm, _, _ = np.loadtxt(path, skiprows=1).T
    threshold = (tclk.max() + tclk.min()) / 2
    edges = rising(time, tclk, threshold)
    edges = edges[edges > rising(time, tm, threshold)[0]]
    opened, closed = edges[GATE_OPEN_EDGE - 1], edges[GATE_CLOSE_EDGE - 1]
    divided = rising(time, divclk, threshold)
    return int(np.count_nonzero((divided >= opened) & (divided < closed)))


# 2.45 GHz and 2.2133 GHz divided by four, the second giving a count that is not whole
@pytest.mark.parametrize("divclk_hz", [612.5e6, 553.3e6])
def test_cosim_count(tmp_path, divclk_hz):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make cosim first"

    deck, replaced = re.subn(r"(?m)^\.param divclk_freq=\S+$", f".param divclk_freq={divclk_hz:.6g}", DECK.read_text())
    assert replaced == 1
    (tmp_path / "cosim_count.sp").write_text(deck.replace("$ROOT", str(ROOT)))

    run = subprocess.run(["ngspice", "-b", "cosim_count.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    assert not re.search(r"(?im)^(error|cannot open)|d_cosim failed", log), log[-3000:]
    wave = tmp_path / "count_wave.txt"
    assert wave.is_file(), log[-3000:]

    decoded = subprocess.run([sys.executable, str(DECODER), "--divided", str(wave)], capture_output=True, text=True)
    assert decoded.returncode == 0, decoded.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", decoded.stdout)}

    assert abs(figures["count"] - edges_in_gate(wave)) <= 1
    assert figures["f_tank_ghz"] == pytest.approx(4 * divclk_hz / 1e9, rel=1e-4)
    assert figures["error_counts"] <= 1
