"""Phase margins of the OTA in its phi2, phi1 and reset networks."""

import sys

from . import loopgain, waves
from .waves import MeasureError

NETWORKS = ("phi2", "phi1", "reset")


def network(folder, name):
    voltages = waves.load(folder, f"tian_{name}_v.dat", ("frequency", "v(oo)", "v(load)"))
    currents = waves.load(folder, f"tian_{name}_i.dat", ("frequency", "i(vinj)"))
    if currents["frequency"] != voltages["frequency"]:
        raise MeasureError(f"the {name} injections were swept over different frequencies")
    gains = loopgain.tian(voltages["frequency"], voltages["v(oo)"], voltages["v(load)"], currents["i(vinj)"])
    return loopgain.margin(voltages["frequency"], gains)


def lower(first, second):
    """The lower of two margins, or the reason that either has none."""
    for value in (first, second):
        if isinstance(value, str):
            return value
    return min(first, second)


def figures(folder):
    results = {name: network(folder, name) for name in NETWORKS}
    margins = {name: value for name, (_, value) in results.items()}
    frequency = results["phi2"][0]
    return {
        "pm_deg": margins["phi2"],
        "pm_phi1_deg": margins["phi1"],
        "pm_reset_deg": margins["reset"],
        "pm_hold_reset_deg": lower(margins["phi1"], margins["reset"]),
        "ugf_mhz": margins["phi2"] if frequency is None else frequency / 1e6,
    }


def main():
    return waves.main("ota_ac", figures)


if __name__ == "__main__":
    sys.exit(main())
