import math
import os
import tempfile
import unittest

from measure import boost, waves

NS = 1e-9
STEP = 0.05 * NS
STOP = 1615 * NS
IDLE = 2.5e-6
THERMAL = 0.05
CA = 100e-15
VDD = 1.8

# Input step of each phase on the bottom plate, in V
INPUTS = {"idle": 0.0, "up": 0.125, "down": -0.125, "small_up": 0.005, "small_down": -0.005}


def discharge(v0, capacitance, step=0.01 * NS, stop=60 * NS):
    """Node a's departure from idle after a kick of v0, with M1 and M3 in weak inversion around IDLE each."""
    times, values = [0.0], [v0]
    while times[-1] < stop:
        value = values[-1]
        slope = -2 * IDLE * math.sinh(value / THERMAL) / capacitance
        half = value + slope * step / 2
        values.append(value - 2 * IDLE * math.sinh(half / THERMAL) / capacitance * step)
        times.append(times[-1] + step)
    return times, values


def at(times, values, moment):
    if moment <= times[0]:
        return values[0]
    if moment >= times[-1]:
        return values[-1]
    index = int((moment - times[0]) / (times[1] - times[0]))
    share = (moment - times[index]) / (times[index + 1] - times[index])
    return values[index] + share * (values[index + 1] - values[index])


def bench_wave(c2=250e-15, unit=None, close_delay=2 * NS, lag=1 * NS, done=(11 * NS, 10 * NS), tout=13 * NS):
    """The boost bench's columns: each phase's kick on a decays in weak inversion from S3's closing, the output is
    eight times M1's current less M3's through a first-order lag, done and tout rise at the times given, and the
    probe unit, C2's size unless given, draws its charging current on the ramp from 1 ns to 2 ns."""
    unit = c2 if unit is None else unit
    capacitance = c2 + CA
    decays = {phase: discharge(-size * c2 / capacitance, capacitance) for phase, size in INPUTS.items()}
    done_times = {"up": done[0], "down": done[1]}
    wave = {name: [] for name in boost.COLUMNS}
    lagged = 0.0
    for index in range(int(STOP / STEP) + 1):
        time = index * STEP
        phase, start = max(((name, begin) for name, begin in boost.PHASES.items() if begin <= time),
                           key=lambda item: item[1], default=(None, None))
        if phase is None or time - start > boost.PHASE:
            since, phase = None, None
        else:
            since = time - start
        high = since is not None
        close = high and since >= close_delay
        departure = at(*decays[phase], since - close_delay) if close else 0.0
        one, three = IDLE * math.exp(-departure / THERMAL), IDLE * math.exp(departure / THERMAL)
        lagged += (8 * (one - three) - lagged) * STEP / lag
        wave["time"].append(time)
        wave["phi2"].append(VDD if high else 0.0)
        wave["close3"].append(VDD if close else 0.0)
        wave["tout"].append(VDD if high and since >= tout else 0.0)
        wave["done"].append(VDD if high and phase in done_times and since >= done_times[phase] else 0.0)
        wave["en"].append(VDD if high and since < 10 * NS else 0.0)
        wave["a"].append(0.75 + departure)
        wave["cbottom"].append(0.9 if not high or close else 0.9 + (INPUTS[phase] if phase else 0.0))
        wave["out"].append(lagged)
        wave["i1"].append(one)
        wave["i3"].append(three)
        wave["gm1"].append(one / THERMAL)
        wave["gm3"].append(three / THERMAL)
        wave["unit"].append(-unit * 1e9 if 1 * NS < time < 2 * NS else 0.0)
    return wave


class Prediction(unittest.TestCase):
    def test_small_kick_takes_one_time_constant(self):
        self.assertAlmostEqual(boost.predicted_time(1e-5, THERMAL, 2 * NS) / NS, 2.0, delta=1e-3)

    def test_large_kick_known_answer(self):
        expected = math.log(math.tanh(1.0) / math.tanh(math.exp(-1)))
        self.assertAlmostEqual(boost.predicted_time(0.1, THERMAL, 2 * NS) / NS, 2 * expected, delta=1e-6)

    def test_farther_from_one_in_both_orders(self):
        self.assertEqual(boost.farther_from_one([0.7, 1.2]), 0)
        self.assertEqual(boost.farther_from_one([1.2, 0.7]), 1)
        self.assertEqual(boost.farther_from_one([0.9, 1.3]), 1)


class TimeConstant(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.nominal = boost.figures(bench_wave())
        cls.doubled = boost.figures(bench_wave(c2=500e-15, unit=250e-15))

    def test_measured_time_constant_agrees_with_its_prediction(self):
        self.assertAlmostEqual(self.nominal["tau_ratio"], 1.0, delta=0.03)
        self.assertAlmostEqual(self.nominal["tau_ns"], self.nominal["tau_pred_ns"], delta=0.05)

    def test_known_operating_point(self):
        self.assertAlmostEqual(self.nominal["ca_ff"], CA * 1e15, delta=5)
        self.assertAlmostEqual(self.nominal["n_ut_mv"], THERMAL * 1e3, delta=0.1)
        self.assertAlmostEqual(self.nominal["tau0_ns"], (250e-15 + CA) / (2 * IDLE / THERMAL) / NS, delta=0.05)

    def test_probe_unit_known_answer(self):
        self.assertAlmostEqual(self.nominal["c2_ff"], 250.0, delta=0.5)

    def test_capacitance_corner_moves_c2_and_its_prediction(self):
        high = boost.figures(bench_wave(c2=282e-15))
        self.assertAlmostEqual(high["c2_ff"], 282.0, delta=0.5)
        self.assertAlmostEqual(high["tau_ratio"], 1.0, delta=0.03)
        self.assertAlmostEqual(high["ca_ff"], CA * 1e15, delta=5)

    def test_probe_unit_without_ramp_gives_no_figure(self):
        wave = bench_wave()
        wave["unit"] = [0.0] * len(wave["time"])
        with self.assertRaises(waves.MeasureError):
            boost.figures(wave)

    def test_probe_unit_of_the_wrong_sign_gives_no_figure(self):
        wave = bench_wave()
        wave["unit"] = [-current for current in wave["unit"]]
        with self.assertRaises(waves.MeasureError):
            boost.figures(wave)

    def test_both_steps_read_alike(self):
        self.assertAlmostEqual(self.nominal["tau_up_ns"], self.nominal["tau_down_ns"], delta=0.02)

    def test_doubled_c2_fails_the_ratio(self):
        self.assertGreater(self.doubled["tau_ratio"], 1.6)

    def test_mirror_lag_is_read_apart(self):
        self.assertAlmostEqual(self.nominal["mirror_delay_ns"], 1.0, delta=0.35)
        slower = boost.figures(bench_wave(lag=2 * NS))
        self.assertAlmostEqual(slower["mirror_delay_ns"], 2.0, delta=0.5)
        self.assertAlmostEqual(slower["tau_ns"], self.nominal["tau_ns"], delta=0.02)


class Detector(unittest.TestCase):
    def test_trip_is_the_later_step_in_both_orders(self):
        for done in ((11 * NS, 9 * NS), (9 * NS, 11 * NS)):
            figures = boost.detector(bench_wave(done=done))
            self.assertEqual(figures["done_tripped"], 1)
            self.assertAlmostEqual(figures["trip_ns"], 11.0, delta=0.1)
            self.assertAlmostEqual(figures["timeout_ns"], 13.0, delta=0.1)

    def test_timeout_first_in_either_step(self):
        for done in ((14 * NS, 9 * NS), (9 * NS, 14 * NS)):
            figures = boost.detector(bench_wave(done=done))
            self.assertEqual(figures["done_tripped"], 0)
            self.assertIsInstance(figures["trip_ns"], str)

    def test_no_closing_of_s3_gives_no_figure(self):
        wave = bench_wave()
        wave["close3"] = [0.0] * len(wave["time"])
        with self.assertRaises(waves.MeasureError):
            boost.figures(wave)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(waves.MeasureError):
                boost.load(folder)

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "boost.dat"), "w") as stream:
                stream.write(" ".join(boost.COLUMNS[:-1]) + "\n")
                for index in range(3):
                    stream.write(" ".join(str(index * 1e-9 if column == 0 else 0.5)
                                          for column in range(len(boost.COLUMNS) - 1)) + "\n")
            with self.assertRaises(waves.MeasureError):
                boost.load(folder)

    def test_garbled_number(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "boost.dat"), "w") as stream:
                stream.write(" ".join(boost.COLUMNS) + "\n")
                stream.write(" ".join(["0"] * len(boost.COLUMNS)) + "\n")
                stream.write(" ".join(["1e-9"] + ["x"] * (len(boost.COLUMNS) - 1)) + "\n")
            with self.assertRaises(waves.MeasureError):
                boost.load(folder)


if __name__ == "__main__":
    unittest.main()
