# ============================================================================
# switch.py   switched selector supply and its reset release
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw                                     # noqa: E402
from draw import Block, Canvas, PAD, TRACK, pya  # noqa: E402

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

HEIGHT     = 84.0    # about the drawn selector's height
RAIL       = 0.8     # VSS rail along the bottom edge
SIDE_RAIL  = 1.4     # VSW along the left edge, VSS and VDD along the right
X_ACTIVE   = 2.4     # left Activ edge of the header and the decoupling stack
FINGER     = 10.0    # header and decoupling finger width
WIDTH      = X_ACTIVE + FINGER + 0.68 + 0.32 + SIDE_RAIL
RAIL_VIA   = 0.5     # via pitch in the supply rails and straps

# Poly bars beyond each end of a rotated finger, with their Metal1 straps
BAR_IN     = 0.18
BAR_OUT    = 0.68
STRAP_IN   = 0.30

HEADER     = (400.0, 0.35, 40)
DECAP      = (40.0, 4.0, 4)      # XDC1 to XDC4 as the four fingers of one PCell
STRAP_M2   = 0.4                 # header strip straps on Metal2
TIE_LENGTH = 8.8                 # NWell ties under and over the header

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

# Inverters in x order: (first Activ edge, NMOS (w, ng, l), PMOS (w, ng, l)).
# Two-finger pairs share their gate columns and their middle drain strip.
INVERTERS = {
    "PDI": (2.0,  (0.5, 1, 0.13), (1.0, 1, 0.13)),    # XGIN, XGI
    "HG":  (3.41, (6.0, 2, 0.13), (2.0, 2, 0.13)),    # XGN, XGP
    "CK":  (5.33, (0.3, 1, 0.13), None),              # XCKC
    "PDN": (6.74, (0.6, 1, 0.13), (0.3, 1, 1.0)),     # XRN, XRP
    "PDR": (9.02, (1.0, 2, 0.13), (2.0, 2, 0.13)),    # XRIN, XRIP
}
INPUT = {"PDI": "PD", "HG": "PDI", "CK": "HG", "PDN": "HG", "PDR": "PDN"}

# Channel levels above the NMOS Activ top
CHANNEL = 2.9
LEVEL   = {"pad": 0.45, "PDI": 1.05, "PDN": 1.05, "HG": 1.65, "pin": 2.25}
N_TALL  = 3.0        # tallest NMOS finger (XGN)
P_TALL  = 1.0        # tallest PMOS finger

PINS_BOTTOM = ("PD", "CK", "PDR")


def pitch(length):
    return length + 0.38


def strip_x(x0, length, k):
    return x0 + 0.15 + k * pitch(length)


def gate_span(x0, length, k):
    left = x0 + 0.34 + k * pitch(length)
    return left, left + length


def rotated_mos(c, kind, width, length, ng, x, y):
    """A MOS turned a quarter turn: fingers run along x from x, strips stack up from y."""
    variant = c.layout.create_cell(kind, "SG13_dev",
                                   {"w": "%gu" % width, "l": "%gu" % length, "ng": str(ng)})
    trans = pya.Trans(1, False, c.units(x + width / ng), c.units(y))
    c.cell.insert(pya.CellInstArray(variant.cell_index(), trans))
    return [y + 0.15 + k * pitch(length) for k in range(ng + 1)]


def via_column(c, x, y1, y2, cut="via1"):
    y = y1
    while y <= y2 + 1e-6:
        c.square(cut, x, y, 0.19)
        y += RAIL_VIA


def via_row(c, x1, x2, y):
    x = x1
    while x <= x2 + 1e-6:
        c.square("via1", x, y, 0.19)
        x += RAIL_VIA


def gate_bars(c, y1, y2, sides=(-1, 1)):
    """Contacted poly bars across the finger ends, with Metal1 straps."""
    centres = []
    for sign in sides:
        edge = X_ACTIVE if sign < 0 else X_ACTIVE + FINGER
        c.box("poly", edge + sign * BAR_IN, y1, edge + sign * BAR_OUT, y2)
        c.box("metal1", edge + sign * STRAP_IN, y1, edge + sign * BAR_OUT, y2)
        xc = edge + sign * (BAR_IN + BAR_OUT) / 2 + sign * 0.06
        y = y1 + 0.15
        while y + 0.15 <= y2 + 1e-6:
            c.square("cont", xc, y, 0.16)
            y += 0.36
        centres.append(edge + sign * (STRAP_IN + BAR_OUT) / 2)
    return centres


def floorplan():
    """Heights from the bottom edge up; what is left over lies above the header."""
    y = {"rail_pull": RAIL + 0.4}
    y["decap"] = RAIL + 1.9
    y["tie"] = y["decap"] + DECAP[2] * pitch(DECAP[1]) + 0.3 + 0.6
    y["vss_top"] = y["tie"] + 0.65
    y["ntop"] = y["vss_top"] + 0.3 + N_TALL
    y["pbot"] = y["ntop"] + CHANNEL
    y["vdd_bar"] = y["pbot"] + P_TALL + 0.5
    y["hg"] = y["vdd_bar"] + 1.1 + 0.7
    y["header"] = y["hg"] + 0.8
    y["ties"] = y["header"] + HEADER[2] * pitch(HEADER[1]) + 0.15 + 0.7
    y["well_top"] = y["ties"] + 1.0 + 0.8
    return y


def min_height():
    return floorplan()["well_top"] + 0.3


def draw_sel_switch(layout, height=HEIGHT, name="sel_switch"):
    if height < min_height():
        raise ValueError("sel_switch needs %.2f um of height" % min_height())
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)
    x_right = WIDTH - SIDE_RAIL
    y = floorplan()

    # ---- VSS rail and its ties ------------------------------------------------
    for metal in ("metal1", "metal2"):
        c.box(metal, 0, 0, WIDTH, RAIL)
    via_row(c, 0.3, WIDTH - 0.3, RAIL / 2)
    c.ptap(0.3, WIDTH - 0.3, 0.15, 0.65)

    # ---- VSW pull-down ---------------------------------------------------------
    # Its gate sits under the PD column, so the column drops straight onto it.
    x_pd = strip_x(INVERTERS["PDI"][0], 0.13, 0)
    y_pull = y["rail_pull"]
    pull = c.mos("nmos", 0.3, 1, x_pd - draw.GATE, y_pull)
    x_vsw, x_vss = pull.strip(0), pull.strip(1)
    y_pull_pad = y_pull + 0.75
    c.box("poly", x_pd - 0.065, y_pull + 0.3, x_pd + 0.065, y_pull_pad)
    c.poly_contact(x_pd, y_pull_pad)
    c.stack(x_pd, y_pull_pad, 1, 3)
    c.box("metal1", x_pd - PAD / 2, y_pull_pad - 0.2, x_pd + PAD / 2, y_pull_pad + 0.2)
    c.box("metal1", SIDE_RAIL - 0.1, y_pull + 0.05, x_vsw + 0.08, y_pull + 0.25)
    c.vwire("metal1", x_vss, RAIL - 0.2, y_pull + 0.25, 0.16)

    # ---- decoupling capacitors ------------------------------------------------
    width, length, ng = DECAP
    strips = rotated_mos(c, "nmos", width, length, ng, X_ACTIVE, y["decap"])
    gate_bottom, gate_top = y["decap"] + 0.34, y["decap"] + gate_span(0, length, ng - 1)[1]
    gate_bars(c, gate_bottom, gate_top, sides=(-1,))
    # the decoupling gates join the VSW rail directly
    c.box("metal1", SIDE_RAIL - 0.1, gate_bottom, X_ACTIVE - STRAP_IN, gate_top)
    for y_strip in strips:
        c.hwire("metal1", X_ACTIVE, x_right + 0.1, y_strip, 0.3)

    c.ptap(2.0, WIDTH - 0.3, y["tie"], y["tie"] + 0.5)
    y_vss_bar = (y["tie"] - 0.15, y["vss_top"])
    c.box("metal1", 1.8, y_vss_bar[0], WIDTH, y_vss_bar[1])

    # ---- VSS strap on the right -----------------------------------------------
    y_vss_top = y["vss_top"]
    for metal in ("metal1", "metal2"):
        c.box(metal, x_right, 0, WIDTH, y_vss_top)
    for x in (x_right + 0.25, x_right + 0.7, x_right + 1.15):
        via_column(c, x, RAIL + 0.4, y_vss_top - 0.3)

    # ---- logic rows -----------------------------------------------------------
    y_ntop, y_pbot = y["ntop"], y["pbot"]
    level = {net: y_ntop + dy for net, dy in LEVEL.items()}
    y_vdd_bar = (y["vdd_bar"], y["vdd_bar"] + 1.1)
    ends = {}

    for net, (x0, nmos, pmos) in INVERTERS.items():
        n_width, n_ng, n_length = nmos
        n_finger = n_width / n_ng
        c.mos("nmos", n_width, n_ng, x0, y_ntop - n_finger, n_length)
        devices = [("n", nmos)]
        if pmos:
            p_width, p_ng, p_length = pmos
            c.mos("pmos", p_width, p_ng, x0, y_pbot, p_length)
            devices.append(("p", pmos))

        # sources to the rails
        for side, (w, ng, l) in devices:
            finger = w / ng
            for k in range(0, ng + 1, 2):
                xs = strip_x(x0, l, k)
                if side == "n":
                    c.vwire("metal1", xs, y_vss_bar[0] + 0.2, y_ntop - finger + 0.1, 0.16)
                else:
                    c.vwire("metal1", xs, y_pbot + finger - 0.1, y_vdd_bar[0] + 0.2, 0.16)

        # gates joined by a poly bridge at the pad level
        y_pad = level["pad"]
        right = x0
        for side, (w, ng, l) in devices:
            for k in range(ng):
                g1, g2 = gate_span(x0, l, k)
                if side == "n":
                    c.box("poly", g1, y_ntop, g2, y_pad + 0.15)
                else:
                    c.box("poly", g1, y_pad - 0.15, g2, y_pbot)
                right = max(right, g2)
        c.box("poly", x0, y_pad - 0.15, right, y_pad + 0.15)
        c.poly_contact(strip_x(x0, 0.13, 0), y_pad)

        # input
        x_in = strip_x(x0, 0.13, 0)
        source = INPUT[net]
        if source == "PD":
            c.stack(x_in, y_pad, 1, 3)
            c.box("metal1", x_in - PAD / 2, y_pad - 0.2, x_in + PAD / 2, y_pad + 0.2)
            ends["PD"] = x_in
        else:
            c.vwire("metal1", x_in, y_pad, level[source], PAD)
            c.via(1, x_in, level[source])
            ends.setdefault(source, []).append(x_in)

        # output
        x_n = strip_x(x0, n_length, 1)
        if net == "PDN":
            x_p = strip_x(x0, pmos[2], 1)
            c.vwire("metal1", x_n, y_ntop - 0.1, level[net], 0.16)
            c.vwire("metal1", x_p, level[net], y_pbot + 0.1, 0.16)
            c.via(1, x_n, level[net])
            c.via(1, x_p, level[net])
            ends.setdefault(net, []).extend([x_n, x_p])
        elif net == "CK":
            c.vwire("metal1", x_n, y_ntop - 0.1, level["pin"], 0.16)
            c.stack(x_n, level["pin"], 1, 3)
            ends["CK"] = x_n
        elif net == "PDR":
            c.vwire("metal1", x_n, y_ntop - 0.1, y_pbot + 0.1, 0.16)
            c.stack(x_n, level["pin"], 1, 3)
            ends["PDR"] = x_n
        elif net == "HG":
            c.vwire("metal1", x_n, y_ntop - 0.1, y_pbot + 0.1, PAD)
            for dy in (0.0, 0.42, 0.84):
                c.square("via1", x_n, level["HG"] + dy, 0.19)
            ends.setdefault(net, []).append(x_n)
            x_hg = x_n
        else:
            c.vwire("metal1", x_n, y_ntop - 0.1, y_pbot + 0.1, 0.16)
            c.via(1, x_n, level[net])
            ends.setdefault(net, []).append(x_n)

    # channel tracks
    for net in ("PDI", "HG", "PDN"):
        xs = ends[net]
        c.hwire("metal2", min(xs) - PAD / 2, max(xs) + PAD / 2, level[net])

    # pins down to the bottom edge
    for net in PINS_BOTTOM:
        y_top = level["pad"] if net == "PD" else level["pin"]
        c.vwire("metal3", ends[net], 0, y_top, TRACK)
        c.label(3, ends[net], 0.2, net)

    # One implant over the PMOS row closes the notches between its devices.
    p_devices = [(x0, p) for x0, n, p in INVERTERS.values() if p]
    p_right = max(x0 + 0.3 + p[1] * pitch(p[2]) for x0, p in p_devices)
    c.box("psd", p_devices[0][0] - 0.18, y_pbot - 0.3, p_right + 0.18, y_pbot + P_TALL + 0.3)

    # ---- VDD bar and well ties under the header -------------------------------
    c.box("metal1", 1.9, y_vdd_bar[0], WIDTH, y_vdd_bar[1])
    c.pcell("ntap1", {"w": "%gu" % TIE_LENGTH, "l": "1u"}, X_ACTIVE + 0.6, y_vdd_bar[0] + 0.05)

    # ---- header ---------------------------------------------------------------
    y_hg, y_header = y["hg"], y["header"]
    width, length, ng = HEADER
    strips = rotated_mos(c, "pmos", width, length, ng, X_ACTIVE, y_header)
    for k, y_strip in enumerate(strips):
        c.hwire("metal1", X_ACTIVE, X_ACTIVE + FINGER, y_strip, 0.29)
        via_row(c, X_ACTIVE + 0.3, X_ACTIVE + FINGER - 0.3, y_strip)
        if k % 2:
            c.hwire("metal2", 0.2, X_ACTIVE + FINGER, y_strip, STRAP_M2)
        else:
            c.hwire("metal2", X_ACTIVE, WIDTH - 0.2, y_strip, STRAP_M2)

    gate_bottom = y_header + 0.34
    gate_top = y_header + gate_span(0, length, ng - 1)[1]
    straps = gate_bars(c, gate_bottom, gate_top)
    for xc in straps:
        c.box("metal1", xc - 0.19, y_hg - 0.45, xc + 0.19, gate_bottom)
        c.box("metal2", xc - 0.2, y_hg - 0.45, xc + 0.2, y_hg + 0.45)
        for dy in (-0.25, 0.25):
            c.square("via1", xc, y_hg + dy, 0.19)
    c.box("metal2", straps[0] - 0.2, y_hg - 0.45, straps[1] + 0.2, y_hg + 0.45)
    c.vwire("metal2", x_hg, level["HG"] - PAD / 2, y_hg, 0.5)

    # ---- well ties above the header -------------------------------------------
    y_ties = y["ties"]
    c.box("metal1", X_ACTIVE - BAR_OUT, y_ties - 0.05, WIDTH, y_ties + 1.05)
    c.pcell("ntap1", {"w": "%gu" % TIE_LENGTH, "l": "1u"}, X_ACTIVE + 0.6, y_ties)
    c.box("nwell", 1.55, y_pbot - 0.45, X_ACTIVE + FINGER + 0.8, y["well_top"])

    # ---- VSW and VDD rails ----------------------------------------------------
    y_vsw = RAIL + 0.3
    y_vdd = y_vss_top + 0.4
    for metal in ("metal1", "metal2", "metal3"):
        c.box(metal, 0, y_vsw, SIDE_RAIL, height)
        c.box(metal, x_right, y_vdd, WIDTH, height)
    for x in (0.25, 0.7, 1.15):
        via_column(c, x, y_vsw + 0.3, height - 0.3)
        via_column(c, x_right + x, y_vdd + 0.3, height - 0.3)
        via_column(c, x, y_vsw + 0.55, height - 0.3, "via2")
        via_column(c, x_right + x, y_vdd + 0.55, height - 0.3, "via2")

    # ---- labels ---------------------------------------------------------------
    c.label(2, WIDTH / 2, RAIL / 2, "VSS")
    c.label(2, SIDE_RAIL / 2, height - 1.0, "VSW")
    c.label(2, x_right + SIDE_RAIL / 2, height - 1.0, "VDD")

    return Block(cell, WIDTH, height, c.pins)


def main():
    out = "build/gds"
    os.makedirs(out, exist_ok=True)
    layout = draw.new_layout()
    block = draw_sel_switch(layout)
    options = pya.SaveLayoutOptions()
    options.select_cell(block.cell.cell_index())
    layout.write(os.path.join(out, "sel_switch.gds"), options)
    print("sel_switch %6.2f x %5.2f um, at least %.2f um tall" % (block.width, block.height, min_height()))
    for text, metal, x, y in block.pins:
        print("    %-5s Metal%d  %7.2f %7.2f" % (text, metal, x, y))


if __name__ == "__main__":
    main()
