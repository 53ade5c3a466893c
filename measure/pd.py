"""Figures of the power-down bench: how VOUT holds once PD rises in the middle of phi2."""

import sys

from . import settle, waves

MACROS = ("high", "low")
NAMES = ("hold_step_mv", "hold_droop_mv", "hold_rate_mv_us", "hold_lowest_v", "hold_highest_v")

# The step is read from 1 ns before PD's edge to 20 ns after it, by when the phases and the bias are off and the
# fast part of the step is over. The droop is read over the 2 us that follow.
LEAD = 1e-9
STEP = 20e-9
HOLD = 2e-6


def hold(times, pd, vout):
    """(step, droop, lowest, highest) in V for one macro, or the reason there is none."""
    high, low = max(pd), min(pd)
    if high - low < 1.0:
        return f"PD swings only {high - low:.3g} V"
    edges = settle.crossings(times, pd, (high + low) / 2, rising=True)
    if not edges:
        return "PD never rises"
    edge = edges[0]
    if edge - LEAD < times[0] or edge + STEP + HOLD > times[-1]:
        return f"the run does not hold {(STEP + HOLD) * 1e9:.0f} ns after PD rises at {edge * 1e9:.1f} ns"

    before = settle.value_at(times, vout, edge - LEAD)
    after = settle.value_at(times, vout, edge + STEP)
    end = settle.value_at(times, vout, edge + STEP + HOLD)
    inside = [value for time, value in zip(times, vout) if edge < time < edge + STEP + HOLD]
    inside += [settle.value_at(times, vout, edge), end]
    return after - before, end - after, min(inside), max(inside)


def larger(first, second):
    """The one of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def figures(wave):
    results = [hold(wave["time"], wave[f"pd_{macro}"], wave[f"vout_{macro}"]) for macro in MACROS]
    for macro, result in zip(MACROS, results):
        if isinstance(result, str):
            return dict.fromkeys(NAMES, f"macro held from the {macro} level: {result}")

    steps, droops, lowest, highest = zip(*results)
    droop = larger(*droops)
    return {
        "hold_step_mv": larger(*steps) * 1e3,
        "hold_droop_mv": droop * 1e3,
        "hold_rate_mv_us": droop * 1e3 / (HOLD * 1e6),
        "hold_lowest_v": min(lowest),
        "hold_highest_v": max(highest),
    }


def load(folder):
    return waves.load(folder, "pd.dat", ["time"] + [f"{name}_{macro}" for macro in MACROS for name in ("pd", "vout")])


def main():
    return waves.main("pd", lambda folder: figures(load(folder)))


if __name__ == "__main__":
    sys.exit(main())
