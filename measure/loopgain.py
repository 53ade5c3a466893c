"""Loop gain by Tian's method, and the phase margin read from it."""

import cmath
import math

from .waves import MeasureError


def tian(frequencies, driver, load, current):
    """The loop gain from a voltage injection (driver and load voltages) and a current injection (the probe's current).

    The 0 V probe has its positive terminal on the load side, and the second run pushes 1 A into the load side.
    Middlebrook's combination of the two one-sided gains is exact for a bilateral loop.
    """
    if not len(frequencies) == len(driver) == len(load) == len(current):
        raise MeasureError("the two injections differ in length")
    gains = []
    for forward, back, probe in zip(driver, load, current):
        if back == 0:
            raise MeasureError("the load side of the probe reads 0 V")
        voltage_gain = -forward / back
        from_driver = -probe
        into_load = 1 + from_driver
        current_gain = -from_driver / into_load
        gains.append((voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2))
    return gains


def margin(frequencies, gains):
    """(unity-gain frequency in Hz, phase margin in degrees), or a reason where the loop gain gives none."""
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        return None, "the loop gain is below 1 at the lowest frequency"

    phases, unwrapped = [math.degrees(cmath.phase(gain)) for gain in gains], []
    for phase in phases:
        if unwrapped:
            phase += 360 * round((unwrapped[-1] - phase) / 360)
        unwrapped.append(phase)
    if abs(unwrapped[0]) > 45:
        return None, f"the loop gain's phase is {unwrapped[0]:.0f} deg at the lowest frequency, so the feedback is not negative"

    for index in range(1, len(gains)):
        if magnitudes[index] < 1 <= magnitudes[index - 1]:
            low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = low / (low - high)
            frequency = math.exp(math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1]))
            phase = unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            return frequency, 180 + phase
    return None, "the loop gain never falls through 1"
