"""Figures of the mismatch bench: the worst large and small step of one sample."""

import os
import sys

from . import settle
from .waves import MeasureError, column, read, report, run_folder

LEVELS = (0.9, 0.65, 1.15, 0.65, 0.67, 0.65)


def figures(wave):
    steps, reason = settle.integrator_steps(wave, LEVELS)
    if steps is None:
        return dict.fromkeys(("large_ns", "small_ns", "en_off_ns"), reason)
    return {"large_ns": settle.settle_figure(steps, 0.5), "small_ns": settle.settle_figure(steps, 0.02),
            "en_off_ns": settle.release_figure(steps)}


def load(folder):
    path = os.path.join(folder, "mc.dat")
    table = read(path)
    return {name: column(table, name, path) for name in ("time", "phi2", "ready", "vout", "en")}


def main():
    try:
        report(figures(load(run_folder())))
    except MeasureError as error:
        print(f"mc measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
