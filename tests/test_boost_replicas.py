import os
import unittest

from tests.replicas import ROOT, ReplicaChecks

import booster  # noqa: E402


class ReplicaTest(ReplicaChecks, unittest.TestCase):
    DECK = os.path.join(ROOT, "bench", "boost.sp")
    BLOCK = booster
    INSTANCE = "xdut"

    def device_name(self, name):
        # The deck names its replicas in lower case
        return {key.lower(): key for key in self.devices}.get(name, name)

    def test_no_device_of_the_booster_is_probed(self):
        for line in self.control:
            self.assertNotIn("@m.xdut.", line.lower())


if __name__ == "__main__":
    unittest.main()
