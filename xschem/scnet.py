#!/usr/bin/env python3
"""Switched-capacitor network of the integrator, typed out as xschem/scnet.sch."""

from pathlib import Path

from sheet import Sheet


def transmission_gate(sheet, x, name, heading, plate, far, gate, gate_bar, nmos, pmos):
    sheet.heading(heading, x - 60, -760)
    sheet.nfet(f"M{name}N", x, -600, D=plate, G=gate, S=far, B="VSS", **nmos)
    sheet.pfet(f"M{name}P", x, -360, D=plate, G=gate_bar, S=far, B="VDD", **pmos)


def dummy_gate(sheet, x, name, heading, node, gate, gate_bar, nmos, pmos):
    """Half-size devices with drain and source on one node, switched against a transmission gate."""
    sheet.heading(heading, x - 60, -760)
    sheet.nfet(f"M{name}N", x, -600, D=node, G=gate_bar, S=node, B="VSS", **nmos)
    sheet.pfet(f"M{name}P", x, -360, D=node, G=gate, S=node, B="VDD", **pmos)


def draw():
    sheet = Sheet("xschem/scnet.py")
    sheet.title("Noninverting SC integrator network, bottom-plate sampling", -400, -900)
    sheet.ports([("inout", "VDD"), ("inout", "VSS"), ("inout", "VIN"), ("inout", "VCM"), ("inout", "x"),
                 ("inout", "VOUT"), ("in", "p1"), ("in", "p1b"), ("in", "p1d"), ("in", "p1db"), ("in", "p2"),
                 ("in", "p2b"), ("in", "p2d"), ("in", "p2db"), ("in", "rst"), ("in", "rstb")], -400, -600)

    transmission_gate(
        sheet, 200, "S1", "S1 VIN to bottom plate", "bottom", "VIN", "p1d", "p1db",
        nmos=dict(W=12, L=0.15, nf=2, note="6 um fingers, narrower ones lose Vt"),
        pmos=dict(W=28, L=0.35, nf=4, note="850 ohm at ss_cold, 1 kohm allowed"))
    transmission_gate(
        sheet, 800, "S2", "S2 top plate to VCM", "top", "VCM", "p1", "p1b",
        nmos=dict(W=12, L=0.15, nf=2, note="charge injection set against S4"),
        pmos=dict(W=28, L=0.35, nf=4, note="850 ohm at ss_cold, 1 kohm allowed"))
    transmission_gate(
        sheet, 1400, "S3", "S3 bottom plate to VCM", "bottom", "VCM", "p2d", "p2db",
        nmos=dict(W=24, L=0.15, nf=4, note="6 um fingers, narrower ones lose Vt"),
        pmos=dict(W=56, L=0.35, nf=8, note="420 ohm at ss_cold, 500 ohm allowed"))
    transmission_gate(
        sheet, 2000, "S4", "S4 top plate to x", "x", "top", "p2", "p2b",
        nmos=dict(W=30, L=0.15, nf=4, note="its channel charge set against S2's, for little drift at tt"),
        pmos=dict(W=56, L=0.35, nf=8, note="420 ohm at ss_cold, 500 ohm allowed"))
    transmission_gate(
        sheet, 2600, "S5", "reset across CI", "x", "VOUT", "rst", "rstb",
        nmos=dict(W=0.42, L=2, note="high resistance, so its lag with CI sits below the reset crossover"),
        pmos=dict(W=0.42, L=2, note="same area as the NMOS, so their channel charges cancel"))

    # S4 opens first at the end of phi2, and half of its channel charge goes into x. A half-size dummy on x
    # takes that charge back and returns it as S4 closes again, so it lands at the start of the next
    # integration. Every integration then carries the same charge, the first after READY included.
    dummy_gate(
        sheet, 3200, "D4", "S4 dummy on x", "x", "p2", "p2b",
        nmos=dict(W=15, L=0.15, nf=2, note="half of S4's NMOS"),
        pmos=dict(W=28, L=0.35, nf=4, note="half of S4's PMOS"))

    sheet.heading("C1, eight units of 250 fF", 200, -120)
    for unit in range(1, 9):
        sheet.mim(f"C1_{unit}", 200 + 240 * (unit - 1), 0, "top", "bottom", note=f"unit {unit} of 8")
    sheet.heading("CI, two units, gain C1/CI = 4", 200, 160)
    for unit in range(1, 3):
        sheet.mim(f"CI_{unit}", 200 + 240 * (unit - 1), 280, "x", "VOUT", note=f"unit {unit} of 2")

    sheet.wire_loads([("x", "5f"), ("top", "8f"), ("bottom", "32f"), ("VOUT", "10f"), ("VIN", "4f"), ("VCM", "6f"),
                      ("p1", "3f"), ("p1b", "3f"), ("p1d", "3f"), ("p1db", "3f"), ("p2", "3f"), ("p2b", "3f"),
                      ("p2d", "3f"), ("p2db", "3f"), ("rst", "3f"), ("rstb", "3f")], -400, 200, columns=4)
    return sheet


if __name__ == "__main__":
    draw().write(Path(__file__).with_suffix(".sch"))
