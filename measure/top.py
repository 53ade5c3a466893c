"""Figures of the top bench: settling, wake-up and active current of the whole macro."""

import sys

from . import settle, waves

LEVELS = (0.9, 0.55, 1.05, 0.55, 0.75, 1.25, 0.75)
WAKE_ERROR = 10e-3
NAMES = ("settle_ns", "settle_rise_ns", "settle_fall_ns", "drift_mv", "first_settle_ns", "wake_ns", "ready_offset_mv",
         "en_off_ns", "iavg_ua")


def figures(wave):
    steps, reason = settle.integrator_steps(wave, LEVELS)
    if steps is None:
        return dict.fromkeys(NAMES, reason)

    first = steps[0]
    found = {
        "settle_ns": settle.settle_figure(steps, 0.5),
        "settle_rise_ns": settle.settle_figure(steps, 0.5, 1),
        "settle_fall_ns": settle.settle_figure(steps, 0.5, -1),
        "drift_mv": settle.idle_drift(steps) * 1e3,
        "first_settle_ns": first.withheld or first.settle * 1e9,
        "wake_ns": wake(wave),
        "ready_offset_mv": ready_offset(wave),
        "en_off_ns": settle.release_figure(steps),
    }

    # The period of the first 0.5 V step, from its PHI2 rising edge to the next one
    found["iavg_ua"] = settle.average(wave["time"], wave["isupply"], steps[1].rise, steps[2].rise) * 1e6
    return found


def wake_edges(wave):
    """PD's falling and READY's next rising edge, or the reason that one is missing."""
    times, level = wave["time"], (max(wave["phi2"]) + min(wave["phi2"])) / 2
    down = settle.crossings(times, wave["pd"], level, rising=False)
    if not down:
        return None, "PD never falls"
    up = [time for time in settle.crossings(times, wave["ready"], level, rising=True) if time > down[0]]
    if not up:
        return None, "READY never rises after PD falls"
    return (down[0], up[0]), ""


def ready_offset(wave):
    """How far VOUT sits from VCM when READY rises, in mV."""
    edges, reason = wake_edges(wave)
    if edges is None:
        return reason
    ready = edges[1]
    return abs(settle.value_at(wave["time"], wave["vout"], ready) - settle.value_at(wave["time"], wave["vcm"], ready)) * 1e3


def wake(wave):
    """PD falling to READY rising, given only where VOUT sits at VCM when READY rises."""
    edges, reason = wake_edges(wave)
    if edges is None:
        return reason
    offset = ready_offset(wave)
    if offset > WAKE_ERROR * 1e3:
        return f"VOUT is {offset:.1f} mV from VCM when READY rises"
    return (edges[1] - edges[0]) * 1e9


def load(folder):
    return waves.load(folder, "top.dat", ("time", "phi2", "pd", "ready", "vout", "vcm", "en", "isupply"))


def main():
    return waves.main("top", lambda folder: figures(load(folder)))


if __name__ == "__main__":
    sys.exit(main())
