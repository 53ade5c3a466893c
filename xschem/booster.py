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
    "bias_p": (16, 1), "bias_n": (4, 1), "feed": (8, 1), "window_source": (8, 1),
    "amplifier_n": (4, 0.5), "amplifier_p": (8, 0.35),
    "mirror_p": (4, 0.5), "mirror_n": (5, 0.25), "mirror_input_p": (4.3, 0.5), "mirror_input_n": (5.25, 0.25),
    "cascode_p": (6, 0.5), "cascode_n": (4, 0.35), "input_cascode_p": (7, 0.5),
    "level_p": (2.2, 0.5), "level_n": (2.625, 0.25), "level_cascode_p": (2, 0.5), "level_cascode_n": (16, 0.35),
    "input_switch_p": (2, 0.15), "input_switch_n": (2, 0.15),
    "level_source": (4.4, 1), "level_sink": (1.1, 1), "gate_sink": (0.42, 1.05),
    "leg_source": (6.4, 1), "leg_sink": (1.6, 1), "follower_n": (1, 0.15), "follower_p": (1, 0.35),
    "sense_low_n": (1, 0.15), "sense_low_p": (0.42, 0.35), "sense_high_n": (0.42, 0.35), "sense_high_p": (1.68, 0.15),
    "reservoir": (10, 6), "decoupling": (5, 4),
    "switch1_n": (2, 0.15), "switch1_p": (2, 0.35), "switch2_n": (4, 0.15), "switch2_p": (9, 0.35),
    "switch3_n": (8, 0.15), "switch3_p": (16, 0.35),
    "output_switch_p": (16, 0.15), "output_switch_n": (16, 0.15), "leg_switch_p": (4, 0.15), "leg_switch_n": (2, 0.15),
    "steer_out_p": (16, 0.15), "steer_dump_p": (8, 0.15), "steer_out_n": (8, 0.15), "steer_dump_n": (4, 0.15),
    "logic_n": (0.42, 0.15), "logic_p": (1, 0.15),
    "slow_n": (0.42, 1), "slow_p": (0.84, 1),
    "low_n": (1.68, 0.15), "low_p": (0.42, 1),
    "high_n": (0.42, 0.6), "high_p": (1.68, 0.15),
    "driver_n": (2, 0.15), "driver_p": (4, 0.15),
    "pull_n": (0.42, 0.15), "pull_p": (0.42, 0.35),
}
COUNTS = {"M1": 2, "M2": 2, "M3": 2, "M4": 2, "gate_level": 3}

# cap_mim_m3_1 sides in um
C2_SIDE = 11
WINDOW_SIDE = 3

NMOS_LVT, PMOS_LVT, NMOS_STANDARD, PMOS_STANDARD, PMOS_HVT = (
    "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
COLUMNS, COLUMN_WIDTH, ROW_HEIGHT, TOP = 6, 480, 200, -700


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
    sheet.pmos("MBP", "bias_p", "ibp", "ibp", "VDD", "VDD", "ibp diode, 10 uA")
    sheet.nmos("MBN", "bias_n", "ibn", "ibn", "VSS", "VSS", "ibn diode, 10 uA, long for matching")
    sheet.pmos("MFEED", "feed", "ngate", "ibp", "VDD", "VDD", "feeds M2 with half an ibp unit, 5 uA")
    sheet.nmos("MPLS", "level_sink", "plevel", "ibn", "VSS", "VSS", "2.75 uA for the P cascode level, half an input unit's idle current")
    sheet.pmos("MNLS", "level_source", "nlevel", "ibp", "VDD", "VDD", "2.75 uA for the N cascode level, half an input unit's idle current")
    sheet.pmos("MPDIBP", "pull_p", "ibp", "pdb", "VDD", "VDD", "minimum size, holds ibp at VDD in power down")
    sheet.nmos("MPDIBN", "pull_n", "ibn", "pd", "VSS", "VSS", "minimum size, holds ibn at VSS in power down",
               model=NMOS_STANDARD)
    sheet.nmos("MPDNG", "pull_n", "ngate", "pd", "VSS", "VSS", "minimum size, turns M1 and M2 off in power down",
               model=NMOS_STANDARD)
    sheet.pmos("MPDGP", "pull_p", "gp", "pdb", "VDD", "VDD", "minimum size, P mirror off in power down")
    sheet.nmos("MPDGN", "pull_n", "gn", "pd", "VSS", "VSS", "minimum size, N mirror off in power down",
               model=NMOS_STANDARD)

    sheet.group("charge amplifier",
                "M1 and M2 sit in deep-n-well p-wells and M3, M4 and MVP in n-wells, each body on its own source")
    for index in range(COUNTS["M2"]):
        sheet.nmos(f"M2_{index}", "amplifier_n", "ngate", "ngate", "vb", "vb",
                   f"M2, unit {index + 1} of {COUNTS['M2']}")
    for index in range(COUNTS["M4"]):
        sheet.pmos(f"M4_{index}", "amplifier_p", "nreplica", "vp", "vb", "vb",
                   f"M4, unit {index + 1} of {COUNTS['M4']}")
    for index in range(COUNTS["M1"]):
        sheet.nmos(f"M1_{index}", "amplifier_n", "gp", "ngate", "a", "a",
                   f"M1, unit {index + 1} of {COUNTS['M1']}, 1:1 with M2 for 5 uA")
    for index in range(COUNTS["M3"]):
        sheet.pmos(f"M3_{index}", "amplifier_p", "gn", "vp", "a", "a",
                   f"M3, unit {index + 1} of {COUNTS['M3']}, 1:1 with M4 for 5 uA")
    sheet.nmos("MNREP", "mirror_input_n", "nreplica", "nreplica", "VSS", "VSS",
               "an N mirror input unit, so M4's drain sits where M3's does")
    for index in range(COUNTS["gate_level"]):
        sheet.pmos(f"MVP{index}", "amplifier_p", "vp", "vp", "ibn", "ibn",
                   f"unit {index + 1} of {COUNTS['gate_level']}, at a seventh of M4's density so vb sits "
                   "about 0.15 V above ibn")
    sheet.nmos("MVPS", "gate_sink", "vp", "ibn", "VSS", "VSS", "takes 1 uA of ibn through MVP")
    sheet.nmos("MCNG", "decoupling", "VSS", "ngate", "VSS", "VSS",
               "about 0.15 pF, holds ngate while a moves through M1's gate-source capacitance")
    sheet.nmos("MCVB", "decoupling", "VSS", "vb", "VSS", "VSS", "about 0.15 pF, holds vb")
    sheet.pmos("MCVP", "decoupling", "VDD", "vp", "VDD", "VDD", "about 0.15 pF, holds vp, a soft node at 1 uA")

    sheet.group("C2 and its switches", "S3 closes with p2d, about 1 ns after the outputs are enabled at arm")
    sheet.capacitor("C2", C2_SIDE, "ctop", "cbottom", "C1/8, the unit of C1")
    for name, plate, far, gate, gate_bar, size, note in (
            ("S1", "ctop", "vb", "p1", "p1b", "switch1", "small, little charge injection onto ctop"),
            ("S2", "ctop", "a", "p2", "p2b", "switch2",
             "PMOS 2.25 times the NMOS width; the outputs multiply the kick on a by 8"),
            ("S4", "cbottom", "VIN", "p1d", "p1db", "switch1", "phi1 sampling has 95 ns"),
            ("S3", "cbottom", "VCM", "close3", "close3b", "switch3", "under 1 kohm at ss_hot")):
        sheet.nmos(name + "N", size + "_n", plate, gate, far, "VSS", note)
        sheet.pmos(name + "P", size + "_p", plate, gate_bar, far, "VDD", note)
    sheet.inverter("MCL", "p2d", "close3b", size="driver", note="drives the S3 gates")
    sheet.inverter("MDL1", "p2d", "delay1", size="slow", note="long for about 0.7 ns")
    sheet.inverter("MDL2", "delay1", "delay2", size="slow", note="long for about 0.7 ns")
    sheet.nand("MHOLD", ["p2d", "delay2"], "hold")
    sheet.inverter("MCLN", "close3b", "close3", size="driver", note="drives the S3 gates")

    sheet.group("P mirror",
                "input and outputs are cascoded from plevel, which leaves the input unit about 0.28 V of drain voltage at "
                "ff_hot, so the input takes eight times its idle current at every corner; the mirror conducts while the "
                "macro is powered, and two switches at the cascode drains steer it to VOUT or VCM")
    sheet.pmos("MPD", "mirror_input_p", "pdiode", "gp", "VDD", "VDD",
               "input unit, 7% wider than an output unit, so the steps stay under C1 times the step at ss, where C2 "
               "is about 13% large, and the zero-input charge is centred over the corners")
    sheet.pmos("MPSI", "input_switch_p", "pdiode_source", "VSS", "pdiode", "VDD",
               "always on, an eighth of MPS so the input sees the outputs' switch drop", model=PMOS_STANDARD)
    sheet.pmos("MPCI", "input_cascode_p", "gp", "plevel", "pdiode_source", "VDD",
               "wide and short, so it carries eight times the idle current within plevel; it sits near triode at idle")
    for index in range(8):
        sheet.pmos(f"MPO{index}", "mirror_p", "pmid", "gp", "VDD", "VDD", f"output unit {index + 1} of 8")
    sheet.pmos("MPS", "output_switch_p", "psource", "pd", "pmid", "VDD",
               "standard Vt, off in power down, so the stack leaks little at ff_hot; its drop sits inside the cascode",
               model=PMOS_STANDARD)
    for index in range(8):
        sheet.pmos(f"MPC{index}", "cascode_p", "pdrain", "plevel", "psource", "VDD", f"output cascode {index + 1} of 8, as short as MPCI")
    sheet.pmos("MPOUT", "steer_out_p", "VOUT", "enb", "pdrain", "VDD",
               "steers the outputs to VOUT; standard Vt at the shortest length, whose channel holds about a third of "
               "a low-Vt switch's charge and which holds pdrain near 1 V while VOUT is low", model=PMOS_STANDARD)
    sheet.pmos("MPDUMP", "steer_dump_p", "VCM", "en", "pdrain", "VDD",
               "steers the outputs to VCM; half of MPOUT, so pdrain idles a little above its level in a boost at "
               "mid-range", model=PMOS_STANDARD)
    sheet.pmos("MPLA", "level_p", "pstack", "pstack", "VDD", "VDD", "half an input unit at its idle density")
    sheet.pmos("MPLB", "level_cascode_p", "plevel", "plevel", "pstack", "VDD",
               "about twice MPCI's density, so the input unit keeps its drain voltage while the input current rises")
    sheet.pmos("MPR", "reservoir", "VDD", "plevel", "VDD", "VDD",
               "about 0.5 pF, holds plevel while the cascode sources move at enable")

    sheet.group("N mirror",
                "input and outputs are cascoded from nlevel, so their drains sit about 0.15 V below gn at every corner; "
                "the mirror conducts while the macro is powered, and two switches at the cascode drains steer it to VOUT or VCM")
    sheet.nmos("MND", "mirror_input_n", "ndiode", "gn", "VSS", "VSS",
               "input unit, a twentieth wider than an output unit, which centres the zero-input charge over the corners")
    sheet.nmos("MNSI", "input_switch_n", "ndiode_source", "VDD", "ndiode", "VSS",
               "always on, an eighth of MNS so the input sees the outputs' switch drop", model=NMOS_STANDARD)
    sheet.nmos("MNCI", "cascode_n", "gn", "nlevel", "ndiode_source", "VSS", "input cascode, as an output cascode",
               model=NMOS_STANDARD)
    for index in range(8):
        sheet.nmos(f"MNO{index}", "mirror_n", "nmid", "gn", "VSS", "VSS", f"output unit {index + 1} of 8")
    sheet.nmos("MNS", "output_switch_n", "nsource", "pdb", "nmid", "VSS",
               "standard Vt, off in power down, its drop sits inside the cascode", model=NMOS_STANDARD)
    for index in range(8):
        sheet.nmos(f"MNC{index}", "cascode_n", "ndrain", "nlevel", "nsource", "VSS",
                   f"standard-Vt output cascode {index + 1} of 8", model=NMOS_STANDARD)
    sheet.nmos("MNOUT", "steer_out_n", "VOUT", "en", "ndrain", "VSS",
               "steers the outputs to VOUT; half of MPOUT for the NMOS mobility, standard Vt for the power-down stack",
               model=NMOS_STANDARD)
    sheet.nmos("MNDUMP", "steer_dump_n", "VCM", "enb", "ndrain", "VSS",
               "steers the outputs to VCM, so their drains stay near VOUT; half of MNOUT, it carries the idle current and the tail",
               model=NMOS_STANDARD)
    sheet.nmos("MNLA", "level_n", "nstack", "nstack", "VSS", "VSS", "half an input unit at its idle density")
    sheet.nmos("MNLB", "level_cascode_n", "nlevel", "nlevel", "nstack", "VSS",
               "a cascode at an eighth of its idle density, so the input cascode keeps about 0.15 V",
               model=NMOS_STANDARD)
    sheet.nmos("MNR", "reservoir", "VSS", "nlevel", "VSS", "VSS",
               "about 0.5 pF, holds nlevel while the cascode sources move at enable")

    sheet.group("DONE detector legs",
                "each leg sets two P replica units against two N replica units and 4 uA of its own, so it trips when "
                "one mirror carries 2 uA more than the other; the replica cascodes share the output cascodes' gates")
    for leg, gate, own in (("legp", "NOR", ("nmos", "MLEGP", "leg_sink", "ibn", "VSS", "4 uA from ibn, the trip offset")),
                           ("legn", "NAND", ("pmos", "MLEGN", "leg_source", "ibp", "VDD", "4 uA from ibp, the trip offset"))):
        for index in range(2):
            sheet.pmos(f"MDP_{leg}{index}", "mirror_p", f"{leg}_pmid", "gp", "VDD", "VDD",
                       f"P replica unit {index + 1} of 2")
        sheet.pmos(f"MPS_{leg}", "leg_switch_p", f"{leg}_psource", "enb", f"{leg}_pmid", "VDD",
                   "on with the outputs", model=PMOS_STANDARD)
        for index in range(2):
            sheet.pmos(f"MDPC_{leg}{index}", "cascode_p", leg, "plevel", f"{leg}_psource", "VDD", "as an output cascode")
        for index in range(2):
            sheet.nmos(f"MDN_{leg}{index}", "mirror_n", f"{leg}_nmid", "gn", "VSS", "VSS",
                       f"N replica unit {index + 1} of 2")
        sheet.nmos(f"MNS_{leg}", "leg_switch_n", f"{leg}_nsource", "en", f"{leg}_nmid", "VSS", "on with the outputs",
                   model=NMOS_STANDARD)
        for index in range(2):
            sheet.nmos(f"MDNC_{leg}{index}", "cascode_n", leg, "nlevel", f"{leg}_nsource", "VSS", "as an output cascode",
                       model=NMOS_STANDARD)
        kind, name, size, bias, rail, note = own
        if kind == "nmos":
            sheet.nmos(f"MOS_{leg}", "leg_switch_n", leg, "en", f"{leg}_own", "VSS", "on with the outputs",
                       model=NMOS_STANDARD)
            sheet.nmos(name, size, f"{leg}_own", bias, rail, rail, note)
        else:
            sheet.pmos(f"MOS_{leg}", "leg_switch_p", leg, "enb", f"{leg}_own", "VDD", "on with the outputs",
                       model=PMOS_STANDARD)
            sheet.pmos(name, size, f"{leg}_own", bias, rail, rail, note)

        # The gate and the two followers hold the leg near the gate's threshold while the outputs are enabled, so
        # the replicas stay saturated and only the gate's output swings (Traff's current comparator). While the
        # outputs are off, the gate holds the leg near the rail on its quiet side, so nothing draws current and the
        # leg starts quiet.
        drive = f"{leg}_drive"
        if gate == "NAND":
            sheet.nand(f"MS_{leg}", [leg, "en"], drive)
        else:
            sheet.nor(f"MS_{leg}", [leg, "enb"], drive)
        sheet.nmos(f"MFN_{leg}", "follower_n", "VDD", drive, leg, "VSS", "sources the leg current while it pulls down")
        sheet.pmos(f"MFP_{leg}", "follower_p", "VSS", drive, leg, "VDD", "sinks the leg current while it pulls up")

    sheet.group("no-starvation window", "a ramp from ibp that starts when S3 closes and is held empty otherwise")
    sheet.pmos("MWS", "window_source", "window_feed", "ibp", "VDD", "VDD", "half an ibp unit, 5 uA")
    sheet.pmos("MWP", "logic_p", "window", "close3b", "window_feed", "VDD", "passes the ramp current after S3 closes",
               model=PMOS_HVT)
    sheet.nmos("MWR", "logic_n", "window", "close3b", "VSS", "VSS", "empties the ramp until S3 closes",
               model=NMOS_STANDARD)
    sheet.capacitor("CW", WINDOW_SIDE, "window", "VSS", "sets the window with the 5 uA ramp current")
    sheet.inverter("MWAIT", "window", "waiting")

    sheet.group("DONE logic", "en = arm and not tout and not done; seen is held clear until the legs have settled after enable, "
                "done while arm is low; settled must hold for about 1.4 ns before it counts")
    sheet.inverter("MARM", "arm", "armb")
    sheet.inverter("MTOUT", "tout", "toutb")
    sheet.inverter("MNQUIET", "legn_drive", "nquiet")
    sheet.inverter("MNBOOST", "nquiet", "nboost")
    sheet.inverter("MPBOOST", "legp_drive", "pboost")
    sheet.nor("MSEEN", ["hold", "seenb"], "seen")
    sheet.nor("MSEENB", ["nboost", "pboost", "seen"], "seenb")
    sheet.nor("MSETTLED", ["seenb", "nboost", "pboost"], "settled")
    sheet.nor("MQUIET", ["seen", "waiting"], "quiet")
    sheet.inverter("MUNSETTLED", "settled", "unsettled")
    sheet.inverter("MSTEADY1", "settled", "steady1", size="slow", note="long for about 0.7 ns")
    sheet.inverter("MSTEADY2", "steady1", "steady2", size="slow", note="long for about 0.7 ns")
    sheet.inverter("MSTEADY3", "steady2", "steady3")
    sheet.nor("MSTEADY", ["steady3", "unsettled"], "steady")
    sheet.nor("MDONEB", ["steady", "quiet", "done"], "doneb")
    sheet.nor("MDONE", ["armb", "doneb"], "done")
    sheet.nand("MGATE", ["arm", "toutb", "doneb"], "enable")
    sheet.inverter("MEN", "enable", "en", size="driver", note="drives the gates of both mirrors' switches")
    sheet.inverter("MENB", "en", "enb", size="driver", note="drives the gates of both mirrors' switches")

    return sheet


if __name__ == "__main__":
    draw().write(Path(__file__).with_suffix(".sch"))
