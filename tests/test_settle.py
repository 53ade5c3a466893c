import math
import os
import tempfile
import unittest

from measure import mc, settle, top, waves
from tests import spice

NS = 1e-9
PERIOD = 200 * NS


def integrator_wave(levels, taus, drift=0.0, gain=1.0, en_off=15 * NS, ready=350 * NS, step=0.1 * NS):
    """A sampled integrator run: PHI2 high from 110 ns to 205 ns of each period, READY at `ready`,
    VOUT settling exponentially to each level in the phase after READY, then one idle cycle."""
    first = math.ceil((ready - 110 * NS) / PERIOD) * PERIOD + 110 * NS
    count = len(levels)
    stop = first + count * PERIOD + 50 * NS
    times = [index * step for index in range(int(stop / step) + 1)]
    targets = [levels[0]]
    for index in range(1, count + 1):
        change = (levels[index] - levels[index - 1]) * gain if index < count else 0.0
        targets.append(targets[-1] + change + drift)
    rises = [first + index * PERIOD for index in range(count)]

    wave = {name: [] for name in ("time", "phi2", "ready", "vout", "en", "pd", "vcm", "isupply")}
    for time in times:
        phase = (time - 110 * NS) % PERIOD
        wave["time"].append(time)
        wave["phi2"].append(1.8 if 0 <= phase < 95 * NS and time >= 110 * NS else 0.0)
        wave["ready"].append(1.8 if time >= ready else 0.0)
        wave["pd"].append(1.8 if time < 50 * NS else 0.0)
        wave["vcm"].append(0.9)
        wave["isupply"].append(300e-6)
        done = [index for index, rise in enumerate(rises) if time >= rise]
        if not done:
            wave["vout"].append(targets[0])
            wave["en"].append(0.0)
            continue
        index = done[-1]
        since = time - rises[index]
        wave["vout"].append(targets[index + 1] + (targets[index] - targets[index + 1]) * math.exp(-since / taus[index]))
        wave["en"].append(1.8 if since < en_off else 0.0)
    return wave


class RcDeck(unittest.TestCase):
    """The settling measurement on a simulated RC, whose 0.1% time is ln(1000) tau = 6.91 tau."""

    def measure(self, tau_ns):
        folder = spice.run("rc_settle.sp", [(".param tau=5n", f".param tau={tau_ns}n")])
        table = waves.read(os.path.join(folder, "rc.dat"))
        rise, fall = settle.windows(table["time"], table["phi2"], 0.9)[0]
        return settle.settle_time(table["time"], table["vout"], rise, fall - 2 * NS, 20e-6) / NS

    def test_known_answer(self):
        self.assertAlmostEqual(self.measure(5), 6.9078 * 5, delta=0.02 * 6.9078 * 5)

    def test_twice_the_time_constant_reads_twice_the_time(self):
        self.assertAlmostEqual(self.measure(10), 6.9078 * 10, delta=0.02 * 6.9078 * 10)


class Edges(unittest.TestCase):
    def test_rise_and_fall_are_not_swapped(self):
        times = [0, 1, 2, 3, 4, 5, 6, 7]
        clock = [0, 0, 2, 2, 2, 0, 0, 0]
        self.assertEqual(settle.windows(times, clock, 1.0), [(1.5, 4.5)])
        self.assertEqual(settle.crossings(times, clock, 1.0, rising=False), [4.5])

    def test_settling_counts_from_the_rising_edge(self):
        times = [0, 10, 20, 30, 40]
        values = [0.0, 1.0, 1.0, 1.0, 1.0]
        self.assertAlmostEqual(settle.settle_time(times, values, 0, 40, 0.001), 9.99, places=6)

    def test_a_falling_step_settles_like_a_rising_one(self):
        times = [index * 0.01 for index in range(5001)]
        rising = [1 - math.exp(-time) for time in times]
        falling = [math.exp(-time) for time in times]
        up = settle.settle_time(times, rising, 0, 50, 1e-3)
        down = settle.settle_time(times, falling, 0, 50, 1e-3)
        self.assertAlmostEqual(up, math.log(1000), delta=0.01)
        self.assertAlmostEqual(down, up, delta=1e-9)

    def test_average_of_a_ramp(self):
        times = [0, 1, 2, 3, 4]
        self.assertAlmostEqual(settle.average(times, [0, 1, 2, 3, 4], 1, 3), 2.0)
        self.assertAlmostEqual(settle.average(times, [5, 5, 5, 5, 5], 0.5, 3.5), 5.0)


class Steps(unittest.TestCase):
    def test_each_step_reads_its_own_time_constant(self):
        wave = integrator_wave(top.LEVELS, [4 * NS] * 7)
        steps, reason = settle.integrator_steps(wave, top.LEVELS)
        self.assertEqual(reason, "")
        for step in steps[:-1]:
            expected = 4 * math.log(abs(step.intended) / (1e-3 * abs(step.intended)))
            self.assertAlmostEqual(step.settle / NS, expected, delta=0.1)

    def test_worst_of_unequal_steps_in_both_orders(self):
        for taus in ([3, 3, 5, 3, 3, 3, 3], [3, 5, 3, 3, 3, 3, 3]):
            wave = integrator_wave(top.LEVELS, [tau * NS for tau in taus])
            steps, _ = settle.integrator_steps(wave, top.LEVELS)
            self.assertAlmostEqual(settle.settle_figure(steps, 0.5), 5 * math.log(1000), delta=0.1)
        self.assertEqual(settle.worst([2.0, 7.0]), 7.0)
        self.assertEqual(settle.worst([7.0, 2.0]), 7.0)
        self.assertIsNone(settle.worst([7.0, None]))

    def test_drift_of_three_millivolts_is_taken_off(self):
        for drift in (3e-3, -3e-3):
            wave = integrator_wave(mc.LEVELS, [4 * NS] * len(mc.LEVELS), drift=drift)
            figures = mc.figures(wave)

            # The output moves by the step plus the drift, within a band of 0.1% of the step alone
            worst_small = max(abs(step + drift) for step in (0.02, -0.02)) / 0.02e-3
            worst_large = max(abs(step + drift) for step in (0.5, -0.5)) / 0.5e-3
            self.assertAlmostEqual(figures["small_ns"], 4 * math.log(worst_small), delta=0.1)
            self.assertAlmostEqual(figures["large_ns"], 4 * math.log(worst_large), delta=0.1)

    def test_small_steps_at_the_top_apart(self):
        slow = 5 * math.log(1000)
        fast = 3 * math.log(1000)

        # The slow small step is each one at 0.65 V and at the top of the range in turn
        for index, at_top in ((3, False), (4, False), (6, True), (7, True)):
            taus = [3 * NS] * len(mc.LEVELS)
            taus[index] = 5 * NS
            figures = mc.figures(integrator_wave(mc.LEVELS, taus))
            self.assertAlmostEqual(figures["small_ns"], slow, delta=0.1)
            self.assertAlmostEqual(figures["small_top_ns"], slow if at_top else fast, delta=0.1)
            self.assertAlmostEqual(figures["large_ns"], fast, delta=0.1)

    def test_wrong_gain_gives_no_figure(self):
        figures = mc.figures(integrator_wave(mc.LEVELS, [4 * NS] * len(mc.LEVELS), gain=1.06))
        self.assertIsInstance(figures["large_ns"], str)
        self.assertIsInstance(figures["small_ns"], str)
        self.assertIsInstance(figures["small_top_ns"], str)
        figures = top.figures(integrator_wave(top.LEVELS, [4 * NS] * 7, gain=0.5))
        self.assertIsInstance(figures["settle_ns"], str)

    def test_inverted_integrator_gives_no_figure(self):
        figures = top.figures(integrator_wave(top.LEVELS, [4 * NS] * 7, gain=-1.0))
        self.assertIsInstance(figures["settle_ns"], str)
        self.assertIsInstance(figures["first_settle_ns"], str)

    def test_booster_left_connected_gives_no_figure(self):
        for off in (45 * NS, 200 * NS):
            figures = top.figures(integrator_wave(top.LEVELS, [4 * NS] * 7, en_off=off))
            self.assertIsInstance(figures["settle_ns"], str)
        figures = top.figures(integrator_wave(top.LEVELS, [4 * NS] * 7, en_off=30 * NS))
        self.assertNotIsInstance(figures["settle_ns"], str)
        self.assertAlmostEqual(figures["en_off_ns"], 30, delta=0.2)
        figures = mc.figures(integrator_wave(mc.LEVELS, [4 * NS] * len(mc.LEVELS), en_off=200 * NS))
        self.assertIsInstance(figures["en_off_ns"], str)

    def test_wake_needs_vout_at_vcm(self):
        wave = integrator_wave(top.LEVELS, [4 * NS] * 7, ready=1410 * NS)
        self.assertAlmostEqual(top.figures(wave)["wake_ns"], 1410 - 50, delta=0.2)
        self.assertAlmostEqual(top.ready_offset(wave), 0.0, delta=1e-6)
        wave["vout"] = [value + 0.02 for value in wave["vout"]]
        self.assertIsInstance(top.wake(wave), str)
        self.assertAlmostEqual(top.ready_offset(wave), 20.0, delta=1e-6)
        wave["vout"] = [value - 0.04 for value in wave["vout"]]
        self.assertAlmostEqual(top.ready_offset(wave), 20.0, delta=1e-6)

    def test_rising_and_falling_steps_apart(self):
        slow = 5 * math.log(1000)
        fast = 3 * math.log(1000)

        # The slow step is each of the two rising and the two falling 0.5 V steps in turn
        for index, rising in ((1, True), (4, True), (2, False), (5, False)):
            taus = [3 * NS] * 7
            taus[index] = 5 * NS
            figures = top.figures(integrator_wave(top.LEVELS, taus))
            self.assertAlmostEqual(figures["settle_rise_ns"], slow if rising else fast, delta=0.1)
            self.assertAlmostEqual(figures["settle_fall_ns"], fast if rising else slow, delta=0.1)
            self.assertAlmostEqual(figures["settle_ns"], slow, delta=0.1)

    def test_drift_keeps_its_sign(self):
        for drift in (3e-3, -3e-3):
            figures = top.figures(integrator_wave(top.LEVELS, [4 * NS] * 7, drift=drift))
            self.assertAlmostEqual(figures["drift_mv"], drift * 1e3, delta=1e-6)

    def test_no_ready_withholds_every_figure(self):
        wave = integrator_wave(top.LEVELS, [4 * NS] * 7)
        wave["ready"] = [0.0] * len(wave["ready"])
        figures = top.figures(wave)
        self.assertEqual(set(figures), set(top.NAMES))
        for value in figures.values():
            self.assertIsInstance(value, str)

    def test_active_current(self):
        wave = integrator_wave(top.LEVELS, [4 * NS] * 7)
        self.assertAlmostEqual(top.figures(wave)["iavg_ua"], 300.0, delta=0.01)


class BadInput(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp(prefix="bhima-test-")
        with open(os.path.join(folder, "top.dat"), "w") as stream:
            stream.write(text)
        return folder

    def test_missing_file(self):
        with self.assertRaises(waves.MeasureError):
            top.load(tempfile.mkdtemp(prefix="bhima-test-"))

    def test_garbled_number(self):
        folder = self.write(" time v\n 0 1\n 1e-9 x1\n 2e-9 1\n")
        with self.assertRaises(waves.MeasureError):
            waves.read(os.path.join(folder, "top.dat"))

    def test_short_row(self):
        folder = self.write(" time v\n 0 1\n 1e-9\n 2e-9 1\n")
        with self.assertRaises(waves.MeasureError):
            waves.read(os.path.join(folder, "top.dat"))

    def test_missing_column(self):
        folder = self.write(" time phi2 vout\n 0 0 0.9\n 1e-9 1.8 0.9\n 2e-9 1.8 0.9\n")
        with self.assertRaises(waves.MeasureError):
            top.load(folder)

    def test_main_fails_on_empty_folder(self):
        os.environ["SIGNOFF_DIR"] = tempfile.mkdtemp(prefix="bhima-test-")
        try:
            self.assertEqual(top.main(), 1)
            self.assertEqual(mc.main(), 1)
        finally:
            del os.environ["SIGNOFF_DIR"]


if __name__ == "__main__":
    unittest.main()
