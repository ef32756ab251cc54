#!/usr/bin/env python3
"""Draws the 16 x 16 array with its 32 LWL drivers as one cell, array, in build/gds/array.gds."""
import sys
from pathlib import Path

import klayout.db as db

ROWS = 16
COLUMNS = 8
BLOCKS = ("L", "R")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Bitcell, with half A on the left (BL side) and half B its mirror image. The bottom edge
# holds the supply contacts and the top edge the bitline contacts, both shared with the
# mirrored row next to it.
W = 5.30
H = 1.50
C = W / 2

# LWL driver, left of each block
WD = 11.60

# tap rows below row 0 and above row 15, with their met1 straps
TAP_H = 1.95
VSS_Y = -0.665
VDD_Y = -1.205
BSEL_Y = -1.645


class Cell:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cut(self, layer, x, y):
        half = {"licon": 0.085, "mcon": 0.085, "via": 0.075, "via2": 0.1}[layer]
        self.box(layer, x - half, y - half, x + half, y + half)

    def via_stack(self, x, y):
        """mcon and via at one spot, with the met1 pad between them."""
        self.cut("mcon", x, y)
        self.box("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        self.cut("via", x, y)

    def supply_contact(self, x, y):
        self.cut("licon", x, y)
        self.box("li", x - 0.175, y - 0.085, x + 0.175, y + 0.085)
        self.cut("mcon", x, y)

    def poly_contact(self, x, y):
        self.cut("licon", x, y)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def bitcell(layout):
    cell = Cell(layout, layout.create_cell("array_bitcell"))

    def mirror(x1, y1, x2, y2):
        return W - x2, y1, W - x1, y2

    def both(layer, *rect):
        cell.box(layer, *rect)
        cell.box(layer, *mirror(*rect))

    def both_cut(layer, x, y):
        cell.cut(layer, x, y)
        cell.cut(layer, W - x, y)

    # pull-down 0.84/0.15 and access 0.42/0.3 in one n diffusion
    both("diff", 0.24, -0.145, 1.08, 0.55)
    both("diff", 0.24, 0.55, 0.66, H + 0.145)
    both("nsdm", 0.0, -0.27, 1.205, H + 0.27)
    # pull-up 0.42/0.3
    both("diff", 1.60, -0.145, 2.02, 0.83)
    both("psdm", 1.475, -0.27, 2.145, 0.955)
    cell.box("nwell", 1.42, 0.0, W - 1.42, H)

    # inverter gates: 0.15 over the pull-down, 0.3 over the pull-up
    both("poly", 0.11, 0.145, 1.47, 0.295)
    both("poly", 1.47, 0.145, C - 0.135, 0.445)
    # the gates cross over between the pull-ups: A's gate ends in a low pad, B's rises to a
    # high one, so Q (li, high) and QB (li, low) pass each other
    cell.box("poly", C - 0.465, 0.145, C - 0.135, 0.475)
    cell.box("poly", C + 0.135, 0.145, C + 0.465, 0.82)
    # word line, strapped to LWL on met1 at the cell's centre
    cell.box("poly", 0.0, 1.03, W, 1.33)
    cell.box("npc", C - 0.5, 0.155, C + 0.5, 1.365)
    cell.cut("licon", C - 0.30, 0.34)
    cell.cut("licon", C + 0.30, 0.685)
    cell.cut("licon", C, 1.18)

    # diffusion contacts: supplies on the bottom edge, bitlines on the top edge
    both_cut("licon", 0.45, 0.0)
    both_cut("licon", 0.45, 0.44)
    both_cut("licon", 0.45, H)
    both_cut("licon", 1.81, 0.0)
    both_cut("licon", 1.81, 0.685)

    # Q
    cell.box("li", 0.285, 0.355, 0.615, 0.77)
    cell.box("li", 0.285, 0.60, C + 0.465, 0.77)
    cell.box("li", 1.645, 0.52, 1.975, 0.85)
    # QB
    cell.box("li", W - 0.615, 0.355, W - 0.285, 0.77)
    cell.box("li", W - 1.895, 0.60, W - 0.285, 0.77)
    cell.box("li", W - 1.895, 0.255, W - 1.725, 0.85)
    cell.box("li", C - 0.465, 0.255, W - 1.725, 0.425)
    # supplies and bitlines
    both("li", -0.085, -0.085, 0.615, 0.085)
    cell.box("li", 1.645, -0.085, W - 1.645, 0.085)
    both("li", 0.285, H - 0.10, 0.615, H + 0.10)
    cell.box("li", C - 0.165, 0.985, C + 0.165, 1.265)

    # met1: LWL across the row, pads for the stacks to met2
    cell.cut("mcon", C, 1.07)
    cell.box("met1", 0.0, 0.955, W, 1.185)
    for x, y in ((0.0, 0.0), (C, 0.0), (W, 0.0), (0.45, H), (W - 0.45, H)):
        cell.via_stack(x, y)

    # met2: VSS on both edges, BL, VDD in the middle, BLB
    for x in (0.0, 0.45, C, W - 0.45, W):
        cell.box("met2", x - 0.13, 0.0, x + 0.13, H)
    return cell.cell


def lwl_driver(layout):
    """NAND2 of GWL and BSEL into an inverter, one row high, pull-ups on the left."""
    cell = Cell(layout, layout.create_cell("array_lwl_driver"))
    cell.box("nwell", 0.2, 0.0, 7.4, H)
    cell.box("psdm", 1.725, -0.27, 7.325, 0.71)
    cell.box("nsdm", 7.725, -0.27, WD, 1.105)

    # diffusions: p2 (BSEL), p1 (GWL), p3 (NX, 2 um), n3 (NX), then the n1/n2 stack
    for x1, x2 in ((1.85, 2.85), (3.7, 4.7), (5.2, 7.2), (7.85, 8.85)):
        cell.box("diff", x1, -0.145, x2, 0.585)
    cell.box("diff", 9.9, -0.145, 10.9, 0.98)

    # gates
    cell.box("poly", 1.36, 0.145, 2.98, 0.295)
    cell.box("poly", 1.36, 0.15, 1.69, 0.42)
    cell.box("poly", 3.2, 0.145, 4.83, 0.295)
    cell.box("poly", 3.2, 0.15, 3.53, 0.42)
    cell.box("poly", 5.07, 0.145, 8.98, 0.295)
    cell.box("poly", 7.37, 0.145, 7.70, 0.97)
    cell.box("poly", 9.2, 0.145, 11.03, 0.295)
    cell.box("poly", 9.2, 0.15, 9.53, 0.42)
    cell.box("poly", 9.77, 0.545, 11.35, 0.695)
    cell.box("poly", 11.02, 0.545, 11.35, 0.815)
    # npc reaches the bottom edge where the row below has the same pad, so the two merge
    for x, y in ((1.525, 0.285), (3.365, 0.285), (9.365, 0.285)):
        cell.cut("licon", x, y)
        cell.box("npc", x - 0.185, 0.0, x + 0.185, y + 0.185)
    cell.poly_contact(7.535, 0.835)
    cell.poly_contact(11.185, 0.68)

    # sources on the bottom edge, drains above the gates
    for x in (2.35, 4.2, 5.7, 6.7, 8.35, 10.4):
        cell.supply_contact(x, 0.0)
    for x in (2.35, 4.2, 5.7, 6.7, 8.35):
        cell.cut("licon", x, 0.44)
    cell.cut("licon", 10.4, 0.835)
    cell.box("met1", 0.39, -0.145, 7.1, 0.145)
    cell.box("met1", 8.1, -0.145, WD, 0.145)

    # NX: both nand pull-ups, the stack's top and the inverter's gate
    cell.box("li", 2.265, 0.275, 2.435, 0.92)
    cell.box("li", 4.115, 0.275, 4.285, 0.92)
    cell.box("li", 2.265, 0.75, 10.565, 0.92)
    # LWL out on met1
    cell.box("li", 5.535, 0.355, 8.515, 0.525)
    cell.cut("mcon", 8.35, 0.44)
    cell.box("met1", 8.205, 0.325, 8.495, 1.185)
    cell.box("met1", 8.205, 0.955, WD, 1.185)
    # GWL down from met3 to the p1 and n2 gates
    for x in (3.365, 9.365):
        cell.box("li", x - 0.165, 0.2, x + 0.165, 0.525)
        cell.via_stack(x, 0.44)
        cell.box("met2", x - 0.16, 0.31, x + 0.16, 0.935)
        cell.cut("via2", x, 0.75)
    # BSEL from the two met2 lines at the driver's sides
    cell.box("li", 0.965, 0.2, 1.69, 0.37)
    cell.box("li", 0.965, 0.2, 1.135, 0.60)
    cell.via_stack(1.05, 0.47)
    cell.box("li", 11.02, 0.355, 11.35, 0.765)
    cell.via_stack(11.185, 0.44)

    # met2: VDD, BSEL (twice)
    for x in (0.55, 1.05, 11.185):
        cell.box("met2", x - 0.13, 0.0, x + 0.13, H)
    cell.cut("via", 0.55, 0.0)
    return cell.cell


def tap_row(layout, name, width, nwells, ptaps, implants, ntaps, vss, vdd, bsel=None):
    """Substrate and well ties below a row, with the supply straps on met1."""
    cell = Cell(layout, layout.create_cell(name))
    for x1, x2 in nwells:
        cell.box("nwell", x1, -1.59, x2, 0.0)
    for x1, x2 in ptaps:
        cell.box("tap", x1, -0.87, x2, -0.46)
        contacts(cell, x1, x2, VSS_Y)
    for x1, x2 in implants:
        cell.box("psdm", x1, -0.995, x2, -0.27)
    for x1, x2 in ntaps:
        cell.box("tap", x1, -1.41, x2, -1.0)
        cell.box("nsdm", x1 - 0.125, -1.535, x2 + 0.125, -0.875)
        contacts(cell, x1, x2, VDD_Y)
    cell.box("met1", -0.16, VSS_Y - 0.145, width + 0.16, VSS_Y + 0.145)
    cell.box("met1", -0.16, VDD_Y - 0.145, width + 0.16, VDD_Y + 0.145)
    for x in vss:
        cell.cut("via", x, VSS_Y)
        cell.box("met2", x - 0.13, VSS_Y - 0.165, x + 0.13, 0.0)
    for x in vdd:
        cell.cut("via", x, VDD_Y)
        cell.box("met2", x - 0.13, VDD_Y - 0.165, x + 0.13, 0.0)
    if bsel:
        cell.box("met1", bsel[0] - 0.16, BSEL_Y - 0.145, bsel[1] + 0.16, BSEL_Y + 0.145)
        for x in bsel:
            cell.cut("via", x, BSEL_Y)
            cell.box("met2", x - 0.13, BSEL_Y - 0.165, x + 0.13, 0.0)
    return cell.cell


def contacts(cell, x1, x2, y):
    """A row of tap contacts joined by li, each with an mcon up to the strap."""
    count = max(1, int((x2 - x1 - 0.25) // 0.5) + 1)
    span = (count - 1) * 0.5
    first = (x1 + x2) / 2 - span / 2
    cell.box("li", first - 0.165, y - 0.085, first + span + 0.165, y + 0.085)
    for k in range(count):
        cell.cut("licon", first + 0.5 * k, y)
        cell.cut("mcon", first + 0.5 * k, y)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    cell = bitcell(layout)
    driver = lwl_driver(layout)

    tap_cell = tap_row(layout, "array_tap_cell", W, nwells=[(1.42, W - 1.42)], ptaps=[(0.24, 1.08), (W - 1.08, W - 0.24)],
                       implants=[(0.0, 2.145), (W - 2.145, W)],
                       ntaps=[(C - 0.3, C + 0.3)], vss=[0.0, W], vdd=[C])
    tap_driver = tap_row(layout, "array_tap_driver", WD, nwells=[(0.2, 7.4)], ptaps=[(8.0, 10.9)],
                         implants=[(7.875, 11.025)], ntaps=[(2.0, 7.0)],
                         vss=[WD], vdd=[0.55], bsel=(1.05, 11.185))

    def put(child, rotation, x, y):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    # odd columns are mirrored about a vertical line, odd rows about their row line
    def place_column(child, tap, x, mirrored):
        x0 = x + W if mirrored else x
        plain, flipped = (db.DTrans.M90, db.DTrans.R180) if mirrored else (db.DTrans.R0, db.DTrans.M0)
        for row in range(ROWS):
            if row % 2:
                put(child, flipped, x0, (row + 1) * H)
            else:
                put(child, plain, x0, row * H)
        put(tap, plain, x0, 0.0)
        put(tap, flipped, x0, ROWS * H)

    x = 0.0
    origins = {}
    for block in BLOCKS:
        origins[block] = x
        place_column(driver, tap_driver, x, False)
        x += WD
        for column in range(COLUMNS):
            place_column(cell, tap_cell, x, column % 2 == 1)
            x += W
    width = x

    # GWL on met3 across both blocks
    shapes = Cell(layout, top)
    for row in range(ROWS):
        flip = row % 2 == 1
        low, high = (0.585, 0.915)
        y1, y2 = ((row + 1) * H - high, (row + 1) * H - low) if flip else (row * H + low, row * H + high)
        shapes.box("met3", 0.0, y1, width, y2)
        shapes.label("met3", f"GWL{row}", 0.15, (y1 + y2) / 2)

    # ports
    bottom = -TAP_H
    for block in BLOCKS:
        shapes.label("met2", f"BSEL_{block}", origins[block] + 1.05, BSEL_Y)
        for column in range(COLUMNS):
            left = origins[block] + WD + column * W
            bl, blb = (left + 0.45, left + W - 0.45) if column % 2 == 0 else (left + W - 0.45, left + 0.45)
            shapes.label("met2", f"BL_{block}{column}", bl, bottom + 0.1)
            shapes.label("met2", f"BLB_{block}{column}", blb, bottom + 0.1)
            for xline in (bl, blb):
                shapes.box("met2", xline - 0.13, bottom, xline + 0.13, 0.0)
                shapes.box("met2", xline - 0.13, ROWS * H, xline + 0.13, ROWS * H + TAP_H)
    shapes.label("met1", "VSS", 0.3, VSS_Y)
    shapes.label("met1", "VDD", 0.3, VDD_Y)

    top.flatten(-1, True)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return width, ROWS * H + 2 * TAP_H


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/array.gds")
    width, height = build(out)
    print(f"array: {width:.2f} x {height:.2f} um = {width * height:.0f} um2, cell {W * H:.2f} um2")
