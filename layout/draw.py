# ============================================================================
# draw.py   shared drawing primitives on the IHP SG13G2 kit
# ============================================================================

import os
import sys

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit_python, os.path.join(kit_python, "pycell4klayout-api", "source", "python")]

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "cont":    (6, 0),
    "nsd":     (7, 0),
    "metal1":  (8, 0),
    "metal2":  (10, 0),
    "psd":     (14, 0),
    "via1":    (19, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "nwell":   (31, 0),
    "via3":    (49, 0),
    "metal4":  (50, 0),
    "via4":    (66, 0),
    "metal5":  (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}

PIN_TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

# ----------------------------------------------------------------------------
# Kit figures
# ----------------------------------------------------------------------------

GRID      = 0.005
PITCH     = 0.51    # source/drain strip pitch of a MOS PCell
STRIP     = 0.15    # first strip centre from the PCell origin
GATE      = 0.405   # first gate centre from the PCell origin
GATE_L    = 0.13
CUT       = 0.19    # Via1 to Via4
PAD       = 0.29    # metal pad on a via, 0.05 all round
STACK_PAD = 0.40    # pad of a metal met only by vias (minimum area)
CONT      = 0.16
POLY_PAD  = 0.30
M1_WIDTH  = 0.16
TRACK     = 0.28    # Metal2 to Metal4 signal track


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Draws shapes, vias, kit devices and labels into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.layer_index = {}
        self.pins = []

    def layer(self, name):
        if name not in self.layer_index:
            number, datatype = LAYERS[name] if isinstance(name, str) else name
            self.layer_index[name] = self.layout.layer(number, datatype)
        return self.layer_index[name]

    def units(self, value):
        return int(round(snap(value) / self.dbu))

    # ---- shapes --------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layer(layer)).insert(
            pya.Box(self.units(x1), self.units(y1), self.units(x2), self.units(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, x1, x2, y, width=TRACK):
        x1, x2 = sorted((x1, x2))
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=TRACK):
        y1, y2 = sorted((y1, y2))
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    # ---- vias ----------------------------------------------------------------

    def via(self, lower, x, y, lower_pad=PAD, upper_pad=PAD):
        """A cut between Metal(lower) and Metal(lower+1), with pads on both."""
        self.square("via%d" % lower, x, y, CUT)
        self.square("metal%d" % lower, x, y, lower_pad)
        self.square("metal%d" % (lower + 1), x, y, upper_pad)

    def stack(self, x, y, lower, upper):
        for level in range(lower, upper):
            self.via(level, x, y,
                     PAD if level == lower else STACK_PAD,
                     PAD if level + 1 == upper else STACK_PAD)

    def top_via(self, x, y):
        """TopVia1 with its Metal5 and TopMetal1 enclosures."""
        self.square("topvia1", x, y, 0.42)
        self.square("metal5", x, y, 0.62)
        self.square("topmetal1", x, y, 1.64)

    def poly_contact(self, x, y):
        self.square("cont", x, y, CONT)
        self.square("poly", x, y, POLY_PAD)
        self.square("metal1", x, y, PAD)

    # ---- labels --------------------------------------------------------------

    def label(self, metal, x, y, text):
        number, datatype = PIN_TEXT[metal]
        self.pins.append((text, metal, snap(x), snap(y)))
        self.cell.shapes(self.layer((number, datatype))).insert(
            pya.Text(text, pya.Trans(self.units(x), self.units(y))))

    # ---- kit devices ---------------------------------------------------------

    def pcell(self, name, params, x, y, mirror=False):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.Trans(2 if mirror else 0, mirror, self.units(x), self.units(y))
        self.cell.insert(pya.CellInstArray(variant.cell_index(), trans))
        return variant

    def mos(self, kind, width, ng, x, y, length=0.13):
        """A MOS with its first strip's Activ edge at x and its Activ bottom at y."""
        self.pcell(kind, {"w": "%gu" % width, "l": "%gu" % length, "ng": str(ng)}, x, y)
        return Device(x, y, width / ng, ng)

    def ptap(self, x1, x2, y1, y2):
        self.pcell("ptap1", {"w": "%gu" % snap(x2 - x1), "l": "%gu" % snap(y2 - y1)}, x1, y1)

    def ntap(self, x, y, size=1.0):
        self.pcell("ntap1", {"w": "%gu" % size, "l": "%gu" % size}, x, y)

    def place(self, child, x, y, mirror=False):
        trans = pya.Trans(2 if mirror else 0, mirror, self.units(x), self.units(y))
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))


class Block:
    """A drawn sub-cell with its size, pin labels and points on inner nets."""

    def __init__(self, cell, width, height, pins, inner=()):
        self.cell = cell
        self.width = width
        self.height = height
        self.pins = pins
        self.inner = list(inner)


class Device:
    """Strip and gate positions of a placed MOS PCell."""

    def __init__(self, x, y, finger, ng):
        self.x = x
        self.bottom = y
        self.top = y + finger
        self.ng = ng

    def strip(self, k):
        return self.x + STRIP + k * PITCH

    def gate(self, k):
        return self.x + GATE + k * PITCH

    @property
    def strips(self):
        return [self.strip(k) for k in range(self.ng + 1)]

    @property
    def gates(self):
        return [self.gate(k) for k in range(self.ng)]


def row_origin(strips):
    """PCell origin that centres a row of strips on x = 0."""
    return -(strips - 1) * PITCH / 2 - STRIP


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout
