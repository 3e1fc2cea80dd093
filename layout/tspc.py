# ============================================================================
# tspc.py   TSPC divide-by-two stage
# ============================================================================

from draw import Block, Canvas, PAD, M1_WIDTH, PITCH, STRIP

RAIL   = 0.8
LEFT   = 0.0
RIGHT  = 8.4
ORIGIN = 0.8     # centre of the first strip

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# (first strip, width) of each single-finger device; neighbours of equal
# width share a strip, so B, C and A need no wire
NMOS = [(0, 0.3), (1, 0.3), (3, 2.0), (4, 2.0), (6, 1.5), (7, 1.5), (8, 1.5), (10, 1.2)]
PMOS = [(3, 1.0), (4, 1.0), (5, 1.0), (7, 3.0), (8, 3.0), (10, 2.4)]

N_STRIPS = {0: "X", 1: "VSS", 2: "Z", 3: "Y", 5: "VSS", 6: "Z", 8: "VSS", 9: "Q", 10: "VSS", 11: "QB"}
N_GATES  = {0: "Z", 1: "PD", 3: "CK", 4: "X", 6: "CK", 7: "Y", 8: "QB", 10: "Z"}
P_STRIPS = {3: "X", 5: "VDD", 6: "Y", 7: "Z", 8: "VDD", 9: "Q", 10: "VDD", 11: "QB"}
P_GATES  = {3: "CK", 4: "Z", 5: "CK", 7: "Y", 8: "QB", 10: "Z"}

# ----------------------------------------------------------------------------
# Wiring plan
# ----------------------------------------------------------------------------

Y_NMOS_TOP = 4.1
Y_PMOS_BOT = 7.26
HEIGHT     = 12.4

# Z floats while CK is low, so its tracks keep a free level from Y and CK.
BOTTOM = {"X": 2.25, "Z": 2.25, "Q": 2.25, "QB": 2.25, "Y": 1.25}
MIDDLE = {"X": 4.93, "Y": 4.93, "CK": 5.43, "QB": 5.43, "PD": 5.93, "Q": 5.93, "Z": 6.43}
TOP    = {"X": 10.61, "Z": 10.61, "Q": 10.61, "QB": 10.61, "Y": 11.11}
COLUMN = {net: ORIGIN + x for net, x in
          {"X": 0.0, "PD": 0.765, "Z": 2.55, "Y": 3.315, "Q": 4.845, "QB": 5.355}.items()}
EDGE   = {"CK": LEFT, "Q": RIGHT, "QB": RIGHT}


def strip_x(k):
    return ORIGIN + k * PITCH


def gate_x(k):
    return ORIGIN + (k + 0.5) * PITCH


def draw_tspc(layout, name="tspc_div2"):
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)
    pins = {}

    def pin(channel, net, x):
        pins.setdefault((channel, net), []).append(x)

    # ---- rails and ties --------------------------------------------------------
    for metal in ("metal1", "metal2"):
        c.box(metal, LEFT, 0, RIGHT, RAIL)
        c.box(metal, LEFT, HEIGHT - RAIL, RIGHT, HEIGHT)
    x = LEFT + 0.3
    while x < RIGHT - 0.2:
        c.square("via1", x, RAIL / 2, 0.19)
        c.square("via1", x, HEIGHT - RAIL / 2, 0.19)
        x += 0.6
    c.ptap(LEFT + 0.3, RIGHT - 0.3, 0.15, 0.65)
    c.box("nwell", LEFT, Y_PMOS_BOT - 0.6, RIGHT, HEIGHT)
    c.ntap(7.0, 10.3)
    c.box("metal1", 7.08, 10.3, 7.92, HEIGHT - 0.2)

    # ---- devices ---------------------------------------------------------------
    for first, width in NMOS:
        c.mos("nmos", width, 1, strip_x(first) - STRIP, Y_NMOS_TOP - width)
    for first, width in PMOS:
        c.mos("pmos", width, 1, strip_x(first) - STRIP, Y_PMOS_BOT)
    n_width = {}
    p_width = {}
    for first, width in NMOS:
        n_width[first] = n_width[first + 1] = max(width, n_width.get(first, 0))
    for first, width in PMOS:
        p_width[first] = p_width[first + 1] = max(width, p_width.get(first, 0))

    # ---- strips ----------------------------------------------------------------
    for k, net in N_STRIPS.items():
        xs = strip_x(k)
        bottom = Y_NMOS_TOP - min(w for f, w in NMOS if f in (k, k - 1))
        if net == "VSS":
            c.vwire("metal1", xs, 0.4, bottom + 0.1, M1_WIDTH)
        else:
            c.vwire("metal1", xs, BOTTOM[net], bottom + 0.1, M1_WIDTH)
            c.via(1, xs, BOTTOM[net])
            pin("bottom", net, xs)
    for k, net in P_STRIPS.items():
        xs = strip_x(k)
        top = Y_PMOS_BOT + min(w for f, w in PMOS if f in (k, k - 1))
        if net == "VDD":
            c.vwire("metal1", xs, top - 0.1, HEIGHT - 0.4, M1_WIDTH)
        else:
            c.vwire("metal1", xs, top - 0.1, TOP[net], M1_WIDTH)
            c.via(1, xs, TOP[net])
            pin("top", net, xs)

    # ---- gates -----------------------------------------------------------------
    y_n_pad = Y_NMOS_TOP + 0.33
    y_p_pad = Y_PMOS_BOT - 0.33
    for k, net in N_GATES.items():
        xg = gate_x(k)
        c.vwire("poly", xg, Y_NMOS_TOP, y_n_pad, 0.13)
        c.poly_contact(xg, y_n_pad)
        if P_GATES.get(k) == net:
            c.vwire("metal1", xg, y_n_pad, y_p_pad, PAD)
        else:
            c.vwire("metal1", xg, y_n_pad, MIDDLE[net], PAD)
        c.via(1, xg, MIDDLE[net])
        pin("middle", net, xg)
    for k, net in P_GATES.items():
        xg = gate_x(k)
        c.vwire("poly", xg, y_p_pad, Y_PMOS_BOT, 0.13)
        c.poly_contact(xg, y_p_pad)
        if N_GATES.get(k) != net:
            c.vwire("metal1", xg, y_p_pad, MIDDLE[net], PAD)
            c.via(1, xg, MIDDLE[net])
            pin("middle", net, xg)

    # ---- tracks and columns ----------------------------------------------------
    for net, x_edge in EDGE.items():
        pin("middle", net, x_edge)
    levels = {"bottom": BOTTOM, "middle": MIDDLE, "top": TOP}
    used = {}
    for (channel, net), xs in sorted(pins.items()):
        y = levels[channel][net]
        span = list(xs)
        if net in COLUMN:
            span.append(COLUMN[net])
        if channel == "middle" and net in EDGE:
            span.append(EDGE[net])
        x1, x2 = min(span) - PAD / 2, max(span) + PAD / 2
        if x2 - x1 < 0.52:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.26, middle + 0.26
        for other, (o1, o2) in used.get(y, {}).items():
            if x1 < o2 + 0.21 and o1 < x2 + 0.21:
                raise ValueError("tracks %s and %s overlap at %g" % (net, other, y))
        used.setdefault(y, {})[net] = (x1, x2)
        c.hwire("metal2", max(x1, LEFT), min(x2, RIGHT), y)
    for net, xc in COLUMN.items():
        ys = [levels[ch][net] for ch in levels if (ch, net) in pins]
        if net == "PD":
            ys.append(0.1)
        c.vwire("metal3", xc, min(ys), max(ys))
        for ch in levels:
            if (ch, net) in pins:
                c.via(2, xc, levels[ch][net])

    # ---- labels ----------------------------------------------------------------
    c.label(2, LEFT + 0.2, MIDDLE["CK"], "CK")
    c.label(3, COLUMN["PD"], 0.3, "PD")
    c.label(2, RIGHT - 0.2, MIDDLE["Q"], "Q")
    c.label(2, RIGHT - 0.2, MIDDLE["QB"], "QB")
    c.label(2, ORIGIN, RAIL / 2, "VSS")
    c.label(2, ORIGIN, HEIGHT - RAIL / 2, "VDD")

    return Block(cell, RIGHT - LEFT, HEIGHT, c.pins)
