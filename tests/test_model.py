import math
import os
import unittest

from measure import boost, model, settle
from measure.waves import MeasureError
from tests.test_settle import integrator_wave

NS = 1e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")

UNIT = 250e-15
PHASE_DELAY = 2.2 * NS
DELAY = 3 * NS
TAU = 2.5 * NS
ON = 12 * NS
IDLE_CURRENT = 1e-6


def booster_wave(fraction_up=0.9, fraction_down=0.8, en_falls=True, step=0.05 * NS):
    """The boost bench's table for a booster whose signal charge rises as an exponential after DELAY, with a
    constant idle current while its outputs are on, and a probe unit of UNIT."""
    step_charge = 8 * UNIT * 0.125
    shares = {"up": fraction_up, "down": -fraction_down}
    starts = {start: shares.get(phase, 0.0) for phase, start in boost.PHASES.items()}
    truncation = 1 - math.exp(-(ON - DELAY) / TAU)
    wave = {name: [] for name in boost.COLUMNS}
    for index in range(int(1615 * NS / step) + 1):
        time = index * step
        row = dict.fromkeys(boost.COLUMNS, 0.0)
        row["time"] = time
        row["unit"] = -UNIT * 1e9 if 1 * NS <= time <= 2 * NS else 0.0
        for start, share in starts.items():
            since = time - start
            if not 0 <= since < 95 * NS:
                continue
            row["phi2"] = 1.8
            row["close3"] = 1.8 if since >= PHASE_DELAY else 0.0
            row["tout"] = 1.8 if since >= 11.6 * NS else 0.0
            row["en"] = 1.8 if since < ON or not en_falls else 0.0
            if DELAY <= since < ON:
                signal = share * step_charge / truncation / TAU * math.exp(-(since - DELAY) / TAU)
                row["out"] = IDLE_CURRENT + signal
        for name in boost.COLUMNS:
            wave[name].append(row[name])
    return wave


class BoosterParameters(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.found = model.booster_parameters(booster_wave())

    def test_unit_and_shares(self):
        self.assertAlmostEqual(self.found["unit_f"], UNIT, delta=0.01 * UNIT)
        self.assertAlmostEqual(self.found["boost_fraction_rise"], 0.9, delta=0.01)
        self.assertAlmostEqual(self.found["boost_fraction_fall"], 0.8, delta=0.01)

    def test_timing(self):
        self.assertAlmostEqual(self.found["tau_boost_s"], TAU, delta=0.03 * TAU)
        self.assertAlmostEqual(self.found["boost_delay_s"], DELAY, delta=0.1 * NS)
        self.assertAlmostEqual(self.found["boost_on_s"], ON, delta=0.1 * NS)
        self.assertAlmostEqual(self.found["phase_delay_s"], PHASE_DELAY, delta=0.1 * NS)

    def test_idle_charge(self):
        self.assertAlmostEqual(self.found["boost_idle_c"], IDLE_CURRENT * (ON - DELAY), delta=0.2e-15)

    def test_outputs_never_off_fail(self):
        with self.assertRaises(MeasureError):
            model.booster_parameters(booster_wave(en_falls=False))


class ExponentialFit(unittest.TestCase):
    def test_known_answer(self):
        times = [index * 0.02 * NS for index in range(150, 600)]
        charges = [1e-13 * (1 - math.exp(-(time - 2 * NS) / (4 * NS))) for time in times]
        delay, tau = model.exponential_fit(times, charges)
        self.assertAlmostEqual(tau, 4 * NS, delta=0.02 * 4 * NS)
        self.assertAlmostEqual(delay, 2 * NS, delta=0.05 * NS)

    def test_falling_charge_fails(self):
        times = [index * 0.02 * NS for index in range(100)]
        with self.assertRaises(MeasureError):
            model.exponential_fit(times, [-1e-15 * index for index in range(100)])


def tanh_wave(levels, taus, sharpness):
    """integrator_wave with each step's error following the tanh law, sinh(a e) = sinh(a e0) exp(-t/tau)."""
    wave = integrator_wave(levels, taus)
    rises = [rise for rise, _ in settle.windows(wave["time"], wave["phi2"], 0.9)]
    rises = [rise for rise in rises if rise > settle.crossings(wave["time"], wave["ready"], 0.9, True)[0]]
    targets = [levels[0]] + list(levels[1:]) + [levels[-1]]
    for index, time in enumerate(wave["time"]):
        done = [number for number, rise in enumerate(rises) if time >= rise]
        if done:
            number = done[-1]
            start, target = targets[number], targets[number + 1]
            since = time - rises[number]
            error = math.asinh(math.sinh(sharpness * (start - target)) * math.exp(-since / taus[number])) / sharpness
            wave["vout"][index] = target + error
    return wave


class NetworkTimeConstants(unittest.TestCase):
    def test_known_answer_both_ways(self):
        wave = tanh_wave(model.NETWORK_LEVELS, [4 * NS, 5 * NS, 3 * NS, 4 * NS], 6.0)
        found = model.network_time_constants(wave)
        self.assertAlmostEqual(found["tau_rise_s"], 5 * NS, delta=0.02 * 5 * NS)
        self.assertAlmostEqual(found["tau_fall_s"], 3 * NS, delta=0.02 * 3 * NS)
        self.assertAlmostEqual(found["sharpness_rise"], 6.0, delta=0.1)
        self.assertAlmostEqual(found["sharpness_fall"], 6.0, delta=0.1)

    def test_stuck_output_fails(self):
        wave = integrator_wave(model.NETWORK_LEVELS, [4 * NS] * 4, gain=0.0)
        with self.assertRaises(MeasureError):
            model.network_time_constants(wave)


class SlewSharpness(unittest.TestCase):
    def window(self, sharpness, tau):
        return tau * math.log(math.sinh(sharpness * 0.4) / math.sinh(sharpness * 0.2))

    def test_known_answer(self):
        self.assertAlmostEqual(model.slew_sharpness(self.window(4.0, 5 * NS), 5 * NS, 0.5), 4.0, delta=1e-4)

    def test_twice_the_sharpness_reads_twice(self):
        self.assertAlmostEqual(model.slew_sharpness(self.window(8.0, 5 * NS), 5 * NS, 0.5), 8.0, delta=1e-4)

    def test_faster_than_linear_fails(self):
        with self.assertRaises(MeasureError):
            model.slew_sharpness(5 * NS * math.log(2) * 0.9, 5 * NS, 0.5)


class SlewTime(unittest.TestCase):
    def test_known_answer(self):
        wave = integrator_wave(model.NETWORK_LEVELS, [4 * NS, 5 * NS, 3 * NS, 4 * NS])
        steps, _ = settle.integrator_steps(wave, model.NETWORK_LEVELS)
        found = model.slew_time(wave, steps[1].rise, steps[1].fall, 0.5)
        self.assertAlmostEqual(found, 5 * NS * math.log(2), delta=0.02 * 5 * NS * math.log(2))


class Parameters(unittest.TestCase):
    LOADS = {"en_v": 0.0, "gm_ms": 1.7, "x_ff": 2750.0, "vout_ff": 1500.0, "gout_us": 0.5, "islew_rise_ua": 100.0,
             "islew_fall_ua": 110.0}
    BOOSTER = {"unit_f": UNIT, "boost_fraction_rise": 0.9, "boost_fraction_fall": 0.8, "boost_idle_c": 10e-15,
               "boost_delay_s": DELAY, "tau_boost_s": TAU, "boost_on_s": ON, "phase_delay_s": PHASE_DELAY}
    NETWORK = {"tau_rise_s": 5 * NS, "tau_fall_s": 4 * NS, "slew_rise_s": 5 * NS, "slew_fall_s": 4.5 * NS,
               "sharpness_rise": 4.0, "sharpness_fall": 5.0}

    def values(self, **loads):
        return model.parameters(self.LOADS | loads, self.BOOSTER, self.NETWORK, 240.0, 1.8)

    def test_known_answer(self):
        found = self.values()
        self.assertAlmostEqual(found["c1_f"], 2e-12, delta=1e-15)
        self.assertAlmostEqual(found["cx_f"], 250e-15, delta=1e-15)
        self.assertAlmostEqual(found["cload_f"], 1000e-15, delta=1e-15)

        # beta = 0.5/2.75 and the effective load 1 pF + 0.5 pF (1 - beta)
        beta = 0.5 / 2.75
        load = 1e-12 + 0.5e-12 * (1 - beta)
        self.assertAlmostEqual(found["gm_rise_s"], load / (beta * 5 * NS), delta=1e-6)
        self.assertAlmostEqual(found["gm_fall_s"], load / (beta * 4 * NS), delta=1e-6)
        self.assertAlmostEqual(found["islew_rise_a"], load / (5 * NS * 4.0), delta=1e-9)
        self.assertAlmostEqual(found["islew_fall_a"], load / (4 * NS * 5.0), delta=1e-9)
        self.assertAlmostEqual(found["ota_gain"], 3400.0, delta=1e-6)
        self.assertAlmostEqual(found["wake_s"], 240 * NS, delta=1e-12)

    def test_connected_booster_fails(self):
        with self.assertRaises(MeasureError):
            self.values(en_v=1.8)

    def test_loads_below_the_capacitors_fail(self):
        with self.assertRaises(MeasureError):
            self.values(x_ff=2000.0)

    def test_negative_output_conductance_fails(self):
        with self.assertRaises(MeasureError):
            self.values(gout_us=-0.5)

    def test_wrong_way_slew_fails(self):
        with self.assertRaises(MeasureError):
            self.values(islew_rise_ua=-100.0)


class Agreement(unittest.TestCase):
    def test_known_answer(self):
        found = model.agreement([30 * NS, 36 * NS], [30 * NS, 40 * NS])
        self.assertAlmostEqual(found["settle_err_pct"], 10.0, delta=1e-9)
        self.assertAlmostEqual(found["model_settle_ns"], 36.0, delta=1e-9)
        self.assertAlmostEqual(found["spice_settle_ns"], 40.0, delta=1e-9)

    def test_worst_in_both_orders(self):
        first = model.agreement([44 * NS, 30 * NS], [40 * NS, 30 * NS])
        second = model.agreement([30 * NS, 44 * NS], [30 * NS, 40 * NS])
        self.assertAlmostEqual(first["settle_err_pct"], 10.0, delta=1e-9)
        self.assertAlmostEqual(second["settle_err_pct"], 10.0, delta=1e-9)

    def test_slow_and_fast_model_read_alike(self):
        slow = model.agreement([44 * NS], [40 * NS])["settle_err_pct"]
        fast = model.agreement([36 * NS], [40 * NS])["settle_err_pct"]
        self.assertAlmostEqual(slow, fast, delta=1e-9)

    def test_missing_step_fails(self):
        with self.assertRaises(MeasureError):
            model.agreement([30 * NS], [30 * NS, 40 * NS])


class StepSettling(unittest.TestCase):
    def test_four_steps_in_order(self):
        taus = [4 * NS, 5 * NS, 3 * NS, 4 * NS, 6 * NS, 2 * NS, 4 * NS]
        found = model.step_settling(integrator_wave((0.9, 0.55, 1.05, 0.55, 0.75, 1.25, 0.75), taus))
        expected = [tau * math.log(1000) for tau in (5 * NS, 3 * NS, 6 * NS, 2 * NS)]
        for measured, known in zip(found, expected):
            self.assertAlmostEqual(measured, known, delta=0.02 * known)

    def test_wrong_gain_fails(self):
        with self.assertRaises(MeasureError):
            model.step_settling(integrator_wave((0.9, 0.55, 1.05, 0.55, 0.75, 1.25, 0.75), [4 * NS] * 7, gain=0.8))


class Printed(unittest.TestCase):
    def test_known_answer(self):
        found = model.printed(os.path.join(CASES, "model_loads.log"), model.LOAD_FIGURES)
        self.assertAlmostEqual(found["gm_ms"], 1.731064, delta=1e-6)
        self.assertAlmostEqual(found["islew_fall_ua"], 106.075264, delta=1e-6)

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            model.printed(os.path.join(CASES, "model_loads.log"), ("gm_ms", "tau_ns"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(MeasureError):
            model.printed(os.path.join(CASES, "model_loads_garbled.log"), ("gm_ms",))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            model.printed(os.path.join(CASES, "no_such.log"), ("gm_ms",))


if __name__ == "__main__":
    unittest.main()
