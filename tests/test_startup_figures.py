import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import startup_figures  # noqa: E402
from figures import damage as damage_file, run_main  # noqa: E402

VDD = 1.2
TDIODE = 0.62
STEADY = {"band3_vt0.1": (0.8, 2.30e9), "band0_vt1.0": (0.6, 2.75e9)}
CASES = {
    "fresh_band3_vt0.1": ("band3_vt0.1", None),
    "fresh_band0_vt1.0": ("band0_vt1.0", None),
    "sleep10n": ("band3_vt0.1", 10e-9),
    "sleep150n": ("band3_vt0.1", 150e-9),
    "sleep2u": ("band3_vt0.1", 2e-6),
}
FIRST, LAST = "fresh_band3_vt0.1", "sleep2u"
FRESH_WAKE = 2e-9
SLEEP_START = 30e-9
EDGE = 100e-12
FC_OPEN = 302e-9
SEED_AMPLITUDE = 1e-3
GROWTH = 10e-9
FILT_TAU = 30e-9
FILT_KICK = -0.8e-3
RUN_AFTER_WAKE = 610e-9


def expected_settle_ns(amplitude, growth=GROWTH):
    return growth * math.log(0.9 * amplitude / SEED_AMPLITUDE) * 1e9


def expected_filt_mv(kick=FILT_KICK, settled=TDIODE):
    # filt approaches tdiode while the switch is closed and keeps the kick that it takes as the switch opens
    return abs(TDIODE + kick - settled) * 1e3


def phase_grid(hz, start, stop):
    # eight samples a cycle, on the peaks and zeros of the tank, as a simulator with uneven steps might write
    first, last = math.ceil(start * hz * 8), math.floor(stop * hz * 8)
    return np.arange(first, last + 1) / (8 * hz)


def ramp(time, points):
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def pulse(start, stop, high=VDD):
    return [(start - EDGE / 2, 0.0), (start + EDGE / 2, high), (stop - EDGE / 2, high), (stop + EDGE / 2, 0.0)]


def write(path, columns):
    table = np.column_stack(list(columns.values()))
    np.savetxt(path, table, fmt="%.10e", header=" ".join(columns), comments="")


def write_steady(folder, reference, amplitude=None, hz=None, filt=TDIODE):
    amplitude = STEADY[reference][0] if amplitude is None else amplitude
    hz = STEADY[reference][1] if hz is None else hz
    time = phase_grid(hz, 0, 40e-9)
    # filt starts at its settled value and is pushed 1 mV away as the tank runs
    write(folder / f"steady_{reference}.txt", {"time": time, "tank": amplitude * np.sin(2 * np.pi * hz * time),
                                               "filt": filt + 1e-3 * time / time[-1]})


def write_case(folder, case, amplitude=None, offset_hz=0.0, growth=GROWTH, kick=FILT_KICK,
               final=1.0, invert_en=False, invert_fc=False, fc_step=False, stop=RUN_AFTER_WAKE, fc_open=FC_OPEN):
    reference, sleep = CASES[case]
    amplitude = STEADY[reference][0] if amplitude is None else amplitude
    hz = STEADY[reference][1] + offset_hz
    wake = FRESH_WAKE if sleep is None else SLEEP_START + sleep
    end = wake + stop

    if sleep is None:
        time = phase_grid(hz, 0, end)
        en = [(0, 0.0), (wake - EDGE / 2, 0.0), (wake + EDGE / 2, VDD)]
        fc = pulse(wake + 2e-9, wake + fc_open)
        before = np.full_like(time, SEED_AMPLITUDE)
    else:
        time = phase_grid(hz, 0, end)
        if sleep > 100e-9:
            # a long sleep has a dead tank, so its middle is written coarsely to keep the file small
            keep = (time < SLEEP_START + 20e-9) | (time > wake - 2e-9)
            time = np.union1d(time[keep], np.arange(SLEEP_START + 20e-9, wake - 2e-9, 1e-9))
        en = [(0, 0.0), (1e-9 - EDGE / 2, 0.0), (1e-9 + EDGE / 2, VDD), (SLEEP_START - EDGE / 2, VDD),
              (SLEEP_START + EDGE / 2, 0.0), (wake - EDGE / 2, 0.0), (wake + EDGE / 2, VDD)]
        fc = pulse(3e-9, 20e-9) + pulse(wake + 2e-9, wake + fc_open)
        decay = amplitude * np.exp(-np.clip(time - SLEEP_START, 0, None) / 1.3e-9)
        before = np.where(time < SLEEP_START, amplitude, decay)
    if fc_step:
        fc = [(0, 0.0), (wake + fc_open - EDGE / 2, 0.0), (wake + fc_open + EDGE / 2, VDD)]

    grown = np.minimum(final * amplitude, SEED_AMPLITUDE * np.exp(np.clip((time - wake) / growth, 0, 50)))
    envelope = np.where(time < wake, before, grown)
    en_wave, fc_wave = ramp(time, en), ramp(time, fc)
    columns = {
        "time": time,
        "tank": envelope * np.sin(2 * np.pi * hz * time),
        "en": VDD - en_wave if invert_en else en_wave,
        "filt": TDIODE - 0.3 * np.exp(-np.clip(time - wake, 0, None) / FILT_TAU)
        + np.where(time > wake + fc_open, kick, 0.0),
        "fc": VDD - fc_wave if invert_fc else fc_wave,
    }
    write(folder / f"startup_{case}.txt", columns)


OFFSETS = {"fresh_band3_vt0.1": 2e6, "fresh_band0_vt1.0": -3e6, "sleep10n": 1e6, "sleep150n": 0.5e6,
           "sleep2u": -1.5e6}


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    for reference in STEADY:
        write_steady(folder, reference)
    for case in CASES:
        write_case(folder, case, offset_hz=OFFSETS[case])
    return folder


@pytest.fixture
def folder(tmp_path, nominal):
    for path in nominal.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def run(folder, capsys):
    return run_main(startup_figures.main, [str(folder)], capsys)


def measured(folder, capsys):
    code, figures = run(folder, capsys)
    assert code == 0, figures
    return figures


def label(case):
    return case.replace(".", "p")


# known signals

def test_nominal_figures(folder, capsys):
    figures = measured(folder, capsys)
    for case, (reference, _) in CASES.items():
        expected = expected_settle_ns(STEADY[reference][0])
        assert figures[f"t_settle_{label(case)}_ns"] == pytest.approx(expected, abs=0.3)
    assert figures["t_settle_ns"] == pytest.approx(expected_settle_ns(0.8), abs=0.3)
    assert figures["filt_error_mv"] == pytest.approx(expected_filt_mv(), abs=1e-3)
    assert figures["freq_error_mhz"] == pytest.approx(3.0, abs=0.02)
    assert figures["amplitude_final_band3_vt0p1_v"] == pytest.approx(0.8, rel=1e-6)
    assert figures["amplitude_final_band0_vt1p0_v"] == pytest.approx(0.6, rel=1e-6)


def test_filt_error_against_its_own_settled_value(folder, capsys):
    # the settled filt sits 3 mV under the level that filt approaches while the switch is closed
    for reference in STEADY:
        write_steady(folder, reference, filt=TDIODE - 3e-3)
    figures = measured(folder, capsys)
    expected = expected_filt_mv(settled=TDIODE - 3e-3)
    assert expected == pytest.approx(2.2)
    assert figures["filt_error_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["filt_error_sleep2u_mv"] == pytest.approx(expected, abs=1e-3)


def test_slow_growth_reads_longer(folder, capsys):
    write_case(folder, "sleep150n", growth=2 * GROWTH)
    figures = measured(folder, capsys)
    assert figures["t_settle_sleep150n_ns"] == pytest.approx(expected_settle_ns(0.8, 2 * GROWTH), abs=0.3)


@pytest.mark.parametrize("order", [(FIRST, LAST), (LAST, FIRST)])
def test_settle_worst_either_order(folder, capsys, order):
    worst, other = order
    write_case(folder, worst, growth=1.5 * GROWTH)
    write_case(folder, other, growth=1.2 * GROWTH)
    figures = measured(folder, capsys)
    assert figures["t_settle_ns"] == pytest.approx(expected_settle_ns(0.8, 1.5 * GROWTH), abs=0.3)


@pytest.mark.parametrize("order", [(FIRST, LAST), (LAST, FIRST)])
def test_filt_worst_either_order(folder, capsys, order):
    worst, other = order
    write_case(folder, worst, kick=-1.5e-3)
    write_case(folder, other, kick=1.2e-3)
    assert measured(folder, capsys)["filt_error_mv"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("order", [(FIRST, LAST), (LAST, FIRST)])
def test_frequency_worst_either_order(folder, capsys, order):
    worst, other = order
    write_case(folder, worst, offset_hz=-9e6)
    write_case(folder, other, offset_hz=7e6)
    assert measured(folder, capsys)["freq_error_mhz"] == pytest.approx(9.0, abs=0.02)


def test_half_amplitude_reference_never_settles(folder, capsys):
    write_steady(folder, "band0_vt1.0", amplitude=0.3)
    figures = measured(folder, capsys)
    assert figures["amplitude_final_band0_vt1p0_v"] == pytest.approx(0.3, rel=1e-6)
    assert figures["t_settle_fresh_band0_vt1p0_ns"] == pytest.approx(RUN_AFTER_WAKE * 1e9, abs=0.1)
    assert figures["t_settle_fresh_band3_vt0p1_ns"] == pytest.approx(expected_settle_ns(0.8), abs=0.3)


def test_amplitude_short_of_final_at_the_end(folder, capsys):
    write_case(folder, "sleep10n", final=0.85)
    figures = measured(folder, capsys)
    assert figures["t_settle_sleep10n_ns"] == pytest.approx(RUN_AFTER_WAKE * 1e9, abs=0.1)
    assert figures["t_settle_ns"] == pytest.approx(RUN_AFTER_WAKE * 1e9, abs=0.1)


def test_dead_tank_after_wake(folder, capsys):
    write_case(folder, "sleep2u", final=0.0)
    figures = measured(folder, capsys)
    assert figures["t_settle_sleep2u_ns"] == pytest.approx(RUN_AFTER_WAKE * 1e9, abs=0.1)
    assert math.isnan(figures["freq_error_mhz"])


def test_short_sleep_that_keeps_its_amplitude(folder, capsys):
    write_case(folder, "sleep10n", growth=1e-12)
    write_steady(folder, "band3_vt0.1", amplitude=0.8 * 1.05)
    figures = measured(folder, capsys)
    assert figures["t_settle_sleep10n_ns"] == pytest.approx(0.0, abs=0.3)


def test_fresh_start_already_at_amplitude_fails(folder, capsys):
    write_case(folder, "fresh_band0_vt1.0", growth=1e-12)
    code, message = run(folder, capsys)
    assert code == 1 and "did not start from power-down" in message


def test_dead_reference_is_not_measured(folder, capsys):
    write_steady(folder, "band3_vt0.1", amplitude=0.0)
    figures = measured(folder, capsys)
    assert math.isnan(figures["amplitude_final_band3_vt0p1_v"])
    assert math.isnan(figures["t_settle_sleep150n_ns"])
    assert math.isnan(figures["t_settle_ns"])
    assert math.isnan(figures["freq_error_mhz"])
    assert figures["t_settle_fresh_band0_vt1p0_ns"] == pytest.approx(expected_settle_ns(0.6), abs=0.3)


# edges

def test_falling_en_fails(folder, capsys):
    write_case(folder, "fresh_band0_vt1.0", invert_en=True)
    code, message = run(folder, capsys)
    assert code == 1 and "en never rises" in message


def test_inverted_fast_charge_fails(folder, capsys):
    write_case(folder, "sleep150n", invert_fc=True)
    code, message = run(folder, capsys)
    assert code == 1 and "fc is high at the end" in message


def test_run_that_ends_as_the_switch_opens_fails(folder, capsys):
    # a pulse that ends 30 ns before the run, too soon for the switch to be off
    write_case(folder, "fresh_band0_vt1.0", fc_open=RUN_AFTER_WAKE - 30e-9)
    code, message = run(folder, capsys)
    assert code == 1 and "ends 30 ns after fc starts to fall" in message


def test_fast_charge_that_only_rises_fails(folder, capsys):
    write_case(folder, "fresh_band3_vt0.1", fc_step=True)
    code, message = run(folder, capsys)
    assert code == 1 and "fc never falls" in message


# bad input

@pytest.mark.parametrize("file", ["startup_sleep150n.txt", "steady_band0_vt1.0.txt"])
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "column"])
def test_bad_file_fails(folder, capsys, file, damage):
    damage_file(folder / file, damage, 300, -1)
    code, message = run(folder, capsys)
    assert code == 1 and file in message


def test_file_that_ends_early_fails(folder, capsys):
    write_case(folder, "fresh_band3_vt0.1", stop=500e-9)
    code, message = run(folder, capsys)
    assert code == 1 and "ends 500" in message


def test_command_line(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "scripts/startup_figures.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "\nt_settle_ns = 65." in done.stdout
