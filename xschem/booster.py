#!/usr/bin/env python3
"""Slew booster, typed out as xschem/booster.sch."""

from pathlib import Path

from sheet import Sheet

PORTS = [
    ("inout", "VDD"), ("inout", "VSS"), ("in", "VIN"), ("in", "VCM"), ("inout", "VOUT"),
    ("inout", "ibp"), ("inout", "ibn"), ("in", "pd"), ("in", "pdb"),
    ("in", "p1"), ("in", "p1b"), ("in", "p1d"), ("in", "p1db"),
    ("in", "p2"), ("in", "p2b"), ("in", "p2d"), ("in", "p2db"),
    ("in", "arm"), ("in", "tout"),
]

# W and L in um
SIZES = {
    "bias_p": (16, 1), "bias_n": (4, 1),
    "amplifier_n": (4, 0.5), "amplifier_p": (7, 1),
    "mirror_p": (16, 0.5), "mirror_n": (16, 0.5),
    "replica_p": (8, 0.5), "replica_n": (8, 0.5),
    "cascode_p": (8, 0.5), "cascode_n": (4, 0.5),
    "replica_cascode_p": (4, 0.5), "replica_cascode_n": (2, 0.5),
    "follower_p": (12, 0.5), "follower_n": (8, 0.5),
    "reservoir": (10, 6),
    "switch1_n": (2, 0.15), "switch1_p": (2, 0.35), "switch2_n": (4, 0.15), "switch2_p": (8, 0.35),
    "switch3_n": (8, 0.15), "switch3_p": (16, 0.35),
    "pass_n": (1, 0.15), "pass_p": (1, 0.35), "off_p": (1, 0.15), "off_n": (1, 0.15),
    "logic_n": (0.42, 0.15), "logic_p": (1, 0.15),
    "slow_n": (0.42, 1), "slow_p": (0.84, 1),
    "low_n": (1.68, 0.15), "low_p": (0.42, 1),
    "high_n": (0.42, 0.6), "high_p": (1.68, 0.15),
    "driver_n": (2, 0.15), "driver_p": (4, 0.15),
    "pull_n": (0.42, 0.15), "pull_p": (0.42, 0.35),
}
COUNTS = {"M1": 3, "M2": 2, "M3": 4, "M4": 2}

# cap_mim_m3_1 sides in um
C2_SIDE = 11
KICK_SIDES = {"P": 9, "N": 6}

NMOS_LVT, PMOS_LVT, NMOS_STANDARD, PMOS_HVT = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8_hvt"
COLUMNS, COLUMN_WIDTH, ROW_HEIGHT, TOP = 6, 480, 200, -700

WIRE_LOADS = {"a": "70f", "vb": "60f", "pfollow": "10f", "nfollow": "10f", "gp": "15f", "gn": "15f",
              "pmid": "15f", "nmid": "15f", "pcas": "10f", "ncas": "10f", "en": "10f", "enb": "10f",
              "ctop": "5f", "cbottom": "5f", "ngate": "5f", "close3": "5f", "close3b": "5f"}


class GridSheet(Sheet):
    """Sheet filled row by row, each group of devices starting on a new row under its heading."""

    def __init__(self):
        super().__init__("xschem/booster.py", note_size=0.15)
        self.row, self.column = -1, 0

    def group(self, heading, note=None):
        # one empty row between groups
        self.row += 2 if self.column else 1
        self.column = 0
        y = TOP + self.row * ROW_HEIGHT
        self.heading(heading, -40, y - 110)
        if note:
            self.text(note, -40, y - 75, self.note_size)

    def slot(self):
        if self.column == COLUMNS:
            self.column, self.row = 0, self.row + 1
        self.column += 1
        return (self.column - 1) * COLUMN_WIDTH, TOP + self.row * ROW_HEIGHT

    def nmos(self, name, size, D, G, S, B, note, model=NMOS_LVT):
        W, L = SIZES[size]
        self.nfet(name, *self.slot(), W, L, D, G, S, B, model=model, note=note)

    def pmos(self, name, size, D, G, S, B, note, model=PMOS_LVT):
        W, L = SIZES[size]
        self.pfet(name, *self.slot(), W, L, D, G, S, B, model=model, note=note)

    def capacitor(self, name, side, top, bottom, note):
        self.mim(name, *self.slot(), top, bottom, side=side, note=note)

    def inverter(self, name, a, y, size="logic", note="minimum size"):
        self.nmos(name + "N", size + "_n", y, a, "VSS", "VSS", note, model=NMOS_STANDARD)
        self.pmos(name + "P", size + "_p", y, a, "VDD", "VDD", note, model=PMOS_HVT)

    def nand(self, name, inputs, y, size="logic"):
        # first input next to the output, the last next to VSS
        nodes = [y] + [f"{name.lower()}_stack{index}" for index in range(len(inputs) - 1)] + ["VSS"]
        strength = "minimum size" if size == "logic" else "driver size"
        for index, a in enumerate(inputs):
            self.nmos(f"{name}N{index}", size + "_n", nodes[index], a, nodes[index + 1], "VSS",
                      f"{strength}, series pull-down", model=NMOS_STANDARD)
            self.pmos(f"{name}P{index}", size + "_p", y, a, "VDD", "VDD", f"{strength}, parallel pull-up",
                      model=PMOS_HVT)

    def nor(self, name, inputs, y):
        # first input next to VDD, the last next to the output
        nodes = ["VDD"] + [f"{name.lower()}_stack{index}" for index in range(len(inputs) - 1)] + [y]
        for index, a in enumerate(inputs):
            self.nmos(f"{name}N{index}", "logic_n", y, a, "VSS", "VSS", "minimum size, parallel pull-down",
                      model=NMOS_STANDARD)
            self.pmos(f"{name}P{index}", "logic_p", nodes[index + 1], a, nodes[index], "VDD",
                      "minimum size, series pull-up", model=PMOS_HVT)


def draw():
    sheet = GridSheet()
    sheet.ports(PORTS, -500, -800)

    sheet.group("bias mirrors and power down")
    sheet.pmos("MBP", "bias_p", "ibp", "ibp", "VDD", "VDD", "ibp diode, wide so the feed keeps its headroom")
    sheet.nmos("MBN", "bias_n", "ibn", "ibn", "VSS", "VSS", "ibn diode, long for matching")
    sheet.pmos("MFEED", "bias_p", "ngate", "ibp", "VDD", "VDD", "feeds M2 with 10 uA, one ibp unit")
    sheet.nmos("MPFS", "bias_n", "pfollow", "ibn", "VSS", "VSS", "10 uA for the P follower, one ibn unit")
    sheet.pmos("MNFS", "bias_p", "nfollow", "ibp", "VDD", "VDD", "10 uA for the N follower, one ibp unit")
    sheet.pmos("MPDIBP", "pull_p", "ibp", "pdb", "VDD", "VDD", "minimum size, holds ibp at VDD in power down")
    sheet.nmos("MPDIBN", "pull_n", "ibn", "pd", "VSS", "VSS", "minimum size, holds ibn at VSS in power down",
               model=NMOS_STANDARD)
    sheet.nmos("MPDNG", "pull_n", "ngate", "pd", "VSS", "VSS", "minimum size, turns M1 and M2 off in power down",
               model=NMOS_STANDARD)
    sheet.pmos("MPDGP", "pull_p", "gp", "pdb", "VDD", "VDD", "minimum size, P mirror off in power down")
    sheet.nmos("MPDGN", "pull_n", "gn", "pd", "VSS", "VSS", "minimum size, N mirror off in power down",
               model=NMOS_STANDARD)
    sheet.nmos("MPDLN", "pull_n", "legn", "pd", "VSS", "VSS", "minimum size, no floating logic input in power down",
               model=NMOS_STANDARD)
    sheet.pmos("MPDLP", "pull_p", "legp", "pdb", "VDD", "VDD", "minimum size, no floating logic input in power down")

    sheet.group("charge amplifier",
                "M1 and M2 sit in deep-n-well p-wells and M3 and M4 in n-wells, each body on its own source")
    for index in range(COUNTS["M2"]):
        sheet.nmos(f"M2_{index}", "amplifier_n", "ngate", "ngate", "vb", "vb",
                   f"M2, unit {index + 1} of {COUNTS['M2']}, wide for a vdsat near 80 mV")
    for index in range(COUNTS["M4"]):
        sheet.pmos(f"M4_{index}", "amplifier_p", "VSS", "VSS", "vb", "vb",
                   f"M4, unit {index + 1} of {COUNTS['M4']}, long so vb clears the N mirror at ss_cold")
    for index in range(COUNTS["M1"]):
        sheet.nmos(f"M1_{index}", "amplifier_n", "gp", "ngate", "a", "a",
                   f"M1, unit {index + 1} of {COUNTS['M1']}, 3:2 with M2")
    for index in range(COUNTS["M3"]):
        sheet.pmos(f"M3_{index}", "amplifier_p", "gn", "VSS", "a", "a",
                   f"M3, unit {index + 1} of {COUNTS['M3']}, 4:2 with M4, one unit more than M1 because M3 is near "
                   "triode at tt")

    sheet.group("C2 and its switches", "S3 closes about 1.5 ns after p2d so that the outputs are on before C2 moves a")
    sheet.capacitor("C2", C2_SIDE, "ctop", "cbottom", "C1/8, the unit of C1")
    for name, plate, far, gate, gate_bar, size, note in (
            ("S1", "ctop", "vb", "p1", "p1b", "switch1", "small, little charge injection onto ctop"),
            ("S2", "ctop", "a", "p2", "p2b", "switch2",
             "PMOS twice the NMOS so their channel charges cancel at 0.64 V"),
            ("S4", "cbottom", "VIN", "p1d", "p1db", "switch1", "phi1 sampling has 95 ns"),
            ("S3", "cbottom", "VCM", "close3", "close3b", "switch3", "under 1 kohm at ss_hot, small against 1/gm")):
        sheet.nmos(name + "N", size + "_n", plate, gate, far, "VSS", note)
        sheet.pmos(name + "P", size + "_p", plate, gate_bar, far, "VDD", note)
    sheet.inverter("MDL1", "p2d", "delay1", size="slow", note="long for about 1 ns")
    sheet.inverter("MDL2", "delay1", "delay2", size="slow", note="long for about 1 ns")
    sheet.nand("MCL", ["p2d", "delay2"], "close3b", size="driver")
    sheet.inverter("MCLN", "close3b", "close3", size="driver", note="drives the S3 gates")

    sheet.group("P mirror", "MPX is switched against the kick that the output drains give gp at enable")
    sheet.pmos("MPD", "mirror_p", "gp", "gp", "VDD", "VDD", "input diode, wide for headroom at ss_cold")
    for index in range(8):
        sheet.pmos(f"MPO{index}", "mirror_p", "pmid", "gp", "VDD", "VDD", f"output unit {index + 1} of 8")
    for index in range(8):
        sheet.pmos(f"MPC{index}", "cascode_p", "VOUT", "pcas", "pmid", "VDD",
                   "cascode unit, dense so pmid sits 0.4 V below VDD")
    sheet.pmos("MPX", "mirror_p", "en", "gp", "en", "VDD",
               "one unit: its overlap swings VDD, the outputs' about 8 x 0.4 V")
    sheet.nmos("MPF", "follower_p", "VDD", "gp", "pfollow", "pfollow",
               "follower in its own p-well, pcas sits about 0.5 V below gp")
    sheet.pmos("MPR", "reservoir", "VDD", "pfollow", "VDD", "VDD", "reservoir, about 0.5 pF, inverted at every corner")
    sheet.capacitor("CPK", KICK_SIDES["P"], "pfollow", "enb", "sized to take back the cascode gates' charge at enable")
    sheet.nmos("MPEN", "pass_n", "pfollow", "en", "pcas", "VSS", "small, carries only gate charge")
    sheet.pmos("MPEP", "pass_p", "pfollow", "enb", "pcas", "VDD", "small, carries only gate charge")
    sheet.pmos("MPOFF", "off_p", "pcas", "en", "VDD", "VDD", "high Vt, leaks little into pcas while enabled",
               model=PMOS_HVT)

    sheet.group("N mirror", "MNX is switched against the kick that the output drains give gn at enable")
    sheet.nmos("MND", "mirror_n", "gn", "gn", "VSS", "VSS", "input diode, wide for headroom at ss_cold")
    for index in range(8):
        sheet.nmos(f"MNO{index}", "mirror_n", "nmid", "gn", "VSS", "VSS", f"output unit {index + 1} of 8")
    for index in range(8):
        sheet.nmos(f"MNC{index}", "cascode_n", "VOUT", "ncas", "nmid", "VSS",
                   "standard-Vt cascode unit so nmid sits near 0.3 V", model=NMOS_STANDARD)
    sheet.nmos("MNX", "mirror_n", "enb", "gn", "enb", "VSS",
               "one unit: its overlap swings VDD, the outputs' about 8 x 0.3 V")
    sheet.pmos("MNF", "follower_n", "VSS", "gn", "nfollow", "nfollow",
               "follower in its own n-well, ncas sits about 0.5 V above gn")
    sheet.nmos("MNR", "reservoir", "VSS", "nfollow", "VSS", "VSS", "reservoir, about 0.5 pF, inverted at every corner")
    sheet.capacitor("CNK", KICK_SIDES["N"], "nfollow", "en", "sized to return the cascode gates' charge at enable")
    sheet.nmos("MNEN", "pass_n", "nfollow", "en", "ncas", "VSS", "small, carries only gate charge")
    sheet.pmos("MNEP", "pass_p", "nfollow", "enb", "ncas", "VDD", "small, carries only gate charge")
    sheet.nmos("MNOFF", "off_n", "ncas", "enb", "VSS", "VSS", "small, holds ncas at VSS while disabled",
               model=NMOS_STANDARD)

    sheet.group("DONE detector legs", "legn rises when the N mirror starves, legp falls when the P mirror starves")
    sheet.pmos("MDA", "replica_p", "repa", "gp", "VDD", "VDD", "half a P unit, about 7 uA a leg")
    sheet.pmos("MDAC", "replica_cascode_p", "legn", "pfollow", "repa", "VDD",
               "keeps the replica at the outputs' drain voltage")
    for index in range(2):
        sheet.nmos(f"MDB{index}", "replica_n", "repb", "gn", "VSS", "VSS",
                   f"half an N unit, {index + 1} of 2 against MDA")
        sheet.nmos(f"MDBC{index}", "replica_cascode_n", "legn", "nfollow", "repb", "VSS",
                   "keeps the replica at the outputs' drain voltage", model=NMOS_STANDARD)
    for index in range(2):
        sheet.pmos(f"MDC{index}", "replica_p", "repc", "gp", "VDD", "VDD",
                   f"half a P unit, {index + 1} of 2 against MDD")
        sheet.pmos(f"MDCC{index}", "replica_cascode_p", "legp", "pfollow", "repc", "VDD",
                   "keeps the replica at the outputs' drain voltage")
    sheet.nmos("MDD", "replica_n", "repd", "gn", "VSS", "VSS", "half an N unit, about 7 uA a leg")
    sheet.nmos("MDDC", "replica_cascode_n", "legp", "nfollow", "repd", "VSS",
               "keeps the replica at the outputs' drain voltage", model=NMOS_STANDARD)

    sheet.group("DONE logic", "en = arm and not tout and not done, latches cleared while arm is low")
    sheet.inverter("MARM", "arm", "armb")
    sheet.inverter("MTOUT", "tout", "toutb")
    sheet.inverter("MNOK", "legn", "nok", size="low", note="threshold near VDD/3")
    sheet.inverter("MPST", "legp", "pstarve", size="high", note="threshold near 2VDD/3")
    sheet.inverter("MPOK", "pstarve", "pok")
    sheet.nand("MSTV", ["nok", "pok"], "starved")
    sheet.nor("MSEEN", ["armb", "seenb"], "seen")
    sheet.nor("MSEENB", ["starved", "seen"], "seenb")
    sheet.nor("MSETD", ["seenb", "starved"], "setdone")
    sheet.nor("MDONE", ["armb", "doneb"], "done")
    sheet.nor("MDONEB", ["setdone", "done"], "doneb")
    sheet.nand("MGATE", ["arm", "toutb", "doneb"], "enable")
    sheet.inverter("MEN", "enable", "en", size="driver", note="drives the gates of both mirrors' switches")
    sheet.inverter("MENB", "en", "enb", size="driver", note="drives the gates of both mirrors' switches")

    ports = [net for _, net in PORTS]
    loads = [(net, WIRE_LOADS.get(net, "1f" if "stack" in net else "2f")) for net in sheet.nets if net not in ports]
    sheet.wire_loads(loads, 0, TOP + (sheet.row + 3) * ROW_HEIGHT, columns=12,
                     note="a and vb carry the deep-n-well p-well and n-well junctions of M1 to M4")
    return sheet


if __name__ == "__main__":
    draw().write(Path(__file__).with_suffix(".sch"))
