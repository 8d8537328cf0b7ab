import datetime
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from count_decode import lfsr_steps
from model_bench import VERILATOR_FLAGS, BenchError, sources
from waveform import WaveformError

MODES = ("curves", "count", "startup")
COUNT_WINDOW_S = 100e-9
STARTUP_LIMIT_NS = 500.0
BITS = 9


def run_verilator(folder, root, mode):
    build = os.path.join(folder, "verilated_records")
    command = ["verilator"] + VERILATOR_FLAGS + ["-I" + folder, "--top-module", "model_tb", "-Mdir", build]
    result = subprocess.run(command + sources(root), cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"verilator failed (exit {result.returncode}): {result.stderr.strip()[-400:]}")
    result = subprocess.run([os.path.join(build, "Vmodel_tb"), f"+mode={mode}"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or "done" not in result.stdout.split():
        raise BenchError(f"the model's testbench failed in mode {mode} (exit {result.returncode})")
    return result.stdout


def rows(text, kind, width):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != width:
            raise WaveformError(f"line {number}: garbled '{line.strip()}'")
        found.append(words[1:])
    if not found:
        raise WaveformError(f"the testbench printed no {kind} line")
    return found


def curves(text):
    """Tuning curves by band code, with the failures of each: frequency falling with vtune."""
    table = {}
    for code, tune, frequency, amplitude in rows(text, "curve", 5):
        table.setdefault(int(code), []).append((float(tune), float(frequency), float(amplitude)))
    lines, failures = ["code  vtune_v  f_ghz  amplitude_mv"], []
    summary = []
    for code in sorted(table):
        points = np.array(sorted(table[code]))
        tune, frequency = points[:, 0], points[:, 1]
        falling = np.nonzero(np.diff(frequency) <= 0)[0]
        if len(falling):
            failures.append(f"band {code}: the frequency does not rise with vtune at {tune[falling[0]]:.3f} V")
        gain = np.diff(frequency) / np.diff(tune)
        summary.append(f"band {code}: {frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz, "
                       f"Kvco {gain.min() / 1e6:.1f} to {gain.max() / 1e6:.1f} MHz/V")
        lines += [f"{code}  {t:.3f}  {f / 1e9:.6f}  {a * 1e3:.2f}" for t, f, a in points]
    if sorted(table) != [0, 1, 2, 3]:
        failures.append(f"band codes {sorted(table)} printed, not 0 to 3")
    return summary, failures, lines


def counts(text):
    """Each count read through tdo against the model's frequency over the 100 ns that it stands for."""
    lines, failures, summary = ["code  vtune_v  f_ghz  count  expected  error"], [], []
    worst = 0.0
    for code, tune, frequency, bits in rows(text, "count", 5):
        if len(bits) != BITS or set(bits) - {"0", "1"}:
            raise WaveformError(f"band {code}, vtune {tune}: {bits!r} is not {BITS} bits")
        count = lfsr_steps(int(bits, 2))
        expected = float(frequency) * COUNT_WINDOW_S
        error = count - expected
        worst = max(worst, abs(error))
        if abs(error) > 1:
            failures.append(f"band {code}, vtune {tune} V: count {count} against {expected:.2f}")
        lines.append(f"{code}  {float(tune):.3f}  {float(frequency) / 1e9:.6f}  {count}  {expected:.2f}  {error:+.2f}")
    summary.append(f"worst count error {worst:.2f} counts (at most 1)")
    return summary, failures, lines


def startups(text):
    """Start-up from enable over the noise seeds, against the specification's 500 ns."""
    lines, failures, times = ["code  vtune_v  seed  t_settle_ns  amplitude_mv"], [], {}
    for code, tune, seed, settle, amplitude in rows(text, "startup", 6):
        settle_ns = float(settle) * 1e9
        if not settle_ns > 0 or settle_ns > STARTUP_LIMIT_NS:
            failures.append(f"band {code}, vtune {tune} V, seed {seed}: {settle_ns:.1f} ns")
        times.setdefault((int(code), float(tune)), []).append(settle_ns)
        lines.append(f"{code}  {float(tune):.3f}  {seed}  {settle_ns:.2f}  {float(amplitude) * 1e3:.2f}")
    summary = [f"band {code}, vtune {tune:.1f} V: {len(values)} seeds, {min(values):.2f} to {max(values):.2f} ns, "
               f"median {float(np.median(values)):.2f} ns" for (code, tune), values in sorted(times.items())]
    return summary, failures, lines


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in MODES:
        print(f"usage: model_records.py {'|'.join(MODES)} RUN_FOLDER RECORD", file=sys.stderr)
        return 2
    mode, shown, record = arguments
    folder = os.path.abspath(shown)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    except OSError:
        commit = ""
    header = [f"model record: {mode}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}, "
              f"commit {commit or 'none (not a git checkout)'}, model/huitone.sv (model figures) with the "
              f"parameters that the model bench fitted at tt from block simulations of the extracted core, "
              f"in {shown}"]
    try:
        if not os.path.isfile(os.path.join(folder, "model_parameters.svh")):
            raise BenchError(f"no model_parameters.svh in {folder}; the model bench did not run there")
        text = run_verilator(folder, os.getcwd(), mode)
        summary, failures, lines = {"curves": curves, "count": counts, "startup": startups}[mode](text)
    except (BenchError, WaveformError, OSError) as error:
        summary, failures, lines = [], [str(error)], []
    verdict = ["result: pass"] if not failures else ["result: fail"] + [f"failure: {text}" for text in failures]
    os.makedirs(os.path.dirname(record) or ".", exist_ok=True)
    with open(record, "w") as stream:
        stream.write("\n".join(header + summary + verdict + [""] + lines) + "\n")
    print("\n".join(header + summary + verdict))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
