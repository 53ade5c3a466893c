"""Figures of the boost bench that need its waveforms: the detector's timing and the charge amplifier's time constant."""

import math
import sys

from . import settle, waves

# Start of each phi2 in the bench, at the 50% point of PHI2's edge. Each phase runs for PHASE.
PHASES = {"idle": 510.5e-9, "up": 710.5e-9, "down": 1110.5e-9, "small_up": 1310.5e-9, "small_down": 1510.5e-9}
PHASE = 94e-9
FRACTION = 1 - math.exp(-1)

# The net charge is read over WINDOW after S3 closes, by when the boost and the mirror's tail are over, on a
# uniform grid of GRID.
WINDOW = 40e-9
GRID = 0.02e-9

# The kick of a small step on node a is fitted while it decays from KICK_HIGH to KICK_LOW of its largest value,
# after S3's edge and before the noise of the outputs' switching matters, and extrapolated back to S3's closing.
KICK_HIGH = 0.7
KICK_LOW = 0.2

# One MIM unit, C2's size, is ramped by UNIT_SLOPE apart from the circuit, and its current is read over UNIT_RAMP
UNIT_RAMP = (1.2e-9, 1.8e-9)
UNIT_SLOPE = 1e9
UNIT_RANGE = (100e-15, 1e-12)

COLUMNS = ("time", "phi2", "tout", "en", "done", "close3", "a", "cbottom", "out", "i1", "i3", "gm1", "gm3", "unit")


def level(wave, name):
    """Half the swing of a logic line."""
    return (max(wave[name]) + min(wave[name])) / 2


def first_crossing(wave, name, start, stop, rising=True):
    found = [time for time in settle.crossings(wave["time"], wave[name], level(wave, name), rising)
             if start <= time <= stop]
    return found[0] if found else None


def edges(wave, start):
    """PHI2's rise, S3's closing, DONE's rise and the timeout in one phase, in s; DONE is None where it never rose."""
    phi2 = first_crossing(wave, "phi2", start - 2e-9, start + 2e-9)
    if phi2 is None:
        raise waves.MeasureError(f"PHI2 does not rise near {start * 1e9:.1f} ns")
    close = first_crossing(wave, "close3", phi2, phi2 + PHASE)
    tout = first_crossing(wave, "tout", phi2, phi2 + PHASE)
    if close is None or tout is None:
        missing = "S3 never closes" if close is None else "the timeout never rises"
        raise waves.MeasureError(f"phase at {start * 1e9:.1f} ns: {missing}")
    return phi2, close, first_crossing(wave, "done", phi2, phi2 + PHASE), tout


def detector(wave):
    """done_tripped, trip_ns and timeout_ns over the two 0.125 V steps."""
    trips, timeouts = [], []
    for phase in ("up", "down"):
        phi2, _, done, tout = edges(wave, PHASES[phase])
        timeouts.append(tout - phi2)
        trips.append(None if done is None or done >= tout else done - phi2)
    found = {"done_tripped": 0 if None in trips else 1, "timeout_ns": min(timeouts) * 1e9}
    found["trip_ns"] = "the detector did not end every step's boost" if None in trips else max(trips) * 1e9
    return found


def net_charge(wave, name, start, reference):
    """Charge of the current name on the grid from start, less the reference phase's over the same time after its
    own start."""
    times, values = wave["time"], wave[name]
    if start + WINDOW > times[-1] or reference + WINDOW > times[-1]:
        raise waves.MeasureError(f"the run ends before {WINDOW * 1e9:.0f} ns after S3 closes")
    currents = [settle.value_at(times, values, start + index * GRID)
                - settle.value_at(times, values, reference + index * GRID) for index in range(int(WINDOW / GRID) + 1)]
    charge = [0.0]
    for earlier, later in zip(currents, currents[1:]):
        charge.append(charge[-1] + (earlier + later) / 2 * GRID)
    return charge


def rise_time(charge, fraction=FRACTION):
    """Time in s for a charge on the grid to reach the fraction of its final value."""
    final = charge[-1]
    if final == 0:
        raise waves.MeasureError("the net charge is zero")
    for index, value in enumerate(charge):
        if value / final >= fraction:
            if index == 0:
                return 0.0
            earlier = charge[index - 1] / final
            return (index - 1 + (fraction - earlier) / (value / final - earlier)) * GRID
    raise waves.MeasureError("the net charge never reaches its final share")


def unit_capacitance(wave):
    """C2 at the simulated corner, in F, from the current of the ramped probe unit."""
    currents = [-current for time, current in zip(wave["time"], wave["unit"]) if UNIT_RAMP[0] <= time <= UNIT_RAMP[1]]
    if not currents:
        raise waves.MeasureError("the probe unit's ramp is not in the waveform")
    capacitance = sum(currents) / len(currents) / UNIT_SLOPE
    if not UNIT_RANGE[0] <= capacitance <= UNIT_RANGE[1]:
        raise waves.MeasureError(f"the probe unit reads {capacitance * 1e15:.4g} fF, outside "
                                 f"{UNIT_RANGE[0] * 1e15:.0f} fF to {UNIT_RANGE[1] * 1e15:.0f} fF")
    return capacitance


def kick_ratio(wave):
    """Share of the bottom plate's step that reaches node a, C2/(C2 + Ca), from the two 5 mV steps. The two phases
    are taken one from the other, so that what they share cancels, and the decay of a after S3 closes is fitted
    with an exponential and extrapolated back to the closing."""
    times = wave["time"]
    closes = [edges(wave, PHASES[phase])[1] for phase in ("small_up", "small_down")]
    before = [closes[0] - 0.5e-9, closes[1] - 0.5e-9]
    after = [closes[0] + WINDOW, closes[1] + WINDOW]
    bottom = sum(sign * (settle.value_at(times, wave["cbottom"], after[index])
                         - settle.value_at(times, wave["cbottom"], before[index]))
                 for index, sign in enumerate((1, -1)))
    if abs(bottom) < 1e-3:
        raise waves.MeasureError(f"the small steps move the bottom plate by only {bottom * 1e3:.3g} mV")

    def kick(moment):
        return sum(sign * (settle.value_at(times, wave["a"], closes[index] + moment)
                           - settle.value_at(times, wave["a"], before[index]))
                   for index, sign in enumerate((1, -1)))

    samples = [(index * GRID, kick(index * GRID)) for index in range(int(10e-9 / GRID))]
    peak = max(samples, key=lambda sample: abs(sample[1]))
    fit = [(moment, value) for moment, value in samples if moment > peak[0]
           and KICK_LOW <= value / peak[1] <= KICK_HIGH]
    if len(fit) < 10:
        raise waves.MeasureError("the small steps' kick on node a does not decay through the fit window")
    logs = [(moment, math.log(value / peak[1])) for moment, value in fit]
    mean_time = sum(moment for moment, _ in logs) / len(logs)
    mean_log = sum(log for _, log in logs) / len(logs)
    slope = sum((moment - mean_time) * (log - mean_log) for moment, log in logs) \
        / sum((moment - mean_time) ** 2 for moment, _ in logs)
    start = peak[1] * math.exp(mean_log - slope * mean_time)
    return start / bottom


def predicted_time(v0, thermal, tau0, fraction=FRACTION):
    """Time in s for the weak-inversion discharge of C2 to pass the fraction of its charge, from the technique's
    capacitor equation with an exponential law: t = tau0 ln[tanh(v0/2nUT)/tanh(v/2nUT)], v = (1 - fraction) v0."""
    final = (1 - fraction) * v0
    return tau0 * math.log(math.tanh(v0 / (2 * thermal)) / math.tanh(final / (2 * thermal)))


def farther_from_one(ratios):
    """Index of the ratio farthest from 1 on a logarithmic scale."""
    return max(range(len(ratios)), key=lambda index: abs(math.log(ratios[index])))


def time_constant(wave):
    times = wave["time"]
    idle_close = edges(wave, PHASES["idle"])[1]
    idle_point = idle_close + 60e-9
    gm = settle.value_at(times, wave["gm1"], idle_point) + settle.value_at(times, wave["gm3"], idle_point)
    current = settle.value_at(times, wave["i1"], idle_point) + settle.value_at(times, wave["i3"], idle_point)
    if not gm > 0 or not current > 0:
        raise waves.MeasureError("M1 and M3 carry no idle current")
    thermal = current / gm
    ratio = kick_ratio(wave)
    if not 0 < ratio < 1:
        raise waves.MeasureError(f"the kick ratio {ratio:.3g} lies outside 0 to 1")
    c2 = unit_capacitance(wave)
    capacitance = c2 / ratio
    tau0 = capacitance / gm

    taus, predictions, delays = [], [], []
    for phase in ("up", "down"):
        close = edges(wave, PHASES[phase])[1]
        bottom = settle.value_at(times, wave["cbottom"], close + WINDOW) \
            - settle.value_at(times, wave["cbottom"], close - 0.5e-9)
        amplifier = [one - three for one, three in zip(net_charge(wave, "i1", close, idle_close),
                                                        net_charge(wave, "i3", close, idle_close))]
        output = net_charge(wave, "out", close, idle_close)
        taus.append(rise_time(amplifier))
        predictions.append(predicted_time(abs(bottom) * ratio, thermal, tau0))
        delays.append(rise_time(output) - taus[-1])

    worst = farther_from_one([tau / prediction for tau, prediction in zip(taus, predictions)])
    return {
        "tau_ns": taus[worst] * 1e9,
        "tau_pred_ns": predictions[worst] * 1e9,
        "tau_ratio": taus[worst] / predictions[worst],
        "tau_up_ns": taus[0] * 1e9,
        "tau_down_ns": taus[1] * 1e9,
        "tau0_ns": tau0 * 1e9,
        "c2_ff": c2 * 1e15,
        "ca_ff": (capacitance - c2) * 1e15,
        "n_ut_mv": thermal * 1e3,
        "mirror_delay_ns": max(delays) * 1e9,
    }


def figures(wave):
    return detector(wave) | time_constant(wave)


def load(folder):
    return waves.load(folder, "boost.dat", COLUMNS)


def main():
    return waves.main("boost", lambda folder: figures(load(folder)))


if __name__ == "__main__":
    sys.exit(main())
