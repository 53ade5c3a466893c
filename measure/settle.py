"""Edges, settling time and the step guard of the integrator benches."""

import bisect
import dataclasses

from .waves import MeasureError

GUARD = 0.05
BAND = 1e-3
FINAL_LEAD = 2e-9
EN_LIMIT = 40e-9


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run, {times[0]:.4g} s to {times[-1]:.4g} s")
    right = bisect.bisect_left(times, moment)
    if times[right] == moment:
        return values[right]
    share = (moment - times[right - 1]) / (times[right] - times[right - 1])
    return values[right - 1] + share * (values[right] - values[right - 1])


def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[index - 1] + before / (before - after) * (times[index] - times[index - 1]))
    return found


def average(times, values, start, stop):
    """Mean over the window, by the trapezoid rule on the simulator's own points."""
    if not start < stop:
        raise MeasureError("an average needs a window that ends after it starts")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def settle_time(times, values, start, stop, band):
    """Time from start to the last moment before stop at which the value lies more than band from its value at stop."""
    if not 0 < band or not start < stop:
        raise MeasureError("settling needs a positive band and a window that ends after it starts")
    final = value_at(times, values, stop)
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, final))

    for index in range(len(points) - 2, -1, -1):
        time, error = points[index][0], points[index][1] - final
        if abs(error) > band:
            later_time, later_error = points[index + 1][0], points[index + 1][1] - final
            edge = band if error > 0 else -band
            return time + (error - edge) / (error - later_error) * (later_time - time) - start
    return 0.0


def windows(times, clock, level):
    """(rise, fall) of each high phase of a clock, at the level given."""
    falls = crossings(times, clock, level, rising=False)
    pairs = []
    for rise in crossings(times, clock, level, rising=True):
        later = [fall for fall in falls if fall > rise]
        if later:
            pairs.append((rise, later[0]))
    return pairs


def worst(values):
    """The largest figure, or None where any one is missing."""
    if not values or any(value is None for value in values):
        return None
    return max(values)


@dataclasses.dataclass
class Step:
    rise: float
    fall: float
    intended: float
    before: float
    final: float
    settle: float = None
    en_off: float = None
    withheld: str = ""


def integrator_steps(wave, levels):
    """One Step for each integration after READY: the level changes that levels asks for, then one idle cycle.

    The idle cycle's step is the drift that the OTA's offset and the switches' charge add every cycle, and it is
    taken off each step before the guard compares it with its intended size.
    """
    times, vout, clock = wave["time"], wave["vout"], wave["phi2"]
    high, low = max(clock), min(clock)
    if high - low < 1.0:
        raise MeasureError(f"PHI2 swings only {high - low:.3g} V")
    level = (high + low) / 2

    ready = crossings(times, wave["ready"], level, rising=True)
    if not ready:
        return None, "READY never rises"
    phases = windows(times, clock, level)
    earlier = [phase for phase in phases if phase[1] < ready[0]]
    later = [phase for phase in phases if phase[0] > ready[0]]
    if not earlier or len(later) < len(levels):
        return None, f"the run holds {len(later)} integrations after READY, and {len(levels)} are needed"

    previous = value_at(times, vout, earlier[-1][1] - FINAL_LEAD)
    steps = []
    for index, (rise, fall) in enumerate(later[:len(levels)]):
        intended = levels[index + 1] - levels[index] if index + 1 < len(levels) else 0.0
        final = value_at(times, vout, fall - FINAL_LEAD)
        steps.append(Step(rise, fall, intended, previous, final))
        previous = final

    for step in steps:
        step.en_off = booster_release(times, wave["en"], step.rise, step.fall, level)

    drift = idle_drift(steps)
    for step in steps[:-1]:
        error = step.final - step.before - drift - step.intended
        if abs(error) > GUARD * abs(step.intended):
            step.withheld = f"the step is {1e3 * (step.final - step.before):.2f} mV with {1e3 * drift:.2f} mV of drift, " \
                            f"{1e3 * step.intended:.1f} mV intended"
        elif step.en_off is None or step.en_off - step.rise > EN_LIMIT:
            step.withheld = f"the booster is still connected {EN_LIMIT * 1e9:.0f} ns after PHI2 rises"
        else:
            step.settle = settle_time(times, vout, step.rise, step.fall - FINAL_LEAD, BAND * abs(step.intended))
    return steps, ""


def idle_drift(steps):
    """VOUT's change over the idle cycle that ends the sequence."""
    return steps[-1].final - steps[-1].before


def booster_release(times, enable, rise, fall, level):
    """When the booster's outputs were last turned off in the phase, or None where they are on at its end."""
    if value_at(times, enable, fall) >= level:
        return None
    offs = [time for time in crossings(times, enable, level, rising=False) if rise <= time <= fall]
    return offs[-1] if offs else rise


def release_figure(steps):
    """The latest turn-off of the booster after PHI2 rises, in ns, over every phase, or why there is none."""
    for step in steps:
        if step.en_off is None:
            return f"the booster is still connected when PHI2 falls at {step.fall * 1e9:.1f} ns"
    return max((step.en_off - step.rise) * 1e9 for step in steps)


def settle_figure(steps, size, direction=0):
    """The worst settling time in ns of the steps of the given size, or the reason there is none.
    A direction of 1 takes the rising steps alone, -1 the falling ones and 0 both."""
    chosen = [step for step in steps if abs(abs(step.intended) - size) < 1e-9 and step.intended * direction >= 0]
    if not chosen:
        raise MeasureError(f"no step of {size} V in the sequence in that direction")
    for step in chosen:
        if step.withheld:
            return f"step at {step.rise * 1e9:.1f} ns: {step.withheld}"
    return worst([step.settle * 1e9 for step in chosen])
