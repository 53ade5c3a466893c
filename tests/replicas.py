"""Probe replicas of a bench: each must be a copy of its device on the sheet, wired to copies of that device's nets."""

import os
import sys
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "xschem"))

import sheet  # noqa: E402


def sheet_devices(block):
    """Ports in order, and each transistor of a block's sheet by name as (model, W, L, nf, D, G, S, B)."""
    devices, ports = {}, []
    draw_device, draw_ports = sheet.Sheet.mos, sheet.Sheet.ports

    def record_device(self, kind, name, x, y, W, L, nf, model, nets, note):
        devices[name] = (model, float(W), float(L), int(nf), nets["D"], nets["G"], nets["S"], nets["B"])
        draw_device(self, kind, name, x, y, W, L, nf, model, nets, note)

    def record_ports(self, entries, x, y):
        ports.extend(net for _, net in entries)
        draw_ports(self, entries, x, y)

    with mock.patch.object(sheet.Sheet, "mos", record_device), mock.patch.object(sheet.Sheet, "ports", record_ports):
        block.draw()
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


class ReplicaChecks:
    """Mixed into a TestCase that sets DECK, BLOCK (the sheet's module), INSTANCE (the block's instance in the
    deck) and device_name (the sheet's name of a replica)."""

    def setUp(self):
        self.ports, self.devices = sheet_devices(self.BLOCK)
        self.elements, self.control = deck_lines(self.DECK)
        self.replicas, self.copies, self.instance = {}, {}, None
        for line in self.elements:
            words = line.split()
            name = words[0].lower()
            if name.startswith("xreplica_"):
                self.replicas[self.device_name(name[len("xreplica_"):])] = words
            elif name.startswith("ecopy_"):
                self.copies[words[1].lower()] = words[3].lower()
            elif name == self.INSTANCE:
                self.instance = [word.lower() for word in words[1:len(self.ports) + 1]]

    def source(self, net):
        """The deck's node that holds the block's net, as a copy's control input must read it."""
        if net in self.ports:
            return self.instance[self.ports.index(net)]
        return f"{self.INSTANCE}.{net}".lower()

    def test_replica_sizes_are_the_sheets(self):
        self.assertTrue(self.replicas, "no replicas in the deck")
        for name, words in self.replicas.items():
            with self.subTest(device=name):
                self.assertIn(name, self.devices)
                model, width, length, fingers = self.devices[name][:4]
                values = parameters(words[6:])
                self.assertEqual(words[5].lower(), f"sky130_fd_pr__{model}")
                self.assertEqual(float(values["w"]), width)
                self.assertEqual(float(values["l"]), length)
                self.assertEqual(int(values.get("nf", 1)), fingers)
                for key in ("ad", "as", "pd", "ps"):
                    self.assertIn(key, values)

    def test_replica_terminals_copy_the_blocks_nets(self):
        self.assertIsNotNone(self.instance, f"no {self.INSTANCE} line in the deck")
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
