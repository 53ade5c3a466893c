"""Phase margins of the OTA in its phi2, phi1 and reset networks."""

import os
import sys

from . import loopgain, waves
from .waves import MeasureError, column, read

NETWORKS = ("phi2", "phi1", "reset")


def network(folder, name):
    voltage_path = os.path.join(folder, f"tian_{name}_v.dat")
    current_path = os.path.join(folder, f"tian_{name}_i.dat")
    voltages, currents = read(voltage_path), read(current_path)
    frequencies = column(voltages, "frequency", voltage_path)
    if column(currents, "frequency", current_path) != frequencies:
        raise MeasureError(f"the {name} injections were swept over different frequencies")
    gains = loopgain.tian(frequencies, column(voltages, "v(oo)", voltage_path), column(voltages, "v(load)", voltage_path),
                          column(currents, "i(vinj)", current_path))
    return loopgain.margin(frequencies, gains)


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
