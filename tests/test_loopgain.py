import math
import os
import shutil
import tempfile
import unittest

from measure import loopgain, ota_ac, waves
from tests import spice


def closed_form(internal, frequency=False):
    """Phase margin of T = 200 / ((1 + s/1e6)(1 + s R1 C)) with R1 = 1 kohm, by bisection on |T| = 1,
    or its unity-gain frequency in MHz."""
    output_pole, internal_pole = 1e6, 1 / (1e3 * internal)
    low, high = 1e6, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 200 / math.sqrt((1 + (middle / output_pole) ** 2) * (1 + (middle / internal_pole) ** 2))
        low, high = (middle, high) if gain > 1 else (low, middle)
    if frequency:
        return middle / (2 * math.pi) / 1e6
    return 180 - math.degrees(math.atan(middle / output_pole) + math.atan(middle / internal_pole))


class TwoPoleLoop(unittest.TestCase):
    """The loops of tests/cases/two_pole_tian.sp: beta 0.2, gain 200, poles at 1 Mrad/s and 1/(1 kohm x C).
    By hand, C = 3 pF gives 62.4 deg at 28.1 MHz, C = 1 pF 79.2 deg and C = 2 pF 69.8 deg. The OTA's loop has
    3, 1 and 2 pF in phi2, phi1 and reset, aux_p 1.5, 2.5 and 1 pF, and aux_n 4, 1 and 1.5 pF."""

    @classmethod
    def setUpClass(cls):
        cls.folder = spice.run("two_pole_tian.sp")

    def test_margins_match_the_hand_calculation(self):
        figures = ota_ac.figures(self.folder)
        self.assertAlmostEqual(figures["pm_deg"], 62.4, delta=0.5)
        self.assertAlmostEqual(figures["pm_deg"], closed_form(3e-12), delta=0.2)
        self.assertAlmostEqual(figures["pm_phi1_deg"], closed_form(1e-12), delta=0.2)
        self.assertAlmostEqual(figures["pm_reset_deg"], closed_form(2e-12), delta=0.2)
        self.assertAlmostEqual(figures["ugf_mhz"], 28.1, delta=0.3)
        self.assertAlmostEqual(figures["ugf_hold_reset_mhz"], closed_form(1e-12, frequency=True), delta=0.5)

    def test_auxiliary_loops_give_their_lowest_margin_and_frequency(self):
        figures = ota_ac.figures(self.folder)
        self.assertAlmostEqual(figures["pm_aux_p_deg"], closed_form(2.5e-12), delta=0.2)
        self.assertAlmostEqual(figures["pm_aux_n_deg"], closed_form(4e-12), delta=0.2)
        self.assertAlmostEqual(figures["pm_aux_deg"], closed_form(4e-12), delta=0.2)
        self.assertAlmostEqual(figures["ugf_aux_p_mhz"], closed_form(2.5e-12, frequency=True), delta=0.5)
        self.assertAlmostEqual(figures["ugf_aux_n_mhz"], closed_form(4e-12, frequency=True), delta=0.5)

    def test_lower_margin_in_both_orders(self):
        self.assertAlmostEqual(ota_ac.figures(self.folder)["pm_hold_reset_deg"], closed_form(2e-12), delta=0.2)
        swapped = tempfile.mkdtemp(prefix="bhima-test-")
        for name in os.listdir(self.folder):
            if name.startswith("tian_"):
                target = name.replace("phi1", "other").replace("reset", "phi1").replace("other", "reset")
                shutil.copy(os.path.join(self.folder, name), os.path.join(swapped, target))
        figures = ota_ac.figures(swapped)
        self.assertAlmostEqual(figures["pm_hold_reset_deg"], closed_form(2e-12), delta=0.2)
        self.assertAlmostEqual(figures["pm_aux_p_deg"], closed_form(2.5e-12), delta=0.2)
        self.assertEqual(ota_ac.lower(45.0, 50.0), 45.0)
        self.assertEqual(ota_ac.lower(50.0, 45.0), 45.0)
        self.assertEqual(ota_ac.lowest([50.0, 45.0, 48.0]), 45.0)
        self.assertEqual(ota_ac.lowest([45.0, 50.0, 48.0]), 45.0)

    def test_lower_auxiliary_loop_in_both_orders(self):
        # aux_n with 1 pF in phi2 leaves aux_p the lower of the two
        folder = spice.run("two_pole_tian.sp", [("c1n n1n 0 4p", "c1n n1n 0 1p")])
        figures = ota_ac.figures(folder)
        self.assertAlmostEqual(figures["pm_aux_n_deg"], closed_form(1.5e-12), delta=0.2)
        self.assertAlmostEqual(figures["pm_aux_deg"], closed_form(2.5e-12), delta=0.2)

    def test_voltage_injection_alone_misreads_the_loop(self):
        table = waves.read(os.path.join(self.folder, "tian_phi2_v.dat"))
        voltage_only = [-forward / back for forward, back in zip(table["v(oo)"], table["v(load)"])]
        frequency, reason = loopgain.margin(table["frequency"], voltage_only)
        self.assertIsNone(frequency)
        self.assertIn("never falls through 1", reason)

    def test_sign_of_the_loop(self):
        frequencies = [1e3, 1e6, 1e9]
        self.assertIsNone(loopgain.margin(frequencies, [-100, -10, -0.1])[0])
        self.assertIsNotNone(loopgain.margin(frequencies, [100, -10j, -0.1])[0])


class BadTables(unittest.TestCase):
    def test_missing_current_injection(self):
        source = spice.run("two_pole_tian.sp")
        for missing in ("tian_phi1_i.dat", "tian_reset_aux_n_i.dat"):
            with self.subTest(missing=missing):
                folder = tempfile.mkdtemp(prefix="bhima-test-")
                for name in os.listdir(source):
                    if name.startswith("tian_") and name != missing:
                        shutil.copy(os.path.join(source, name), folder)
                with self.assertRaises(waves.MeasureError):
                    ota_ac.figures(folder)

    def test_garbled_table(self):
        for garbled in ("tian_reset_v.dat", "tian_phi1_aux_p_v.dat"):
            with self.subTest(garbled=garbled):
                folder = spice.run("two_pole_tian.sp")
                path = os.path.join(folder, garbled)
                with open(path) as stream:
                    lines = stream.readlines()
                lines[5] = lines[5].replace("e", "q", 1)
                with open(path, "w") as stream:
                    stream.writelines(lines)
                with self.assertRaises(waves.MeasureError):
                    ota_ac.figures(folder)


if __name__ == "__main__":
    unittest.main()
