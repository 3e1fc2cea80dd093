# ============================================================================
# cml.py   CML latches and the div2_full and div2_quad dividers
# ============================================================================

from draw import Block, Canvas, PAD, TRACK, M1_WIDTH, PITCH, row_origin

RAIL     = 0.8     # supply strap height, Metal1 and Metal2
LEVEL    = 1.4     # pitch of the Metal2 ports between the pairs
PAIR_END = 1.35    # gate contact of a pair row
LOAD_X   = 2.2     # inner edge of a load resistor body
HALF     = 3.6     # half width of a latch


class Latch:
    """Port levels of a drawn latch, in its own frame (x = 0 on its axis)."""


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------

def draw_latch(layout, name, pair_w, tail_w, tail_ng, load_l, height):
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)
    pair_f = pair_w / 2
    tail_f = tail_w / tail_ng
    tail_outer = tail_ng * PITCH / 2
    tail_end = tail_outer + 0.43
    column = tail_end + 0.3

    # ---- rows ------------------------------------------------------------------
    y_tail1 = 1.6
    y_pair1 = y_tail1 + tail_f + 0.7
    zone = y_pair1 + pair_f
    levels = [zone + 0.83 + LEVEL * k for k in range(4)]
    level = dict(zip(["D", "DB", "Q", "QB"], levels))
    y_pair2 = levels[-1] + 0.83
    y_tail2 = y_pair2 + pair_f + 0.7
    t2 = y_tail2 + tail_f
    y_ck_t = y_tail1 - 0.33
    y_ck_h = t2 + 0.33
    y_vdd = height - RAIL

    # ---- supply rails ----------------------------------------------------------
    for metal in ("metal1", "metal2"):
        c.box(metal, -HALF, 0, HALF, RAIL)
        c.box(metal, -HALF, y_vdd, HALF, height)
    x = -HALF + 0.4
    while x < HALF - 0.3:
        c.square("via1", x, RAIL / 2, 0.19)
        c.square("via1", x, y_vdd + RAIL / 2, 0.19)
        x += 0.6

    # ---- substrate ties --------------------------------------------------------
    c.ptap(-HALF + 0.3, HALF - 0.3, 0.15, 0.65)
    y_tap2 = t2 + 0.95
    c.ptap(-tail_outer - 0.3, tail_outer + 0.3, y_tap2, y_tap2 + 0.5)
    c.box("metal1", -column, y_tap2 - 0.15, column, y_tap2 + 0.65)

    # VSS of the upper tail reaches the bottom rail on a Metal3 strap.
    c.box("metal3", -0.4, 0.1, 0.4, y_tap2 + 0.45)
    c.box("metal2", -0.4, y_tap2 + 0.0, 0.4, y_tap2 + 0.5)
    for dx in (-0.21, 0.21):
        c.square("via1", dx, y_tap2 + 0.25, 0.19)
        c.square("via2", dx, y_tap2 + 0.25, 0.19)
        c.square("via2", dx, 0.4, 0.19)

    # ---- tails -----------------------------------------------------------------
    tails = []
    for y, flip in ((y_tail1, False), (y_tail2, True)):
        tail = c.mos("nmos", tail_w, tail_ng, row_origin(tail_ng + 1), y)
        tails.append(tail)
        for k, xs in enumerate(tail.strips):
            if k % 2 == 0:
                if flip:
                    c.vwire("metal1", xs, tail.top - 0.1, y_tap2, M1_WIDTH)
                else:
                    c.vwire("metal1", xs, 0.4, tail.bottom + 0.1, M1_WIDTH)
            elif flip:
                c.vwire("metal1", xs, tail.bottom + 0.1, tail.bottom - 0.5, M1_WIDTH)
            else:
                c.vwire("metal1", xs, tail.top - 0.1, tail.top + 0.5, M1_WIDTH)
        bar = tail.top + 0.33 if flip else tail.bottom - 0.33
        c.box("poly", -tail_end - 0.15, bar - 0.15, tail_end + 0.15, bar + 0.15)
        for gx in tail.gates:
            c.vwire("poly", gx, bar, tail.top if flip else tail.bottom, 0.13)
        for xe in (-tail_end, tail_end):
            c.poly_contact(xe, bar)
            c.via(1, xe, bar)
            c.box("metal1", xe, bar - PAD / 2, xe + (0.26 if xe > 0 else -0.26), bar + PAD / 2)
        c.hwire("metal2", -HALF, HALF, bar)

    # ---- tail bars -------------------------------------------------------------
    pair_outer = 2 * PITCH + M1_WIDTH / 2
    for y_bar in (tails[0].top + 0.35, y_pair2 + pair_f + 0.35):
        c.box("metal1", -pair_outer, y_bar - 0.15, pair_outer, y_bar + 0.15)

    # ---- pairs -----------------------------------------------------------------
    pairs = []
    for y, flip in ((y_pair1, False), (y_pair2, True)):
        left = c.mos("nmos", pair_w, 2, row_origin(5), y)
        c.mos("nmos", pair_w, 2, row_origin(5) + 2 * PITCH, y)
        pairs.append(left)
        for k in (0, 2, 4):
            xs = left.strip(k)
            if flip:
                c.vwire("metal1", xs, y + pair_f - 0.1, y + pair_f + 0.5, M1_WIDTH)
            else:
                c.vwire("metal1", xs, y + 0.1, y - 0.5, M1_WIDTH)
        bar = y - 0.33 if flip else y + pair_f + 0.33
        gates = [left.gate(k) for k in range(4)]
        for side in (-1, 1):
            near = [g for g in gates if side * g > 0]
            x_in = min(near, key=abs) - side * 0.065
            x_out = side * (PAIR_END + 0.15)
            c.box("poly", x_in, bar - 0.15, x_out, bar + 0.15)
            for gx in near:
                c.vwire("poly", gx, bar, y if flip else y + pair_f, 0.13)
            c.poly_contact(side * PAIR_END, bar)

    # ---- drains through the zone -------------------------------------------------
    x_qb = pairs[0].strip(1)
    x_q = pairs[0].strip(3)
    for xs in (x_qb, x_q):
        c.vwire("metal1", xs, zone - 0.1, y_pair2 + 0.1, M1_WIDTH)
    c.via(1, x_qb, level["QB"])
    c.via(1, x_q, level["Q"])

    # ---- gate risers -------------------------------------------------------------
    c.vwire("metal1", -PAIR_END, zone + 0.33, level["D"], PAD)
    c.via(1, -PAIR_END, level["D"])
    c.vwire("metal1", PAIR_END, zone + 0.33, level["DB"], PAD)
    c.via(1, PAIR_END, level["DB"])
    c.vwire("metal1", -PAIR_END, y_pair2 - 0.33, level["Q"], PAD)
    c.via(1, -PAIR_END, level["Q"])
    c.vwire("metal1", PAIR_END, y_pair2 - 0.33, level["QB"], PAD)
    c.via(1, PAIR_END, level["QB"])

    for y in levels:
        c.hwire("metal2", -HALF, HALF, y)

    # Grounded Metal2 on both sides of each port gives the four the same neighbours.
    shields = [y + LEVEL / 2 for y in [levels[0] - LEVEL] + levels]
    for y in shields:
        c.hwire("metal2", -HALF, HALF, y)
        c.square("via2", 0, y, 0.19)

    # ---- loads -----------------------------------------------------------------
    top_pad = y_vdd - 0.5
    y_load = top_pad - 0.28 - load_l
    for side, net in ((-1, "QB"), (1, "Q")):
        x0 = LOAD_X if side > 0 else -LOAD_X - 1.0
        c.pcell("rppd", {"w": "1u", "l": "%gu" % load_l}, x0, y_load)
        xc = x0 + 0.5
        c.box("metal1", x0 + 0.02, top_pad, x0 + 0.98, y_vdd + 0.1)
        c.vwire("metal1", xc, y_load - 0.28, level[net], PAD)
        c.via(1, xc, level[net])

    latch = Latch()
    latch.cell = cell
    latch.levels = level
    latch.ck_t = y_ck_t
    latch.ck_h = y_ck_h
    latch.shields = shields
    latch.half = HALF
    latch.height = height
    return latch


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

CAP_X   = 2.2     # left edge of the coupling capacitors
ISLAND  = 0.9     # input via stack, left of the capacitor plates
COLUMN  = 0.5     # pitch of the Metal3 links between the latches


def min_height(tail_w, tail_ng, pair_w):
    return 1.6 + 2 * (tail_w / tail_ng + pair_w / 2) + 3 * LEVEL + 3.06 + 2.7


def draw_divider(layout, name, cap, bias_l, latch_sizes, ports, slave, master, outputs,
                 input_centre=None):
    """Two mirrored latches with capacitor coupling and a resistor bias.

    ports names the clock inputs, the bias and the supplies; slave and master
    map each latch port to its net; outputs lists the nets that leave on the
    right. input_centre moves both input islands along the plates, so that
    the pair feeding them arrives with equal lengths.
    """
    pair_w, tail_w, tail_ng, load_l = latch_sizes
    cap_n = 1.0
    cap_p = cap_n + cap + 1.8
    height = max(cap_p + cap + 0.8, min_height(tail_w, tail_ng, pair_w))
    latch = draw_latch(layout, name + "_latch", pair_w, tail_w, tail_ng, load_l, height)
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)

    level = dict(latch.levels, CKT=latch.ck_t, CKH=latch.ck_h)
    ck_net = {slave["CKT"]: latch.ck_t, slave["CKH"]: latch.ck_h}

    # ---- coupling capacitors -------------------------------------------------------
    plate_tap = CAP_X + cap + 0.3
    shift = 0.0
    if input_centre is not None:
        shift = input_centre - (cap_n + cap_p + cap) / 2
        if abs(shift) > cap / 2 - 1.0:
            raise ValueError("input islands leave the plates of %s" % name)
    for y0, net_in, net_gate in ((cap_n, ports["CKN"], slave["CKT"]),
                                 (cap_p, ports["CKP"], slave["CKH"])):
        c.pcell("cmim", {"w": "%gu" % cap, "l": "%gu" % cap}, CAP_X, y0)
        y_in = y0 + cap / 2 + shift
        c.top_via(ISLAND, y_in)
        c.box("topmetal1", ISLAND - 0.82, y_in - 0.82, CAP_X + 1.0, y_in + 0.82)
        c.stack(ISLAND, y_in, 3, 5)
        c.box("metal3", 0.1, y_in - 0.25, ISLAND + 0.2, y_in + 0.25)
        c.label(3, 0.3, y_in, net_in)
        c.stack(plate_tap, ck_net[net_gate], 2, 5)

    # ---- bias resistors ----------------------------------------------------------
    x_bias = CAP_X + cap + 1.1
    x_bias_c = x_bias + 0.5
    y_bn = latch.ck_t + 0.28
    y_bp = latch.ck_h - 0.28 - bias_l
    c.pcell("rhigh", {"w": "1u", "l": "%gu" % bias_l}, x_bias, y_bn)
    c.pcell("rhigh", {"w": "1u", "l": "%gu" % bias_l}, x_bias, y_bp)
    c.via(1, x_bias_c, latch.ck_t)
    c.via(1, x_bias_c, latch.ck_h)
    y_vbc_n = y_bn + bias_l + 0.28
    y_vbc_p = y_bp - 0.28
    c.stack(x_bias_c, y_vbc_n, 1, 3)
    c.stack(x_bias_c, y_vbc_p, 1, 3)
    c.vwire("metal3", x_bias_c, 0.1, y_vbc_p)
    c.label(3, x_bias_c, 0.3, ports["VBC"])

    # ---- latches -----------------------------------------------------------------
    x_slave = x_bias + 1.5 + HALF
    c.place(latch.cell, x_slave, 0)
    gap = x_slave + HALF
    columns = [gap + 0.4 + COLUMN * k for k in range(6)]
    x_stack = columns[-1] + 0.8
    x_master = x_stack + 1.0 + HALF
    c.place(latch.cell, x_master, 0, mirror=True)
    width = x_master + HALF + 0.6

    for y in (latch.ck_t, latch.ck_h):
        c.hwire("metal2", plate_tap, x_slave - HALF, y)

    # ---- links between the latches ----------------------------------------------------
    staggered = {"D": 0.0, "DB": 0.6, "Q": 0.0, "QB": 0.6, "CKT": 0.0, "CKH": 0.0}
    zone_span = max(latch.levels.values()) - min(latch.levels.values())
    master_port = {net: port for port, net in master.items()}
    order = ("CKH", "D", "DB", "Q", "QB", "CKT")
    inner = []
    for x_col, port in zip(columns, order):
        net = slave[port]
        y_s = level[port]
        target = master_port[net]
        y_m = level[target]
        x_m = x_stack + staggered[target]
        c.hwire("metal2", gap, x_col, y_s)
        c.via(2, x_col, y_s)
        low, high = sorted((y_s, y_m))
        if port in latch.levels:
            extra = (zone_span - (high - low)) / 2
            low, high = low - extra, high + extra
        c.vwire("metal3", x_col, low, high)
        if net not in outputs:
            inner.append((net, 3, x_col, (low + high) / 2))
        c.via(3, x_col, y_m)
        c.hwire("metal4", x_col, x_m, y_m)
        c.stack(x_m, y_m, 2, 4)
        c.hwire("metal2", x_m, x_master - HALF, y_m)

    # ---- outputs -----------------------------------------------------------------
    for port, net in master.items():
        if net in outputs:
            c.hwire("metal2", x_master + HALF, width, level[port])
            c.label(2, width - 0.3, level[port], net)
    for y in latch.shields:
        c.hwire("metal2", x_master + HALF, width, y)

    # ---- supply rails --------------------------------------------------------------
    for metal in ("metal1", "metal2"):
        c.box(metal, 0, 0, width, RAIL)
        c.box(metal, 0, height - RAIL, width, height)
    c.label(2, 1.0, RAIL / 2, ports["VSS"])
    c.label(2, 1.0, height - RAIL / 2, ports["VDD"])

    return Block(cell, width, height, c.pins, inner)


def draw_div2_full(layout):
    return draw_divider(
        layout, "div2_full", 10.0, 3.0, (4.0, 10.0, 4, 6.0),
        {"CKP": "CKP", "CKN": "CKN", "VBC": "VBC1", "VDD": "VDD", "VSS": "VSS"},
        {"D": "DP", "DB": "DN", "Q": "SQ", "QB": "SQB", "CKT": "CKGN", "CKH": "CKGP"},
        {"D": "SQB", "DB": "SQ", "Q": "DP", "QB": "DN", "CKT": "CKGP", "CKH": "CKGN"},
        ("DP", "DN"))


def draw_div2_quad(layout, input_centre=None):
    return draw_divider(
        layout, "div2_quad", 8.0, 4.0, (3.0, 6.0, 2, 10.0),
        {"CKP": "CKP", "CKN": "CKN", "VBC": "VBC2", "VDD": "VDD", "VSS": "VSS"},
        {"D": "I", "DB": "IB", "Q": "Q", "QB": "QB", "CKT": "CKGN", "CKH": "CKGP"},
        {"D": "QB", "DB": "Q", "Q": "I", "QB": "IB", "CKT": "CKGP", "CKH": "CKGN"},
        ("I", "IB", "Q", "QB"), input_centre)
