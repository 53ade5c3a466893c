import math
import os
import tempfile
import unittest

from measure import top, unboost, waves
from tests.test_settle import NS, integrator_wave


def phase(tau, final=1.05, size=0.5, slew=0.0, stop=150 * NS, step=0.05 * NS):
    """One phi2 of VOUT stepping by size to final: where slew is given, a ramp over that time covers 60% of the
    step, and an exponential of time constant tau settles the rest."""
    ramped = 0.6 * size if slew else 0.0
    times = [index * step for index in range(int(stop / step) + 1)]
    values = []
    for time in times:
        if time < slew:
            values.append(final - size + ramped * time / slew)
        else:
            values.append(final - (size - ramped) * math.exp(-(time - slew) / tau))
    return times, values


class TailFit(unittest.TestCase):
    def fit(self, times, values, size=0.5):
        return unboost.tail_tau(times, values, 0.0, times[-1], size)

    def test_known_exponential(self):
        self.assertAlmostEqual(self.fit(*phase(5 * NS)) / NS, 5.0, delta=0.05)

    def test_twice_the_time_constant(self):
        self.assertAlmostEqual(self.fit(*phase(10 * NS)) / NS, 10.0, delta=0.1)

    def test_rising_and_falling_steps(self):
        times, rising = phase(6 * NS, final=1.05)
        _, falling = phase(6 * NS, final=0.55, size=-0.5)
        self.assertAlmostEqual(self.fit(times, rising) / NS, 6.0, delta=0.06)
        self.assertAlmostEqual(self.fit(times, falling) / NS, 6.0, delta=0.06)

    def test_slewing_is_left_out(self):
        self.assertAlmostEqual(self.fit(*phase(5 * NS, slew=10 * NS)) / NS, 5.0, delta=0.05)

    def test_flat_output_gives_no_figure(self):
        times = [index * NS for index in range(96)]
        self.assertIsInstance(self.fit(times, [0.9] * len(times)), str)

    def test_ringing_gives_no_figure(self):
        times = [index * 0.05 * NS for index in range(1901)]
        values = [1.05 - 0.5 * math.exp(-time / (8 * NS)) * math.cos(time / (3 * NS)) for time in times]
        self.assertIsInstance(self.fit(times, values), str)


class Figures(unittest.TestCase):
    def test_gain_and_its_share_of_tau(self):
        boosted = integrator_wave(top.LEVELS, [3 * NS] * 7)
        unboosted = integrator_wave(top.LEVELS, [5 * NS] * 7)
        figures = unboost.figures(boosted, unboosted)
        self.assertAlmostEqual(figures["settle_boosted_ns"], 3 * math.log(1000), delta=0.1)
        self.assertAlmostEqual(figures["settle_unboosted_ns"], 5 * math.log(1000), delta=0.1)
        self.assertAlmostEqual(figures["gain_ns"], 2 * math.log(1000), delta=0.1)
        self.assertAlmostEqual(figures["tau_lin_ns"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["gain_tau"], 2 * math.log(1000) / 5, delta=0.03)

    def test_a_booster_that_costs_time_reads_negative(self):
        figures = unboost.figures(integrator_wave(top.LEVELS, [5 * NS] * 7), integrator_wave(top.LEVELS, [3 * NS] * 7))
        self.assertAlmostEqual(figures["gain_ns"], -2 * math.log(1000), delta=0.1)
        self.assertLess(figures["gain_tau"], 0)

    def test_largest_time_constant_in_both_orders(self):
        for index in (1, 5):
            taus = [5 * NS] * 7
            taus[index] = 6 * NS
            figures = unboost.figures(integrator_wave(top.LEVELS, [3 * NS] * 7), integrator_wave(top.LEVELS, taus))
            self.assertAlmostEqual(figures["tau_lin_ns"], 6.0, delta=0.06)

    def test_wrong_gain_gives_no_figure(self):
        figures = unboost.figures(integrator_wave(top.LEVELS, [3 * NS] * 7),
                                  integrator_wave(top.LEVELS, [5 * NS] * 7, gain=0.5))
        self.assertIsInstance(figures["settle_unboosted_ns"], str)
        self.assertIsInstance(figures["tau_lin_ns"], str)
        self.assertIsInstance(figures["gain_ns"], str)
        self.assertIsInstance(figures["gain_tau"], str)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(waves.MeasureError):
            unboost.load(tempfile.mkdtemp(prefix="bhima-test-"))

    def test_missing_column(self):
        folder = tempfile.mkdtemp(prefix="bhima-test-")
        with open(os.path.join(folder, "unboost.dat"), "w") as stream:
            stream.write(" time phi2_boosted vout_boosted\n 0 0 0.9\n 1e-9 1.8 0.9\n 2e-9 1.8 0.9\n")
        with self.assertRaises(waves.MeasureError):
            unboost.load(folder)

    def test_garbled_number(self):
        folder = tempfile.mkdtemp(prefix="bhima-test-")
        names = " ".join(["time"] + [f"{name}_{macro}" for macro in unboost.MACROS for name in ("phi2", "ready", "vout", "en")])
        with open(os.path.join(folder, "unboost.dat"), "w") as stream:
            stream.write(f" {names}\n" + " 0" * 9 + "\n" + " 1e-9" + " 0.9" * 7 + " x\n" + " 2e-9" + " 0.9" * 8 + "\n")
        with self.assertRaises(waves.MeasureError):
            unboost.load(folder)

    def test_main_fails_on_empty_folder(self):
        os.environ["SIGNOFF_DIR"] = tempfile.mkdtemp(prefix="bhima-test-")
        try:
            self.assertEqual(unboost.main(), 1)
        finally:
            del os.environ["SIGNOFF_DIR"]


if __name__ == "__main__":
    unittest.main()
