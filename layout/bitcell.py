# Dual-port bitcell and its column
from draw import Sheet, DIFF, POLY, NPC, NSDM, PSDM, NWELL, LI, MET1, MET2, CONT

# Cell pitch. The bottom edge is the n edge (VGND rail, p tap), the top edge the p edge
# (VDD rail, n tap, shared n-well); shapes on an edge are symmetric about it.
WIDTH = 4.2
HEIGHT = 3.67
XC = WIDTH / 2
ROWS = 16

# met2 tracks, offsets from the centre line; 0.6 um pitch carries on across abutted slices
TRACKS = {"VDD": -1.8, "BLA": -1.2, "BLBA": -0.6, "VGND": 0.0,
          "BLBB": 0.6, "BLB": 1.2, "VSS": 1.8}
TRACK_WIDTH = 0.2

# met1 rows (y of the centre)
ROW_QB = 0.48         # QB across to port A, BLB stub
ROW_Q = 0.91          # Q across to port B
ROW_BLBA = 1.34
ROW_UPPER = 1.79      # upper access pair contacts, BLA and BLBB stubs
ROW_WLA = 2.6         # 0.52 um above the upper stubs: at 0.22 um, WLA coupled 2.9 fF into BLBB
ROW_WLB = 3.05
PAD = 0.29            # met1 under an mcon

# devices, y ranges
PD_Y = (0.3, 2.0)
LOWER_Y = (0.48, 0.9)
UPPER_Y = (1.58, 2.0)
PU_Y = (3.015, 3.435)
GATE_U = 0.3          # inverter gates at +-GATE_U
NODE_U = 0.66         # Q and QB contact columns at -+NODE_U
ACCESS_U = (1.22, 1.95)
ACCESS_GATE_U = 1.585
ACCESS_CONTACT_U = (1.37, 1.8)
CROSS_Y = (2.275, 2.695)   # poly contacts: Q onto the right gate, QB onto the left
TAP_P_U = 1.75
TAP_N_U = -1.35
NWELL_Y = PU_Y[0] - 0.18
OVERHANG = 0.33       # p tap implant past the n edge


class Cell:
    """Draws in offsets u from the centre line."""

    def __init__(self, sheet):
        self.sheet = sheet

    def box(self, spec, u0, y0, u1, y1):
        self.sheet.box(spec, XC + u0, y0, XC + u1, y1)

    def mcon(self, u, y):
        self.sheet.mcon(XC + u, y)

    def via(self, u, y):
        self.sheet.via(XC + u, y, along_x=True)

    def met1(self, u0, u1, y, height=PAD):
        self.box(MET1, u0, y - height / 2, u1, y + height / 2)

    def li(self, u0, y0, u1, y1):
        u0, u1 = sorted((u0, u1))
        self.box(LI, u0 - CONT / 2, y0, u1 + CONT / 2, y1)

    def diff(self, u0, u1, y0, y1, contacts):
        self.box(DIFF, u0, y0, u1, y1)
        for u in contacts:
            self.sheet.contact_column(XC + u, y0, y1 - y0)

    def gate(self, u, length, y0, y1):
        self.box(POLY, u - length / 2, y0, u + length / 2, y1)

    def poly_contact(self, u, y):
        self.sheet.poly_contact(XC + u, y, along_x=False)


def bitcell(layout):
    sheet = Sheet(layout, "bitcell")
    c = Cell(sheet)
    h = HEIGHT

    # wells and implants
    c.box(NWELL, -XC, NWELL_Y, XC, h + 0.385)
    c.box(NSDM, -XC, 0.0, TAP_P_U - OVERHANG, 2.125)
    c.box(NSDM, TAP_P_U - OVERHANG, OVERHANG, XC, 2.125)
    c.box(PSDM, -0.935, PU_Y[0] - 0.125, 0.935, h)

    # pull-down pair, shared VGND source
    c.diff(-0.81, 0.81, *PD_Y, contacts=(-NODE_U, 0.0, NODE_U))
    for u in (-GATE_U, GATE_U):
        c.gate(u, 0.15, PD_Y[0] - 0.13, PU_Y[0] - 0.13)

    # pull-up pair, shared VDD source
    c.diff(-0.81, 0.81, *PU_Y, contacts=(-NODE_U, 0.0, NODE_U))
    for u in (-GATE_U, GATE_U):
        c.gate(u, 0.25, PU_Y[0] - 0.13, PU_Y[1] + 0.13)

    # storage nodes from pull-down to pull-up
    for u in (-NODE_U, NODE_U):
        c.li(u, PD_Y[0] + 0.005, u, PU_Y[1] - 0.005)

    # cross-coupling under one npc
    c.poly_contact(GATE_U, CROSS_Y[0])
    c.poly_contact(-GATE_U, CROSS_Y[1])
    c.gate(-GATE_U, 0.25, CROSS_Y[1], PU_Y[0])  # fills the notch over the QB pad
    c.box(NPC, -0.485, CROSS_Y[0] - 0.185, 0.485, CROSS_Y[1] + 0.185)
    c.li(-NODE_U, CROSS_Y[0] - 0.085, GATE_U, CROSS_Y[0] + 0.085)
    c.li(-GATE_U, CROSS_Y[1] - 0.085, NODE_U, CROSS_Y[1] + 0.085)

    # access pairs: port A left, port B right, lower and upper strips on one gate each
    for side in (-1, 1):
        near, far = (side * u for u in ACCESS_CONTACT_U)
        u0, u1 = sorted(side * u for u in ACCESS_U)
        for y0, y1 in (LOWER_Y, UPPER_Y):
            c.diff(u0, u1, y0, y1, contacts=(near, far))
        gate = side * ACCESS_GATE_U
        word_y = ROW_WLA if side < 0 else ROW_WLB
        c.gate(gate, 0.15, LOWER_Y[0] - 0.13, word_y)
        c.poly_contact(gate, word_y)
        c.mcon(gate, word_y)

        # upper near contact onto its own storage node
        c.li(near, ROW_UPPER - 0.085, side * NODE_U, ROW_UPPER + 0.085)

    # port A: AA1 upper (BLA, Q), AA2 lower (BLBA near, QB far)
    c.li(-1.8, ROW_QB - 0.085, -1.8, LOWER_Y[0] + 0.1)
    c.li(-1.37, LOWER_Y[1] - 0.1, -1.37, ROW_BLBA + 0.085)
    c.mcon(-1.8, ROW_QB)
    c.mcon(NODE_U, ROW_QB)
    c.met1(-1.8 - PAD / 2, NODE_U + PAD / 2, ROW_QB)
    c.mcon(-1.37, ROW_BLBA)
    c.via(TRACKS["BLBA"], ROW_BLBA)
    c.met1(-1.37 - PAD / 2, TRACKS["BLBA"] + 0.13, ROW_BLBA)
    c.mcon(-1.8, ROW_UPPER)
    c.via(TRACKS["BLA"], ROW_UPPER)
    c.met1(-1.8 - PAD / 2, TRACKS["BLA"] + 0.13, ROW_UPPER)

    # port B: AB2 upper (BLBB, QB), AB1 lower (BLB near, Q far)
    c.li(1.37, ROW_QB - 0.085, 1.37, LOWER_Y[0] + 0.1)
    c.li(1.8, LOWER_Y[1] - 0.1, 1.8, ROW_Q + 0.085)
    c.mcon(1.37, ROW_QB)
    c.via(TRACKS["BLB"], ROW_QB)
    c.met1(TRACKS["BLB"] - 0.13, 1.37 + PAD / 2, ROW_QB)
    c.mcon(-NODE_U, ROW_Q)
    c.mcon(1.8, ROW_Q)
    c.met1(-NODE_U - PAD / 2, 1.8 + PAD / 2, ROW_Q)
    c.mcon(1.8, ROW_UPPER)
    c.via(TRACKS["BLBB"], ROW_UPPER)
    c.met1(TRACKS["BLBB"] - 0.13, 1.8 + PAD / 2, ROW_UPPER)

    # wordlines reach both edges
    c.met1(-XC, XC, ROW_WLA)
    c.met1(-XC, XC, ROW_WLB)

    # VGND rail on the n edge, p tap to VSS beside it
    c.li(0.0, 0.0, 0.0, PD_Y[0] + 0.1)
    c.mcon(0.0, 0.0)
    c.met1(-1.3, 1.3, 0.0, 0.34)
    c.via(TRACKS["VGND"], 0.0)
    sheet.tap("p", XC + TAP_P_U - 0.205, -0.205, XC + TAP_P_U + 0.205, 0.205)
    c.mcon(TAP_P_U, 0.0)
    c.via(TRACKS["VSS"], 0.0)
    c.met1(TAP_P_U - PAD / 2, TRACKS["VSS"] + 0.13, 0.0, 0.32)

    # VDD rail on the p edge, n tap in the shared well
    c.li(0.0, PU_Y[1] - 0.1, 0.0, h)
    c.mcon(0.0, h)
    c.met1(-XC, XC, h, 0.34)
    sheet.tap("n", XC + TAP_N_U - 0.205, h - 0.205, XC + TAP_N_U + 0.205, h + 0.205)
    c.mcon(TAP_N_U, h)
    c.via(TRACKS["VDD"], h)

    # met2 tracks
    for u in TRACKS.values():
        c.box(MET2, u - TRACK_WIDTH / 2, 0.0, u + TRACK_WIDTH / 2, h)

    pins = {name: (MET2, round(XC + u, 3), round(h / 2, 3)) for name, u in TRACKS.items()}
    pins["WLA"] = (MET1, XC, ROW_WLA)
    pins["WLB"] = (MET1, XC, ROW_WLB)
    return sheet, pins


def column(layout):
    cell, cell_pins = bitcell(layout)
    sheet = Sheet(layout, "bitcell_column")

    # odd rows mirrored; both ends of the column are n edges
    origins = [OVERHANG + (row + row % 2) * HEIGHT for row in range(ROWS)]
    for row, origin in enumerate(origins):
        sheet.place(cell, 0.0, origin, mirror_y=bool(row % 2))
    top = 2 * OVERHANG + ROWS * HEIGHT

    # bitlines and supply lines run from edge to edge
    for u in TRACKS.values():
        sheet.box(MET2, XC + u - TRACK_WIDTH / 2, 0.0, XC + u + TRACK_WIDTH / 2, top)

    pins = {name: (MET2, round(XC + u, 3), round(top / 2, 3)) for name, u in TRACKS.items()}
    for row, origin in enumerate(origins):
        sign = -1 if row % 2 else 1
        for port in ("WLA", "WLB"):
            layer, x, y = cell_pins[port]
            pins[f"{port}{row}"] = (layer, x, round(origin + sign * y, 3))
    return sheet, pins

