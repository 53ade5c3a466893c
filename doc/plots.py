"""Draws the datasheet's plots from the data files of the signoff runs."""

import math
import os
import re
import sys

from measure import loopgain, settle, top, waves
from measure.waves import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
NETWORKS = ("phi2", "phi1", "reset")
MACROS = ("boosted", "unboosted")
BLOCKS = ("ota", "bias", "scnet", "booster", "bench")
OUTPUT_RANGE = (0.55, 1.25)

NUMBER = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# About 800 px wide at this resolution, which keeps each plot well under 150 kB
DPI = 100
WIDTH = 8.0
COLORS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_hot": "tab:orange",
          "phi2": "tab:blue", "phi1": "tab:green", "reset": "tab:red", "boosted": "tab:blue", "unboosted": "tab:gray"}


def run_folder(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def printed(path, names):
    """The named figures that a log prints as 'name = value', each of which must be there once as a finite number."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = {}
    for line in lines:
        match = NUMBER.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}: {name} is '{word}', not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


# Step, boosted and unboosted

def step_waves(folder, current=True):
    """The boosted and the unboosted macro's waves of the unboost bench, with the booster's output current."""
    names = ["phi2", "ready", "vout", "en"]
    columns = ["time"] + [f"{name}_{macro}" for macro in MACROS for name in names]
    if current:
        columns.append("iboost_boosted")
    table = waves.load(folder, "unboost.dat", columns)
    found = {macro: {name: table[f"{name}_{macro}"] for name in names} | {"time": table["time"]} for macro in MACROS}
    if current:
        found["boosted"]["iboost"] = table["iboost_boosted"]
    return found


def half_volt_steps(wave):
    """The 0.5 V steps of one macro, each with its settling time."""
    steps, reason = settle.integrator_steps(wave, top.LEVELS)
    if steps is None:
        raise MeasureError(reason)
    chosen = [(index, step) for index, step in enumerate(steps) if abs(abs(step.intended) - 0.5) < 1e-9]
    for _, step in chosen:
        if step.withheld:
            raise MeasureError(f"step at {step.rise * 1e9:.1f} ns: {step.withheld}")
    return chosen


def worst_step(wave):
    """Index and Step of the 0.5 V step that settles last."""
    return max(half_volt_steps(wave), key=lambda pair: pair[1].settle)


def worst_corner(spec):
    """The corner whose boosted macro settles its worst 0.5 V step last."""
    worst = {}
    for corner in CORNERS:
        boosted = step_waves(run_folder(spec, "unboost", corner), current=False)["boosted"]
        worst[corner] = worst_step(boosted)[1].settle
    return max(worst, key=worst.get)


def step_window(wave, step):
    """Time from PHI2 rising in ns, VOUT and its error against the final value in percent of the step."""
    times, values = [], []
    for time, value in zip(wave["time"], wave["vout"]):
        if step.rise <= time <= step.fall:
            times.append((time - step.rise) * 1e9)
            values.append(value)
    errors = [100 * abs(value - step.final) / abs(step.intended) for value in values]
    return times, values, errors


def paired_mean(points):
    """Each pair of successive (time, value) points as one point at their mean.

    The trapezoidal rule leaves a capacitive current alternating in sign from one time point to the next, and the
    mean of two successive points is the current that the rule integrates.
    """
    if len(points) < 2:
        raise MeasureError("a current needs at least two time points")
    return ([(earlier[0] + later[0]) / 2 for earlier, later in zip(points, points[1:])],
            [(earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:])])


def booster_current(wave, step):
    """Time from PHI2 rising in ns and the booster's output current in uA over one phase."""
    times, values = paired_mean([(time, value) for time, value in zip(wave["time"], wave["iboost"])
                                 if step.rise <= time <= step.fall])
    return [(time - step.rise) * 1e9 for time in times], [value * 1e6 for value in values]


# OTA DC gain and loop gain

def gain_curve(folder):
    """Output voltage and gain in dB over the output range."""
    table = waves.load(folder, "ota_dc.dat", ("vout", "gaindb"))
    pairs = [(vout, gain) for vout, gain in zip(table["vout"], table["gaindb"])
             if OUTPUT_RANGE[0] <= vout <= OUTPUT_RANGE[1]]
    if len(pairs) < 2:
        raise MeasureError(f"{folder}: the sweep holds fewer than two points in the output range")
    return [vout for vout, _ in pairs], [gain for _, gain in pairs]


def loop_curve(folder, network):
    """Frequency in Hz, loop gain in dB, unwrapped phase in degrees, and the margin, of one network's main loop."""
    voltages = waves.load(folder, f"tian_{network}_v.dat", ("frequency", "v(oo)", "v(load)"))
    currents = waves.load(folder, f"tian_{network}_i.dat", ("frequency", "i(vinj)"))
    if currents["frequency"] != voltages["frequency"]:
        raise MeasureError(f"{folder}: the {network} injections were swept over different frequencies")
    frequencies = voltages["frequency"]
    gains = loopgain.tian(frequencies, voltages["v(oo)"], voltages["v(load)"], currents["i(vinj)"])
    _, margin = loopgain.margin(frequencies, gains)
    if isinstance(margin, str):
        raise MeasureError(f"{folder}, {network}: {margin}")

    phases = []
    for gain in gains:
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return frequencies, [20 * math.log10(abs(gain)) for gain in gains], phases, margin


def lowest_margin_corner(spec):
    margins = {corner: min(loop_curve(run_folder(spec, "ota_ac", corner), network)[3] for network in NETWORKS)
               for corner in CORNERS}
    return min(margins, key=margins.get)


# Noise

def noise_parts(folder):
    """Input-referred noise power in uV^2 of the phi1 sample (kT/C1) and of each block in phi2, and the total."""
    sample = printed(os.path.join(folder, "run.log"), ("ktc_uvrms", "vin_phi2_uvrms", "vin_uvrms"))
    shares = printed(os.path.join(folder, "post.log"), [f"share_{block}_pct" for block in BLOCKS])
    parts = {"kT/C1 sample": sample["ktc_uvrms"] ** 2}
    for block in BLOCKS:
        parts[block] = shares[f"share_{block}_pct"] / 100 * sample["vin_phi2_uvrms"] ** 2
    total = math.sqrt(sum(parts.values()))
    if abs(total - sample["vin_uvrms"]) > 1e-3 * sample["vin_uvrms"]:
        raise MeasureError(f"{folder}: the parts add up to {total:.2f} uVrms, and the run prints {sample['vin_uvrms']:.2f}")
    return parts, sample["vin_uvrms"]


# Wake-up

def wake_wave(folder):
    return waves.load(folder, "top.dat", ("time", "phi2", "pd", "ready", "vout", "vcm", "en", "isupply"))


# Drawing

def save(figure, path):
    figure.savefig(path, dpi=DPI)
    print(f"wrote {path}, {os.path.getsize(path) // 1024} kB")


def draw_step(pyplot, spec, path):
    worst = worst_corner(spec)
    corners = ["tt"] if worst == "tt" else ["tt", worst]
    figure, axes = pyplot.subplots(3, len(corners), figsize=(WIDTH, 7), sharex=True, squeeze=False,
                                   gridspec_kw={"height_ratios": [2, 2, 1.4]})
    for column, corner in enumerate(corners):
        wave = step_waves(run_folder(spec, "unboost", corner))
        index, boosted = worst_step(wave["boosted"])
        unboosted = dict(half_volt_steps(wave["unboosted"]))[index]
        for macro, step in (("boosted", boosted), ("unboosted", unboosted)):
            times, values, errors = step_window(wave[macro], step)
            label = f"{macro}, {step.settle * 1e9:.1f} ns"
            axes[0][column].plot(times, values, color=COLORS[macro], label=label)
            axes[1][column].semilogy(times, errors, color=COLORS[macro], label=label)
            axes[1][column].axvline(step.settle * 1e9, color=COLORS[macro], linestyle=":")
        axes[1][column].axhline(0.1, color="black", linewidth=0.8)

        times, current = booster_current(wave["boosted"], boosted)
        axes[2][column].plot(times, current, color=COLORS["boosted"])

        direction = "rising" if boosted.intended > 0 else "falling"
        axes[0][column].set_title(f"{corner}, {direction} 0.5 V step")
        axes[0][column].legend(loc="lower right" if boosted.intended > 0 else "upper right", fontsize=8)
        axes[1][column].set_ylim(1e-3, 200)
        axes[2][column].set_xlabel("time from PHI2 rising (ns)")
        axes[2][column].set_xlim(0, 80)
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("VOUT (V)")
    axes[1][0].set_ylabel("error (% of step)")
    axes[2][0].set_ylabel("booster output (µA)")
    figure.tight_layout()
    save(figure, path)


def draw_gain(pyplot, spec, path):
    worst = lowest_margin_corner(spec)
    figure, axes = pyplot.subplots(1, 3, figsize=(WIDTH + 1, 3.6), gridspec_kw={"width_ratios": [1, 1.2, 1.2]})
    for corner in CORNERS:
        vout, gain = gain_curve(run_folder(spec, "ota_dc", corner))
        axes[0].plot(vout, gain, color=COLORS[corner], label=corner)
    axes[0].axhline(66, color="black", linewidth=0.8)
    axes[0].set_xlabel("VOUT (V)")
    axes[0].set_ylabel("OTA DC gain (dB)")
    axes[0].set_title("DC gain")
    axes[0].legend(fontsize=8)

    styles = {"tt": "-"} if worst == "tt" else {"tt": "-", worst: "--"}
    for corner, style in styles.items():
        for network in NETWORKS:
            frequencies, magnitudes, phases, margin = loop_curve(run_folder(spec, "ota_ac", corner), network)
            label = f"{network}, {corner}, {margin:.1f} deg"
            axes[1].semilogx(frequencies, magnitudes, style, color=COLORS[network], label=label)
            axes[2].semilogx(frequencies, phases, style, color=COLORS[network], label=label)
    axes[1].axhline(0, color="black", linewidth=0.8)
    axes[2].axhline(-180, color="black", linewidth=0.8)
    axes[1].set_title("loop gain")
    axes[2].set_title("loop gain phase")
    axes[1].set_ylabel("dB")
    axes[2].set_ylabel("deg")
    axes[2].legend(fontsize=7, title="network, corner, margin", title_fontsize=7)
    for axis in axes[1:]:
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(1e4, 1e10)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def draw_noise(pyplot, spec, path):
    parts, total = noise_parts(run_folder(spec, "noise", "tt_temp_85"))
    labels = {"kT/C1 sample": "kT/C1 of the phi1 sample", "ota": "OTA in phi2", "bias": "bias in phi2",
              "scnet": "switches in phi2", "booster": "idle booster in phi2", "bench": "bench sources in phi2"}
    names = list(parts)[::-1]
    figure, axis = pyplot.subplots(figsize=(WIDTH, 3))
    bars = axis.barh([labels[name] for name in names], [parts[name] for name in names], color="tab:blue")
    for bar, name in zip(bars, names):
        axis.text(bar.get_width(), bar.get_y() + bar.get_height() / 2,
                  f" {parts[name]:.0f} µV², {100 * parts[name] / total ** 2:.1f}%", va="center", fontsize=8)
    axis.set_xlim(0, 1.3 * max(parts.values()))
    axis.set_xlabel("input-referred noise power (µV²)")
    axis.set_title(f"noise at tt, 85 C: {total:.1f} µVrms in all, an estimate from .noise")
    axis.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def draw_wake(pyplot, spec, path):
    wave = wake_wave(run_folder(spec, "top", "tt"))
    edges, reason = top.wake_edges(wave)
    if edges is None:
        raise MeasureError(f"top at tt: {reason}")
    stop = edges[1] + 300e-9
    window = [index for index, time in enumerate(wave["time"]) if time <= stop]
    times = [wave["time"][index] * 1e6 for index in window]

    figure, axes = pyplot.subplots(3, 1, figsize=(WIDTH, 5.5), sharex=True, gridspec_kw={"height_ratios": [1, 1.6, 1.6]})
    axes[0].plot(times, [wave["pd"][index] for index in window], color="tab:red", label="PD")
    axes[0].plot(times, [wave["ready"][index] for index in window], color="tab:green", label="READY")
    axes[0].legend(fontsize=8, loc="center right")
    axes[0].set_ylabel("V")
    axes[1].plot(times, [wave["vout"][index] for index in window], color="tab:blue")
    axes[1].set_ylabel("VOUT (V)")
    current_times, current = paired_mean([(wave["time"][index], wave["isupply"][index]) for index in window])
    axes[2].plot([time * 1e6 for time in current_times], [value * 1e6 for value in current], color="tab:gray",
                 linewidth=0.6)
    axes[2].set_ylabel("supply current (µA)")
    axes[2].set_xlabel("time (µs)")
    axes[0].set_title(f"wake-up at tt: READY {(edges[1] - edges[0]) * 1e9:.0f} ns after PD falls")
    for axis in axes:
        axis.axvline(edges[0] * 1e6, color="black", linewidth=0.6, linestyle=":")
        axis.axvline(edges[1] * 1e6, color="black", linewidth=0.6, linestyle=":")
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plots.py SPEC_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    spec, output = arguments

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    drawings = {"step.png": draw_step, "ota_gain.png": draw_gain, "noise.png": draw_noise, "wake.png": draw_wake}
    try:
        for name, draw in drawings.items():
            draw(pyplot, spec, os.path.join(output, name))
            pyplot.close("all")
    except MeasureError as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
