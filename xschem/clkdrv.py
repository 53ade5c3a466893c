#!/usr/bin/env python3
"""Clock phases, power-down buffers and booster timeout, typed out as xschem/clkdrv.sch."""

from pathlib import Path

from sheet import Sheet

NMOS, PMOS, PMOS_LVT = "nfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt"
LENGTH = 0.15
COLUMN_WIDTH, ROW_HEIGHT, TOP = 700, 160, -800

# notes shared by many gates
TWICE = "hvt, twice the NMOS"
MATCHED = "hvt, matches the NMOS edge"
PARALLEL = "hvt, parallel pull-ups"
SERIES = "hvt, two in series"
SLOW_PMOS = "hvt, long channel sets the delay"
SLOW_NMOS = "long channel sets the delay"

WIRE_LOADS = {"p1": "5f", "p1b": "5f", "p1d": "5f", "p1db": "5f", "p2": "5f", "p2b": "5f", "p2d": "5f",
              "p2db": "5f", "rst": "4f", "rstb": "4f", "pd": "4f", "pdb": "4f", "arm": "3f", "tout": "3f",
              "enable": "4f", "itime": "3f"}


class ColumnSheet(Sheet):
    """Sheet filled one column at a time, each device under the one before."""

    def __init__(self):
        super().__init__("xschem/clkdrv.py")
        self.columns = 0
        self.x = self.y = 0

    def column(self, heading):
        self.x, self.y = COLUMN_WIDTH * self.columns, TOP
        self.columns += 1
        self.heading(heading, self.x - 60, -960)

    def skip(self, distance):
        self.y += distance

    def nmos(self, name, W, L, D, G, S, B, note, model=NMOS):
        self.nfet(name, self.x, self.y, W, L, D, G, S, B, model=model, note=note)
        self.skip(ROW_HEIGHT)

    def pmos(self, name, W, L, D, G, S, B, note, model=PMOS):
        self.pfet(name, self.x, self.y, W, L, D, G, S, B, model=model, note=note)
        self.skip(ROW_HEIGHT)

    def capacitor(self, name, side, top, bottom, note):
        self.mim(name, self.x, self.y, top, bottom, side=side, note=note)
        self.skip(ROW_HEIGHT)

    def inverter(self, name, a, y, pmos_width, nmos_width, pmos_note, nmos_note, length=LENGTH):
        self.pmos(f"M{name}P", pmos_width, length, y, a, "VDD", "VDD", pmos_note)
        self.nmos(f"M{name}N", nmos_width, length, y, a, "VSS", "VSS", nmos_note)

    def nand(self, name, inputs, y, pmos_width, nmos_width, pmos_note, nmos_note):
        for index, a in enumerate(inputs, 1):
            self.pmos(f"M{name}P{index}", pmos_width, LENGTH, y, a, "VDD", "VDD", pmos_note)

        # first input next to the output, the last next to VSS
        drain = y
        for index, a in enumerate(inputs, 1):
            source = "VSS" if index == len(inputs) else f"{name}_stack{index}"
            self.nmos(f"M{name}N{index}", nmos_width, LENGTH, drain, a, source, "VSS", nmos_note)
            drain = source

    def nor(self, name, inputs, y, pmos_width, nmos_width, pmos_note, nmos_note):
        # last input next to VDD, the first next to the output
        source = "VDD"
        for index, a in enumerate(reversed(inputs), 1):
            drain = y if index == len(inputs) else f"{name}_stack{index}"
            self.pmos(f"M{name}P{index}", pmos_width, LENGTH, drain, a, source, "VDD", pmos_note)
            source = drain

        for index, a in enumerate(inputs, 1):
            self.nmos(f"M{name}N{index}", nmos_width, LENGTH, y, a, "VSS", "VSS", nmos_note)


def draw():
    sheet = ColumnSheet()
    sheet.title("Integrator phases, power-down gating and booster timeout", -600, -1100)
    sheet.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "PHI1"), ("in", "PHI2"), ("in", "PD_in"),
                 ("in", "RST_in"), ("in", "READY"), ("inout", "itime"), ("out", "pd"), ("out", "pdb"),
                 ("out", "p1"), ("out", "p1b"), ("out", "p1d"), ("out", "p1db"), ("out", "p2"), ("out", "p2b"),
                 ("out", "p2d"), ("out", "p2db"), ("out", "rst"), ("out", "rstb"), ("out", "arm"), ("out", "tout")],
                -600, -800)

    sheet.column("power-down buffers")
    sheet.inverter("EN", "PD_in", "enable", 2, 1, TWICE, "drives the three gating NANDs")
    sheet.inverter("DIS", "enable", "disable", 0.84, 0.42, TWICE, "minimum width, light load")
    sheet.inverter("PDO", "enable", "pd", 2, 1, TWICE, "pd to the bias and booster gates")
    sheet.inverter("PDBO", "disable", "pdb", 2, 1, TWICE, "pdb to the bias and booster gates")

    sheet.column("phase 1 gate and buffers")
    sheet.nand("G1", ["PHI1", "p2db", "enable"], "phase1_n", 1, 1.26, PARALLEL, "three in series")
    sheet.inverter("I1", "phase1_n", "phase1", 1.68, 0.84, TWICE, "feeds the p1b buffer and the delay")
    sheet.inverter("B1", "phase1_n", "p1", 1.5, 0.64, MATCHED, "S2 NMOS gates, 0.8 ns edges at ss")
    sheet.inverter("B1B", "phase1", "p1b", 2.5, 1, MATCHED, "S2 PMOS gates, 0.6 ns edges at ss")

    sheet.column("phase 1 delay and buffers")
    sheet.inverter("D1A", "phase1", "late1_a", 0.42, 0.42, SLOW_PMOS, SLOW_NMOS, length=1)
    sheet.inverter("D1B", "late1_a", "late1_b", 0.42, 0.42, SLOW_PMOS, SLOW_NMOS, length=1)
    sheet.inverter("D1C", "late1_b", "late1_n", 1.68, 0.84, TWICE, "squares the slow edge")
    sheet.inverter("I1D", "late1_n", "late1", 1.68, 0.84, TWICE, "feeds the p1db buffer")
    sheet.inverter("B1D", "late1_n", "p1d", 1.5, 0.64, MATCHED, "S1 NMOS gates, 0.8 ns edges at ss")
    sheet.inverter("B1DB", "late1", "p1db", 2.5, 1, MATCHED, "S1 PMOS gates, 0.6 ns edges at ss")

    sheet.column("phase 2 gate and buffers")
    sheet.nand("G2", ["PHI2", "p1db", "READY", "enable"], "phase2_n", 1, 1.68, PARALLEL, "four in series")
    sheet.inverter("I2", "phase2_n", "phase2", 1.68, 0.84, TWICE, "feeds the p2b buffer and the delay")
    sheet.inverter("B2", "phase2_n", "p2", 2.5, 1, MATCHED, "S4 NMOS gates, 0.7 ns edges at ss")
    sheet.inverter("B2B", "phase2", "p2b", 3, 1.2, MATCHED, "S4 PMOS gates, 0.7 ns edges at ss")

    sheet.column("phase 2 delay and buffers")
    sheet.inverter("D2A", "phase2", "late2_a", 0.42, 0.42, SLOW_PMOS, SLOW_NMOS, length=1)
    sheet.inverter("D2B", "late2_a", "late2_b", 0.42, 0.42, SLOW_PMOS, SLOW_NMOS, length=1)
    sheet.inverter("D2C", "late2_b", "late2_n", 1.68, 0.84, TWICE, "squares the slow edge")
    sheet.inverter("I2D", "late2_n", "late2", 1.68, 0.84, TWICE, "feeds the p2db buffer")
    sheet.inverter("B2D", "late2_n", "p2d", 2, 0.84, MATCHED, "S3 NMOS gates, 0.8 ns edges at ss")
    sheet.inverter("B2DB", "late2", "p2db", 3, 1.2, MATCHED, "S3 PMOS gates, 0.7 ns edges at ss")

    sheet.column("reset and arm")
    sheet.nand("GR", ["enable", "RST_in"], "reset_n", 0.84, 0.84, PARALLEL, "two in series")
    sheet.inverter("IR", "reset_n", "reset", 1.68, 0.84, TWICE, "feeds the rstb buffer")
    sheet.inverter("BR", "reset_n", "rst", 1.5, 0.64, MATCHED, "reset NMOS gates, slow edges are fine")
    sheet.inverter("BRB", "reset", "rstb", 2.5, 1, MATCHED, "reset PMOS gates, slow edges are fine")
    sheet.nor("GA", ["phase2_n", "RST_in"], "arm_early", 1.68, 0.84, SERIES, "parallel pull-downs")
    sheet.inverter("IA", "arm_early", "arm_n", 1.68, 0.84, TWICE, "drives the timer and tout gates")
    sheet.inverter("BA", "arm_n", "arm", 1.68, 0.84, TWICE, "arm to the booster, rises with p2")

    sheet.column("timeout")
    sheet.pmos("MTD", 2, 1, "itime", "itime", "VDD", "VDD", "itime diode, long channel for matching",
               model=PMOS_LVT)
    sheet.pmos("MTM", 2, 1, "timer_source", "itime", "VDD", "VDD", "copies itime one to one", model=PMOS_LVT)
    sheet.pmos("MTS", 1, 0.35, "ramp", "arm_n", "timer_source", "VDD", "passes the copy while arm is high",
               model=PMOS_LVT)
    sheet.nmos("MTR", 0.84, 0.15, "ramp", "arm_n", "VSS", "VSS", "empties the ramp within 2 ns of arm falling")
    sheet.nmos("MCT", 4, 7, "VSS", "ramp", "VSS", "VSS",
               "NMOS gate capacitor; its threshold and oxide hold the timeout within about 2 ns over the corners, "
               "where a MIM capacitor ran from 11 ns at ff_hot to 17 ns at ss_cold")
    sheet.skip(60)
    sheet.inverter("TD", "ramp", "ramp_n", 0.84, 0.42, "hvt, trip point near VDD/2", "minimum width, light load")
    sheet.nor("GT", ["ramp_n", "arm_n"], "tout", 1.68, 0.84, SERIES, "tout falls with arm")

    sheet.wire_loads([(net, WIRE_LOADS.get(net, "2f")) for net in sheet.nets], -1500, 320, columns=6)
    return sheet


if __name__ == "__main__":
    draw().write(Path(__file__).with_suffix(".sch"))
