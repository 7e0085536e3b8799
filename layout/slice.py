# Column slice layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import MET1, MET2, MET3, VIA, VIA_SIDE, Sheet, nm  # noqa: E402
from bitcell import column  # noqa: E402
from sense_amp import sense_amp  # noqa: E402
from footer_seg import footer_seg  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "dpram_slice.gds")
PNG = os.path.join(ROOT, "doc", "plots", "slice_layout.png")

TRACK = 0.2           # bitline met2 width
M3 = 0.3              # met3 width
GAP_COLUMN = 2.2      # column foot to port A's amplifier: the met2 to met3 steps
GAP_AMPS = 2.2        # between the two amplifiers: the met3 to met2 steps
GAP_FOOT = 1.0


def vbar(sheet, layer, x, y0, y1, width):
    sheet.box(layer, x - width / 2, y0, x + width / 2, y1)


def hbar(sheet, layer, x0, x1, y, width):
    sheet.box(layer, x0, y - width / 2, x1, y + width / 2)


def width_of(sheet):
    box = sheet.cell.bbox()
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def draw(layout):
    top = Sheet(layout, "dpram_slice")
    col, col_pins = column(layout)
    amp, amp_pins = sense_amp(layout)
    foot, foot_pins = footer_seg(layout)
    labels = []

    # centre lines
    xc = col_pins["VGND"][1]
    amp_xc = amp_pins["INN"][1] + 0.6
    _, amp_y0, _, amp_y1 = width_of(amp)
    _, foot_y0, _, foot_y1 = width_of(foot)
    _, col_y0, _, col_y1 = width_of(col)

    # stack: footer, port B's amplifier (mirrored), port A's, then the column
    foot_y = -foot_y0
    amp_b_y = foot_y + foot_y1 + GAP_FOOT - amp_y0
    amp_a_y = amp_b_y + (amp_y1 - amp_y0) + GAP_AMPS
    col_y = amp_a_y + amp_y1 + GAP_COLUMN - col_y0
    top.place(foot, xc - foot_pins["VGND"][1], foot_y)
    top.place(amp, xc + amp_xc, amp_b_y, mirror_x=True)
    top.place(amp, xc - amp_xc, amp_a_y)
    top.place(col, 0, col_y)

    def at(pins, name, dx, dy, mirror=False):
        layer, x, y = pins[name]
        return layer, (dx - x if mirror else dx + x), dy + y

    a_top = amp_a_y + amp_y1
    b_top = amp_b_y + amp_y1
    col_foot = col_y + col_y0

    # port A's bitlines straight down into its amplifier
    for name, pin in (("BLA", "INP"), ("BLBA", "INN")):
        _, x, y = at(amp_pins, pin, xc - amp_xc, amp_a_y)
        vbar(top, MET2, x, y, col_foot + 0.3, TRACK)
        labels.append((MET2, x, col_foot - 0.6, name))

    # port B's bitlines and VGND step up to met3 under the column
    steps = {"BLB": (1.2, 1.8, 0.4), "BLBB": (0.6, 0.8, 1.0), "VGND": (0.0, 0.0, 1.6)}
    for name, (track, lane, drop) in steps.items():
        y = col_foot - drop
        vbar(top, MET2, xc + track, y, col_foot + 0.3, TRACK)
        if lane != track:
            hbar(top, MET2, xc + track - TRACK / 2, xc + lane + TRACK / 2, y, TRACK)
        top.via2(xc + lane, y)
        labels.append((MET2, xc + track, col_foot - 0.15, name))

    # met3 over port A's amplifier, back to met2 above port B's
    for name, pin, drop in (("BLB", "INP", 1.0), ("BLBB", "INN", 0.4)):
        track, lane, up = steps[name]
        y = amp_a_y + amp_y0 - drop
        vbar(top, MET3, xc + lane, y, col_foot - up, M3)
        top.via2(xc + lane, y)
        _, x, y_pin = at(amp_pins, pin, xc + amp_xc, amp_b_y, mirror=True)
        hbar(top, MET2, x - TRACK / 2, xc + lane + TRACK / 2, y, TRACK)
        vbar(top, MET2, x, y_pin, y + TRACK / 2, TRACK)

    # VGND on met3 over both amplifiers, down to the footer's strap
    _, vx, vy = at(foot_pins, "VGND", xc - foot_pins["VGND"][1], foot_y)
    vbar(top, MET3, xc, vy, col_foot - 1.6, M3)
    top.via2(xc, vy)
    top.via(xc, vy, along_x=True)

    # sense amplifier and footer ports
    for name, pin in (("SAEA", "SAE"), ("QA", "OUT"), ("QAB", "OUTB")):
        labels.append(at(amp_pins, pin, xc - amp_xc, amp_a_y) + (name,))
    for name, pin in (("SAEB", "SAE"), ("QB", "OUT"), ("QBB", "OUTB")):
        labels.append(at(amp_pins, pin, xc + amp_xc, amp_b_y, mirror=True) + (name,))
    labels.append(at(foot_pins, "FOOT_EN", xc - foot_pins["VGND"][1], foot_y) + ("FOOT_EN",))
    labels.append(at(foot_pins, "VSS", xc - foot_pins["VGND"][1], foot_y) + ("VSS",))

    # join every VSS piece outside the blocks' left edges: the column's track over its top,
    # both amplifiers' rails and the footer's strap
    amp_x0 = width_of(amp)[0]
    left = xc - amp_xc + amp_x0
    spine = left - 0.45
    col_top = col_y + col_y1
    _, vss_x, _ = col_pins["VSS"]
    vbar(top, MET2, vss_x, col_top - 0.3, col_top + 0.6, TRACK)
    top.via(vss_x, col_top + 0.6, along_x=True)
    hbar(top, MET1, spine - 0.16, vss_x + 0.16, col_top + 0.6, 0.32)
    top.via(spine, col_top + 0.6, along_x=True)
    joins = [col_top + 0.6]
    for dx, dy, mirror in ((xc - amp_xc, amp_a_y, False), (xc + amp_xc, amp_b_y, True)):
        _, _, y = at(amp_pins, "VSS", dx, dy, mirror)
        hbar(top, MET1, spine - 0.16, left + 0.3, y, 0.34)
        top.via(spine, y)
        joins.append(y)
    _, fx, fy = at(foot_pins, "VSS", xc - foot_pins["VGND"][1], foot_y)
    hbar(top, MET1, spine - 0.16, fx, fy, 0.34)
    top.via(spine, fy)
    joins.append(fy)
    vbar(top, MET2, spine, min(joins) - 0.16, max(joins) + 0.16, 0.26)
    # join the two amplifiers' VVDD rails outside their right edge
    _, _, amp_x1, _ = width_of(amp)
    edge = xc + amp_x1 - amp_xc
    strap = edge + 0.45
    rails = []
    for dx, dy, mirror in ((xc - amp_xc, amp_a_y, False), (xc + amp_xc, amp_b_y, True)):
        _, _, y = at(amp_pins, "VVDD", dx, dy, mirror)
        hbar(top, MET1, edge - 0.3, strap + 0.16, y, 0.34)
        top.via(strap, y)
        rails.append(y)
    vbar(top, MET2, strap, min(rails), max(rails), 0.26)
    labels.append((MET1, edge - 0.2, rails[0], "VVDD"))

    # column ports
    for name in [f"WLA{r}" for r in range(16)] + [f"WLB{r}" for r in range(16)] + ["VDD"]:
        labels.append(at(col_pins, name, 0, col_y) + (name,))

    for layer, x, y, name in labels:
        top.label(layer, x, y, name)
    return top


def picture(layout, cell, path):
    """Write a small PNG of the layout with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(GDS, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    loaded = view.cellview(index).layout()
    view.select_cell(loaded.cell(cell.name).cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 300, 1500)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"slice: wrote {GDS}")
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    picture(layout, top.cell, PNG)
    print(f"slice: wrote {PNG}")


if __name__ == "__main__":
    main()
