# Column footer segment and clamp
from draw import (LI, MCON, MET1, NPC, POLY, LICON, Sheet, CONT)

FINGERS = 4
FINGER_W = 7.5        # 4 x 7.5 = 30 um, the schematic's footer width
FOOT_L = 0.25
CLAMP_W = 2.0
CLAMP_L = 0.15
BAR = 0.34            # met1 straps across the fingers


def footer_seg(layout):
    sheet = Sheet(layout, "footer_seg")
    tap_y = 0.0
    dev_y = 1.3

    # substrate tap under the footer, on the VSS strap
    sheet.tap("p", 0.3, tap_y + 0.15, 4.3, tap_y + 0.56)

    # footer fingers, sources outside and between pairs
    gates, regions = sheet.mos("n", 0.3, dev_y, FINGER_W, FOOT_L, FINGERS)
    top = dev_y + FINGER_W

    # gates joined above the diff, contacted once
    bar_y0, bar_y1 = top + 0.13, top + 0.5
    sheet.box(POLY, gates[0] - FOOT_L / 2, bar_y0, gates[-1] + FOOT_L / 2, bar_y1)
    gate_x = (gates[0] + gates[-1]) / 2
    gate_y = (bar_y0 + bar_y1) / 2 + 0.035
    sheet.square(LICON, gate_x, gate_y, CONT)
    sheet.square(NPC, gate_x, gate_y, CONT + 0.2)
    sheet.square(LI, gate_x, gate_y, CONT + 0.16)
    sheet.mcon(gate_x, gate_y)

    # source and drain straps: VSS below, VGND above
    vss_y = tap_y + 0.355
    vgnd_y = bar_y1 + 0.55
    for index, x in enumerate(regions):
        source = index % 2 == 0
        for k in range(6):
            sheet.mcon(x, dev_y + 0.6 + k * 1.25)
        if source:
            sheet.box(MET1, x - 0.145, vss_y, x + 0.145, dev_y + 6.85 + 0.145)
            sheet.mcon(x, vss_y)
        else:
            sheet.box(MET1, x - 0.145, dev_y + 0.6 - 0.145, x + 0.145, vgnd_y)
    sheet.box(MET1, regions[0] - 0.145, vss_y - BAR / 2, 4.3, vss_y + BAR / 2)

    # clamp, diode-connected on VGND, beside the footer
    clamp_x = regions[-1] + 0.9
    cgates, cregions = sheet.mos("n", clamp_x, dev_y, CLAMP_W, CLAMP_L, 1)
    drain_x, source_x = cregions
    contact_y = dev_y + CLAMP_W + 0.5
    sheet.box(POLY, cgates[0] - CLAMP_L / 2, dev_y + CLAMP_W, cgates[0] + CLAMP_L / 2, contact_y)
    sheet.poly_contact(cgates[0], contact_y)
    sheet.box(LI, drain_x - CONT / 2, dev_y + CLAMP_W - 0.2, drain_x + CONT / 2, contact_y + CONT / 2)
    sheet.box(LI, drain_x - CONT / 2, contact_y - CONT / 2, cgates[0], contact_y + CONT / 2)
    sheet.mcon(source_x, dev_y + 0.6)
    sheet.box(MET1, source_x - 0.145, vss_y, source_x + 0.145, dev_y + 0.75)
    sheet.mcon(drain_x, dev_y + 1.5)
    sheet.box(MET1, drain_x - 0.145, dev_y + 1.35, drain_x + 0.145, vgnd_y)

    # VGND strap over the top of the fingers
    sheet.box(MET1, regions[1] - 0.145, vgnd_y - BAR / 2, drain_x + 0.145, vgnd_y + BAR / 2)

    pins = {
        "VGND": (MET1, (regions[1] + drain_x) / 2, vgnd_y),
        "FOOT_EN": (MET1, gate_x, gate_y),
        "VSS": (MET1, (regions[0] + regions[-1]) / 2, vss_y),
    }
    return sheet, pins
