# Layers and drawing steps
import klayout.db as db

# GDS layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# rules used here (um)
GRID = 0.005
CONT = 0.17           # licon and mcon side
VIA_SIDE = 0.15
VIA2_SIDE = 0.2
GATE_CONT = 0.055     # licon to gate
DIFF_END = 0.29       # diff past the last gate where it holds a contact
POLY_END = 0.13       # poly past diff
IMPLANT = 0.125       # nsdm and psdm around diff and tap
WELL_P = 0.18         # nwell around p+ diff and n+ tap
WELL_N = 0.34         # nwell to n+ diff and p+ tap


def nm(value):
    """Round um to the 5 nm grid, in database units of 1 nm."""
    return int(round(value / GRID)) * 5


class Sheet:
    """A cell with the drawing steps the slice needs."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(spec)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def square(self, spec, x, y, side_x, side_y=None):
        side_y = side_x if side_y is None else side_y
        self.box(spec, x - side_x / 2, y - side_y / 2, x + side_x / 2, y + side_y / 2)

    def place(self, sheet, x, y, mirror_y=False, mirror_x=False):
        """Place another sheet at (x, y); mirror_y flips it about its own x axis, mirror_x about y."""
        rot = db.Trans.M0 if mirror_y else db.Trans.M90 if mirror_x else db.Trans.R0
        self.cell.insert(db.CellInstArray(sheet.cell.cell_index(), db.Trans(rot, nm(x), nm(y))))

    def label(self, spec, x, y, text):
        """Label a port on metal."""
        self.cell.shapes(self.layer(LABEL[spec])).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # contacts, each a cut with its enclosures
    def diff_contact(self, x, y):
        self.square(LICON, x, y, CONT)
        self.square(LI, x, y, CONT, CONT + 0.16)

    def tap_contact(self, x, y):
        self.square(LICON, x, y, CONT)
        self.square(LI, x, y, CONT, CONT + 0.16)

    def poly_contact(self, x, y, along_x=True):
        """Poly pad, licon, npc and li at (x, y); the pad's long side lies along x or y."""
        px, py = (0.33, 0.27) if along_x else (0.27, 0.33)
        self.square(POLY, x, y, px, py)
        self.square(LICON, x, y, CONT)
        self.square(NPC, x, y, CONT + 0.2)
        lx, ly = (CONT + 0.16, CONT) if along_x else (CONT, CONT + 0.16)
        self.square(LI, x, y, lx, ly)

    def mcon(self, x, y, along_x=False):
        self.square(MCON, x, y, CONT)
        self.square(LI, x, y, CONT, CONT)
        mx, my = (0.29, 0.23) if along_x else (0.23, 0.29)
        self.square(MET1, x, y, max(mx, 0.29), max(my, 0.29))

    def via(self, x, y, along_x=False):
        self.square(VIA, x, y, VIA_SIDE)
        wx, wy = (0.32, 0.26) if along_x else (0.26, 0.32)
        self.square(MET1, x, y, wx, wy)
        self.square(MET2, x, y, wx, wy)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA2_SIDE)
        self.square(MET2, x, y, 0.28, 0.37)
        self.square(MET3, x, y, 0.33, 0.33)

    def stack(self, x, y, top):
        """li to the metal named by top (MET1, MET2 or MET3) at (x, y)."""
        self.mcon(x, y)
        if top in (MET2, MET3):
            self.via(x, y)
        if top == MET3:
            self.via2(x, y)

    # devices
    def mos(self, kind, x, y, w, l, gates, pitch=None, contacts=None, ends=True):
        """Horizontal diff strip from x with vertical gates, its bottom edge at y.

        gates: number of fingers; pitch: gate to gate (default with a contact between);
        contacts: the source/drain regions (0 .. gates) that get a column of licons.
        Returns the x of each gate's centre and of each source/drain region's centre.
        """
        pitch = pitch if pitch is not None else l + 2 * GATE_CONT + CONT
        end = DIFF_END if ends else GATE_CONT + CONT + 0.04
        length = 2 * end + gates * l + (gates - 1) * (pitch - l)
        self.box(DIFF, x, y, x + length, y + w)
        implant = NSDM if kind == "n" else PSDM
        self.box(implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
        gate_x = [x + end + l / 2 + i * pitch for i in range(gates)]
        for gx in gate_x:
            self.box(POLY, gx - l / 2, y - POLY_END, gx + l / 2, y + w + POLY_END)
        region_x = [x + end - GATE_CONT - CONT / 2]
        region_x += [gx + pitch / 2 for gx in gate_x[:-1]]
        region_x += [gate_x[-1] + l / 2 + GATE_CONT + CONT / 2]
        regions = range(gates + 1) if contacts is None else contacts
        for r in regions:
            self.contact_column(region_x[r], y, w)
        return gate_x, region_x

    def contact_column(self, x, y, w):
        """A column of diff licons across a width w from y, joined in li."""
        count = max(1, int((w - 2 * 0.04 + CONT) / (2 * CONT) + 1e-6))
        span = count * CONT + (count - 1) * CONT
        first = y + (w - span) / 2 + CONT / 2
        for i in range(count):
            self.square(LICON, x, first + i * 2 * CONT, CONT)
        top = first + (count - 1) * 2 * CONT
        self.box(LI, x - CONT / 2, first - CONT / 2 - 0.08, x + CONT / 2, top + CONT / 2 + 0.08)

    def tap(self, kind, x0, y0, x1, y1):
        """Substrate (p) or well (n) tap from (x0, y0) to (x1, y1), with licons along it."""
        self.box(TAP, x0, y0, x1, y1)
        implant = PSDM if kind == "p" else NSDM
        self.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        horizontal = (x1 - x0) >= (y1 - y0)
        if horizontal:
            yc = (y0 + y1) / 2
            count = max(1, int((x1 - x0 - 0.24 + CONT) / (2 * CONT) + 1e-6))
            start = (x0 + x1) / 2 - (count - 1) * CONT
            for i in range(count):
                self.square(LICON, start + 2 * i * CONT, yc, CONT)
            self.box(LI, start - CONT / 2 - 0.08, yc - CONT / 2,
                     start + (count - 1) * 2 * CONT + CONT / 2 + 0.08, yc + CONT / 2)
        else:
            xc = (x0 + x1) / 2
            count = max(1, int((y1 - y0 - 0.24 + CONT) / (2 * CONT) + 1e-6))
            start = (y0 + y1) / 2 - (count - 1) * CONT
            for i in range(count):
                self.square(LICON, xc, start + 2 * i * CONT, CONT)
            self.box(LI, xc - CONT / 2, start - CONT / 2 - 0.08,
                     xc + CONT / 2, start + (count - 1) * 2 * CONT + CONT / 2 + 0.08)
