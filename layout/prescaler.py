# ============================================================================
# prescaler.py   drawn and wired core of the 15/16 prescaler
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cml    # noqa: E402
import draw   # noqa: E402
import tspc   # noqa: E402

from draw import PAD, TRACK    # noqa: E402

import selector  # noqa: E402

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

RAIL = 0.8

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Space between neighbouring blocks. The selector and the first TSPC stage
# have NWells on different supplies, so their gap keeps the wider well rule.
GAP = {
    "full_quad":     1.9,
    "quad_selector": 1.5,
    "selector_tspc": 2.4,
    "tspc_tspc":     1.4,
}
FPRE_STUB  = 1.0
SHIELD_END = 0.3      # grounded shields stop short of the selector's edge

SLOW_NETS   = ("VBC1", "VBC2", "MC", "PD")
SLOW_TOP    = 1.2     # first channel track below the blocks
SLOW_PITCH  = 0.6
DROP_PAD    = 0.6     # Metal3 to Metal2 turn below the VSS rail
BASE        = SLOW_TOP + SLOW_PITCH * (len(SLOW_NETS) - 1) + 0.3

# Labelled in the top cell, so the extraction keeps their names for probes
INNER_NETS = ("DP", "DN", "I", "IB", "Q", "QB", "CK", "Q1", "Q1B", "Q2B")

SUB_CELL_TEXT = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def draw_blocks(layout):
    full = cml.draw_div2_full(layout)
    outputs = {text: y for text, metal, x, y in full.pins}
    quad = cml.draw_div2_quad(layout, (outputs["DP"] + outputs["DN"]) / 2)
    phase_sel = selector.draw_phase_sel(layout)
    return {
        "div2_full": full,
        "div2_quad": quad,
        "phase_sel": phase_sel,
        "tspc_div2": tspc.draw_tspc(layout),
    }


class Placed:
    """A block at its place in the top cell, with its pins in top-cell um."""

    def __init__(self, block, x, y):
        self.block = block
        self.x = x
        self.y = y
        self.left = x
        self.right = x + block.width
        self.top = y + block.height

    def pin(self, name):
        for text, metal, x, y in self.block.pins:
            if text == name:
                return self.x + x, self.y + y
        raise KeyError("no pin %s" % name)


class Router:
    """Draws the top cell's wires and keeps each net's drawn length."""

    def __init__(self, canvas):
        self.c = canvas
        self.length = {}
        self.named = set()

    def add(self, net, length):
        self.length[net] = self.length.get(net, 0.0) + abs(length)

    def name(self, net, metal, x, y):
        if net in INNER_NETS and net not in self.named:
            self.named.add(net)
            self.c.label(metal, x, y, net)

    def h(self, net, metal, x1, x2, y):
        self.c.hwire("metal%d" % metal, x1, x2, y)
        self.add(net, x2 - x1)
        self.name(net, metal, (x1 + x2) / 2, y)

    def v(self, net, metal, x, y1, y2):
        self.c.vwire("metal%d" % metal, x, y1, y2)
        self.add(net, y2 - y1)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

def draw_core(layout, blocks):
    top = layout.create_cell("prescaler")
    c = draw.Canvas(layout, top)
    route = Router(c)

    # ---- placement -------------------------------------------------------------
    order = [("full", "div2_full", "full_quad"),
             ("quad", "div2_quad", "quad_selector"),
             ("sel", "phase_sel", "selector_tspc"),
             ("tspc1", "tspc_div2", "tspc_tspc"),
             ("tspc2", "tspc_div2", None)]
    placed = {}
    x = 0.0
    for key, name, gap in order:
        block = blocks[name]
        c.place(block.cell, x, BASE)
        placed[key] = Placed(block, x, BASE)
        x += block.width + (GAP[gap] if gap else 0.0)
    full, quad, sel = placed["full"], placed["quad"], placed["sel"]
    tspc1, tspc2 = placed["tspc1"], placed["tspc2"]
    right = tspc2.right + FPRE_STUB

    # ---- DP and DN -------------------------------------------------------------
    # The two cross once, on different metals, and take the same length
    # because div2_quad's input islands are centred on the pair.
    column = {"DN": full.right + 0.6, "DP": full.right + 1.3}
    for net, port in (("DP", "CKP"), ("DN", "CKN")):
        x_out, y_out = full.pin(net)
        x_in, y_in = quad.pin(port)
        x_col = column[net]
        route.h(net, 2, x_out, x_col, y_out)
        c.via(2, x_col, y_out)
        route.v(net, 3, x_col, y_out, y_in)
        c.square("metal3", x_col, y_in, TRACK)
        route.h(net, 3, x_col, x_in, y_in)

    # ---- phases ------------------------------------------------------------------
    for net in ("I", "IB", "Q", "QB"):
        x_out, y_out = quad.pin(net)
        x_in, y_in = sel.pin(net)
        if abs(y_in - y_out) > 1e-3:
            raise ValueError("phase_sel pin %s is not level with div2_quad" % net)
        route.h(net, 2, x_out, x_in, y_out)
    levels = [quad.pin(net)[1] for net in ("QB", "Q", "I", "IB")]
    for y in [levels[0] - cml.LEVEL / 2] + [level + cml.LEVEL / 2 for level in levels]:
        c.hwire("metal2", quad.right, sel.left - SHIELD_END, y)

    # ---- CK ------------------------------------------------------------------------
    x_out, y_out = sel.pin("CK")
    x_in, y_in = tspc1.pin("CK")
    route.h("CK", 2, x_out, x_in, y_out)

    # ---- Q1 ------------------------------------------------------------------------
    x_out, y_out = tspc1.pin("Q")
    x_in, y_in = tspc2.pin("CK")
    x_col = tspc1.right + GAP["tspc_tspc"] / 2
    route.h("Q1", 2, x_out, x_col, y_out)
    c.via(2, x_col, y_out)
    route.v("Q1", 3, x_col, y_out, y_in)
    c.via(2, x_col, y_in)
    route.h("Q1", 2, x_col, x_in, y_in)

    # ---- Q1B and Q2B ---------------------------------------------------------------
    # Each leaves its stage from the QB column on Metal4, which the stages do
    # not use, and turns down to the selector's pin in the gap before it.
    low, high = tspc.BOTTOM["QB"] + 0.5, tspc.TOP["QB"] - 0.5
    x_qb = tspc.COLUMN["QB"]
    turns = {"Q1B": sel.right + 0.7, "Q2B": sel.right + 1.5}
    tracks = []
    for net, stage in (("Q1B", tspc1), ("Q2B", tspc2)):
        x_pin, y_pin = sel.pin(net)
        y_track = min(max(y_pin, stage.y + low), stage.y + high)
        for other in tracks:
            if abs(other - y_track) < 0.5:
                y_track = other + 0.5 if y_track >= other else other - 0.5
        tracks.append(y_track)
        x_turn = turns[net]
        x_col = stage.x + x_qb
        c.via(3, x_col, y_track)
        route.h(net, 4, x_turn, x_col, y_track)
        if abs(y_track - y_pin) > 1e-3:
            c.via(3, x_turn, y_track)
            route.v(net, 3, x_turn, y_track, y_pin)
            c.via(2, x_turn, y_pin)
        else:
            c.stack(x_turn, y_pin, 2, 4)
        route.h(net, 2, x_pin, x_turn, y_pin)

    # ---- FPRE ----------------------------------------------------------------------
    x_out, y_out = tspc2.pin("Q")
    route.h("FPRE", 2, x_out, right, y_out)
    c.label(2, right - 0.2, y_out, "FPRE")

    # ---- inner nets of the blocks ---------------------------------------------------
    # The dividers are symmetric, so LVS cannot tell SQ from SQB by itself and
    # the extraction would leave them unnamed for the bench's initial state.
    for key, instance in (("full", "xfull"), ("quad", "xquad"), ("sel", "xsel")):
        block = placed[key]
        for net, metal, x, y in getattr(block.block, "inner", ()):
            c.label(metal, block.x + x, block.y + y, "%s_%s" % (instance, net.lower()))

    # ---- inputs --------------------------------------------------------------------
    for net, port in (("INP", "CKP"), ("INN", "CKN")):
        c.label(3, *full.pin(port), net)

    # ---- VSS -------------------------------------------------------------------------
    for metal in ("metal1", "metal2"):
        c.box(metal, 0, BASE, right, BASE + RAIL)
    for left, right_edge in ((full, quad), (quad, sel), (sel, tspc1), (tspc1, tspc2)):
        c.ptap(left.right + 0.3, right_edge.left - 0.3, BASE + 0.15, BASE + 0.65)
    c.label(2, 1.0, BASE + RAIL / 2, "VSS")

    # ---- VDDD, VDDS, VDDT ------------------------------------------------------------
    for metal in ("metal1", "metal2"):
        c.box(metal, full.right, quad.top - RAIL, quad.left, full.top)
        c.box(metal, tspc1.right, tspc1.top - RAIL, tspc2.left, tspc2.top)
    c.box("nwell", tspc1.right, tspc1.y + tspc.Y_PMOS_BOT - 0.6, tspc2.left, tspc2.top)
    c.label(2, full.x + 1.0, full.top - RAIL / 2, "VDDD")
    c.label(2, sel.x + 1.0, sel.top - RAIL / 2, "VDDS")
    c.label(2, tspc1.x + 1.0, tspc1.top - RAIL / 2, "VDDT")

    # ---- slow channel ----------------------------------------------------------------
    pins = {net: [] for net in SLOW_NETS}
    for key, net in (("full", "VBC1"), ("quad", "VBC2"), ("sel", "MC"), ("sel", "PD"),
                     ("tspc1", "PD"), ("tspc2", "PD")):
        pins[net].append(placed[key].pin(net))
    for k, net in enumerate(SLOW_NETS):
        y_track = BASE - SLOW_TOP - k * SLOW_PITCH
        y_turn = BASE - DROP_PAD
        xs = [x for x, y in pins[net]]
        route.h(net, 3, 0, max(xs) + PAD / 2, y_track)
        for x_pin, y_pin in pins[net]:
            route.v(net, 3, x_pin, y_pin, y_turn)
            c.via(2, x_pin, y_turn)
            route.v(net, 2, x_pin, y_turn, y_track)
            c.via(2, x_pin, y_track)
        c.label(3, 0.3, y_track, net)

    return top, route.length


def strip_sub_cell_labels(layout, top):
    """Labels of the blocks' own ports would name nets twice in the core."""
    for index in top.called_cells():
        cell = layout.cell(index)
        for number, datatype in SUB_CELL_TEXT:
            cell.shapes(layout.layer(number, datatype)).clear()


# ----------------------------------------------------------------------------
# Image
# ----------------------------------------------------------------------------

def write_image(layout_path, cell_name, image_path, width=800, height=360):
    view = draw.pya.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cellview = view.active_cellview()
    cellview.cell = cellview.layout().cell(cell_name)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image_path, width, height)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the prescaler core and its blocks.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--image", default="build/prescaler.png")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    layout = draw.new_layout()
    blocks = draw_blocks(layout)
    top, lengths = draw_core(layout, blocks)

    # each block alone, for its own checks
    for name, block in blocks.items():
        options = draw.pya.SaveLayoutOptions()
        options.select_cell(block.cell.cell_index())
        layout.write(os.path.join(args.out, name + ".gds"), options)
        print("%-10s %6.2f x %5.2f um" % (name, block.width, block.height))

    strip_sub_cell_labels(layout, top)
    options = draw.pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    core_path = os.path.join(args.out, "prescaler.gds")
    layout.write(core_path, options)
    box = top.dbbox()
    print("%-10s %6.2f x %5.2f um" % ("prescaler", box.width(), box.height()))
    for net in sorted(lengths):
        print("    %-5s %6.2f um drawn" % (net, lengths[net]))

    if args.image:
        write_image(core_path, "prescaler", args.image)


if __name__ == "__main__":
    main()
