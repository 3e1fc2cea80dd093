# ============================================================================
# selector.py   phase selector drawn as rows of logic tiles
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw                              # noqa: E402
from draw import Block, Canvas           # noqa: E402
from gates import Row, Router, RAIL, TracksShort, read_netlist, flatten   # noqa: E402

NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "phase_sel.spice")

INPUTS   = {"I": 10.43, "IB": 11.83, "Q": 9.03, "QB": 7.63}
OUTPUTS  = {"CK": 5.43, "Q1B": 3.43, "Q2B": 4.43}
SPINE    = 1.6       # left edge of the VSS spine
ROW_X    = SPINE + 1.3
ROW_GAP  = 0.8
CAP_Y    = 14.0      # lower edge of the input capacitors
CAP_SIDE = 5.0
TAP_Y    = 13.3      # capacitor plate taps, clear of the input tracks
BIAS_Y   = 13.0      # replica capacitor tap

CONVERTERS = ["XCVI", "XCVIB", "XCVQ", "XCVQB"]
CONVERTER  = ["XRB", "XI1", "XG2", "XO1", "XO2", "XO3"]

# (gates, tracks bottom/lo/hi/top, NMOS height, PMOS height)
ROWS = [
    ([cv + "." + g for cv in CONVERTERS[:2] for g in CONVERTER]
     + ["XMX0", "XMX1", "XMX2", "XMX3", "XMXO"]
     + [cv + "." + g for cv in CONVERTERS[2:] for g in CONVERTER] + ["XRD"],
     (5, 8, 1, 4), 4.9, 3.6),
    (["XRG0", "XFS0", "XDR0", "XZS0", "XST0", "XFT0", "XTB0", "XZT0",
      "XRG1", "XFS1", "XDR1", "XZC1", "XST1", "XFT1", "XTB1", "XZT1"],
     (4, 8, 5, 4), 3.0, 3.6),
    (["XRG2", "XFS2", "XDR2", "XZC2", "XST2", "XFT2", "XTB2", "XZT2",
      "XRG3", "XFS3", "XDR3", "XZC3", "XST3", "XFT3", "XTB3", "XZT3"],
     (4, 8, 5, 4), 3.0, 3.6),
    (["XAV0", "XFV0", "XZV0", "XAV1", "XFV1", "XZV1", "XAV2", "XFV2", "XZV2",
      "XAV3", "XFV3", "XZV3", "XPDB", "XSWT", "XRPT", "XRNT", "XPDT",
      "XFIP", "XFIN", "XFT", "XRP1", "XRP2", "XRN1", "XRN2", "XROP", "XRON",
      "XCKC", "XCKH"],
     (5, 8, 5, 4), 3.0, 3.6),
]


ZONES = ("bot", "lo", "hi", "top")


def draw_phase_sel(layout, name="phase_sel"):
    """Draws the cell, growing a row's track zones until every net fits."""
    tracks = [list(spec[1]) for spec in ROWS]
    for _ in range(6):
        try:
            return draw_attempt(layout, name, tracks)
        except TracksShort as short:
            layout.prune_cell(layout.cell(name).cell_index(), -1)
            for (r, zone), n in short.needs.items():
                tracks[r][ZONES.index(zone)] = n
    raise RuntimeError("track zones did not settle")


def draw_attempt(layout, name, tracks):
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)
    gates = flatten(read_netlist(NETLIST), "phase_sel")
    placed = set()

    # ---- rows ------------------------------------------------------------------
    rows = []
    y = 0.0
    for (names, _, nmos_h, pmos_h), counts in zip(ROWS, tracks):
        row = Row(c, [gates.get(n, n) for n in names], ROW_X, y, None, counts, nmos_h, pmos_h)
        placed.update(names)
        placed.discard("TAP")
        rows.append(row)
        y = row.top + ROW_GAP
    height = rows[-1].top
    row_end = max(row.width_used for row in rows) + 3.2
    spine_right = row_end + 0.5
    width = spine_right + 0.8 + 2.0
    for row in rows:
        row.x1 = row_end

    router = Router(c, rows, ROW_X + 0.4, row_end - 0.4)

    # ---- input capacitors ------------------------------------------------------
    x_cap = [rows[0].gate_x[cv + ".XI1"][0] for cv in CONVERTERS]
    x_island_end = max(x_cap) + CAP_SIDE / 2
    for cv, x0 in zip(CONVERTERS, x_cap):
        cap = gates[cv + ".XCC"].elements[0]
        net_in, net_g = cap.nets
        placed.add(cv + ".XCC")
        c.pcell("cmim", {"w": "%gu" % cap.width, "l": "%gu" % cap.length}, x0, CAP_Y)
        y_in = INPUTS[net_in]
        x_island = x0 + CAP_SIDE / 2
        c.hwire("metal2", 0, 1.0, y_in)
        c.stack(0.8, y_in, 2, 4)
        c.hwire("metal4", 0.8, x_island_end, y_in)
        c.via(4, x_island, y_in, 0.4, 0.62)
        c.top_via(x_island, y_in)
        c.box("topmetal1", x_island - 0.82, y_in, x_island + 0.82, CAP_Y + 0.5)
        c.label(2, 0.2, y_in, net_in)

        def tap(x, y, x0=x0):
            c.stack(x, y, 3, 5)
            c.box("metal5", x - 0.31, y - 0.31, x + 0.31, CAP_Y - 0.3)
        router.special(net_g, TAP_Y, x0 + 0.5, x0 + CAP_SIDE - 0.5, tap)

    # Grounded Metal4 on both sides of each input line gives the four the same neighbours.
    for k in range(len(INPUTS) + 1):
        y_shield = min(INPUTS.values()) - 0.7 + 1.4 * k
        c.hwire("metal4", SPINE, x_island_end, y_shield)
        c.stack(SPINE + 0.4, y_shield, 1, 4)

    # ---- capacitors to VSS -----------------------------------------------------
    # Each sits beside the input capacitors, with its top plate on a net
    # from the rows and its bottom plate down to the VSS rail of row 2.
    y_rail = rows[1].y0 + RAIL / 2

    def grounded_cap(name, x0, inset):
        cap = gates[name].elements[0]
        placed.add(name)
        y0 = CAP_Y + 0.4
        c.pcell("cmim", {"w": "%gu" % cap.width, "l": "%gu" % cap.length}, x0, y0)

        def plate(x, y):
            c.stack(x, y, 3, 5)
            c.top_via(x, y)
            c.box("topmetal1", x - 0.82, y, x + 0.82, y0 + 0.5)
        router.special(cap.nets[0], BIAS_Y, x0 + inset, x0 + cap.width - inset, plate)
        x_vss = x0 + cap.width + 0.3
        c.stack(x_vss, y_rail, 1, 5)
        c.box("metal5", x_vss - 0.31, min(y0 + cap.length, y_rail - 0.31),
              x_vss + 0.31, max(y0 + cap.length, y_rail + 0.31))
        router.obstacles.append((x_vss - 0.4, x_vss + 0.4, y_rail - 0.3, y_rail + 0.3))
        return x_vss

    x_vss = grounded_cap("XCT", max(x_cap) + CAP_SIDE + 1.9, 1.0)
    grounded_cap("XCR", x_vss + 2.0, 1.5)

    # ---- decoupling of VSSW ----------------------------------------------------
    # The decoupling MIM sits over the select tiles. Its top plate goes up
    # to the top VDD rail, its bottom plate down to VSSW.
    decap = gates["XCD"].elements[0]
    placed.add("XCD")
    x_cd = SPINE + 2.0
    y_cd = y_rail + 2.0
    c.pcell("cmim", {"w": "%gu" % decap.width, "l": "%gu" % decap.length}, x_cd, y_cd)
    x_top = x_cd + 2.0
    y_top = rows[-1].top - RAIL / 2
    c.box("topmetal1", x_top - 0.82, y_cd + decap.length - 2.0, x_top + 0.82, y_top + 0.82)
    c.top_via(x_top, y_top)
    c.stack(x_top, y_top, 2, 5)
    router.obstacles.append((x_top - 0.4, x_top + 0.4, y_top - 0.3, y_top + 0.3))

    def vssw(x, y):
        c.stack(x, y, 3, 5)
        c.box("metal5", x - 0.31, y - 0.31, x + 0.31, y_cd - 0.3)
    router.special("VSSW", TAP_Y, x_cd + 0.5, x_cd + 3.0, vssw)

    # ---- ports -----------------------------------------------------------------
    x_port = width - 0.8
    for net, y_port in OUTPUTS.items():
        def jog(x, y, y_port=y_port, net=net):
            c.via(3, x, y)
            c.hwire("metal4", x, x_port, y)
            c.stack(x_port, y, 2, 4)
            c.hwire("metal2", x_port, width, y)
            c.label(2, width - 0.2, y, net)
        router.special(net, y_port, None, None, jog)
    for net in ("PD", "MC"):
        def bottom(x, y, net=net):
            c.box("metal3", x - 0.14, 0, x + 0.14, y)
            c.label(3, x, 0.2, net)
        router.special(net, 0.4, None, None, bottom)

    missing = set(gates) - placed
    if missing:
        raise RuntimeError("not placed: %s" % sorted(missing))

    router.route()

    # ---- supplies --------------------------------------------------------------
    for k, row in enumerate(rows):
        vss_from = 0.0 if k == 0 else SPINE
        vdd_to = width if k == len(rows) - 1 else spine_right + 0.8
        row.draw_frame(vss_from, vdd_to, metal2=(k == 0, k == len(rows) - 1))
    if rows[0].y0 == 0:
        c.box("metal1", row_end, 0, width, RAIL)
        c.box("metal2", row_end, 0, width, RAIL)
    c.box("metal1", SPINE, 0, SPINE + 0.8, rows[-1].y0 + RAIL)
    c.box("metal1", spine_right, rows[0].y_vdd, spine_right + 0.8, height)
    c.box("metal1", 0, height - RAIL, ROW_X, height)
    c.box("metal2", 0, height - RAIL, ROW_X, height)
    c.label(2, 1.0, RAIL / 2, "VSS")
    c.label(2, 1.0, height - RAIL / 2, "VDD")

    block = Block(cell, width, height, c.pins)
    block.router = router
    block.rows = rows
    return block


def main():
    out = "build/gds"
    os.makedirs(out, exist_ok=True)
    layout = draw.new_layout()
    block = draw_phase_sel(layout)
    options = draw.pya.SaveLayoutOptions()
    options.select_cell(block.cell.cell_index())
    layout.write(os.path.join(out, "phase_sel.gds"), options)
    print("phase_sel  %6.2f x %5.2f um" % (block.width, block.height))
    for text, metal, x, y in block.pins:
        print("    %-5s Metal%d  %7.2f %7.2f" % (text, metal, x, y))


if __name__ == "__main__":
    main()
