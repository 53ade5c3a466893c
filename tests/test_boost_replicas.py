import os
import sys
import unittest
from unittest import mock

from tests.test_ota_dc_replicas import deck_lines, parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "boost.sp")

sys.path.insert(0, os.path.join(ROOT, "xschem"))

import booster  # noqa: E402
import sheet  # noqa: E402


def sheet_devices():
    """Ports in order, and each transistor of the booster sheet as (model, W, L, nf, D, G, S, B)."""
    devices, ports = {}, []
    draw_device, draw_ports = sheet.Sheet.mos, sheet.Sheet.ports

    def record_device(self, kind, name, x, y, W, L, nf, model, nets, note):
        devices[name.lower()] = (model, float(W), float(L), int(nf), nets["D"], nets["G"], nets["S"], nets["B"])
        draw_device(self, kind, name, x, y, W, L, nf, model, nets, note)

    def record_ports(self, entries, x, y):
        ports.extend(net for _, net in entries)
        draw_ports(self, entries, x, y)

    with mock.patch.object(sheet.Sheet, "mos", record_device), mock.patch.object(sheet.Sheet, "ports", record_ports):
        booster.draw()
    return ports, devices


class ReplicaTest(unittest.TestCase):
    def setUp(self):
        self.ports, self.devices = sheet_devices()
        elements, self.control = deck_lines(DECK)
        self.replicas, self.copies, self.booster = {}, {}, None
        for line in elements:
            words = line.split()
            name = words[0].lower()
            if name.startswith("xreplica_"):
                self.replicas[name[len("xreplica_"):]] = words
            elif name.startswith("ecopy_"):
                self.copies[words[1].lower()] = words[3].lower()
            elif name == "xdut":
                self.booster = [word.lower() for word in words[1:len(self.ports) + 1]]

    def source(self, net):
        """The deck's node that holds the booster's net, as a copy's control input must read it."""
        if net in self.ports:
            return self.booster[self.ports.index(net)]
        return f"xdut.{net}".lower()

    def test_no_device_of_the_booster_is_probed(self):
        for line in self.control:
            self.assertNotIn("@m.xdut.", line.lower())

    def test_replica_sizes_are_the_sheets(self):
        self.assertTrue(self.replicas, "no replicas in the deck")
        for name, words in self.replicas.items():
            with self.subTest(device=name):
                model, width, length, fingers = self.devices[name][:4]
                values = parameters(words[6:])
                self.assertEqual(words[5].lower(), f"sky130_fd_pr__{model}")
                self.assertEqual(float(values["w"]), width)
                self.assertEqual(float(values["l"]), length)
                self.assertEqual(int(values.get("nf", 1)), fingers)
                for key in ("ad", "as", "pd", "ps"):
                    self.assertIn(key, values)

    def test_replica_terminals_copy_the_boosters_nets(self):
        self.assertIsNotNone(self.booster, "no xdut line in the deck")
        for name, words in self.replicas.items():
            for terminal, net, node in zip("DGSB", self.devices[name][4:], words[1:5]):
                with self.subTest(device=name, terminal=terminal):
                    node = node.lower()
                    if net == "VSS":
                        self.assertEqual(self.source(net), "0")
                        self.assertEqual(node, "0")
                    else:
                        self.assertEqual(node, f"copy_{net}".lower())
                        self.assertEqual(self.copies.get(node), self.source(net))


if __name__ == "__main__":
    unittest.main()
