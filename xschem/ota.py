#!/usr/bin/env python3
"""Folded-cascode OTA, typed out as xschem/ota.sch."""

from pathlib import Path

from sheet import Sheet

STEP = 480


def draw():
    sheet = Sheet("xschem/ota.py")
    sheet.title("folded-cascode OTA", -600, -1100)
    sheet.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "inp"), ("in", "inm"), ("out", "out"),
                 ("in", "vbn"), ("in", "vbp"), ("in", "vcn"), ("in", "vcp")], -600, -1000)

    # folding sources, eight units a side
    for side in (1, 2):
        for unit in range(1, 9):
            x = ((side - 1) * 8 + unit - 1) * STEP
            sheet.pfet(f"Msource{side}_{unit}", x, -1000, W=16, L=1, nf=4,
                       D=f"fold{side}", G="vbp", S="VDD", B="VDD", note="10 uA unit, VDS,sat about 0.15 V")

    # cascodes and load mirror
    sheet.pfet("Mcascode1", 0, -700, W=16, L=0.5, nf=4, D="mirror", G="vcp", S="fold1", B="VDD",
               note="short, its drain sees only the mirror")
    sheet.pfet("Mcascode2", STEP, -700, W=45, L=0.75, nf=10, D="out", G="vcp", S="fold2", B="VDD",
               note="longer for output resistance, wide for the 1.25 V output")
    sheet.nfet("Mcascode3", 2 * STEP, -700, W=10, L=0.5, nf=2, D="mirror", G="vcn", S="low1", B="VSS",
               note="saturated at a 0.55 V output")
    sheet.nfet("Mcascode4", 3 * STEP, -700, W=10, L=0.5, nf=2, D="out", G="vcn", S="low2", B="VSS",
               note="saturated at a 0.55 V output")
    sheet.nfet("Mmirror1", 4 * STEP, -700, W=2, L=1, D="low1", G="mirror", S="VSS", B="VSS",
               note="narrow, low gm for noise")
    sheet.nfet("Mmirror2", 5 * STEP, -700, W=2, L=1, D="low2", G="mirror", S="VSS", B="VSS",
               note="narrow, low gm for noise")

    # input pair and its cascodes
    sheet.nfet("Minput1", 6 * STEP, -700, W=120, L=0.5, nf=16, D="drain1", G="inp", S="tail", B="VSS",
               note="weak inversion, gm 1.1 mS at ss_hot")
    sheet.nfet("Minput2", 7 * STEP, -700, W=120, L=0.5, nf=16, D="drain2", G="inm", S="tail", B="VSS",
               note="weak inversion, gm 1.1 mS at ss_hot")
    sheet.nfet("Mcascode5", 8 * STEP, -700, W=20, L=0.15, nf=4, D="fold1", G="VDD", S="drain1", B="VSS",
               note="short, keeps the input drain off the folding node")
    sheet.nfet("Mcascode6", 9 * STEP, -700, W=20, L=0.15, nf=4, D="fold2", G="VDD", S="drain2", B="VSS",
               note="short, keeps the input drain off the folding node")

    # tail, thirteen units
    for unit in range(1, 14):
        sheet.nfet(f"Mtail{unit}", (unit - 1) * STEP, -400, W=5, L=1, D="tail", G="vbn", S="VSS", B="VSS",
                   note="10 uA unit of the bias diode")

    sheet.wire_loads([("fold1", "5f"), ("fold2", "5f"), ("drain1", "3f"), ("drain2", "3f"), ("mirror", "5f"),
                      ("low1", "2f"), ("low2", "2f"), ("tail", "5f"), ("out", "10f"), ("inp", "5f"), ("inm", "5f"),
                      ("vbn", "5f"), ("vbp", "5f"), ("vcn", "3f"), ("vcp", "3f")], -600, 0, columns=15)
    return sheet


if __name__ == "__main__":
    draw().write(Path(__file__).with_suffix(".sch"))
