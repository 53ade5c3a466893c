import importlib.util
import math
import os
import shutil
import tempfile
import unittest

from measure.waves import MeasureError
from tests.spice import CASES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

NOISE = os.path.join(CASES, "noise_run")
OTA_DC = os.path.join(CASES, "ota_dc_run")


def copied(folder, name, change):
    """A copy of a case folder whose named file has been passed through change, or removed where change is None."""
    copy = os.path.join(tempfile.mkdtemp(prefix="bhima-test-"), "run")
    shutil.copytree(folder, copy)
    path = os.path.join(copy, name)
    if change is None:
        os.remove(path)
    else:
        with open(path) as stream:
            text = stream.read()
        with open(path, "w") as stream:
            stream.write(change(text))
    return copy


class Printed(unittest.TestCase):
    def test_known_figures(self):
        found = plots.printed(os.path.join(NOISE, "run.log"), ("ktc_uvrms", "vin_phi2_uvrms"))
        self.assertEqual(found, {"ktc_uvrms": 50.0, "vin_phi2_uvrms": 80.0})

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            plots.printed(os.path.join(NOISE, "run.log"), ("ktc_uvrms", "share_ota_pct"))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            plots.printed(os.path.join(NOISE, "absent.log"), ("ktc_uvrms",))

    def test_garbled_value_fails(self):
        folder = copied(NOISE, "run.log", lambda text: text.replace("5.0000000000e+01", "5.00000.0e+01"))
        with self.assertRaises(MeasureError):
            plots.printed(os.path.join(folder, "run.log"), ("ktc_uvrms",))

    def test_figure_printed_twice_fails(self):
        folder = copied(NOISE, "post.log", lambda text: text + "share_ota_pct = 70\n")
        with self.assertRaises(MeasureError):
            plots.printed(os.path.join(folder, "post.log"), ("share_ota_pct",))


class NoiseParts(unittest.TestCase):
    """50 uV of kT/C and 80 uV from the phi2 network, of whose power the OTA makes 75%."""

    def test_known_parts(self):
        parts, total = plots.noise_parts(NOISE)
        self.assertAlmostEqual(parts["kT/C1 sample"], 2500.0)
        self.assertAlmostEqual(parts["ota"], 4800.0)
        self.assertAlmostEqual(parts["bench"], 32.0)
        self.assertAlmostEqual(total, math.sqrt(8900), places=4)

    def test_shares_that_miss_the_total_fail(self):
        folder = copied(NOISE, "post.log", lambda text: text.replace("share_ota_pct = 75", "share_ota_pct = 37.5"))
        with self.assertRaises(MeasureError):
            plots.noise_parts(folder)

    def test_missing_share_fails(self):
        folder = copied(NOISE, "post.log", lambda text: text.replace("share_bias_pct = 12.5\n", ""))
        with self.assertRaises(MeasureError):
            plots.noise_parts(folder)

    def test_missing_log_fails(self):
        with self.assertRaises(MeasureError):
            plots.noise_parts(copied(NOISE, "run.log", None))


class GainCurve(unittest.TestCase):
    """The case's gain falls by 1 dB each 10 mV below 0.9 V and by 0.5 dB each 10 mV above, swept over 0.5 V to 1.3 V."""

    def test_output_range_only(self):
        vout, gain = plots.gain_curve(OTA_DC)
        self.assertEqual((vout[0], vout[-1]), (0.55, 1.25))
        self.assertEqual(len(vout), 71)
        self.assertAlmostEqual(gain[0], 55.0)
        self.assertAlmostEqual(gain[-1], 72.5)
        self.assertAlmostEqual(max(gain), 90.0)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            plots.gain_curve(copied(OTA_DC, "ota_dc.dat", None))

    def test_garbled_file_fails(self):
        folder = copied(OTA_DC, "ota_dc.dat", lambda text: text.replace("9.0000000000e+01", "9.0000000000e+0l"))
        with self.assertRaises(MeasureError):
            plots.gain_curve(folder)

    def test_missing_column_fails(self):
        folder = copied(OTA_DC, "ota_dc.dat", lambda text: text.replace("gaindb", "gain", 1))
        with self.assertRaises(MeasureError):
            plots.gain_curve(folder)

    def test_sweep_below_the_range_fails(self):
        folder = copied(OTA_DC, "ota_dc.dat", lambda text: "\n".join(text.splitlines()[:5]) + "\n")
        with self.assertRaises(MeasureError):
            plots.gain_curve(folder)


class PairedMean(unittest.TestCase):
    def test_ringing_averages_out(self):
        times, values = plots.paired_mean([(0.0, 1.0), (1.0, 5.0), (2.0, 1.0), (4.0, 5.0)])
        self.assertEqual(times, [0.5, 1.5, 3.0])
        self.assertEqual(values, [3.0, 3.0, 3.0])

    def test_one_point_fails(self):
        with self.assertRaises(MeasureError):
            plots.paired_mean([(0.0, 1.0)])


class RunFolder(unittest.TestCase):
    def test_missing_run_fails(self):
        with self.assertRaises(MeasureError):
            plots.run_folder(CASES, "unboost", "tt")


if __name__ == "__main__":
    unittest.main()
