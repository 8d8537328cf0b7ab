import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402

# fitted at tt by the model bench (the extracted core)
PARAMETERS = {
    "L_TANK_H": 2.0e-9, "R_COIL_OHM": 3.078,
    "C_CODE0_F": 1.536e-12, "C_CODE1_F": 1.744e-12, "C_CODE2_F": 1.952e-12, "C_CODE3_F": 2.160e-12,
    "G_CODE0_S": 1.114e-4, "G_CODE1_S": 2.014e-4, "G_CODE2_S": 2.910e-4, "G_CODE3_S": 3.809e-4,
    "C_COUPLE_F": 6.735e-12, "V_CHANNEL_V": 0.8488,
    "C_CHANNEL_LOW_F": 2.669e-13, "C_CHANNEL_JUNCTION_F_PER_V": 6.526e-14, "C_CHANNEL_STEP_F": 1.019e-12,
    "V_CHANNEL_STEP_WIDTH_V": 0.06574, "C_CHANNEL_TAIL_F": 3.545e-13, "V_CHANNEL_TAIL_OFFSET_V": 0.1699,
    "V_CHANNEL_TAIL_WIDTH_V": 0.1759, "V_CHANNEL_MIDPOINT_V": 0.4766, "CHANNEL_MIDPOINT_SLOPE": 0.856,
    "I_TAIL_A": 4.176e-3, "G_PAIR_S": 8.437e-3, "V_TAIL_HEADROOM_V": 0.5192,
}
CHANNEL = [PARAMETERS[name] for name in (
    "C_CHANNEL_LOW_F", "C_CHANNEL_JUNCTION_F_PER_V", "C_CHANNEL_STEP_F", "V_CHANNEL_STEP_WIDTH_V",
    "C_CHANNEL_TAIL_F", "V_CHANNEL_TAIL_OFFSET_V", "V_CHANNEL_TAIL_WIDTH_V", "V_CHANNEL_MIDPOINT_V",
    "CHANNEL_MIDPOINT_SLOPE")]


def expected(parameters, code, tune):
    """Steady frequency and amplitude of the model's equations, solved apart from the model."""
    inductance, resistance = parameters["L_TANK_H"], parameters["R_COIL_OHM"]
    amplitude, frequency = 0.8, 2.4e9
    for _ in range(30):
        capacitance = parameters[f"C_CODE{code}_F"] + 0.5 * model_fit.branch_capacitance(
            CHANNEL, parameters["C_COUPLE_F"], tune, parameters["V_CHANNEL_V"], 0.5 * amplitude)
        frequency = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
        conductance = model_fit.coil_conductance(inductance, resistance, frequency) + parameters[f"G_CODE{code}_S"]
        amplitude = 2 / math.pi * parameters["I_TAIL_A"] / conductance
    return frequency, amplitude


def simulate(tmp_path, parameters):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("icarus verilog is not installed")
    overrides = ", ".join(f".{name}({value:.10e})" for name, value in parameters.items())
    (tmp_path / "model_frequency_parameters.svh").write_text(f"`define MODEL_FREQUENCY_PARAMETERS {overrides}\n")
    build = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "model_frequency_tb",
                            "-o", str(tmp_path / "tb.vvp"), str(CASES / "model_frequency_tb.sv"),
                            str(ROOT / "model" / "huitone.sv"), str(ROOT / "rtl" / "huitone_count.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 4:
            found[(int(words[0]), float(words[1]))] = (float(words[2]), float(words[3]))
    assert len(found) == 12, run.stdout
    return found


def test_model_follows_its_equations(tmp_path):
    for (code, tune), (frequency, amplitude) in simulate(tmp_path, PARAMETERS).items():
        want_frequency, want_amplitude = expected(PARAMETERS, code, tune)
        assert frequency == pytest.approx(want_frequency, rel=2e-4), (code, tune)
        assert amplitude == pytest.approx(want_amplitude, rel=2e-3), (code, tune)


def test_model_follows_the_inductance_and_band_capacitance(tmp_path):
    base = simulate(tmp_path, PARAMETERS)
    # a smaller coil raises f near 1/sqrt(L), and a code that holds more capacitance falls below the next
    changed = dict(PARAMETERS, L_TANK_H=1.5e-9, C_CODE1_F=PARAMETERS["C_CODE2_F"] + 0.2e-12)
    moved = simulate(tmp_path, changed)
    ratio = moved[(0, 0.55)][0] / base[(0, 0.55)][0]
    assert ratio == pytest.approx(math.sqrt(2.0 / 1.5), rel=0.01)
    for tune in (0.1, 0.55, 1.0):
        assert moved[(1, tune)][0] < moved[(2, tune)][0]
        assert moved[(1, tune)][0] == pytest.approx(expected(changed, 1, tune)[0], rel=2e-4)
