"""Figures of the mismatch bench: the worst large and small step of one sample."""

import sys

from . import settle, waves

LEVELS = (0.9, 0.65, 1.15, 0.65, 0.67, 0.65)


def figures(wave):
    steps, reason = settle.integrator_steps(wave, LEVELS)
    if steps is None:
        return dict.fromkeys(("large_ns", "small_ns", "en_off_ns"), reason)
    return {"large_ns": settle.settle_figure(steps, 0.5), "small_ns": settle.settle_figure(steps, 0.02),
            "en_off_ns": settle.release_figure(steps)}


def load(folder):
    return waves.load(folder, "mc.dat", ("time", "phi2", "ready", "vout", "en"))


def main():
    return waves.main("mc", lambda folder: figures(load(folder)))


if __name__ == "__main__":
    sys.exit(main())
