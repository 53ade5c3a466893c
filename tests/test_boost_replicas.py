import os
import unittest

from tests.replicas import ROOT, ReplicaChecks, parameters

import booster  # noqa: E402


class ReplicaTest(ReplicaChecks, unittest.TestCase):
    DECK = os.path.join(ROOT, "bench", "boost.sp")
    BLOCK = booster
    INSTANCE = "xdut"

    def device_name(self, name):
        # The deck names its replicas in lower case
        return {key.lower(): key for key in self.devices}.get(name, name)

    def test_capacitor_probe_is_one_unit_of_c2(self):
        probes = [line.split() for line in self.elements if line.split()[0].lower() == "xunit"]
        self.assertEqual(len(probes), 1, "one probe unit in the deck")
        words = probes[0]
        self.assertEqual(words[3].lower(), "sky130_fd_pr__cap_mim_m3_1")
        values = parameters(words[4:])
        self.assertEqual(float(values["w"]), booster.C2_SIDE)
        self.assertEqual(float(values["l"]), booster.C2_SIDE)
        self.assertEqual(float(values["mf"]), 1)
        self.assertEqual(float(values["m"]), 1)

    def test_no_device_of_the_booster_is_probed(self):
        for line in self.control:
            self.assertNotIn("@m.xdut.", line.lower())


if __name__ == "__main__":
    unittest.main()
