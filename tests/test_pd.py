import os
import tempfile
import unittest

from measure import pd, waves

NS = 1e-9
EDGE = 758 * NS


def hold_wave(steps=(0.04, 0.04), rates=(5e3, 5e3), starts=(1.15, 0.65), stop=3000 * NS, step=1 * NS):
    """Both macros held from their levels: VOUT steps over 5 ns as PD rises at EDGE, then moves at a constant rate in V/s."""
    wave = {"time": [index * step for index in range(int(stop / step) + 1)]}
    for macro, size, rate, start in zip(pd.MACROS, steps, rates, starts):
        wave[f"pd_{macro}"] = [min(1.8, max(0.0, 0.9 + 0.9 * (time - EDGE) / NS)) for time in wave["time"]]
        vout = []
        for time in wave["time"]:
            since = time - EDGE
            if since <= 0:
                vout.append(start)
            elif since < 5 * NS:
                vout.append(start + size * since / (5 * NS))
            else:
                vout.append(start + size + rate * (since - 5 * NS))
        wave[f"vout_{macro}"] = vout
    return wave


class Hold(unittest.TestCase):
    def test_known_step_and_droop(self):
        figures = pd.figures(hold_wave())
        self.assertAlmostEqual(figures["hold_step_mv"], 40 + 5e3 * 15 * NS * 1e3, delta=1e-6)
        self.assertAlmostEqual(figures["hold_droop_mv"], 10.0, delta=1e-6)
        self.assertAlmostEqual(figures["hold_rate_mv_us"], 5.0, delta=1e-6)

    def test_larger_magnitude_in_both_orders(self):
        for steps, rates in (((0.04, -0.06), (5e3, -20e3)), ((-0.06, 0.04), (-20e3, 5e3))):
            figures = pd.figures(hold_wave(steps=steps, rates=rates, starts=(1.0, 1.0)))
            self.assertAlmostEqual(figures["hold_step_mv"], -60 - 20e3 * 15 * NS * 1e3, delta=1e-6)
            self.assertAlmostEqual(figures["hold_droop_mv"], -40.0, delta=1e-6)
            self.assertAlmostEqual(figures["hold_rate_mv_us"], -20.0, delta=1e-6)

    def test_extremes_over_both_macros(self):
        figures = pd.figures(hold_wave(steps=(0.04, -0.02), rates=(300e3, -20e3)))
        self.assertAlmostEqual(figures["hold_highest_v"], 1.15 + 0.04 + 300e3 * 2015 * NS, delta=1e-6)
        self.assertAlmostEqual(figures["hold_lowest_v"], 0.65 - 0.02 - 20e3 * 2015 * NS, delta=1e-6)

    def test_no_pd_edge_gives_no_figure(self):
        wave = hold_wave()
        wave["pd_low"] = [0.0] * len(wave["time"])
        for value in pd.figures(wave).values():
            self.assertIsInstance(value, str)

    def test_short_run_gives_no_figure(self):
        for value in pd.figures(hold_wave(stop=2500 * NS)).values():
            self.assertIsInstance(value, str)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(waves.MeasureError):
            pd.load(tempfile.mkdtemp(prefix="bhima-test-"))

    def test_missing_column(self):
        folder = tempfile.mkdtemp(prefix="bhima-test-")
        with open(os.path.join(folder, "pd.dat"), "w") as stream:
            stream.write(" time pd_high vout_high pd_low\n 0 0 1.15 0\n 1e-9 1.8 1.15 1.8\n 2e-9 1.8 1.15 1.8\n")
        with self.assertRaises(waves.MeasureError):
            pd.load(folder)

    def test_garbled_number(self):
        folder = tempfile.mkdtemp(prefix="bhima-test-")
        with open(os.path.join(folder, "pd.dat"), "w") as stream:
            stream.write(" time pd_high vout_high pd_low vout_low\n 0 0 1.15 0 0.65\n 1e-9 1.8 1.15 1.8 0.6.5\n")
        with self.assertRaises(waves.MeasureError):
            pd.load(folder)

    def test_main_fails_on_empty_folder(self):
        os.environ["SIGNOFF_DIR"] = tempfile.mkdtemp(prefix="bhima-test-")
        try:
            self.assertEqual(pd.main(), 1)
        finally:
            del os.environ["SIGNOFF_DIR"]


if __name__ == "__main__":
    unittest.main()
