"""Figures of the mismatch bench: the worst large and small step of one sample."""

import sys

from . import settle, waves

LEVELS = (0.9, 0.65, 1.15, 0.65, 0.67, 0.65, 1.24, 1.22, 1.24, 0.65)

# The small steps between 1.22 V and 1.24 V start above this level
TOP = 1.2

NAMES = ("large_ns", "small_ns", "small_top_ns", "en_off_ns")


def figures(wave):
    steps, reason = settle.integrator_steps(wave, LEVELS)
    if steps is None:
        return dict.fromkeys(NAMES, reason)
    top = [step for step, start in zip(steps, LEVELS) if start > TOP]
    return {"large_ns": settle.settle_figure(steps, 0.5), "small_ns": settle.settle_figure(steps, 0.02),
            "small_top_ns": settle.settle_figure(top, 0.02), "en_off_ns": settle.release_figure(steps)}


def load(folder):
    return waves.load(folder, "mc.dat", ("time", "phi2", "ready", "vout", "en"))


def main():
    return waves.main("mc", lambda folder: figures(load(folder)))


if __name__ == "__main__":
    sys.exit(main())
