import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import phasenoise_figures as phasenoise  # noqa: E402
from figures import run_main  # noqa: E402
from waveform import WaveformError  # noqa: E402

KELVIN = 300.15
THERMAL = 4 * 1.380649e-23 * KELVIN


# ngspice's raw .noise output for the kit's rppd alone at tt, three points, typed in
KIT_RPPD_RAW = """Title: huitone phasenoise bench, the kit rppd alone at tt
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 10
No. Points: 3
Variables:
	0	frequency	frequency
	1	inoise_spectrum	current-density
	2	onoise_n.xrppd_check.nr1	voltage-density
	3	onoise_n.xrppd_check.nr1_body 1/f noise	voltage-density
	4	onoise_n.xrppd_check.nr1_body thermal noise	voltage-density
	5	onoise_n.xrppd_check.nr1_end 1 parasitic shot noise	voltage-density
	6	onoise_n.xrppd_check.nr1_end 1 resistance thermal noise	voltage-density
	7	onoise_n.xrppd_check.nr1_end 2 parasitic shot noise	voltage-density
	8	onoise_n.xrppd_check.nr1_end 2 resistance thermal noise	voltage-density
	9	onoise_spectrum	voltage-density
Values:
 0	9.000000000000000e+05
	1.783985772361025e-12
	9.291604307821507e-09
	0.000000000000000e+00
	9.228953587542444e-09
	0.000000000000000e+00
	7.616844140488893e-10
	0.000000000000000e+00
	7.616844133298358e-10
	9.291604307821507e-09
 1	1.000000000000000e+06
	1.783985772363662e-12
	9.291604305777899e-09
	0.000000000000000e+00
	9.228953585498885e-09
	0.000000000000000e+00
	7.616844140488893e-10
	0.000000000000000e+00
	7.616844131611689e-10
	9.291604305777899e-09
 2	1.100000000000000e+06
	1.783985772366576e-12
	9.291604303519171e-09
	0.000000000000000e+00
	9.228953583240210e-09
	0.000000000000000e+00
	7.616844140488893e-10
	0.000000000000000e+00
	7.616844129747475e-10
	9.291604303519171e-09
"""

def write_raw(path, freq, vectors, flags="real"):
    """An ASCII raw file as ngspice's write gives it, one plot."""
    names = ["frequency", *vectors]
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(freq)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(freq):
        lines.append(f" {point}\t{value:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


def noise_raw(path, freq, outputs, gain):
    """Noise densities of sources with the given output densities (V/rtHz) through a flat gain."""
    total = np.sqrt(sum(np.asarray(value) ** 2 for value in outputs.values()))
    vectors = {"onoise_spectrum": total, "inoise_spectrum": total / gain}
    vectors.update({f"onoise_{name}": np.asarray(value) for name, value in outputs.items()})
    write_raw(path, freq, vectors)


def test_leeson_known_value():
    # 4kTFR/V0^2 (f0/(2 Q df))^2 with F 2, R 250 ohm, V0 0.8 V, Q 8 at 2.45 GHz, worked by hand
    assert phasenoise.leeson_dbc(2.45e9, 8, 250, 0.8, 2, KELVIN) == pytest.approx(-125.18, abs=0.01)


def test_leeson_scales_with_noise_factor_and_q():
    base = phasenoise.leeson_dbc(2.45e9, 8, 250, 0.8, 2, KELVIN)
    assert phasenoise.leeson_dbc(2.45e9, 8, 250, 0.8, 4, KELVIN) - base == pytest.approx(3.01, abs=0.01)
    assert phasenoise.leeson_dbc(2.45e9, 16, 250, 0.8, 2, KELVIN) - base == pytest.approx(-6.02, abs=0.01)
    assert phasenoise.leeson_dbc(2.45e9, 8, 250, 1.6, 2, KELVIN) - base == pytest.approx(-6.02, abs=0.01)


def test_fm_known_value():
    # 100 MHz/V on 10 nV/rtHz at 1 MHz: 1e16 1e-16 / 2e12
    assert phasenoise.fm_dbc(100e6, 1e-16) == pytest.approx(-123.01, abs=0.01)


def test_power_sum():
    assert phasenoise.power_sum_dbc(-120, -120) == pytest.approx(-116.99, abs=0.01)
    assert phasenoise.power_sum_dbc(-120, -150) == pytest.approx(-120.0, abs=0.01)


def test_resonance_of_a_parallel_tank():
    freq = np.linspace(1e9, 4e9, 301)
    inductance, capacitance = 2e-9, 2.2e-12
    susceptance = 2 * np.pi * freq * capacitance - 1 / (2 * np.pi * freq * inductance)
    expected = 1 / (2 * np.pi * math.sqrt(inductance * capacitance))
    assert phasenoise.resonance_hz(freq, susceptance) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("susceptance", [np.full(11, -1.0), np.array([-1, 1, -1, 1, 1, 1, 1, 1, 1, 1, 1.0])])
def test_resonance_not_found_once_fails(susceptance):
    with pytest.raises(WaveformError, match="not once"):
        phasenoise.resonance_hz(np.linspace(1e9, 2e9, 11), susceptance)


def test_referred_densities_divide_by_the_gain(tmp_path):
    freq = np.linspace(2e9, 3e9, 11)
    # a pair source of 3 nV/rtHz and a coil of 4 nV/rtHz at the output through 200 ohm
    noise_raw(tmp_path / "tank.raw", freq, {"xdut.xcore.xm1.n1": np.full(11, 3e-9),
                                             "xdut.xcoil.r_p": np.full(11, 4e-9)}, 200.0)
    total, sources = phasenoise.referred_densities(phasenoise.read_raw(tmp_path / "tank.raw"), 2.45e9)
    assert total == pytest.approx((5e-9 / 200) ** 2, rel=1e-9)
    assert sources["xdut.xcore.xm1.n1"] == pytest.approx((3e-9 / 200) ** 2, rel=1e-9)
    assert sources["xdut.xcoil.r_p"] == pytest.approx((4e-9 / 200) ** 2, rel=1e-9)


def test_referred_densities_outside_the_sweep_fail(tmp_path):
    freq = np.linspace(2e9, 3e9, 11)
    noise_raw(tmp_path / "tank.raw", freq, {"xdut.xcoil.r_p": np.full(11, 4e-9)}, 200.0)
    with pytest.raises(WaveformError, match="outside the sweep"):
        phasenoise.referred_densities(phasenoise.read_raw(tmp_path / "tank.raw"), 4.9e9)


def test_groups_by_instance_path():
    sources = {"xdut.xcore.xm1.n1": 1.0, "xdut.xcore.xm2.n1": 2.0, "xdut.xcore.xmtail.n1": 4.0,
               "xdut.xbias.xrfilt.nr1": 8.0, "xdut.xtail.r_tail": 16.0, "xdut.xcoil.r_n": 32.0,
               "xdut.xcore.xband0_xswitch.n1": 64.0, "rtune": 128.0}
    assert phasenoise.group_sum(sources, phasenoise.PAIR) == 3.0
    assert phasenoise.group_sum(sources, phasenoise.TAIL) == 28.0
    tank = phasenoise.group_sum(sources, phasenoise.MACRO, exclude=phasenoise.NOT_TANK)
    assert tank == 96.0


def test_resistor_ratio_of_a_thermal_resistor(tmp_path):
    freq = np.array([0.9e6, 1e6, 1.1e6])
    resistance = 5.2e3
    write_raw(tmp_path / "r.raw", freq, {"onoise_spectrum": np.full(3, math.sqrt(THERMAL * resistance)),
                                         "inoise_spectrum": np.full(3, math.sqrt(THERMAL / resistance))})
    assert phasenoise.resistor_ratio(phasenoise.read_raw(tmp_path / "r.raw"), KELVIN) == pytest.approx(1.0, rel=1e-9)


def test_resistor_ratio_of_a_silent_resistor_is_small(tmp_path):
    freq = np.array([0.9e6, 1e6, 1.1e6])
    write_raw(tmp_path / "r.raw", freq, {"onoise_spectrum": np.full(3, 1e-15), "inoise_spectrum": np.full(3, 1e-19)})
    assert phasenoise.resistor_ratio(phasenoise.read_raw(tmp_path / "r.raw"), KELVIN) < 1e-3


def test_read_raw_of_the_kit_rppd(tmp_path):
    (tmp_path / "rppd.raw").write_text(KIT_RPPD_RAW)
    raw = phasenoise.read_raw(tmp_path / "rppd.raw")
    assert len(raw["frequency"]) == 3
    assert phasenoise.resistor_ratio(raw, KELVIN) == pytest.approx(1.0, abs=0.05)


def test_read_raw_complex_values(tmp_path):
    lines = ["Title: t", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2", "No. Points: 2",
             "Variables:", "\t0\tfrequency\tfrequency", "\t1\tv(out)\tvoltage", "Values:",
             " 0\t1.0e9,0.0", "\t0.5,-0.25", " 1\t2.0e9,0.0", "\t0.1,0.2"]
    (tmp_path / "ac.raw").write_text("\n".join(lines) + "\n")
    raw = phasenoise.read_raw(tmp_path / "ac.raw")
    assert raw["v(out)"][0] == complex(0.5, -0.25)
    assert raw["v(out)"][1] == complex(0.1, 0.2)


@pytest.mark.parametrize("kind", ["missing", "empty", "cut", "garbled", "count"])
def test_damaged_raw_fails(tmp_path, kind):
    text = KIT_RPPD_RAW
    path = tmp_path / "damaged.raw"
    if kind == "empty":
        path.write_text("")
    elif kind == "cut":
        path.write_text(text[: len(text) * 2 // 3])
    elif kind == "garbled":
        path.write_text(text.replace("e+05", "e+0x", 1))
    elif kind == "count":
        path.write_text(text.replace("No. Points: 3", "No. Points: 4"))
    with pytest.raises(WaveformError):
        phasenoise.read_raw(path)


def test_tank_wave_frequency_and_amplitude(tmp_path):
    time = 8e-9 + 4e-12 * np.arange(2001)
    tank = 0.74 * np.sin(2 * np.pi * 2.47e9 * time + 0.2)
    np.savetxt(tmp_path / "tank.txt", np.column_stack([time, tank]), header="time tank", comments="")
    hertz, amplitude = phasenoise.tank_wave(tmp_path / "tank.txt")
    assert hertz == pytest.approx(2.47e9, rel=1e-4)
    assert amplitude == pytest.approx(0.74, rel=2e-3)


def test_tank_wave_of_a_dead_tank_fails(tmp_path):
    time = 4e-12 * np.arange(2001)
    np.savetxt(tmp_path / "tank.txt", np.column_stack([time, 1e-3 * np.sin(2e10 * time)]), header="time tank",
               comments="")
    with pytest.raises(WaveformError, match="does not oscillate"):
        phasenoise.tank_wave(tmp_path / "tank.txt")


def test_temperature_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert phasenoise.temperature() == pytest.approx(300.15)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(WaveformError):
        phasenoise.temperature()


C2_HARD = 8 / (3 * math.pi)


def write_wave(path, hertz, amplitude, steering="hard"):
    """A settled tank with the pair's transconductances, switching hard or steering as cos."""
    time = 8e-9 + 4e-12 * np.arange(2001)
    phase = 2 * np.pi * hertz * time + 0.1
    tank = amplitude * np.cos(phase)
    share = np.where(np.cos(phase) > 0, 1.0, -1.0) if steering == "hard" else np.cos(phase)
    gm1, gm2 = 20e-3 * (1 + 0.999 * share) / 2, 20e-3 * (1 - 0.999 * share) / 2
    np.savetxt(path, np.column_stack([time, tank, gm1, gm2]), header="time tank gm1 gm2", comments="")


def write_ac(path, freq, conductance, resonance):
    # a parallel tank of 2 nH resonating at the given frequency
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * 2e-9)
    susceptance = 2 * np.pi * freq * capacitance - 1 / (2 * np.pi * freq * 2e-9)
    rows = np.column_stack([freq, np.full_like(freq, conductance), susceptance])
    np.savetxt(path, rows, header="frequency y_real y_imag", comments="")


def bench_folder(folder, tuned_amplitude=0.8, detuned_amplitude=0.9):
    """Every file of the bench with known terms: R 250 ohm, gamma 1, tail factor 0.1, kvco 400 MHz/V."""
    f0, resistance, negative = 2.45e9, 250.0, 6e-3
    write_wave(folder / "phasenoise_tuned_tank.txt", f0, tuned_amplitude)
    write_wave(folder / "phasenoise_detuned_tank.txt", 2.44e9, detuned_amplitude)
    write_wave(folder / "phasenoise_kvco_vt0.5_tank.txt", 2.43e9, 0.8)
    write_wave(folder / "phasenoise_kvco_vt0.6_tank.txt", 2.47e9, 0.8)

    freq = np.linspace(1.8e9, 3.2e9, 71)
    write_ac(folder / "phasenoise_tank_ac.txt", freq, 1 / resistance - negative, 2.5e9)
    gain = 100.0
    ones = np.ones_like(freq)
    noise_raw(folder / "phasenoise_tank_noise.raw", freq, {
        "r.xdut.xcoil.r_p": ones * gain * math.sqrt(THERMAL / resistance),
        "n.xdut.xcore.xm1.nsg13_lv_nmos": ones * gain * math.sqrt(THERMAL * negative),
        "rtune": ones * 1e-6}, gain)

    cs_freq = np.linspace(3.6e9, 6.4e9, 141)
    tail = math.sqrt(0.1 * 4 / C2_HARD ** 2 * THERMAL / resistance)
    for case, hertz, ratio in (("tuned", f0, 1.0), ("detuned", 2.44e9, 0.6)):
        write_ac(folder / f"phasenoise_{case}_cs_ac.txt", np.linspace(2e9, 10e9, 401), 1e-3, ratio * 2 * hertz)
        noise_raw(folder / f"phasenoise_{case}_cs_noise.raw", cs_freq, {
            "r.xdut.xtail.r_tail": np.ones_like(cs_freq) * 40 * tail,
            "n.xdut.xcore.xm2.nsg13_lv_nmos": np.ones_like(cs_freq) * 40 * tail * 3}, 40.0)

    low = np.array([0.9e6, 1e6, 1.1e6])
    noise_raw(folder / "phasenoise_control_noise.raw", low, {"n.xdut.xbias.xrvar_p.nr1": np.full(3, 2e-9),
                                                             "rtune": np.full(3, 4e-9)}, 1e3)
    for name, ohms in (("rppd", 5e3), ("rhigh", 1e6)):
        write_raw(folder / f"phasenoise_{name}_noise.raw", low,
                  {"onoise_spectrum": np.full(3, math.sqrt(THERMAL * ohms)),
                   "inoise_spectrum": np.full(3, math.sqrt(THERMAL / ohms))})
    return folder


def hand_leeson(f0, amplitude, noise_factor):
    q = 250 / (2 * math.pi * f0 * 2e-9)
    return 10 * math.log10(THERMAL * noise_factor * 250 / amplitude ** 2 * (f0 / (2 * q * 1e6)) ** 2)


def test_figures_of_a_known_bench(tmp_path):
    found = phasenoise.figures(bench_folder(tmp_path), KELVIN)
    assert found["tank_r_ohm"] == pytest.approx(250, rel=1e-6)
    assert found["tank_q"] == pytest.approx(250 / (2 * math.pi * 2.45e9 * 2e-9), rel=1e-4)
    assert found["pair_gamma"] == pytest.approx(1.0, rel=1e-6)
    assert found["commutation_c2"] == pytest.approx(C2_HARD, rel=0.01)
    assert found["tail_factor"] == pytest.approx(0.1, rel=0.02)
    assert found["noise_factor"] == pytest.approx(2.1, rel=1e-3)
    assert found["kvco_mhz_per_v"] == pytest.approx(400, rel=1e-3)
    assert found["tail_ratio"] == pytest.approx(1.0, rel=2e-3)
    assert found["detuned_tail_ratio"] == pytest.approx(0.6, rel=2e-3)
    fm = 10 * math.log10(400e6 ** 2 * 4e-18 / 2e12)
    assert found["pn_fm_1mhz_dbc"] == pytest.approx(fm, abs=0.02)
    assert found["pn_vtune_driver_1mhz_dbc"] == pytest.approx(fm + 10 * math.log10(4), abs=0.02)
    tank = hand_leeson(2.45e9, 0.8, 2.1)
    assert found["pn_tank_1mhz_dbc"] == pytest.approx(tank, abs=0.02)
    assert found["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(10 ** (tank / 10) + 10 ** (fm / 10)), abs=0.03)
    assert found["pn_detuned_tank_1mhz_dbc"] == pytest.approx(hand_leeson(2.44e9, 0.9, 2.1), abs=0.02)
    assert found["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert found["rhigh_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_figures_keep_the_cases_apart(tmp_path):
    found = phasenoise.figures(bench_folder(tmp_path, tuned_amplitude=0.9, detuned_amplitude=0.45), KELVIN)
    assert found["pn_detuned_tank_1mhz_dbc"] - found["pn_tank_1mhz_dbc"] == pytest.approx(
        hand_leeson(2.44e9, 0.45, 2.1) - hand_leeson(2.45e9, 0.9, 2.1), abs=0.02)
    assert found["pn_detuned_tank_1mhz_dbc"] > found["pn_tank_1mhz_dbc"] + 5


@pytest.mark.parametrize("name", ["phasenoise_tank_noise.raw", "phasenoise_detuned_cs_ac.txt",
                                  "phasenoise_kvco_vt0.6_tank.txt", "phasenoise_rhigh_noise.raw"])
def test_figures_with_a_file_missing_fail(tmp_path, name):
    folder = bench_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(WaveformError):
        phasenoise.figures(folder, KELVIN)


def test_main_prints_figures_and_fails_without_a_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert phasenoise.main([str(bench_folder(tmp_path))]) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(figures["noise_factor"]) == pytest.approx(2.1, rel=1e-3)
    assert "estimate" in captured.err
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, message = run_main(phasenoise.main, [], capsys)
    assert code == 1
    assert "SIGNOFF_DIR" in message


@pytest.mark.parametrize("steering, expected", [("hard", C2_HARD), ("cos", 0.5)])
def test_commutation_c2_known_steering(tmp_path, steering, expected):
    write_wave(tmp_path / "tank.txt", 2.45e9, 0.8, steering)
    assert phasenoise.commutation_c2(tmp_path / "tank.txt") == pytest.approx(expected, rel=0.01)


def test_commutation_c2_without_transconductance_fails(tmp_path):
    write_wave(tmp_path / "tank.txt", 2.45e9, 0.8)
    table = np.loadtxt(tmp_path / "tank.txt", skiprows=1)
    table[100, 2:] = 0
    np.savetxt(tmp_path / "tank.txt", table, header="time tank gm1 gm2", comments="")
    with pytest.raises(WaveformError, match="not positive"):
        phasenoise.commutation_c2(tmp_path / "tank.txt")
