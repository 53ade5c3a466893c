import os
import unittest

from tests.replicas import ROOT, ReplicaChecks

import ota  # noqa: E402

# Gates of devices that are off in normal operation and so have no saturation margin
IDLE_GATES = {"pd", "pdb", "vclampp", "vclampn"}

# Suffix variables of the margin loops and the model that each one reads
LOOP_MODELS = {"nvds": "nfet_01v8_lvt", "pvds": "pfet_01v8_lvt", "svds": "pfet_01v8"}


class ReplicaTest(ReplicaChecks, unittest.TestCase):
    DECK = os.path.join(ROOT, "bench", "ota_dc.sp")
    BLOCK = ota
    INSTANCE = "xota"

    def device_name(self, name):
        return "M" + name

    def test_every_working_amplifier_device_has_a_replica(self):
        expected = {name for name, device in self.devices.items()
                    if name.startswith(("Maux_p_", "Maux_n_")) and device[5] not in IDLE_GATES}
        self.assertEqual(set(self.replicas), expected)

    def test_every_replica_is_in_its_margin_loop(self):
        looped = {}
        for index, line in enumerate(self.control):
            if not line.startswith("foreach device "):
                continue
            body = self.control[index + 1]
            suffix = next(variable for variable in LOOP_MODELS if f"$device${variable}" in body)
            total = self.control[index + 2].split()[-1]
            for device in line.split()[2:]:
                self.assertNotIn(device, looped, f"{device} is in two margin loops")
                looped[device] = (LOOP_MODELS[suffix], total)
        for name in self.replicas:
            with self.subTest(device=name):
                device = name[1:]
                self.assertIn(device, looped)
                model, total = looped[device]
                self.assertEqual(model, self.devices[name][0])
                self.assertEqual(total, device[:len("aux_p")] + "_sat")


if __name__ == "__main__":
    unittest.main()
