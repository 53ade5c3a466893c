"""Figures of the unboost bench: what the booster gains against the linear time constant of the OTA alone."""

import math
import sys

from . import settle, top, waves

# The fit takes the unboosted error from 2% down to 0.2% of the step. Above 2% the OTA may still be slewing or
# leaving its linear range, and below 0.2% (1 mV of a 0.5 V step) the error comes within a few times the
# tolerance of reltol 1e-4 and of the final value's own error, which would bend the logarithm.
FIT_HIGH = 2e-2
FIT_LOW = 2e-3
FIT_SAMPLES = 200
MACROS = ("boosted", "unboosted")


def tail_tau(times, values, start, stop, size):
    """Time constant in s of VOUT's error while it falls from FIT_HIGH to FIT_LOW of the step size, or the reason
    there is none. The error is taken against VOUT at stop, and the window runs from the last moment that the error
    exceeds FIT_HIGH to the last moment that it exceeds FIT_LOW."""
    final = settle.value_at(times, values, stop)
    begin = start + settle.settle_time(times, values, start, stop, FIT_HIGH * size)
    end = start + settle.settle_time(times, values, start, stop, FIT_LOW * size)
    if begin <= start:
        return f"the error never exceeds {FIT_HIGH:.0%} of the step"
    if not begin < end:
        return "the error falls through the fit window at once"

    # uniform samples, so that the simulator's dense points do not weigh more
    moments = [begin + (end - begin) * index / (FIT_SAMPLES - 1) for index in range(FIT_SAMPLES)]
    errors = [settle.value_at(times, values, moment) - final for moment in moments]
    if not (all(error > 0 for error in errors) or all(error < 0 for error in errors)):
        return "the error changes sign in the fit window, so the tail is no single exponential"

    logs = [math.log(abs(error)) for error in errors]
    mean_time, mean_log = sum(moments) / FIT_SAMPLES, sum(logs) / FIT_SAMPLES
    slope = sum((moment - mean_time) * (log - mean_log) for moment, log in zip(moments, logs)) \
        / sum((moment - mean_time) ** 2 for moment in moments)
    if not slope < 0:
        return "the error does not decay in the fit window"
    return -1 / slope


def largest_tau(wave):
    """The largest tail time constant in ns over the unboosted macro's 0.5 V steps, or the reason there is none."""
    steps, reason = settle.integrator_steps(wave, top.LEVELS)
    if steps is None:
        return reason
    taus = []
    for step in steps:
        if abs(abs(step.intended) - 0.5) > 1e-9:
            continue
        if step.withheld:
            return f"step at {step.rise * 1e9:.1f} ns: {step.withheld}"
        tau = tail_tau(wave["time"], wave["vout"], step.rise, step.fall - settle.FINAL_LEAD, abs(step.intended))
        if isinstance(tau, str):
            return f"step at {step.rise * 1e9:.1f} ns: {tau}"
        taus.append(tau * 1e9)
    return settle.worst(taus)


def settling(wave):
    steps, reason = settle.integrator_steps(wave, top.LEVELS)
    return reason if steps is None else settle.settle_figure(steps, 0.5)


def figures(boosted, unboosted):
    found = {
        "settle_boosted_ns": settling(boosted),
        "settle_unboosted_ns": settling(unboosted),
        "tau_lin_ns": largest_tau(unboosted),
    }
    if isinstance(found["settle_boosted_ns"], str) or isinstance(found["settle_unboosted_ns"], str):
        found["gain_ns"] = "a settling time is missing"
    else:
        found["gain_ns"] = found["settle_unboosted_ns"] - found["settle_boosted_ns"]

    if isinstance(found["gain_ns"], str) or isinstance(found["tau_lin_ns"], str):
        found["gain_tau"] = "the gain or the time constant is missing"
    else:
        found["gain_tau"] = found["gain_ns"] / found["tau_lin_ns"]
    return found


def load(folder):
    """One wave a macro, each under the names that the top measurement reads."""
    table = waves.load(folder, "unboost.dat", ["time"] + [f"{name}_{macro}" for macro in MACROS
                                                            for name in ("phi2", "ready", "vout", "en")])
    return [{name: table[f"{name}_{macro}"] for name in ("phi2", "ready", "vout", "en")} | {"time": table["time"]}
            for macro in MACROS]


def main():
    return waves.main("unboost", lambda folder: figures(*load(folder)))


if __name__ == "__main__":
    sys.exit(main())
