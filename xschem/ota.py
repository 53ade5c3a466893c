#!/usr/bin/env python3
"""Folded-cascode OTA with gain-boosted output cascodes, typed out as xschem/ota.sch."""

from pathlib import Path

from sheet import Sheet

STEP = 480
TAIL_UNITS = 16
SOURCE_UNITS = 40


def standard_source(sheet, name, x, y, drain, units, note):
    """Standard-Vt PMOS current source of 2.5 uA units (2 um by 0.5 um fingers) on vbp."""
    sheet.pfet(name, x, y, W=2 * units, L=0.5, nf=units, D=drain, G="vbp", S="VDD", B="VDD",
               model="pfet_01v8", note=note)


def draw():
    sheet = Sheet("xschem/ota.py")
    sheet.title("folded-cascode OTA with gain-boosted output cascodes", -600, -1700)
    sheet.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "inp"), ("in", "inm"), ("out", "out"),
                 ("in", "vbn"), ("in", "vbp"), ("in", "vcn"), ("in", "vcp"), ("in", "vrefp"), ("in", "vrefn"),
                 ("in", "vclampp"), ("in", "vclampn"), ("in", "pd"), ("in", "pdb"), ("out", "aux_p"),
                 ("in", "cascode_p"), ("out", "aux_n"), ("in", "cascode_n")], -600, -1600)

    # input pair and tail
    sheet.heading("input pair and tail", 0, -1700)
    sheet.nfet("Minput1", 0, -1500, W=160, L=0.15, nf=20, D="drain1", G="inp", S="tail", B="VSS",
               note="weak inversion, gm 1.5 mS at tt")
    sheet.nfet("Minput2", STEP, -1500, W=160, L=0.15, nf=20, D="drain2", G="inm", S="tail", B="VSS",
               note="weak inversion, gm 1.5 mS at tt")
    sheet.nfet("Mcascode5", 2 * STEP, -1500, W=20, L=0.15, nf=4, D="fold1", G="VDD", S="drain1", B="VSS",
               note="short, keeps the input drain off the folding node")
    sheet.nfet("Mcascode6", 3 * STEP, -1500, W=20, L=0.15, nf=4, D="fold2", G="VDD", S="drain2", B="VSS",
               note="short, keeps the input drain off the folding node")
    for unit in range(1, TAIL_UNITS + 1):
        sheet.nfet(f"Mtail{unit}", (unit - 1) * STEP, -1300, W=5, L=1, D="tail", G="vbn", S="VSS", B="VSS",
                   note="10 uA unit of the bias diode")

    # folding sources and their catches
    sheet.heading("folding sources", 0, -1150)
    standard_source(sheet, "Msource1", 0, -1000, "fold1", SOURCE_UNITS,
                    "100 uA, 20 uA more than an input, off in power-down")
    standard_source(sheet, "Msource2", STEP, -1000, "fold2", SOURCE_UNITS,
                    "100 uA, 20 uA more than an input, off in power-down")

    # A catch conducts only once its folding node has fallen about 0.5 V, when one input takes more than
    # its source gives. It then lets the tail steer fully, so the slew current is a source's whole current.
    sheet.nfet("Mcatch1", 2 * STEP, -1000, W=2, L=0.15, D="VDD", G="pdb", S="fold1", B="VSS",
               note="off in normal operation and in power-down")
    sheet.nfet("Mcatch2", 3 * STEP, -1000, W=2, L=0.15, D="VDD", G="pdb", S="fold2", B="VSS",
               note="off in normal operation and in power-down")

    # output branch, 26 uA a side at tt
    sheet.heading("output branch and mirror", 5 * STEP, -1150)
    sheet.pfet("Mcascode1", 5 * STEP, -1000, W=30, L=0.5, nf=6, D="mirror", G="vcp", S="fold1", B="VDD",
               note="as Mcascode2")
    sheet.pfet("Mcascode2", 6 * STEP, -1000, W=30, L=0.5, nf=6, D="out", G="cascode_p", S="fold2", B="VDD",
               note="moderate inversion, VGS 80 mV above VT at tt")
    sheet.nfet("Mcascode3", 7 * STEP, -1000, W=10, L=0.5, nf=2, D="mirror", G="vcn", S="low1", B="VSS",
               note="as Mcascode4")
    sheet.nfet("Mcascode4", 8 * STEP, -1000, W=10, L=0.5, nf=2, D="out", G="cascode_n", S="low2", B="VSS",
               note="weak inversion, saturated at a 0.55 V output")
    sheet.nfet("Mmirror1", 9 * STEP, -1000, W=2, L=1, D="low1", G="mirror", S="VSS", B="VSS",
               note="narrow, low gm for noise")
    sheet.nfet("Mmirror2", 10 * STEP, -1000, W=2, L=1, D="low2", G="mirror", S="VSS", B="VSS",
               note="narrow, low gm for noise")
    sheet.nfet("Mpulldown", 11 * STEP, -1000, W=0.42, L=0.5, D="mirror", G="pd", S="VSS", B="VSS",
               note="turns the mirror off in power-down")
    sheet.mim("Cout", 12 * STEP, -1000, "out", "VSS", side=17,
              note="0.58 pF, keeps the phi1 and reset crossovers below the drawn folding poles")

    # auxiliary amplifier of the PMOS cascode: NMOS input, folded, so that its output reaches 0.7 V
    sheet.heading("auxiliary amplifier of the PMOS cascode", 0, -850)
    sheet.nfet("Maux_p_tail", 0, -700, W=5, L=1, D="aux_p_tail", G="vbn", S="VSS", B="VSS",
               note="10 uA unit of the bias diode")
    sheet.nfet("Maux_p_input1", STEP, -700, W=3, L=0.15, D="aux_p_fold2", G="fold2", S="aux_p_tail", B="VSS",
               note="weak inversion")
    sheet.nfet("Maux_p_input2", 2 * STEP, -700, W=3, L=0.15, D="aux_p_fold1", G="vrefp", S="aux_p_tail", B="VSS",
               note="weak inversion")
    standard_source(sheet, "Maux_p_source1", 3 * STEP, -700, "aux_p_fold1", 4, "10 uA")
    standard_source(sheet, "Maux_p_source2", 4 * STEP, -700, "aux_p_fold2", 4, "10 uA")
    sheet.pfet("Maux_p_cascode1", 5 * STEP, -700, W=2, L=0.35, D="aux_p_mirror", G="vcp", S="aux_p_fold1",
               B="VDD", note="small, keeps the folding pole high")
    sheet.pfet("Maux_p_cascode2", 6 * STEP, -700, W=2, L=0.35, D="aux_p", G="vcp", S="aux_p_fold2", B="VDD",
               note="small, keeps the folding pole high")
    sheet.nfet("Maux_p_mirror1", 7 * STEP, -700, W=1, L=0.3, D="aux_p_mirror", G="aux_p_mirror", S="VSS",
               B="VSS", note="output swings down to 0.2 V")
    sheet.nfet("Maux_p_mirror2", 8 * STEP, -700, W=1, L=0.3, D="aux_p", G="aux_p_mirror", S="VSS", B="VSS",
               note="output swings down to 0.2 V")

    # The clamp carries a thirty-second of its replica's current at the output's level, and takes the
    # amplifier's current once aux_p rises well above that level on a falling step, where fold2 collapses.
    # Its well is tied to aux_p, as in its bias replica.
    sheet.pfet("Maux_p_clamp", 9 * STEP, -700, W=1, L=0.5, D="VSS", G="vclampp", S="aux_p", B="aux_p",
               note="one finger of the replica, small because its gate and well load aux_p")
    sheet.pfet("Maux_p_pullup", 10 * STEP, -700, W=0.42, L=0.35, D="aux_p", G="pdb", S="VDD", B="VDD",
               note="turns the PMOS cascode off in power-down")
    sheet.mim("Caux_p", 11 * STEP, -700, "aux_p", "VSS", side=4,
              note="unity gain above the reset crossover, 50 deg or more")

    # auxiliary amplifier of the NMOS cascode: PMOS input, mirrored to a push-pull output
    sheet.heading("auxiliary amplifier of the NMOS cascode", 0, -550)
    standard_source(sheet, "Maux_n_tail", 0, -400, "aux_n_tail", 2, "5 uA")
    sheet.pfet("Maux_n_input1", STEP, -400, W=10, L=0.5, nf=2, D="aux_n_drain1", G="low2", S="aux_n_tail",
               B="VDD", note="weak inversion at 0.25 V in")
    sheet.pfet("Maux_n_input2", 2 * STEP, -400, W=10, L=0.5, nf=2, D="aux_n_drain2", G="vrefn", S="aux_n_tail",
               B="VDD", note="weak inversion at 0.25 V in")
    sheet.nfet("Maux_n_diode1", 3 * STEP, -400, W=1, L=0.5, D="aux_n_drain1", G="aux_n_drain1", S="VSS",
               B="VSS", note="small, poles above 1 GHz")
    sheet.nfet("Maux_n_diode2", 4 * STEP, -400, W=1, L=0.5, D="aux_n_drain2", G="aux_n_drain2", S="VSS",
               B="VSS", note="small, poles above 1 GHz")
    sheet.nfet("Maux_n_turn", 5 * STEP, -400, W=1, L=0.5, D="aux_n_pmirror", G="aux_n_drain1", S="VSS",
               B="VSS", note="as the diodes")
    sheet.nfet("Maux_n_sink", 6 * STEP, -400, W=1, L=0.5, D="aux_n", G="aux_n_drain2", S="VSS", B="VSS",
               note="as the diodes")
    sheet.pfet("Maux_n_pdiode", 7 * STEP, -400, W=2, L=0.5, D="aux_n_pmirror", G="aux_n_pmirror", S="VDD",
               B="VDD", note="small, poles above 1 GHz")
    sheet.pfet("Maux_n_source", 8 * STEP, -400, W=2, L=0.5, D="aux_n", G="aux_n_pmirror", S="VDD", B="VDD",
               note="small, poles above 1 GHz")
    sheet.nfet("Maux_n_clamp", 9 * STEP, -400, W=0.42, L=3, D="VDD", G="vclampn", S="aux_n", B="VSS",
               note="20 nA at the output's level, 5 uA some 0.2 V below it")
    sheet.nfet("Maux_n_pulldown", 10 * STEP, -400, W=0.42, L=0.5, D="aux_n", G="pd", S="VSS", B="VSS",
               note="turns the NMOS cascode off in power-down")
    sheet.mim("Caux_n", 11 * STEP, -400, "aux_n", "VSS", side=2.5,
              note="unity gain above the reset crossover, 50 deg or more")

    return sheet


if __name__ == "__main__":
    draw().write(Path(__file__).with_suffix(".sch"))
