import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from logic_bench import BenchError, figure, finished  # noqa: E402

SEED = 0x1FF


def lfsr_state(steps):
    state = SEED
    for _ in range(steps):
        state = ((state << 1) & 0x1FF) | (((state >> 8) ^ (state >> 4)) & 1)
    return state


def test_count_log_passing():
    text = (CASES / "logic_count_verilator.txt").read_text()
    finished(text, "count_tb.sv")
    assert figure(text, "failures", int) == 0


def test_count_log_failing():
    text = (CASES / "logic_count_failing.txt").read_text()
    finished(text, "count_tb.sv")
    assert figure(text, "failures", int) == 27


def test_reset_log():
    text = (CASES / "logic_reset_icarus.txt").read_text()
    finished(text, "reset_tb.sv")
    assert figure(text, "reset_checks", int) == 483
    assert figure(text, "reset_unknowns", int) == 0


def test_real_figure():
    assert figure("nominal_hz = 2.461682e+09\n", "nominal_hz") == pytest.approx(2.461682e9)


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = many\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
    "reset_unknowns = 0\n",
])
def test_garbled_figure(text):
    with pytest.raises(BenchError):
        figure(text, "failures", int)


def test_missing_finish():
    text = (CASES / "logic_count_verilator.txt").read_text()
    cut = "\n".join(line for line in text.splitlines() if "$finish" not in line)
    with pytest.raises(BenchError):
        finished(cut, "count_tb.sv")
    with pytest.raises(BenchError):
        finished(text, "reset_tb.sv")


def test_missing_model(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_bench.py"), str(tmp_path),
                          "--model", str(tmp_path / "nomodel.sv")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_lfsr_decoder(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    # 241 and 240 sit far apart in state, so a one-step slip shows
    steps = [0, 1, 2, 240, 241, 510]
    states = [lfsr_state(count) for count in steps] + [0x000]
    (tmp_path / "states.hex").write_text("".join(f"{state:03x}\n" for state in states))
    image = tmp_path / "decode.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches" / "logic"), "-o", str(image),
                    str(CASES / "logic_decode_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+count={len(states)}"], cwd=tmp_path,
                         capture_output=True, text=True, check=True)
    decoded = {int(state, 16): int(count) for state, count in re.findall(r"(?m)^steps (\w+) = (-?\d+)$", run.stdout)}
    assert decoded == dict(zip(states, steps + [-1]))
