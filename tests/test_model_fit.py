import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

CHANNEL = np.array([0.27e-12, 0.065e-12, 1.02e-12, 0.066, 0.35e-12, 0.17, 0.18, 0.48, 0.86])


def test_read_point():
    point = model_fit.read_point(CASES / "model_point.txt", ["conductance", "susceptance"])
    assert point["scale"] == 2.45e9
    assert point["conductance"] == pytest.approx(-8.2370269077e-3, rel=1e-12)
    assert point["susceptance"] == pytest.approx(3.0378793712e-2, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "0 lines"),
    (" frequency conductance\n 2.45e9 1e-3\n 2.46e9 1e-3\n", "3 lines"),
    (" frequency conductance\n 2.45e9\n", "1 values under 2"),
    (" frequency conductance\n 2.45e9 nan\n", "not finite"),
    (" frequency resistance\n 2.45e9 1e-3\n", "no column conductance"),
])
def test_read_point_refuses(tmp_path, text, message):
    path = tmp_path / "point.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FitError, match=message):
        model_fit.read_point(path, ["conductance"])


def test_read_point_garbled():
    with pytest.raises(FitError, match="garbled"):
        model_fit.read_point(CASES / "model_point_garbled.txt", ["conductance"])


def test_read_printed():
    text = (CASES / "model_printed.log").read_text()
    found = model_fit.read_printed(text, ["bias_vvar", "bias_tail"])
    assert found == {"bias_vvar": pytest.approx(0.8487813959), "bias_tail": pytest.approx(4.1756392453e-3)}
    with pytest.raises(FitError, match="bias_cs"):
        model_fit.read_printed(text, ["bias_vvar", "bias_cs"])
    with pytest.raises(FitError, match="garbled"):
        model_fit.read_printed("bias_vvar = 0.8x\n", ["bias_vvar"])


def test_capacitance_and_coil():
    assert model_fit.capacitance(2 * math.pi * 2.45e9 * 1e-12, 2.45e9) == pytest.approx(1e-12)
    inductance, resistance = model_fit.coil(3.078, 2 * math.pi * 2.45e9 * 2e-9, 2.45e9)
    assert inductance == pytest.approx(2e-9)
    assert resistance == 3.078
    with pytest.raises(FitError, match="not a lossy inductor"):
        model_fit.coil(3.078, -30.0, 2.45e9)


def test_coil_conductance():
    # q of 10 at 2.45 GHz gives a parallel resistance of r (1 + q^2)
    resistance = 2 * math.pi * 2.45e9 * 2e-9 / 10
    assert 1 / model_fit.coil_conductance(2e-9, resistance, 2.45e9) == pytest.approx(101 * resistance)
    # the parallel resistance rises with frequency
    assert model_fit.coil_conductance(2e-9, resistance, 2.9e9) < model_fit.coil_conductance(2e-9, resistance, 2.1e9)


def channel_grid(parameters):
    tunes, channels = np.meshgrid([0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2], np.arange(0.2, 1.61, 0.05))
    return tunes.ravel(), channels.ravel(), model_fit.channel_capacitance(parameters, tunes.ravel(), channels.ravel())


def test_channel_capacitance_rises_into_inversion():
    low = model_fit.channel_capacitance(CHANNEL, 0.4, 0.3)
    high = model_fit.channel_capacitance(CHANNEL, 0.4, 1.5)
    assert low == pytest.approx(CHANNEL[0] + CHANNEL[1] * 0.3, rel=1e-3)
    assert high == pytest.approx(CHANNEL[0] + CHANNEL[1] * 1.5 + CHANNEL[2] + CHANNEL[4], rel=1e-3)
    # the midpoint follows vtune: a higher gate needs a higher channel to invert
    assert model_fit.channel_capacitance(CHANNEL, 0.8, 0.9) < model_fit.channel_capacitance(CHANNEL, 0.2, 0.9)


def test_fit_channel_recovers_its_parameters():
    parameters, worst = model_fit.fit_channel(*channel_grid(CHANNEL))
    assert worst < 1e-15
    assert parameters[7] == pytest.approx(CHANNEL[7], abs=2e-3)
    assert parameters[8] == pytest.approx(CHANNEL[8], abs=2e-3)
    assert parameters[2] + parameters[4] == pytest.approx(CHANNEL[2] + CHANNEL[4], rel=1e-2)


def test_fit_channel_refuses():
    tunes, channels, values = channel_grid(CHANNEL)
    with pytest.raises(FitError, match="does not move"):
        model_fit.fit_channel(tunes, channels, np.full_like(values, 1e-12))
    with pytest.raises(FitError, match="too few"):
        model_fit.fit_channel(tunes[:5], channels[:5], values[:5])
    values[3] = math.nan
    with pytest.raises(FitError, match="not finite"):
        model_fit.fit_channel(tunes, channels, values)


def test_channel_charge_integrates_the_capacitance():
    voltage = np.linspace(0.2, 1.6, 2001)
    for tune in (0.1, 0.5, 1.0):
        charge = model_fit.channel_charge(CHANNEL, tune, voltage)
        capacitance = model_fit.channel_capacitance(CHANNEL, tune, voltage)
        assert np.abs(np.gradient(charge, voltage) - capacitance).max() < 1e-3 * capacitance.max()
    # no overflow far from the step
    assert model_fit.log_cosh(np.array([0.0, 800.0, -800.0])) == pytest.approx([0.0, 800 - math.log(2),
                                                                               800 - math.log(2)])


def test_branch_capacitance():
    coupling = 6.7e-12
    at_rest = model_fit.channel_capacitance(CHANNEL, 0.5, 0.85)
    assert model_fit.branch_capacitance(CHANNEL, coupling, 0.5, 0.85, 0.0) == pytest.approx(
        coupling * at_rest / (coupling + at_rest), rel=1e-9)

    # a linear c-v averages to its value at the bias whatever the swing
    linear = np.array([1e-12, 0.5e-12, 1e-15, 0.1, 0.0, 0.0, 0.1, 0.5, 1.0])
    still = model_fit.branch_capacitance(linear, coupling, 0.4, 0.85, 0.0)
    assert model_fit.branch_capacitance(linear, coupling, 0.4, 0.85, 0.4) == pytest.approx(still, rel=1e-6)

    # a swing across a step near the bias reaches the other side: up from depletion, down from inversion
    depleted = model_fit.branch_capacitance(CHANNEL, coupling, 0.7, 0.85, 0.0)
    assert model_fit.branch_capacitance(CHANNEL, coupling, 0.7, 0.85, 0.5) > depleted * 1.05
    inverted = model_fit.branch_capacitance(CHANNEL, coupling, 0.1, 0.85, 0.0)
    assert model_fit.branch_capacitance(CHANNEL, coupling, 0.1, 0.85, 0.5) < inverted * 0.99


def test_band_capacitances():
    tunes = [0.0, 0.5, 1.0]

    def branch(tune):
        return 1e-12 - 0.5e-12 * tune

    readings = [[rest + branch(tune) for tune in tunes] for rest in (1.5e-12, 1.7e-12, 1.9e-12, 2.1e-12)]
    found, spread = model_fit.band_capacitances(tunes, readings, branch)
    assert found == pytest.approx([1.5e-12, 1.7e-12, 1.9e-12, 2.1e-12])
    assert spread == pytest.approx(0, abs=1e-27)
    with pytest.raises(FitError, match="band code 1 has 2 readings"):
        model_fit.band_capacitances(tunes, [readings[0], readings[1][:2]], branch)


def test_pair_conductance():
    assert model_fit.pair_conductance([-8e-3, -7e-3], [2e-4, 3e-4]) == pytest.approx(7.75e-3)
    with pytest.raises(FitError, match="loses no conductance"):
        model_fit.pair_conductance([2e-4, 3e-4], [-8e-3, -7e-3])
    with pytest.raises(FitError, match="no tank readings"):
        model_fit.pair_conductance([], [])


def test_crossing_time():
    time = np.linspace(0, 10e-9, 11)
    assert model_fit.crossing_time(time, time * 1e8, 0.25) == pytest.approx(2.5e-9)
    with pytest.raises(FitError, match="never rises"):
        model_fit.crossing_time(time, time * 1e8, 2.0)


def test_tail_rise():
    time = np.linspace(0, 700e-9, 7001)
    since = np.clip(time - 20e-9 - 50e-9, 0, None)
    current = 4e-3 * (1 - np.exp(-since / 30e-9))
    delay, rise = model_fit.tail_rise(time, current, 20e-9)
    assert delay == pytest.approx(50e-9, abs=0.5e-9)
    assert rise == pytest.approx(30e-9, rel=0.02)
    with pytest.raises(FitError, match="before enable"):
        model_fit.tail_rise(time, current, 100e-9)
    with pytest.raises(FitError, match="ends at"):
        model_fit.tail_rise(time, -current, 20e-9)


def test_window_mean():
    time = np.linspace(0, 20e-9, 201)
    current = np.where(time < 10e-9, 1e-6, 3e-6)
    assert model_fit.window_mean(time, current, 11e-9, 19e-9) == pytest.approx(3e-6)
    assert model_fit.window_mean(time, current, 0, 20e-9) == pytest.approx(2e-6, rel=0.01)
    with pytest.raises(FitError, match="fewer than two"):
        model_fit.window_mean(time, current, 30e-9, 40e-9)


def test_buffer_output():
    # linear at a small drive, at the limit for a large one, and halfway in between for sharpness 1
    assert model_fit.buffer_output(1.3, 0.6, 4.0, 1e-3) == pytest.approx(1.3e-3, rel=1e-6)
    assert model_fit.buffer_output(1.3, 0.6, 4.0, 100.0) == pytest.approx(0.6, rel=1e-6)
    assert model_fit.buffer_output(1.0, 0.6, 1.0, 0.6) == pytest.approx(0.3)


def test_buffer_limit():
    outputs = [model_fit.buffer_output(1.3, 0.6, 3.0, drive) for drive in (0.5, 1.0)]
    limit, sharpness = model_fit.buffer_limit(1.3, [0.5, 1.0], outputs)
    assert limit == pytest.approx(0.6, rel=1e-4)
    assert sharpness == pytest.approx(3.0, rel=1e-3)
    with pytest.raises(FitError, match="not compressed"):
        model_fit.buffer_limit(1.3, [0.5, 1.0], [0.6, 1.4])
    with pytest.raises(FitError, match="do not rise"):
        model_fit.buffer_limit(1.3, [0.5, 1.0], outputs[::-1])


def test_noise_amplitude():
    # sqrt(2 kT / C) at 300.15 K and 2 pF
    assert model_fit.noise_amplitude(2e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)
