import os
import sys
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "ota_dc.sp")

sys.path.insert(0, os.path.join(ROOT, "xschem"))

import ota  # noqa: E402
import sheet  # noqa: E402

# Gates of devices that are off in normal operation and so have no saturation margin
IDLE_GATES = {"pd", "pdb", "vclampp", "vclampn"}

# Suffix variables of the margin loops and the model that each one reads
LOOP_MODELS = {"nvds": "nfet_01v8_lvt", "pvds": "pfet_01v8_lvt", "svds": "pfet_01v8"}


def sheet_devices():
    """Ports in order, and each transistor of the OTA sheet as (model, W, L, nf, D, G, S, B)."""
    devices, ports = {}, []
    draw_device, draw_ports = sheet.Sheet.mos, sheet.Sheet.ports

    def record_device(self, kind, name, x, y, W, L, nf, model, nets, note):
        devices[name] = (model, float(W), float(L), int(nf), nets["D"], nets["G"], nets["S"], nets["B"])
        draw_device(self, kind, name, x, y, W, L, nf, model, nets, note)

    def record_ports(self, entries, x, y):
        ports.extend(net for _, net in entries)
        draw_ports(self, entries, x, y)

    with mock.patch.object(sheet.Sheet, "mos", record_device), mock.patch.object(sheet.Sheet, "ports", record_ports):
        ota.draw()
    return ports, devices


def deck_lines(path):
    """Element lines with their continuations joined, and the control block's lines."""
    with open(path) as stream:
        lines = stream.read().splitlines()[1:]
    elements, control, inside = [], [], False
    for line in lines:
        words = line.strip()
        if words.lower().startswith(".control"):
            inside = True
        elif words.lower().startswith(".endc"):
            inside = False
        elif inside:
            control.append(words)
        elif words.startswith("+") and elements:
            elements[-1] += " " + words[1:]
        elif words and not words.startswith("*"):
            elements.append(words)
    return elements, control


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


class ReplicaTest(unittest.TestCase):
    def setUp(self):
        self.ports, self.devices = sheet_devices()
        elements, self.control = deck_lines(DECK)
        self.replicas, self.copies, self.ota = {}, {}, None
        for line in elements:
            words = line.split()
            name = words[0].lower()
            if name.startswith("xreplica_"):
                self.replicas["M" + name[len("xreplica_"):]] = words
            elif name.startswith("ecopy_"):
                self.copies[words[1].lower()] = words[3].lower()
            elif name == "xota":
                self.ota = [word.lower() for word in words[1:len(self.ports) + 1]]

    def source(self, net):
        """The deck's node that holds the OTA's net, as a copy's control input must read it."""
        if net in self.ports:
            return self.ota[self.ports.index(net)]
        return f"xota.{net}".lower()

    def test_every_working_amplifier_device_has_a_replica(self):
        expected = {name for name, device in self.devices.items()
                    if name.startswith(("Maux_p_", "Maux_n_")) and device[5] not in IDLE_GATES}
        self.assertEqual(set(self.replicas), expected)

    def test_replica_sizes_are_the_sheets(self):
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

    def test_replica_terminals_copy_the_otas_nets(self):
        self.assertIsNotNone(self.ota, "no xota line in the deck")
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
