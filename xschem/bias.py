#!/usr/bin/env python3
"""OTA and booster bias network, typed out as xschem/bias.sch."""

from pathlib import Path

from sheet import Sheet

STEP = 480


def draw():
    sheet = Sheet("xschem/bias.py")
    sheet.title("bias network with replica levels and power-down switches", -600, -1500)
    sheet.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "IBIAS"), ("in", "pd"), ("in", "pdb"),
                 ("out", "vbn"), ("out", "vbp"), ("out", "vcn"), ("out", "vcp"),
                 ("out", "ibp"), ("out", "ibn"), ("out", "itime"), ("out", "vrefp"), ("out", "vrefn"),
                 ("out", "vclampp"), ("out", "vclampn")], -600, -1400)

    def unit_n(name, x, y, D, L=1, note="10 uA unit, as the OTA tail"):
        sheet.nfet(name, x, y, W=5, L=L, D=D, G="vbn", S="VSS", B="VSS", note=note)

    def source_p(name, x, y, D, W=2, L=0.5, nf=1, note="2.5 uA unit, as the folding sources"):
        sheet.pfet(name, x, y, W=W, L=L, nf=nf, D=D, G="vbp", S="VDD", B="VDD", model="pfet_01v8", note=note)

    # input diode and power down
    sheet.heading("input diode and power-down switches", 0, -1500)
    sheet.nfet("Mswitch", 0, -1400, W=4, L=0.15, D="IBIAS", G="pdb", S="vbn", B="VSS", note="small drop at 10 uA")
    unit_n("Mdiode", STEP, -1400, D="vbn", note="10 uA input diode")
    sheet.nfet("Mclamp", 2 * STEP, -1400, W=0.42, L=4, D="IBIAS", G="pd", S="VSS", B="VSS",
               note="weak, holds IBIAS low in power down")
    for index, net in enumerate(("vbn", "vcn", "vclampn"), start=1):
        sheet.nfet(f"Mpulldown{index}", (2 + index) * STEP, -1400, W=1, L=0.15, D=net, G="pd", S="VSS", B="VSS",
                   note="minimum, a power-down switch only")
    for index, net in enumerate(("vbp", "vcp", "vclampp"), start=1):
        sheet.pfet(f"Mpullup{index}", (5 + index) * STEP, -1400, W=1, L=0.35, D=net, G="pdb", S="VDD", B="VDD",
                   note="minimum, a power-down switch only")

    # vbp from a cascoded reference of four source units
    sheet.heading("vbp", 0, -1250)
    source_p("Mreference", 0, -1100, D="reference", W=8, nf=4, note="10 uA, four source units")
    sheet.pfet("Mreplica1", STEP, -1100, W=15, L=0.5, D="vbp", G="vcp", S="reference", B="VDD",
               note="output cascode at its design density")
    unit_n("Msink1", 2 * STEP, -1100, D="vbp")

    # The sources' VDS is the VSG of a standard-Vt diode at a high density less that of a follower at a low
    # one, so it tracks their VDS,sat across corners without a resistor.
    sheet.heading("vrefp, the folding nodes' level", 3 * STEP, -1250)
    sheet.pfet("Mlevel", 3 * STEP, -1100, W=0.42, L=1.2, D="level", G="level", S="VDD", B="VDD", model="pfet_01v8",
               note="diode at a high current density")
    unit_n("Msink_level", 4 * STEP, -1100, D="level", L=8, note="2 uA")
    source_p("Mfeed_vrefp", 5 * STEP, -1100, D="vrefp", W=6, nf=3, note="three source units")
    sheet.pfet("Mfollower", 6 * STEP, -1100, W=4, L=0.5, D="VSS", G="level", S="vrefp", B="VDD", model="pfet_01v8",
               note="follower at a low current density")

    # vcp, and vclampp one clamp VSG below a copy of it
    sheet.heading("vcp and vclampp", 0, -950)
    sheet.pfet("Mdiode_vcp", 0, -800, W=1.88, L=0.5, D="vcp", G="vcp", S="vrefp", B="VDD",
               note="output cascode at its design density")
    unit_n("Msink_vcp", STEP, -800, D="vcp", L=8, note="2 uA")
    sheet.pfet("Mcopy_vcp", 2 * STEP, -800, W=1.88, L=0.5, D="vcp_copy", G="vcp_copy", S="vrefp", B="VDD",
               note="as Mdiode_vcp")
    unit_n("Msink_copy", 3 * STEP, -800, D="vcp_copy", L=8, note="2 uA")
    sheet.pfet("Mdiode_vclampp", 4 * STEP, -800, W=32, L=0.5, nf=32, D="vclampp", G="vclampp", S="vcp_copy",
               B="vcp_copy", note="32 fingers as the clamp's one")
    sheet.nfet("Msink_vclampp", 5 * STEP, -800, W=0.42, L=2, D="vclampp", G="vbn", S="VSS", B="VSS",
               note="0.4 uA, so that vclampp restarts in time")

    # vcn, and vclampn one clamp VGS above a copy of it
    sheet.heading("vcn and vclampn", 0, -650)
    source_p("Mfeed_vcn", 0, -500, D="vcn", L=1, note="1 uA")
    sheet.nfet("Mdiode_vcn", STEP, -500, W=0.42, L=8, D="vcn", G="vcn", S="VSS", B="VSS",
               note="long, its VGS puts the mirror VDS near 0.28 V")
    source_p("Mfeed_vclampn", 2 * STEP, -500, D="vclampn", L=1, note="1 uA")
    sheet.nfet("Mdiode_vclampn", 3 * STEP, -500, W=10, L=1, D="vclampn", G="vclampn", S="vcn_copy", B="VSS",
               note="70 times the clamp's W/L")
    sheet.nfet("Mcopy_vcn", 4 * STEP, -500, W=0.42, L=8, D="vcn_copy", G="vcn_copy", S="VSS", B="VSS",
               note="as Mdiode_vcn")

    # vrefn, the wide-swing replica of the mirror and its cascode
    sheet.heading("vrefn, the mirror's level", 5 * STEP, -650)
    source_p("Mfeed_vrefn", 5 * STEP, -500, D="mirror_replica", L=1, note="1 uA")
    sheet.nfet("Mreplica_cascode", 6 * STEP, -500, W=0.62, L=0.5, D="mirror_replica", G="vcn", S="vrefn", B="VSS",
               note="NMOS cascode at its design density")
    sheet.nfet("Mreplica_mirror", 7 * STEP, -500, W=0.5, L=4, D="vrefn", G="mirror_replica", S="VSS", B="VSS",
               note="mirror at its design density")

    # booster and timeout currents
    sheet.heading("ibn, ibp and itime", 0, -350)
    source_p("Msource_ibn", 0, -200, D="feed_ibn", W=8, nf=4, note="10 uA, four source units")
    sheet.pfet("Mreplica_ibn", STEP, -200, W=15, L=0.5, D="ibn", G="vcp", S="feed_ibn", B="VDD",
               note="output cascode at its design density")
    unit_n("Msink3", 2 * STEP, -200, D="ibp")
    unit_n("Msink4", 3 * STEP, -200, D="itime")

    # Decoupling keeps the bias devices' noise below the OTA's bandwidth.
    sheet.heading("decoupling", 5 * STEP, -350)
    sheet.pfet("Mdecap_vbp", 5 * STEP, -200, W=10, L=10, D="VDD", G="vbp", S="VDD", B="VDD", model="pfet_01v8",
               note="0.8 pF gate to VDD")
    for index, (net, side) in enumerate((("vrefp", 10), ("vrefn", 4), ("vcp", 8), ("vcn", 4), ("level", 5),
                                         ("vclampp", 2), ("vclampn", 3))):
        sheet.mim(f"Cdecap_{net}", (6 + index) * STEP, -200, net, "VSS", side=side)

    sheet.wire_loads([("IBIAS", "10f"), ("vbn", "20f"), ("vbp", "20f"), ("vcn", "10f"), ("vcp", "10f"),
                      ("vrefp", "5f"), ("vrefn", "5f"), ("vclampp", "3f"), ("vclampn", "3f"), ("level", "2f"),
                      ("reference", "2f"), ("mirror_replica", "2f"), ("feed_ibn", "2f"), ("vcp_copy", "2f"),
                      ("vcn_copy", "2f"), ("ibp", "10f"), ("ibn", "10f"), ("itime", "10f")], -600, 0, columns=18)
    return sheet


if __name__ == "__main__":
    draw().write(Path(__file__).with_suffix(".sch"))
