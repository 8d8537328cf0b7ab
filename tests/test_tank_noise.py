import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import tank_noise  # noqa: E402


def test_one_tone_in_each_slot():
    found = tank_noise.tones()
    assert len(found) == 180
    for index, (hz, phase) in enumerate(found):
        slot = tank_noise.LOW_HZ + index * tank_noise.SPACING_HZ
        assert slot <= hz < slot + tank_noise.SPACING_HZ
        assert 0 <= phase < 2 * math.pi


def test_density_in_band():
    # mean square of the sum over 2 us, against density times bandwidth
    found = tank_noise.tones()
    peak = tank_noise.amplitude()
    time = np.arange(0, 2e-6, 20e-12)
    signal = np.zeros_like(time)
    for hz, phase in found:
        signal += peak * np.sin(2 * math.pi * hz * time + phase)
    power = np.mean(signal ** 2)
    expected = tank_noise.DENSITY * (tank_noise.HIGH_HZ - tank_noise.LOW_HZ)
    assert abs(power / expected - 1) < 0.05
    assert abs(math.sqrt(tank_noise.DENSITY) - 10.25e-12) < 0.1e-12


def test_seed_fixes_the_tones():
    assert tank_noise.tones(seed=2) == tank_noise.tones(seed=2)
    assert tank_noise.tones(seed=2) != tank_noise.tones(seed=3)


def test_committed_deck_is_current():
    written = tank_noise.deck(tank_noise.tones(), tank_noise.amplitude())
    assert (ROOT / "benches" / "tank_noise.sp").read_text() == written


def test_usage():
    assert tank_noise.main([]) == 2
