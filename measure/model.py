"""Parameters of the real-number model from the block runs, and its settling against the transistors."""

import math
import re

from . import boost, settle, top, waves
from .waves import MeasureError

# C1 is eight units of the probe unit and CI two
C1_UNITS = 8
CI_UNITS = 2
INPUT_STEP = 0.125

# The booster's charge is fitted from SHARE_START of its value at turn-off up to turn-off, over TAU_RANGE
SHARE_START = 0.05
TAU_RANGE = (0.1e-9, 20e-9)
TAU_POINTS = 400

# The unboosted network's tail is fitted from TAIL[1] down to TAIL[0] of the step's size
NETWORK_LEVELS = (0.9, 0.55, 1.05, 0.55)
TAIL = (0.002, 0.02)
TAIL_POINTS = 10

# The slew current is fitted to the time that the unboosted step's error takes from 80% to 40% of the step
SLEW_SHARES = (0.8, 0.4)

# Figures that the OTA deck prints
LOAD_FIGURES = ("en_v", "gm_ms", "x_ff", "vout_ff", "gout_us", "islew_rise_ua", "islew_fall_ua")

LOG_FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


def printed(path, names):
    """The last value printed under each name in an ngspice log."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = {}
    for line in lines:
        match = LOG_FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value printed for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
    return found


def exponential_fit(times, charges):
    """Delay and time constant of Q(t) = A (1 - exp(-(t - delay)/tau)) by least squares, for each tau on a
    logarithmic grid with A and A exp(delay/tau) solved linearly."""
    best = None
    for index in range(TAU_POINTS):
        tau = TAU_RANGE[0] * (TAU_RANGE[1] / TAU_RANGE[0]) ** (index / (TAU_POINTS - 1))
        basis = [math.exp(-time / tau) for time in times]
        count, sum_basis, sum_square = len(times), sum(basis), sum(value * value for value in basis)
        sum_charge = sum(charges)
        sum_product = sum(value * charge for value, charge in zip(basis, charges))
        determinant = count * sum_square - sum_basis * sum_basis
        if determinant <= 0:
            continue
        final = (sum_charge * sum_square - sum_basis * sum_product) / determinant
        scale = (sum_basis * sum_charge - count * sum_product) / determinant
        residual = sum((final - scale * value - charge) ** 2 for value, charge in zip(basis, charges))
        if best is None or residual < best[0]:
            best = (residual, tau, final, scale)
    if best is None or not best[2] > 0 or not best[3] > 0:
        raise MeasureError("the booster's charge does not rise as an exponential")
    _, tau, final, scale = best
    return tau * math.log(scale / final), tau


def charge_curve(wave, name, start):
    """Charge of the current name from start, on the boost bench's grid over its window."""
    times, values = wave["time"], wave[name]
    if start + boost.WINDOW > times[-1]:
        raise MeasureError(f"the run ends before {boost.WINDOW * 1e9:.0f} ns after {start * 1e9:.1f} ns")
    currents = [settle.value_at(times, values, start + index * boost.GRID)
                for index in range(int(boost.WINDOW / boost.GRID) + 1)]
    charge = [0.0]
    for earlier, later in zip(currents, currents[1:]):
        charge.append(charge[-1] + (earlier + later) / 2 * boost.GRID)
    return charge


def booster_parameters(wave):
    """Unit capacitance, the booster's share of each step's charge, its delay, time constant and on-time, and its
    charge at zero input, from the boost bench's waveform."""
    unit = boost.unit_capacitance(wave)
    step_charge = C1_UNITS * unit * INPUT_STEP
    times = wave["time"]

    idle_rise = boost.edges(wave, boost.PHASES["idle"])[0]
    idle = charge_curve(wave, "out", idle_rise)
    found = {"unit_f": unit, "boost_idle_c": idle[-1]}

    on_times, delays, taus = [], [], []
    for phase, name, sign in (("up", "boost_fraction_rise", 1), ("down", "boost_fraction_fall", -1)):
        rise = boost.edges(wave, boost.PHASES[phase])[0]
        offs = [time for time in settle.crossings(times, wave["en"], boost.level(wave, "en"), rising=False)
                if rise < time < rise + boost.PHASE]
        if not offs:
            raise MeasureError(f"the booster's outputs never turn off in the {phase} step")
        on_time = offs[0] - rise
        charge = [sign * (value - quiet) for value, quiet in zip(charge_curve(wave, "out", rise), idle)]
        found[name] = charge[-1] / step_charge

        at_off = int(on_time / boost.GRID)
        if at_off >= len(charge) or charge[at_off] <= 0:
            raise MeasureError(f"the {phase} step delivers no charge by the booster's turn-off")
        window = [(index * boost.GRID, value) for index, value in enumerate(charge[:at_off + 1])
                  if value >= SHARE_START * charge[at_off]]
        delay, tau = exponential_fit([time for time, _ in window], [value for _, value in window])
        on_times.append(on_time)
        delays.append(delay)
        taus.append(tau)

    found["phase_delay_s"] = boost.edges(wave, boost.PHASES["up"])[1] - boost.edges(wave, boost.PHASES["up"])[0]
    found["boost_on_s"] = sum(on_times) / 2
    found["boost_delay_s"] = sum(delays) / 2
    found["tau_boost_s"] = sum(taus) / 2
    return found


def linear_time_constant(wave, rise, fall, size):
    """Time constant of the last exponential tail of a step, fitted where the error lies within TAIL of the
    step's size, after the last moment that it lay outside."""
    times, vout = wave["time"], wave["vout"]
    final = settle.value_at(times, vout, fall - settle.FINAL_LEAD)
    window = [(time, value - final) for time, value in zip(times, vout) if rise < time < fall - settle.FINAL_LEAD]
    outside = [time for time, error in window if abs(error) > TAIL[1] * size]
    if not outside:
        raise MeasureError(f"the step at {rise * 1e9:.1f} ns never lies {TAIL[1] * 100:g}% from its final value")
    points = [(time, math.log(abs(error))) for time, error in window
              if time > outside[-1] and abs(error) >= TAIL[0] * size]
    if len(points) < TAIL_POINTS:
        raise MeasureError(f"the step at {rise * 1e9:.1f} ns has {len(points)} points in its tail")
    mean_time = sum(time for time, _ in points) / len(points)
    mean_log = sum(log for _, log in points) / len(points)
    slope = sum((time - mean_time) * (log - mean_log) for time, log in points) \
        / sum((time - mean_time) ** 2 for time, _ in points)
    if slope >= 0:
        raise MeasureError(f"the tail of the step at {rise * 1e9:.1f} ns does not decay")
    return -1 / slope


def slew_time(wave, rise, fall, size):
    """Time in s for a step's error to fall from SLEW_SHARES[0] to SLEW_SHARES[1] of the step's size."""
    times, vout = wave["time"], wave["vout"]
    final = settle.value_at(times, vout, fall - settle.FINAL_LEAD)
    window = [(time, abs(value - final)) for time, value in zip(times, vout) if rise < time < fall]
    moments = []
    for share in SLEW_SHARES:
        later = [index for index in range(1, len(window))
                 if window[index - 1][1] > share * size >= window[index][1]]
        if not later:
            raise MeasureError(f"the step at {rise * 1e9:.1f} ns never passes {share * 100:g}% of its size")
        (earlier_time, earlier_error), (time, error) = window[later[-1] - 1], window[later[-1]]
        moments.append(earlier_time + (earlier_error - share * size) / (earlier_error - error) * (time - earlier_time))
    return moments[1] - moments[0]


def slew_sharpness(time, tau, size):
    """a in i = islew tanh(a e), from the time that the error takes between the two shares of the step.

    With dv/dt = islew tanh(a e)/C and tau = C/(a islew), that time is tau ln[sinh(a e1)/sinh(a e2)], which grows
    from tau ln(e1/e2) for a linear OTA without bound as a grows, so a is found by bisection."""
    high, low = (share * size for share in SLEW_SHARES)
    linear = tau * math.log(high / low)
    if not time > linear:
        raise MeasureError(f"the step crosses its slewing window in {time * 1e9:.3g} ns, no slower than a linear "
                           f"OTA ({linear * 1e9:.3g} ns)")

    def crossing(sharpness):
        return tau * (math.log(math.sinh(sharpness * high) / math.sinh(sharpness * low)))

    lower, upper = 1e-3 / size, 1.0 / size
    while crossing(upper) < time:
        upper *= 2
        if upper > 1e4 / size:
            raise MeasureError("the step's slewing window is too slow for any slew current")
    for _ in range(100):
        middle = (lower + upper) / 2
        lower, upper = (middle, upper) if crossing(middle) < time else (lower, middle)
    return (lower + upper) / 2


def network_time_constants(wave):
    """Linear time constants of the unboosted network's 0.5 V rising and falling steps, and the sharpness a of
    the tanh law that gives each step's slewing time."""
    steps, reason = settle.integrator_steps(wave, NETWORK_LEVELS)
    if steps is None:
        raise MeasureError(reason)
    found = {}
    for step in steps[:-1]:
        if abs(abs(step.intended) - 0.5) < 1e-9:
            direction = "rise" if step.intended > 0 else "fall"
            size = abs(step.intended)
            tau = linear_time_constant(wave, step.rise, step.fall, size)
            found[f"tau_{direction}_s"] = tau
            found[f"slew_{direction}_s"] = slew_time(wave, step.rise, step.fall, size)
            found[f"sharpness_{direction}"] = slew_sharpness(found[f"slew_{direction}_s"], tau, size)
    return found


def parameters(loads, booster, network, wake_ns, vdd):
    """The model's parameters from the block runs. loads holds the figures of the OTA deck, booster those of
    booster_parameters, network those of network_time_constants and wake_ns the bias restart.

    The slew currents are those that give the unboosted network's slewing time with its linear time constant.
    The OTA deck's operating points give larger ones, which the running macro never reaches."""
    if loads["en_v"] > vdd / 2:
        raise MeasureError("the booster's outputs are connected in the OTA deck")
    unit = booster["unit_f"]
    c1, ci = C1_UNITS * unit, CI_UNITS * unit
    cx = loads["x_ff"] * 1e-15 - c1 - ci
    cload = loads["vout_ff"] * 1e-15 - ci
    if not cx > 0 or not cload > 0:
        raise MeasureError(f"x carries {loads['x_ff']:.4g} fF and VOUT {loads['vout_ff']:.4g} fF, less than the "
                           f"capacitors on them")
    for name in ("gout_us", "islew_rise_ua", "islew_fall_ua"):
        if not loads[name] > 0:
            raise MeasureError(f"{name} is {loads[name]:.4g}, so the OTA works the wrong way")

    beta = ci / (ci + c1 + cx)
    load = cload + ci * (1 - beta)
    found = {
        "c1_f": c1,
        "ci_f": ci,
        "cx_f": cx,
        "cload_f": cload,
        "gm_rise_s": load / (beta * network["tau_rise_s"]),
        "gm_fall_s": load / (beta * network["tau_fall_s"]),
        "islew_rise_a": load / (network["tau_rise_s"] * network["sharpness_rise"]),
        "islew_fall_a": load / (network["tau_fall_s"] * network["sharpness_fall"]),
        "ota_gain": loads["gm_ms"] * 1e-3 / (loads["gout_us"] * 1e-6),
        "phase_delay_s": booster["phase_delay_s"],
        "wake_s": wake_ns * 1e-9,
    }
    for name in ("boost_fraction_rise", "boost_fraction_fall", "boost_idle_c", "boost_delay_s", "tau_boost_s",
                 "boost_on_s"):
        found[name] = booster[name]
    return found


def step_settling(wave):
    """Settling time in s of each 0.5 V step of the top sequence, in order, or the reason that one is missing."""
    steps, reason = settle.integrator_steps(wave, top.LEVELS)
    if steps is None:
        raise MeasureError(reason)
    chosen = [step for step in steps[:-1] if abs(abs(step.intended) - 0.5) < 1e-9]
    for step in chosen:
        if step.withheld:
            raise MeasureError(f"step at {step.rise * 1e9:.1f} ns: {step.withheld}")
    return [step.settle for step in chosen]


def agreement(model, spice):
    """settle_err_pct, the largest step-by-step difference over the transistors' time, and each worst step."""
    if len(model) != len(spice) or not model:
        raise MeasureError(f"the model gives {len(model)} steps and the transistors {len(spice)}")
    if not all(time > 0 for time in spice):
        raise MeasureError("a transistor step reads a settling time of zero")
    return {
        "settle_err_pct": max(abs(mine - theirs) / theirs * 100 for mine, theirs in zip(model, spice)),
        "model_settle_ns": max(model) * 1e9,
        "spice_settle_ns": max(spice) * 1e9,
    }


def figures_of(values, loads, network):
    """The model's parameters as printed figures, in the units of the datasheet."""
    return {
        "c1_ff": values["c1_f"] * 1e15,
        "ci_ff": values["ci_f"] * 1e15,
        "cx_ff": values["cx_f"] * 1e15,
        "cload_ff": values["cload_f"] * 1e15,
        "gm_ac_ms": loads["gm_ms"],
        "gm_rise_ms": values["gm_rise_s"] * 1e3,
        "gm_fall_ms": values["gm_fall_s"] * 1e3,
        "tau_rise_ns": network["tau_rise_s"] * 1e9,
        "tau_fall_ns": network["tau_fall_s"] * 1e9,
        "islew_rise_ua": values["islew_rise_a"] * 1e6,
        "islew_fall_ua": values["islew_fall_a"] * 1e6,
        "islew_dc_rise_ua": loads["islew_rise_ua"],
        "islew_dc_fall_ua": loads["islew_fall_ua"],
        "slew_rise_ns": network["slew_rise_s"] * 1e9,
        "slew_fall_ns": network["slew_fall_s"] * 1e9,
        "ota_gain_db": 20 * math.log10(values["ota_gain"]),
        "boost_rise_pct": values["boost_fraction_rise"] * 100,
        "boost_fall_pct": values["boost_fraction_fall"] * 100,
        "boost_idle_fc": values["boost_idle_c"] * 1e15,
        "boost_delay_ns": values["boost_delay_s"] * 1e9,
        "tau_boost_ns": values["tau_boost_s"] * 1e9,
        "boost_on_ns": values["boost_on_s"] * 1e9,
        "phase_delay_ns": values["phase_delay_s"] * 1e9,
        "bias_wake_ns": values["wake_s"] * 1e9,
    }
