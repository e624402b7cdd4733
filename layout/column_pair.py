#!/usr/bin/env python3
"""Draws the critical column pair of sram16x16 (column and replica column) in sky130A."""

import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "column_pair.gds"
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvtp": (78, 44), "lvtn": (125, 44),
}
METALS = ["li", "met1", "met2", "met3", "met4"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Pen:
    """Draws rectangles into one cell."""

    def __init__(self, cell, turned=False):
        self.cell = cell
        self.turned = turned

    def turn(self):
        """The same cell with x and y exchanged, for devices with vertical gates."""
        return Pen(self.cell, not self.turned)

    def rect(self, layer, x0, y0, x1, y1):
        if self.turned:
            x0, y0, x1, y1 = y0, x0, y1, x1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, xc, yc, width, height):
        self.rect(layer, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)

    def hwire(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, text, x, y):
        if self.turned:
            x, y = y, x
        number, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=5))

    # devices

    def fet(self, x0, y, width, lengths, kind="n", contacts=None, vt=None):
        """A vertical diffusion strip with horizontal gates, from the bottom contact at y up. Implants are
        drawn by the caller over whole regions, because boxes a device apart leave gaps under 0.38 um."""
        contacts = contacts or [True] * (len(lengths) + 1)
        centres, gates = [y], []
        for index, length in enumerate(lengths):
            bottom = centres[-1] + (0.14 if contacts[index] else 0.105)
            gates.append((bottom, bottom + length))
            centres.append(bottom + length + (0.14 if contacts[index + 1] else 0.105))
        x1 = x0 + width
        self.rect("diff", x0, y - 0.145, x1, centres[-1] + 0.145)
        for bottom, top in gates:
            self.rect("poly", x0 - 0.13, bottom, x1 + 0.13, top)
        for centre, contacted in zip(centres, contacts):
            if contacted:
                self.diff_contact(x0, x1, centre)
        if vt:
            self.rect(vt, x0 - 0.18, gates[0][0] - 0.18, x1 + 0.18, gates[-1][1] + 0.18)

    def diff_contact(self, x0, x1, y):
        count = max(1, int((x1 - x0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        span = count * 0.34 - 0.17
        start = (x0 + x1 - span) / 2
        for index in range(count):
            self.box("licon", start + 0.085 + index * 0.34, y, 0.17, 0.17)
        self.rect("li", start - 0.08, y - 0.1, start + span + 0.08, y + 0.1)

    def tap(self, xc, yc, kind="p"):
        self.box("tap", xc, yc, 0.41, 0.41)
        self.box("licon", xc, yc, 0.17, 0.17)
        self.box("li", xc, yc, 0.33, 0.2)
        self.box("psdm" if kind == "p" else "nsdm", xc, yc, 0.66, 0.66)

    def poly_contact(self, xc, yc, li_along="x", poly_along="x"):
        self.box("licon", xc, yc, 0.17, 0.17)
        self.box("poly", xc, yc, *((0.33, 0.27) if poly_along == "x" else (0.27, 0.33)))
        self.box("npc", xc, yc, 0.37, 0.37)
        self.box("li", xc, yc, *((0.33, 0.17) if li_along == "x" else (0.17, 0.33)))

    def via(self, xc, yc, top, bottom="li", along="x"):
        """Cuts and pads from one metal up to another at one point; the wider side of each pad runs along x
        or y."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        pads = {
            ("li", "mcon"): (0.17, 0.17), ("met1", "mcon"): (0.32, 0.26),
            ("met1", "via"): (0.32, 0.26), ("met2", "via"): (0.32, 0.26),
            ("met2", "via2"): (0.37, 0.28), ("met3", "via2"): (0.33, 0.33),
            ("met3", "via3"): (0.38, 0.32), ("met4", "via3"): (0.33, 0.33),
        }
        cuts = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
        for lower, upper in zip(levels, levels[1:]):
            cut, size = cuts[lower]
            self.box(cut, xc, yc, size, size)
            for metal in (lower, upper):
                width, height = pads[(metal, cut)]
                if along == "y":
                    width, height = height, width
                self.box(metal, xc, yc, width, height)


# bitcell, stepped in mirrored pairs: vss contacts shared on the bottom edge, rbl and wbl on the top
PITCH = 5.64
CELL_WIDTH = 6.1
ROW_Y = {"vga": 1.06, "rwl": 3.0, "wwl": 5.32}
LINE_X = {"vss": 0.15, "rbl": 1.13, "vdd": 3.035, "wbl": 4.5}
LINE_WIDTH = {"vss": 0.3, "rbl": 0.2, "vdd": 0.3, "wbl": 0.2}


def bitcell(library):
    cell = library.new_cell("bitcell")
    pen = Pen(cell)

    # read stack, vss shared at y = 0 and rbl at the top edge
    pen.fet(0.92, 0.0, 0.42, [0.15, 5.0], contacts=[True, False, True])
    pen.rect("poly", 0.475, 2.865, 0.92, 3.135)
    pen.poly_contact(0.64, ROW_Y["rwl"])
    pen.via(0.64, ROW_Y["rwl"], "met3")
    # Pads this near a shared edge draw their npc to the edge, so that it merges with the mirrored copy's.
    pen.rect("poly", 1.47, 0.14, 1.64, 0.29)
    pen.poly_contact(1.805, 0.24)
    pen.rect("npc", 1.62, 0.0, 1.99, 0.425)
    pen.via(1.13, PITCH, "met2")

    # xn2 and the PMOS pair share the qb gate
    pen.fet(1.81, ROW_Y["vga"], 0.42, [0.15])
    pen.fet(2.825, 0.43, 0.42, [0.35, 0.15], kind="p", vt="hvtp")
    pen.rect("poly", 2.36, 1.2, 2.695, 1.35)
    pen.poly_contact(2.505, 1.275, li_along="y")
    pen.rect("poly", 3.245, 0.685, 3.48, 0.92)
    pen.poly_contact(3.565, 0.82)
    pen.via(2.02, ROW_Y["vga"], "met3")
    pen.via(3.035, 1.06, "met2")
    pen.tap(3.035, 2.15, kind="n")
    pen.via(3.035, 2.15, "met2")
    pen.rect("nwell", 2.615, 0.0, 3.455, 2.54)

    # LVT pull-down at the bottom, access device at the top
    pen.fet(4.0, 0.0, 1.5, [0.15], vt="lvtn")
    pen.fet(4.0, PITCH - 0.43, 1.0, [0.15], vt="lvtn")
    pen.poly_contact(5.775, 0.24)
    pen.rect("npc", 5.59, 0.0, 5.96, 0.425)
    pen.rect("poly", 3.785, 5.35, 3.87, 5.5)
    pen.poly_contact(3.62, 5.40)
    pen.rect("npc", 3.435, 5.215, 3.805, PITCH)
    pen.via(3.62, ROW_Y["wwl"], "met3")
    pen.via(4.5, PITCH, "met2")

    # implants
    pen.rect("psdm", 2.7, 0.0, 3.37, 1.76)
    pen.rect("nsdm", 0.795, -0.27, 2.7, PITCH + 0.27)
    pen.rect("nsdm", 3.37, -0.27, CELL_WIDTH, PITCH + 0.27)
    pen.rect("nsdm", 2.7, 1.76, 3.37, PITCH + 0.27)

    # qb
    pen.rect("li", 1.64, 0.155, 2.59, 0.325)
    pen.rect("li", 2.42, 0.155, 2.59, 1.44)
    pen.rect("li", 2.42, 0.33, 4.075, 0.53)

    # q
    pen.rect("li", 3.2, 1.39, 5.86, 1.59)
    pen.rect("li", 3.48, 0.735, 3.65, 1.59)
    pen.rect("li", 5.69, 0.155, 5.86, 5.31)
    pen.rect("li", 5.005, 5.11, 5.86, 5.31)
    pen.via(2.02, 1.49, "met1")
    pen.via(3.035, 1.49, "met1")
    pen.hwire("met1", 1.86, 3.195, 1.49, 0.26)

    # vss rail and tap
    pen.tap(0.44, 0.0)
    pen.rect("li", 0.44, -0.1, 1.13, 0.1)
    pen.hwire("met1", 0.0, CELL_WIDTH, 0.0, 0.29)
    for x in (0.44, 1.13, 4.3, 4.75, 5.2):
        pen.via(x, 0.0, "met1")
    pen.via(LINE_X["vss"], 0.0, "met2", bottom="met1")

    # lines
    for net in ("rwl", "wwl", "vga"):
        pen.hwire("met3", 0.0, CELL_WIDTH, ROW_Y[net], 0.3)
    for net, x in LINE_X.items():
        pen.vwire("met2", x, 0.0, PITCH, LINE_WIDTH[net])
    return cell


# write driver and rbl precharge; the complex gate in three sections on an NMOS and a PMOS strip
def write_precharge(library):
    cell = library.new_cell("write_precharge")
    pen = Pen(cell)

    # sections: wbl_b gate, wbl_en gate, wbl driver
    for y, lengths in ((0.3, [0.15, 0.15]), (1.72, [0.15]), (2.71, [0.15, 0.15])):
        pen.fet(2.08, y, 1.0, lengths)
    pen.fet(3.68, 0.3, 2.0, [0.15, 0.15], kind="p", vt="hvtp")
    pen.fet(4.68, 1.72, 1.0, [0.15], kind="p", vt="hvtp")
    pen.fet(4.18, 2.71, 1.5, [0.15, 0.15], kind="p", vt="hvtp")
    for y0, y1, x1 in ((0.44, 0.59, 3.55), (0.87, 1.02, 3.55), (1.86, 2.01, 4.55),
                       (2.85, 3.0, 4.05), (3.28, 3.43, 4.05)):
        pen.rect("poly", 3.21, y0, x1, y1)

    # gate pads
    pen.poly_contact(1.805, 0.515, li_along="y")
    pen.via(1.805, 0.515, "met3")
    pen.poly_contact(3.355, 0.945, li_along="y")
    pen.rect("li", 3.27, 0.86, 3.44, 1.31)
    pen.via(3.355, 1.225, "met3")
    pen.poly_contact(1.805, 1.935, li_along="y")
    pen.via(1.805, 1.935, "met3")
    pen.rect("poly", 3.19, 2.85, 3.52, 3.43)
    pen.poly_contact(3.355, 3.14, li_along="y")

    # nm
    for y in (0.3, 1.16, 1.72):
        pen.via(2.3, y, "met1")
    pen.vwire("met1", 2.3, 0.3, 1.72, 0.32)

    # wbl_b
    pen.via(2.91, 0.73, "met1")
    pen.hwire("met1", 2.91, 4.0, 0.73, 0.26)
    pen.via(4.0, 0.3, "met1")
    pen.rect("li", 3.27, 2.05, 4.7, 2.25)
    pen.rect("li", 3.27, 2.05, 3.44, 3.1)
    pen.via(4.0, 2.15, "met1")
    pen.vwire("met1", 4.0, 0.3, 2.15, 0.32)

    # vss
    for y in (2.15, 2.71, 3.57):
        pen.via(2.3, y, "met1")
    pen.vwire("met1", 2.3, 2.15, 3.57, 0.32)
    pen.hwire("met1", 0.15, 2.3, 3.57, 0.26)
    pen.tap(1.55, 3.2)
    pen.via(1.55, 3.2, "met1")
    pen.vwire("met1", 1.55, 3.2, 3.57, 0.32)

    # wbl
    pen.via(2.91, 3.14, "met1")
    pen.via(4.5, 3.14, "met2")
    pen.hwire("met1", 2.91, 4.5, 3.14, 0.26)

    # precharge
    pen.fet(4.08, 4.13, 1.0, [0.15], kind="p")
    pen.rect("poly", 3.76, 4.27, 4.08, 4.42)
    pen.poly_contact(3.76, 4.345, li_along="y")
    pen.rect("li", 3.675, 3.85, 3.845, 4.2)
    pen.via(3.76, 3.95, "met3")
    pen.rect("li", 4.9, 4.03, 5.53, 4.23)
    pen.rect("li", 5.26, 4.03, 5.53, 4.45)
    pen.via(4.3, 4.56, "met1")
    pen.hwire("met1", LINE_X["rbl"], 4.3, 4.56, 0.26)

    # vdd
    for y in (1.16, 1.72, 2.71, 3.57):
        pen.via(5.45, y, "met1")
    pen.vwire("met1", 5.45, 1.16, 4.35, 0.32)
    pen.tap(5.555, 4.35, kind="n")
    pen.via(5.555, 4.35, "met1")

    # wells and implants
    pen.rect("nwell", 3.5, -0.025, 5.94, 4.885)
    pen.rect("nsdm", 1.955, 0.03, 3.205, 3.84)
    pen.rect("psdm", 3.555, 0.03, 5.805, 3.84)
    pen.rect("psdm", 3.555, 3.84, 5.205, 4.83)
    return cell


# sense latch: digital half, a row of NMOS under a row of PMOS with vertical gates
def latch_logic(pen):
    turned = pen.turn()
    # buffer, set inverter, NOR of set, NOR of rst (mirrored), rst inverter (mirrored)
    for x, lengths, nwidth, pwidth in ((0.55, [0.15, 0.15], 0.5, 1.0), (1.97, [0.15], 0.42, 0.42),
                                       (2.96, [0.15, 0.15], 0.42, 0.84), (4.38, [0.15, 0.15], 0.42, 0.84),
                                       (5.80, [0.15], 0.42, 0.42)):
        turned.fet(0.75, x, nwidth, lengths)
        turned.fet(2.65, x, pwidth, lengths, kind="p")
        for index in range(len(lengths)):
            gate = x + 0.14 + 0.43 * index
            pen.rect("poly", gate, 0.75 + nwidth + 0.13, gate + 0.15, 2.52)

    # gate pads
    pen.rect("poly", 0.3, 1.93, 1.27, 2.08)
    pen.poly_contact(0.3, 2.005, li_along="y")
    for x, gate in ((1.985, 2.11), (2.975, 3.1), (3.805, 3.53), (4.395, 4.52), (5.225, 4.95), (6.215, 5.94)):
        pen.rect("poly", min(x, gate), 1.535, max(x, gate + 0.15), 1.665)
        pen.poly_contact(x, 1.6, li_along="y")
    pen.rect("npc", 3.62, 1.415, 4.58, 1.785)

    # outputs
    pen.rect("li", 0.88, 1.0, 1.08, 2.8)
    pen.rect("li", 2.30, 1.0, 2.50, 2.8)
    pen.rect("li", 2.30, 1.51, 3.06, 1.69)
    pen.rect("li", 3.29, 1.0, 3.49, 2.15)
    pen.rect("li", 3.29, 1.95, 4.48, 2.15)
    pen.rect("li", 3.72, 1.95, 3.92, 2.8)
    pen.rect("li", 4.31, 1.6, 4.48, 2.15)
    pen.rect("li", 4.71, 1.0, 4.91, 2.52)
    pen.rect("li", 4.28, 2.32, 4.91, 2.52)
    pen.rect("li", 4.28, 2.32, 4.48, 2.8)
    pen.rect("li", 5.70, 1.0, 5.90, 2.8)
    pen.rect("li", 5.14, 1.51, 5.90, 1.69)

    # q and qb
    pen.via(4.38, 2.42, "met1")
    pen.via(3.805, 1.6, "met1")
    pen.hwire("met1", 3.805, 4.38, 2.42, 0.26)
    pen.vwire("met1", 3.805, 1.6, 2.42, 0.32)
    pen.via(4.395, 1.6, "met1")
    pen.via(0.3, 2.005, "met1")
    pen.vwire("met1", 4.395, 0.9, 1.6, 0.32)
    pen.hwire("met1", 0.3, 4.395, 0.9, 0.26)
    pen.vwire("met1", 0.3, 0.9, 2.005, 0.32)
    pen.via(0.98, 1.9, "met1")

    # inputs from the StrongARM stage
    pen.via(1.985, 1.6, "met2")
    pen.via(6.215, 1.6, "met2")

    # rails and taps
    pen.hwire("met1", 0.0, 6.45, 0.25, 0.26)
    pen.hwire("met1", 0.0, 6.45, 4.15, 0.26)
    pen.rect("li", 0.45, 0.15, 6.33, 0.35)
    pen.rect("li", 0.45, 4.05, 6.33, 4.25)
    for x in (0.55, 1.41, 1.97, 2.96, 3.82, 4.38, 5.24, 6.23):
        pen.rect("li", x - 0.1, 0.15, x + 0.1, 0.9)
    for x in (0.55, 1.41, 1.97, 2.96, 5.24, 6.23):
        pen.rect("li", x - 0.1, 2.9, x + 0.1, 4.25)
    for x in (1.69, 3.39, 4.81):
        pen.tap(x, 0.25)
        pen.via(x, 0.25, "met1")
    for x in (0.98, 3.39, 4.81):
        pen.tap(x, 4.15, kind="n")
        pen.via(x, 4.15, "met1")
    pen.rect("nwell", 0.2, 2.47, 6.56, 4.54)
    pen.rect("nsdm", 0.28, 0.625, 6.5, 1.375)
    pen.rect("psdm", 0.28, 2.525, 6.5, 3.775)


# sense latch: StrongARM stage above the digital half, rows of devices with vertical gates
def latch_core(pen):
    turned = pen.turn()

    # cross PMOS (LVT) and reset devices
    turned.fet(5.1, 0.6, 1.5, [0.35, 0.35], kind="p", vt="lvtn")
    turned.fet(5.1, 2.42, 0.6, [0.3, 0.3], kind="p")
    turned.fet(5.1, 4.14, 0.6, [0.3, 0.3], kind="p")
    pen.rect("poly", 0.74, 6.6, 1.09, 7.2)
    pen.rect("poly", 1.37, 4.78, 1.72, 5.1)
    pen.poly_contact(1.545, 4.78)
    pen.rect("poly", 2.56, 4.77, 5.75, 4.97)
    pen.poly_contact(5.75, 4.7)
    pen.via(5.75, 4.7, "met2")
    pen.rect("li", 0.5, 4.695, 3.68, 4.865)
    pen.rect("li", 0.5, 4.695, 0.7, 5.3)
    pen.rect("li", 3.48, 4.695, 3.68, 5.3)
    pen.via(1.985, 4.78, "met2")
    pen.rect("li", 1.76, 6.4, 1.96, 7.0)
    pen.rect("li", 2.32, 5.4, 2.52, 7.0)
    pen.rect("li", 0.75, 6.83, 3.60, 7.0)
    for x in (1.23, 3.0, 4.72):
        pen.via(x, 5.4, "met1")
        pen.vwire("met1", x, 4.15, 5.4, 0.32)
    pen.via(5.3, 5.4, "met1")
    pen.via(5.25, 5.4, "met2", bottom="met1")
    pen.rect("nwell", 0.275, 4.4, 5.625, 6.78)
    pen.rect("psdm", 0.33, 4.975, 5.57, 6.725)

    # cross NMOS, two fingers a side
    turned.fet(7.5, 0.6, 1.5, [0.5, 0.5])
    turned.fet(7.5, 2.72, 1.5, [0.5, 0.5])
    for x0, x1 in ((0.74, 1.24), (1.52, 2.02), (2.86, 3.36), (3.64, 4.14)):
        pen.rect("poly", x0, 7.125, x1, 7.5)
    pen.rect("poly", 0.74, 7.125, 2.02, 7.275)
    pen.poly_contact(1.63, 7.2)
    pen.rect("li", 1.465, 6.83, 1.795, 7.2)
    pen.rect("poly", 2.86, 7.125, 4.75, 7.275)
    pen.poly_contact(4.75, 7.2)
    pen.via(4.75, 7.2, "met2")
    pen.via(1.38, 8.25, "met2")
    pen.rect("li", 3.40, 6.7, 3.60, 7.6)
    pen.rect("li", 4.04, 5.4, 4.38, 7.6)
    pen.vwire("met2", 1.985, 1.6, 7.2, 0.2)
    pen.hwire("met2", 1.38, 4.75, 7.2, 0.2)
    pen.vwire("met2", 1.38, 7.2, 8.25, 0.2)
    pen.vwire("met2", 6.215, 1.6, 6.8, 0.2)
    pen.via(6.215, 6.8, "met2", bottom="met1")
    pen.hwire("met1", 3.5, 6.215, 6.8, 0.26)
    pen.via(3.5, 6.8, "met1")

    # fp and fn between the cross NMOS and the input pair
    for x in (0.6, 2.16, 2.72, 4.28):
        pen.via(x, 8.75, "met1")
        pen.vwire("met1", x, 8.75, 9.3, 0.32)
    pen.hwire("met1", 0.6, 2.16, 9.3, 0.26)
    pen.hwire("met1", 2.72, 4.28, 9.3, 0.26)
    pen.vwire("met1", 1.64, 9.3, 10.9, 0.32)
    pen.vwire("met1", 2.90, 9.3, 10.35, 0.32)
    pen.vwire("met2", 5.25, 5.4, 10.9, 0.2)

    # input pair ABBA on two strips, dummies at both ends
    # Each strip is drain, gate, tail, gate, drain, so that both sides own two end drains alike. On one
    # strip the inner pair would share a middle drain and carry half the junction of the outer pair.
    turned.fet(10.1, 0.45, 2.5, [0.35])
    turned.fet(10.1, 1.64, 2.5, [0.35] * 2)
    turned.fet(10.1, 3.46, 2.5, [0.35] * 2)
    turned.fet(10.1, 5.28, 2.5, [0.35])
    for x in (1.955, 4.405):
        pen.rect("poly", x - 0.175, 12.6, x + 0.175, 12.875)
        pen.poly_contact(x, 12.875)
        pen.via(x, 12.875, "met2")
    pen.hwire("met2", 1.13, 4.405, 12.875, 0.28)
    for x in (2.585, 3.775):
        pen.rect("poly", x - 0.175, 9.825, x + 0.175, 10.1)
        pen.poly_contact(x, 9.825)
    pen.rect("li", 2.42, 9.74, 4.75, 9.91)
    pen.via(4.65, 9.825, "met3")
    for x, y in ((0.765, 9.825), (5.595, 12.875)):
        pen.rect("poly", x - 0.175, min(y, 10.1), x + 0.175, max(y, 12.6))
        pen.poly_contact(x, y)
    pen.rect("li", 0.35, 9.74, 1.18, 9.91)
    pen.rect("li", 0.35, 9.74, 0.55, 10.3)
    pen.rect("li", 0.98, 9.74, 1.18, 10.3)
    pen.via(0.45, 9.825, "met1")
    pen.hwire("met1", 0.15, 0.45, 9.825, 0.26)
    pen.rect("li", 5.18, 12.79, 6.01, 12.96)
    pen.rect("li", 5.18, 12.4, 5.38, 12.96)
    pen.rect("li", 5.81, 12.4, 6.01, 12.96)
    for x in (1.64, 4.72):
        pen.via(x, 10.9, "met1")
    pen.hwire("met1", 1.64, 5.25, 10.9, 0.26)
    pen.via(5.25, 10.9, "met2", bottom="met1")
    for x in (2.90, 3.46):
        pen.via(x, 10.35, "met1")
    # fn runs beside sae as far as fp's line to its reset device does, so that the rising sae lifts
    # both alike. Without it sae coupled 0.53 fF into fp and 0.04 fF into fn.
    pen.hwire("met1", 2.90, 5.8, 10.35, 0.26)
    pen.via(5.8, 10.35, "met2", bottom="met1")
    pen.vwire("met2", 5.8, 7.9, 10.35, 0.2)
    for x in (2.27, 4.09):
        pen.via(x, 12.1, "met1")
    pen.hwire("met1", 2.27, 4.09, 12.1, 0.26)

    # tail, two fingers
    turned.fet(13.3, 2.47, 1.5, [0.15, 0.15])
    for x in (2.47, 3.33):
        pen.via(x, 13.6, "met1")
        pen.vwire("met1", x, 12.1, 13.6, 0.32)
    pen.rect("poly", 2.61, 14.93, 3.8, 15.08)
    pen.poly_contact(3.8, 15.0)
    pen.via(3.8, 15.0, "met3")
    # sae steps out to x 6.3 above the r_n pad, away from fp's line
    pen.hwire("met2", 3.8, 6.3, 15.0, 0.28)
    pen.vwire("met2", 6.3, 7.3, 15.0, 0.2)
    pen.hwire("met2", 5.75, 6.3, 7.3, 0.2)
    pen.vwire("met2", 5.75, 4.7, 7.3, 0.2)

    # vss over the tail
    pen.via(2.90, 14.5, "met1")
    pen.vwire("met1", 2.90, 14.5, 15.5, 0.32)
    pen.via(5.595, 12.875, "met1")
    pen.vwire("met1", 5.595, 12.875, 15.5, 0.32)
    pen.hwire("met1", 0.15, 5.595, 15.5, 0.26)
    pen.tap(1.0, 15.5)
    pen.via(1.0, 15.5, "met1")
    pen.via(0.15, 15.5, "met2", bottom="met1")
    pen.via(0.15, 9.825, "met2", bottom="met1")
    pen.rect("nsdm", 0.31, 7.375, 4.55, 9.125)
    pen.rect("nsdm", 0.18, 9.975, 6.18, 12.725)
    pen.rect("nsdm", 2.2, 13.175, 3.6, 14.925)


# column: cells, write driver with the rbl precharge, sense latch
WRITE_Y = -5.4
LATCH_Y = -21.725


def sense_latch(library):
    cell = library.new_cell("sense_latch")
    pen = Pen(cell)
    latch_logic(pen)
    latch_core(pen)
    return cell


def column(library, top):
    pen = Pen(top)
    cell = bitcell(library)
    for word in range(16):
        if word % 2 == 0:
            top.add(gdstk.Reference(cell, (0, word * PITCH)))
        else:
            top.add(gdstk.Reference(cell, (0, (word + 1) * PITCH), x_reflection=True))
    top.add(gdstk.Reference(write_precharge(library), (0, WRITE_Y)))
    top.add(gdstk.Reference(sense_latch(library), (0, LATCH_Y)))
    bottom = LATCH_Y

    # lines from the cells down through the periphery
    pen.vwire("met2", LINE_X["vss"], bottom, 0.0, 0.3)
    pen.via(LINE_X["vss"], WRITE_Y + 3.57, "met2", bottom="met1")
    pen.via(LINE_X["vss"], LATCH_Y + 0.25, "met2", bottom="met1")
    pen.via(LINE_X["vss"], LATCH_Y + 9.825, "met2", bottom="met1")
    pen.via(LINE_X["vss"], LATCH_Y + 15.5, "met2", bottom="met1")
    pen.vwire("met2", LINE_X["rbl"], LATCH_Y + 12.875, 0.0, 0.2)
    pen.via(LINE_X["rbl"], WRITE_Y + 4.56, "met2", bottom="met1")
    pen.vwire("met2", LINE_X["wbl"], WRITE_Y + 3.14, 0.0, 0.2)

    # vdd: cells at x 3.035, write driver at 5.45, latch at 6.75
    pen.vwire("met2", LINE_X["vdd"], -0.6, 0.0, 0.3)
    pen.via(LINE_X["vdd"], -0.6, "met3", bottom="met2")
    pen.hwire("met3", LINE_X["vdd"], 5.45, -0.6, 0.3)
    pen.via(5.45, -0.6, "met3", bottom="met2")
    pen.vwire("met2", 5.45, WRITE_Y - 0.3, -0.6, 0.3)
    pen.via(5.45, WRITE_Y + 2.4, "met2", bottom="met1")
    pen.hwire("met2", 5.45, 6.75, WRITE_Y - 0.3, 0.3)
    pen.vwire("met2", 6.75, LATCH_Y + 3.0, WRITE_Y - 0.3, 0.3)
    pen.hwire("met1", 6.0, 6.9, LATCH_Y + 4.15, 0.26)
    pen.via(6.75, LATCH_Y + 4.15, "met2", bottom="met1")
    pen.rect("nwell", 2.615, -1.34, 3.455, 0.05)
    pen.rect("nwell", 2.615, -1.34, 4.0, -0.5)

    # dout down to the bottom edge
    pen.via(0.98, LATCH_Y + 1.9, "met2", bottom="met1")
    pen.vwire("met2", 0.98, bottom, LATCH_Y + 1.9, 0.2)

    # control lines to the left edge
    for name, x, y in (("fill", 1.805, WRITE_Y + 0.515), ("din", 3.355, WRITE_Y + 1.225),
                       ("wbl_en", 1.805, WRITE_Y + 1.935), ("pre_n", 3.76, WRITE_Y + 3.95),
                       ("sae", 3.8, LATCH_Y + 15.0)):
        pen.hwire("met3", 0.0, x, y, 0.3)
        pen.label("met3", name, 0.15, y)
    pen.hwire("met3", 4.65, 7.5, LATCH_Y + 9.825, 0.3)

    # labels
    for word in range(16):
        base, sign = (word * PITCH, 1) if word % 2 == 0 else ((word + 1) * PITCH, -1)
        for net in ("rwl", "wwl", "vga"):
            pen.label("met3", f"{net}{word}", 0.15, base + sign * ROW_Y[net])
    for net, x, y in (("vss", LINE_X["vss"], 2.0), ("rbl", LINE_X["rbl"], 2.0), ("vdd", LINE_X["vdd"], 2.0),
                      ("wbl", LINE_X["wbl"], 2.0), ("dout", 0.98, bottom + 0.2)):
        pen.label("met2", net, x, y)


# replica column: read stacks at the cells' pitch, precharge, enable gates and the ref capacitor
# Stack gates, bottom row first; the enable gates drive en_b, en_c and en_d from test_ref.
REF_WORDLINE = ["rwl_replica"] * 13 + ["vss"] * 3
REF_ENABLE = ["vdd"] * 2 + ["en_b"] * 6 + ["en_c"] * 2 + ["en_d"] * 3 + ["vss"] * 3
TBL_WORDLINE = ["rwl_replica"] * 2 + ["vss"] * 14
TBL_ENABLE = ["vdd", "en_b"] + ["vss"] * 14
ENABLE_GATES = [
    ("inv", ["test_ref0"], "t0b"),
    ("inv", ["test_ref1"], "t1b"),
    ("nand", ["t1b", "test_ref0"], "en_b"),
    ("inv", ["t1b"], "en_c"),
    ("nand", ["test_ref1", "test_ref0"], "end_n"),
    ("inv", ["end_n"], "en_d"),
]

REPLICA_X = 7.4
REPLICA_WIDTH = 11.0
ENABLE_SLOTS = (0.9, 1.4, 1.9, 2.4)
REPLICA_LINES = {"vss": (0.3, 6.0, 8.9), "vdd": (2.9, 8.3), "ref": (4.225,), "rwl_replica": (5.4,), "tbl": (6.96,)}
PRECHARGE_Y = -3.0
LOGIC_Y = LATCH_Y
MIM_Y = 30.0
MIM_LENGTH = 15.0


def replica_row(library):
    cell = library.new_cell("replica_row")
    pen = Pen(cell)
    for x0 in (4.015, 6.75):
        pen.fet(x0, 0.0, 0.42, [0.15, 5.0], contacts=[True, False, True])
        pen.via(x0 + 0.21, PITCH, "met2")
        pen.via(x0 + 0.21, 0.0, "met1")

    # enable gate pads, near the shared vss contacts
    for x, bridge, y in ((3.55, (3.715, 3.885), 0.7), (7.635, (7.3, 7.47), 1.2)):
        pen.rect("poly", bridge[0], 0.14, bridge[1], 0.29)
        pen.poly_contact(x, 0.24)
        pen.rect("npc", x - 0.185, 0.0, x + 0.185, 0.425)
        pen.rect("li", x - 0.085, 0.155, x + 0.085, y + 0.085)
        pen.via(x, y, "met1")

    # wordline pads
    pen.poly_contact(4.71, 3.0)
    pen.via(4.71, 3.0, "met1")
    pen.poly_contact(6.475, 2.0)
    pen.via(6.475, 2.0, "met1")

    # vss rail and tap
    pen.tap(5.7, 0.0)
    pen.via(5.7, 0.0, "met1")
    pen.hwire("met1", 0.0, 9.2, 0.0, 0.29)
    for x in REPLICA_LINES["vss"]:
        pen.via(x, 0.0, "met2", bottom="met1")
    for x0 in (4.015, 6.75):
        pen.rect("nsdm", x0 - 0.125, -0.27, x0 + 0.545, PITCH + 0.27)
    return cell


def enable_lines():
    names = [name for name in dict.fromkeys(REF_ENABLE + TBL_ENABLE) if name not in ("vdd", "vss")]
    if len(names) > len(ENABLE_SLOTS):
        raise ValueError(f"{len(names)} enable lines, room for {len(ENABLE_SLOTS)}")
    return dict(zip(names, ENABLE_SLOTS))


def line_x(net, pad_x):
    """x of the replica line of a net nearest to a pad."""
    choices = dict(REPLICA_LINES, **{name: (x,) for name, x in enable_lines().items()})[net]
    return min(choices, key=lambda x: abs(x - pad_x))


def logic_gate(pen, kind, x, y):
    """An inverter or a NAND2 with vertical gates. Returns its pins, inputs from the output side, then the
    output, each as (x, y, lowest metal)."""
    turned = pen.turn()
    lengths = [0.15] if kind == "inv" else [0.15, 0.15]
    turned.fet(y + 1.2, x, 0.42, lengths)
    turned.fet(y + 3.1, x, 0.42, lengths, kind="p")
    for index in range(len(lengths)):
        gate = x + 0.14 + 0.43 * index
        pen.rect("poly", gate, y + 1.07, gate + 0.15, y + 3.65)
    pen.rect("poly", x + 0.015, y + 1.885, x + 0.29, y + 2.015)
    pen.poly_contact(x + 0.015, y + 1.95, li_along="y")
    pins = [(x + 0.015, y + 1.95, "li")]
    if kind == "nand":
        # the gate next to the output has its pad under the NMOS, so that the pads do not crowd
        pen.rect("poly", x + 0.57, y + 0.88, x + 0.72, y + 1.07)
        pen.poly_contact(x + 0.645, y + 0.88, li_along="y", poly_along="y")
        pen.via(x + 0.645, y + 0.88, "met1")
        pen.hwire("met1", x + 0.645, x + 1.1, y + 0.88, 0.26)
        pins.insert(0, (x + 1.1, y + 0.88, "met1"))
        pen.rect("li", x + 0.76, y + 1.3, x + 0.96, y + 2.3)
        pen.rect("li", x + 0.33, y + 2.1, x + 0.96, y + 2.3)
        pen.rect("li", x + 0.33, y + 2.1, x + 0.53, y + 3.4)
        supplies = ([x], [x, x + 0.86])
    else:
        pen.rect("li", x + 0.33, y + 1.3, x + 0.53, y + 3.4)
        supplies = ([x], [x])
    pins.append((x + 0.43, y + 2.65, "li"))
    for sx in supplies[0]:
        pen.rect("li", sx - 0.1, y + 0.15, sx + 0.1, y + 1.4)
    for sx in supplies[1]:
        pen.rect("li", sx - 0.1, y + 3.3, sx + 0.1, y + 4.1)
    return pins


def replica(library, top):
    pen = Pen(top)
    x0 = REPLICA_X
    row = replica_row(library)
    for word in range(16):
        if word % 2 == 0:
            top.add(gdstk.Reference(row, (x0, word * PITCH)))
        else:
            top.add(gdstk.Reference(row, (x0, (word + 1) * PITCH), x_reflection=True))

    # stack gates from the table
    for word in range(16):
        base, sign = (word * PITCH, 1) if word % 2 == 0 else ((word + 1) * PITCH, -1)
        for pad_x, pad_y, net in ((3.55, 0.7, REF_ENABLE[word]), (4.71, 3.0, REF_WORDLINE[word]),
                                  (6.475, 2.0, TBL_WORDLINE[word]), (7.635, 1.2, TBL_ENABLE[word])):
            target = line_x(net, pad_x)
            y = base + sign * pad_y
            pen.hwire("met1", x0 + pad_x, x0 + target, y, 0.26)
            pen.via(x0 + target, y, "met2", bottom="met1")

    # precharge, sixteen fingers on ref and one on tbl, gates joined below the strip
    yr = PRECHARGE_Y
    pen.turn().fet(yr, x0 + 0.6, 1.0, [0.15] * 17, kind="p")
    pen.rect("poly", x0 + 0.74, yr - 0.33, x0 + 7.77, yr - 0.13)
    pen.poly_contact(x0 + 3.55, yr - 0.32)
    pen.via(x0 + 3.55, yr - 0.32, "met2")
    pen.vwire("met2", x0 + 3.55, yr - 0.32, WRITE_Y + 3.95, 0.2)
    pen.via(x0 + 3.55, WRITE_Y + 3.95, "met3", bottom="met2")
    for finger in range(18):
        x = x0 + 0.6 + 0.43 * finger
        if finger % 2 == 0:
            pen.rect("li", x - 0.1, yr + 0.9, x + 0.1, yr + 1.6)
        elif finger < 17:
            pen.via(x, yr + 0.25, "met1")
    pen.hwire("met1", x0 + 1.03, x0 + 7.05, yr + 0.25, 0.26)
    pen.via(x0 + REPLICA_LINES["ref"][0], yr + 0.25, "met2", bottom="met1")
    pen.via(x0 + 7.91, yr + 0.75, "met1")
    pen.hwire("met1", x0 + REPLICA_LINES["tbl"][0], x0 + 7.91, yr + 0.75, 0.26)
    pen.via(x0 + REPLICA_LINES["tbl"][0], yr + 0.75, "met2", bottom="met1")
    pen.rect("li", x0 + 0.5, yr + 1.4, x0 + 7.58, yr + 1.6)
    pen.hwire("met1", x0 + 0.0, x0 + 9.2, yr + 1.5, 0.26)
    for x in (1.03, 3.61, 6.19):
        pen.tap(x0 + x, yr + 1.5, kind="n")
        pen.via(x0 + x, yr + 1.5, "met1")
    for x in REPLICA_LINES["vdd"]:
        pen.via(x0 + x, yr + 1.5, "met2", bottom="met1")
    pen.rect("nwell", x0 + 0.275, yr - 0.18, x0 + 8.235, yr + 1.885)
    pen.rect("psdm", x0 + 0.33, yr - 0.125, x0 + 8.18, yr + 1.125)

    # enable gates on a bus of met3 tracks, one a net
    y = LOGIC_Y
    pins = {}
    x = x0 + 3.4
    for kind, inputs, output in ENABLE_GATES:
        for net, pin in zip(inputs + [output], logic_gate(pen, kind, x, y)):
            pins.setdefault(net, []).append(pin)
        x += 1.1 if kind == "inv" else 1.6
    tracks = [net for net in pins if len(pins[net]) > 1 or net in enable_lines() or net.startswith("test_ref")]
    for index, net in enumerate(tracks):
        track = y + 4.8 + 0.65 * index
        xs = []
        for pin_x, pin_y, layer in pins[net]:
            pen.via(pin_x, pin_y, "met2", bottom=layer, along="y")
            pen.vwire("met2", pin_x, pin_y, track, 0.2)
            pen.via(pin_x, track, "met3", bottom="met2", along="y")
            xs.append(pin_x)
        if net in enable_lines():
            line = x0 + enable_lines()[net]
            pen.via(line, track, "met3", bottom="met2", along="y")
            pen.vwire("met2", line, track, 16 * PITCH, 0.2)
            xs.append(line)
        if net.startswith("test_ref"):
            xs.append(x0 + REPLICA_WIDTH)
            pen.label("met3", net, x0 + REPLICA_WIDTH - 0.2, track)
        pen.hwire("met3", min(xs), max(xs), track, 0.33)
    pen.hwire("met1", x0 + 0.0, x, y + 0.25, 0.26)
    pen.hwire("met1", x0 + 2.5, x, y + 4.0, 0.26)
    pen.rect("li", x0 + 3.2, y + 0.15, x - 0.5, y + 0.35)
    pen.rect("li", x0 + 3.2, y + 3.9, x - 0.5, y + 4.1)
    for tap_x in range(4):
        tx = x0 + 3.85 + 2.2 * tap_x
        pen.tap(tx, y + 0.25)
        pen.via(tx, y + 0.25, "met1")
        pen.tap(tx, y + 4.0, kind="n")
        pen.via(tx, y + 4.0, "met1")
    pen.rect("nwell", x0 + 3.05, y + 2.75, x - 0.1, y + 4.5)
    pen.rect("nsdm", x0 + 3.1, y + 1.075, x - 0.4, y + 1.745)
    pen.rect("psdm", x0 + 3.1, y + 2.975, x - 0.4, y + 3.645)
    pen.via(x0 + REPLICA_LINES["vss"][0], y + 0.25, "met2", bottom="met1")
    pen.via(x0 + REPLICA_LINES["vdd"][0], y + 4.0, "met2", bottom="met1")

    # lines, from their lowest hookup to the top edge
    bottoms = {"vss": (y + 0.25, 0.0, 0.0), "vdd": (y + 4.0, yr + 1.5), "ref": (LATCH_Y + 9.825,),
               "rwl_replica": (0.0,), "tbl": (yr + 0.75,)}
    top_edge = 16 * PITCH + 0.33
    for name, xs in REPLICA_LINES.items():
        for x, y0 in zip(xs, bottoms[name]):
            pen.vwire("met2", x0 + x, y0, top_edge, 0.3 if name in ("vss", "vdd") else 0.2)
    ref_x = x0 + REPLICA_LINES["ref"][0]
    pen.via(ref_x, LATCH_Y + 9.825, "met3", bottom="met2")
    pen.hwire("met3", 7.5, ref_x, LATCH_Y + 9.825, 0.3)
    pen.hwire("met3", 0.0, x0 + 3.55, WRITE_Y + 3.95, 0.3)
    for x in (6.75, x0 + REPLICA_LINES["vdd"][0]):
        pen.via(x, -8.0, "met3", bottom="met2")
    pen.hwire("met3", 6.75, x0 + REPLICA_LINES["vdd"][0], -8.0, 0.3)

    # ref capacitor, bottom plate to vss below the plate, top plate up to the ref line
    cap = (x0 + 0.4, MIM_Y, x0 + 10.0, MIM_Y + MIM_LENGTH)
    pen.rect("capm", *cap)
    pen.rect("met3", cap[0] - 0.14, cap[1] - 1.0, cap[2] + 0.14, cap[3] + 0.14)
    for x in REPLICA_LINES["vss"]:
        pen.via(x0 + x, cap[1] - 0.5, "met3", bottom="met2")
    for column in range(11):
        for line in range(int((MIM_LENGTH - 1.4) / 0.8) + 1):
            pen.box("via3", cap[0] + 0.8 + 0.8 * column, cap[1] + 0.8 + 0.8 * line, 0.2, 0.2)
    pen.rect("met4", *cap)
    landing = cap[3] + 1.8
    pen.rect("met4", ref_x - 0.3, cap[3] - 0.5, ref_x + 0.3, landing + 0.25)
    pen.via(ref_x, landing, "met4", bottom="met2")
    pen.box("met3", ref_x, landing, 0.6, 0.6)

    # vss joined to the column's rails
    for boundary in range(0, 17, 2):
        pen.hwire("met1", CELL_WIDTH - 0.1, x0 + 0.1, boundary * PITCH, 0.29)

    # labels
    for name, y_label in (("ref", 1.0), ("tbl", 1.0), ("rwl_replica", top_edge - 0.2)):
        pen.label("met2", name, x0 + REPLICA_LINES[name][0], y_label)


def main():
    library = gdstk.Library()
    top = library.new_cell("column_pair")
    column(library, top)
    replica(library, top)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)


if __name__ == "__main__":
    main()
