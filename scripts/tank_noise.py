#!/usr/bin/env python3
"""Writes benches/tank_noise.sp, the tank noise of the start-up bench as a random-phase multisine."""

import math
import random
import sys

# 4kT/Rp with Rp of 300 ohm and a noise factor of 2, one-sided
DENSITY = 1.05e-22
LOW_HZ = 1.6e9
HIGH_HZ = 3.4e9
SPACING_HZ = 10e6
SEED = 2
PACE_HZ = 2.4e9


def tones(seed=SEED, low=LOW_HZ, high=HIGH_HZ, spacing=SPACING_HZ):
    # one tone at a random place in each slot, so the sum never repeats
    generator = random.Random(seed)
    found = []
    slot = low
    while slot < high:
        found.append((slot + generator.random() * spacing, generator.random() * 2 * math.pi))
        slot += spacing
    return found


def amplitude(density=DENSITY, spacing=SPACING_HZ):
    # each tone carries the power of its slot, density times spacing, as a sine of peak a
    return math.sqrt(2 * density * spacing)


def deck(found, peak):
    lines = [
        "* tank noise for the start-up bench, written by scripts/tank_noise.py; do not edit",
        f"* {len(found)} tones of {peak:.4e} A between {LOW_HZ / 1e9:g} and {HIGH_HZ / 1e9:g} GHz, "
        f"{math.sqrt(DENSITY) * 1e12:.3g} pA/rtHz, seed {SEED}",
        ".subckt tank_noise plus minus enable vss level=1.2",
        f"bnoise plus minus i = v(enable, vss) / {{level}} * {peak:.6e} * (",
    ]
    terms = [f"+ sin({2 * math.pi * hz:.9e} * time + {phase:.6f})" for hz, phase in found]
    lines += [term + (" +" if index < len(terms) - 1 else " )") for index, term in enumerate(terms)]
    # the noise response alone is too small to limit the step, and at 200 ps the
    # growth from noise came out late, so a sine on a dummy node paces the step
    # as the running tank will, only while enabled
    lines += [
        f"bpace pace vss v = v(enable, vss) / {{level}} * sin({2 * math.pi * PACE_HZ:.9e} * time)",
        "cpace pace vss 1p",
    ]
    lines.append(".ends tank_noise")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 1:
        print("usage: tank_noise.py OUTPUT", file=sys.stderr)
        return 2
    with open(arguments[0], "w") as output:
        output.write(deck(tones(), amplitude()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
