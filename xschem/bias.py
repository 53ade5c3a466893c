#!/usr/bin/env python3
"""OTA and booster bias network, typed out as xschem/bias.sch."""

from pathlib import Path

from sheet import Sheet

STEP = 480


def draw():
    sheet = Sheet("xschem/bias.py")
    sheet.title("bias network with power-down switches", -600, -1200)
    sheet.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "IBIAS"), ("in", "pd"), ("in", "pdb"),
                 ("out", "vbn"), ("out", "vbp"), ("out", "vcn"), ("out", "vcp"),
                 ("out", "ibp"), ("out", "ibn"), ("out", "itime")], -600, -1100)

    def unit_n(name, x, y, D, G, note="10 uA unit, as the OTA tail"):
        sheet.nfet(name, x, y, W=5, L=1, D=D, G=G, S="VSS", B="VSS", note=note)

    def unit_p(name, x, y, D):
        sheet.pfet(name, x, y, W=16, L=1, nf=4, D=D, G="vbp", S="VDD", B="VDD",
                   note="10 uA unit, as the folding sources")

    def replica(name, x, y, S, D):
        sheet.pfet(name, x, y, W=22.5, L=0.75, nf=4, D=D, G="vcp", S=S, B="VDD",
                   note="output cascode at its current density")

    # input diode and power down
    sheet.nfet("Mswitch", 0, -1100, W=4, L=0.15, D="IBIAS", G="pdb", S="vbn", B="VSS", note="small drop at 10 uA")
    unit_n("Mdiode", STEP, -1100, D="vbn", G="vbn", note="10 uA input diode")
    sheet.nfet("Mclamp", 2 * STEP, -1100, W=0.42, L=4, D="IBIAS", G="pd", S="VSS", B="VSS",
               note="weak, holds IBIAS low in power down")
    sheet.nfet("Mpulldown1", 3 * STEP, -1100, W=1, L=0.15, D="vbn", G="pd", S="VSS", B="VSS",
               note="minimum, a power-down switch only")
    sheet.nfet("Mpulldown2", 4 * STEP, -1100, W=1, L=0.15, D="vcn", G="pd", S="VSS", B="VSS",
               note="minimum, a power-down switch only")
    sheet.pfet("Mpullup1", 5 * STEP, -1100, W=1, L=0.35, D="vbp", G="pdb", S="VDD", B="VDD",
               note="minimum, a power-down switch only")
    sheet.pfet("Mpullup2", 6 * STEP, -1100, W=1, L=0.35, D="vcp", G="pdb", S="VDD", B="VDD",
               note="minimum, a power-down switch only")

    # vbp from a cascoded PMOS reference
    unit_p("Mreference", 0, -800, D="reference")
    replica("Mreplica1", STEP, -800, S="reference", D="vbp")
    unit_n("Msink1", 0, -500, D="vbp", G="vbn")

    # vcp, one folding-source VDS below VDD
    sheet.resistor("Rlevel1", 2 * STEP, -800, L=50, P="VDD", M="vcp_level", B="VSS",
                   note="0.25 V at 10 uA sets the folding source VDS")
    sheet.pfet("Mdiode_vcp", 3 * STEP, -800, W=22.5, L=0.75, nf=4, D="vcp", G="vcp", S="vcp_level", B="VDD",
               note="output cascode at its current density")
    unit_n("Msink2", STEP, -500, D="vcp", G="vbn")

    # vcn, one mirror VDS above VSS
    unit_p("Msource1", 4 * STEP, -800, D="feed1")
    replica("Mreplica2", 5 * STEP, -800, S="feed1", D="vcn")
    sheet.nfet("Mdiode_vcn", 2 * STEP, -500, W=5, L=0.5, D="vcn", G="vcn", S="vcn_level", B="VSS",
               note="NMOS cascode at its current density")
    sheet.resistor("Rlevel2", 3 * STEP, -500, L=62, P="vcn_level", M="VSS", B="VSS",
                   note="0.33 V at 10 uA sets the mirror VDS")

    # outputs
    unit_p("Msource2", 6 * STEP, -800, D="feed2")
    replica("Mreplica3", 7 * STEP, -800, S="feed2", D="ibn")
    unit_n("Msink3", 4 * STEP, -500, D="ibp", G="vbn")
    unit_n("Msink4", 5 * STEP, -500, D="itime", G="vbn")

    sheet.wire_loads([("IBIAS", "10f"), ("vbn", "20f"), ("vbp", "20f"), ("vcn", "10f"), ("vcp", "10f"),
                      ("reference", "2f"), ("vcp_level", "3f"), ("vcn_level", "3f"), ("feed1", "2f"),
                      ("feed2", "2f"), ("ibp", "10f"), ("ibn", "10f"), ("itime", "10f")], -600, -100, columns=13)
    return sheet


if __name__ == "__main__":
    draw().write(Path(__file__).with_suffix(".sch"))
