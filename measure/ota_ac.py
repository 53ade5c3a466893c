"""Phase margins of the OTA and of its two auxiliary loops in the phi2, phi1 and reset networks."""

import sys

from . import loopgain, waves
from .waves import MeasureError

NETWORKS = ("phi2", "phi1", "reset")

# Each loop's tables: its file suffix, the probe's driver and load sides, and the probe's current
LOOPS = {
    "main": ("", "v(oo)", "v(load)", "i(vinj)"),
    "aux_p": ("_aux_p", "v(aux_p)", "v(cascode_p)", "i(vinjp)"),
    "aux_n": ("_aux_n", "v(aux_n)", "v(cascode_n)", "i(vinjn)"),
}


def network(folder, name, loop="main"):
    """(unity-gain frequency in Hz, phase margin in degrees) of one loop in one network, or a reason for none."""
    suffix, driver, load, probe = LOOPS[loop]
    voltages = waves.load(folder, f"tian_{name}{suffix}_v.dat", ("frequency", driver, load))
    currents = waves.load(folder, f"tian_{name}{suffix}_i.dat", ("frequency", probe))
    if currents["frequency"] != voltages["frequency"]:
        raise MeasureError(f"the {name}{suffix} injections were swept over different frequencies")
    gains = loopgain.tian(voltages["frequency"], voltages[driver], voltages[load], currents[probe])
    return loopgain.margin(voltages["frequency"], gains)


def lower(first, second):
    """The lower of two margins, or the reason that either has none."""
    for value in (first, second):
        if isinstance(value, str):
            return value
    return min(first, second)


def lowest(values):
    result = values[0]
    for value in values[1:]:
        result = lower(result, value)
    return result


def megahertz(frequency, margin):
    return margin if frequency is None else frequency / 1e6


def auxiliary(folder, loop):
    """The loop's lowest margin over the three networks, and its lowest unity-gain frequency in MHz."""
    results = [network(folder, name, loop) for name in NETWORKS]
    margin = lowest([value for _, value in results])
    frequency = lowest([megahertz(*result) for result in results])
    return margin, frequency


def figures(folder):
    results = {name: network(folder, name) for name in NETWORKS}
    margins = {name: value for name, (_, value) in results.items()}
    aux_p, ugf_aux_p = auxiliary(folder, "aux_p")
    aux_n, ugf_aux_n = auxiliary(folder, "aux_n")
    crossovers = [megahertz(*results[name]) for name in ("phi1", "reset")]
    highest = next((value for value in crossovers if isinstance(value, str)), None) or max(crossovers)
    return {
        "pm_deg": margins["phi2"],
        "pm_phi1_deg": margins["phi1"],
        "pm_reset_deg": margins["reset"],
        "pm_hold_reset_deg": lower(margins["phi1"], margins["reset"]),
        "ugf_mhz": megahertz(*results["phi2"]),
        "ugf_hold_reset_mhz": highest,
        "pm_aux_p_deg": aux_p,
        "pm_aux_n_deg": aux_n,
        "pm_aux_deg": lower(aux_p, aux_n),
        "ugf_aux_p_mhz": ugf_aux_p,
        "ugf_aux_n_mhz": ugf_aux_n,
    }


def main():
    return waves.main("ota_ac", figures)


if __name__ == "__main__":
    sys.exit(main())
