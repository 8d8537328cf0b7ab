import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from waveform import WaveformError  # noqa: E402


def lfsr_bits(count):
    state = 0x1FF
    for _ in range(count):
        state = ((state << 1) & 0x1FF) | (((state >> 8) ^ (state >> 4)) & 1)
    return f"{state:09b}"


def test_counts_known_answer():
    text = (f"count 0 0.100 2.450000000e+09 {lfsr_bits(245)}\n"
            f"count 3 1.000 2.313000000e+09 {lfsr_bits(231)}\n"
            f"count 1 1.000 2.528000000e+09 {lfsr_bits(253)}\ndone\n")
    summary, failures, lines = model_records.counts(text)
    assert failures == []
    assert lines[1].split()[3:] == ["245", "245.00", "+0.00"]
    # -0.30 and +0.20: the worst is picked by size, whatever its sign
    assert summary == ["worst count error 0.30 counts (at most 1)"]


def test_counts_failure_in_both_orders():
    for text in (f"count 0 0.100 2.470000000e+09 {lfsr_bits(245)}\ncount 1 0.100 2.380000000e+09 {lfsr_bits(238)}\n",
                 f"count 1 0.100 2.380000000e+09 {lfsr_bits(238)}\ncount 0 0.100 2.430000000e+09 {lfsr_bits(245)}\n"):
        summary, failures, _ = model_records.counts(text)
        assert len(failures) == 1 and "count 245" in failures[0]
        assert summary == ["worst count error 2.00 counts (at most 1)"]


def test_counts_refuses_garbled_bits():
    with pytest.raises(WaveformError, match="is not 9 bits"):
        model_records.counts("count 0 0.100 2.45e9 10201\n")
    with pytest.raises(WaveformError, match="no count line"):
        model_records.counts("done\n")


def test_curves():
    text = "".join(f"curve {code} {tune:.3f} {(2.4 - 0.1 * code + 0.3 * tune) * 1e9:.6e} 0.8\n"
                   for code in range(4) for tune in (0.1, 0.2, 0.3))
    summary, failures, lines = model_records.curves(text)
    assert failures == []
    assert summary[0] == "band 0: 2.4300 to 2.4900 GHz, Kvco 300.0 to 300.0 MHz/V"
    assert len(lines) == 13

    falling = text.replace("curve 2 0.300 2.290000e+09", "curve 2 0.300 2.250000e+09")
    _, failures, _ = model_records.curves(falling)
    assert failures == ["band 2: the frequency does not rise with vtune at 0.200 V"]
    _, failures, _ = model_records.curves("".join(line + "\n" for line in text.splitlines() if " 3 " not in line[:8]))
    assert failures == ["band codes [0, 1, 2] printed, not 0 to 3"]
    with pytest.raises(WaveformError, match="garbled"):
        model_records.curves("curve 0 0.100 2.4e9\n")


def test_startups():
    text = ("startup 3 0.100 1 1.500000e-07 5.6e-01\nstartup 3 0.100 2 1.300000e-07 5.6e-01\n"
            "startup 0 1.000 1 5.100000e-07 9.8e-01\nstartup 0 1.000 2 -1.000000e+00 9.8e-01\n")
    summary, failures, lines = model_records.startups(text)
    assert summary[1] == "band 3, vtune 0.1 V: 2 seeds, 130.00 to 150.00 ns, median 140.00 ns"
    assert failures == ["band 0, vtune 1.000 V, seed 1: 510.0 ns", "band 0, vtune 1.000 V, seed 2: -1000000000.0 ns"]


def test_main_records_a_failure(tmp_path, capsys):
    record = tmp_path / "records" / "model_count.txt"
    assert model_records.main(["count", str(tmp_path / "nowhere"), str(record)]) == 1
    text = record.read_text()
    assert "result: fail" in text and "no model_parameters.svh" in text
    assert model_records.main(["noise", str(tmp_path), str(record)]) == 2
