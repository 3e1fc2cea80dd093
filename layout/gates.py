# ============================================================================
# gates.py   logic rows and track wiring from kit PCells
# ============================================================================

from dataclasses import dataclass
import math
import re

from draw import PAD, PITCH, STRIP, M1_WIDTH, snap

LEVEL      = 0.5     # Metal2 track pitch
COLUMN     = 0.52    # Metal3 column pitch
RAIL       = 0.8
POLY_REACH = 0.33    # gate contact centre beyond the Activ edge
RES_SLOTS  = 5       # strip positions held by one rhigh
TAP_INSET  = 1.5     # ntap from the row's well edge
TAP_SPACING = 13.0   # between ntaps along a row


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def value(text, params):
    text = text.strip()
    if text.startswith("{"):
        expr = text[1:-1]
        for name in sorted(params, key=len, reverse=True):
            expr = re.sub(r"\b%s\b" % name, repr(params[name]), expr)
        return eval(expr)
    scale = {"u": 1.0, "f": 1e-9, "n": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


class Subckt:
    def __init__(self, name, ports, params):
        self.name = name
        self.ports = ports
        self.params = params
        self.lines = []


def read_netlist(path):
    subckts = {}
    current = None
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            params = {}
            for w in words[2:]:
                if "=" in w:
                    key, text = w.split("=")
                    params[key] = value(text, {})
            current = Subckt(words[1], ports, params)
            subckts[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.lines.append(words)
    return subckts


@dataclass
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    ng: int


@dataclass
class Element:
    """A resistor or capacitor, with its terminals in PCell order."""

    name: str
    kind: str
    nets: list
    width: float
    length: float


class Gate:
    """One leaf instance: its devices with nets already flattened."""

    def __init__(self, name, cell):
        self.name = name
        self.cell = cell
        self.mos = []
        self.elements = []


def model_of(words):
    return [w for w in words[1:] if "=" not in w][-1]


def flatten(subckts, top):
    gates = {}

    def expand(sub, prefix, netmap, params, gate):
        for words in sub.lines:
            name = prefix + words[0]
            nets = [w for w in words[1:] if "=" not in w]
            args = dict(w.split("=") for w in words[1:] if "=" in w)
            model = nets.pop()

            def net(n):
                if n in netmap:
                    return netmap[n]
                return prefix + n

            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                d, g, s, _ = nets
                kind = "nmos" if model.endswith("nmos") else "pmos"
                ng = int(args.get("ng", "1"))
                owner = gate or gates.setdefault(name, Gate(name, model))
                owner.mos.append(Mos(name, kind, net(d), net(g), net(s),
                                     round(value(args["w"], params), 4), ng))
            elif model in ("cap_cmim", "rhigh"):
                owner = gate or gates.setdefault(name, Gate(name, model))
                owner.elements.append(Element(name, model, [net(n) for n in nets],
                                              value(args["w"], params), value(args["l"], params)))
            elif model == "cparasitic":
                continue
            else:
                child = subckts[model]
                child_params = dict(child.params)
                for key, text in args.items():
                    child_params[key] = value(text, params)
                child_map = dict(zip(child.ports, [net(n) for n in nets]))
                leaf = gate
                if leaf is None and not any(model_of(w) in subckts for w in child.lines):
                    leaf = gates.setdefault(name, Gate(name, model))
                expand(child, name + ".", child_map, child_params, leaf)

    sub = subckts[top]
    expand(sub, "", {p: p for p in sub.ports}, dict(sub.params), None)
    return gates


# ----------------------------------------------------------------------------
# Diffusion chains
# ----------------------------------------------------------------------------

def fingers(width, limit):
    return max(1, math.ceil(width / limit - 1e-9))


class Finger:
    """A run of fingers of one device, and the nets on its strips."""

    def __init__(self, mos, nf, flip):
        self.mos = mos
        self.nf = nf
        self.width = snap(mos.width / nf)
        a, b = (mos.source, mos.drain) if flip else (mos.drain, mos.source)
        self.nets = [a if k % 2 == 0 else b for k in range(nf + 1)]


CHAINS = {}


def joins(previous, f):
    return previous.nets[-1] == f.nets[0] and previous.width == f.width


def best_chain(devices, limit, wanted=None):
    """Device order and orientation with the fewest diffusion breaks.

    wanted maps a gate slot to a net; orders that put the same net on that
    slot score better, which lines the PMOS gates up over the NMOS gates.
    """
    runs = [mos.ng if mos.ng > 1 else fingers(mos.width, limit) for mos in devices]
    names = {}
    for mos in devices:
        for net in (mos.drain, mos.gate, mos.source):
            names.setdefault(net, len(names))
    key = (tuple((m.width, r, names[m.drain], names[m.gate], names[m.source])
                 for m, r in zip(devices, runs)),
           tuple(sorted((k, names.get(n, -1)) for k, n in (wanted or {}).items())))
    if key in CHAINS:
        return [Finger(devices[i], runs[i], flip) for i, flip in CHAINS[key]]

    count = len(devices)
    options = [[Finger(devices[i], runs[i], flip) for flip in (False, True)] for i in range(count)]
    full = (1 << count) - 1
    used = [sum(runs[i] for i in range(count) if mask >> i & 1) for mask in range(full + 1)]

    # An inner node at a chain end costs a wire.
    def inner(net):
        return 10 if "." in net else 0

    def gained(f, slot):
        return sum(1 for j in range(f.nf) if wanted and wanted.get(slot + j) == f.mos.gate)

    # subset search on (devices placed, last device, its flip, breaks)
    table = {}
    layers = [dict() for _ in range(full + 1)]
    for i in range(count):
        for flip in (0, 1):
            table[(1 << i, i, flip, 0)] = (gained(options[i][flip], 0) - inner(options[i][flip].nets[0]), None)
            layers[1 << i][(1 << i, i, flip, 0)] = True
    for mask in range(1, full + 1):
        for (m, last, flip, breaks) in layers[mask]:
            score = table[(m, last, flip, breaks)][0]
            end = options[last][flip]
            slot = used[mask] + 2 * breaks
            for j in range(count):
                if mask >> j & 1:
                    continue
                for fj in (0, 1):
                    f = options[j][fj]
                    joined = joins(end, f)
                    b = breaks + (0 if joined else 1)
                    start = slot if joined else slot + 2
                    state = (mask | 1 << j, j, fj, b)
                    value = score + gained(f, start)
                    if state not in table or table[state][0] < value:
                        table[state] = (value, (mask, last, flip, breaks))
                        layers[state[0]][state] = True
    finals = [(state[3] * 100 - score + inner(options[state[1]][state[2]].nets[-1]), state)
              for state, (score, _) in table.items() if state[0] == full]
    state = min(finals)[1]
    order = []
    while state is not None:
        order.append((state[1], bool(state[2])))
        state = table[state][1]
    best = [None, order[::-1]]
    CHAINS[key] = best[1]
    return [Finger(devices[i], runs[i], flip) for i, flip in best[1]]


def layout_chain(chain):
    """Strip nets and widths (None for a gap) and slot gate nets of a chain."""
    strips = []
    for k, f in enumerate(chain):
        joined = k and chain[k - 1].nets[-1] == f.nets[0] and chain[k - 1].width == f.width
        if k and not joined:
            strips.append(None)
        if joined:
            f.start = len(strips) - 1
            strips += [(net, f.width) for net in f.nets[1:]]
        else:
            f.start = len(strips)
            strips += [(net, f.width) for net in f.nets]
    slots = [None] * max(0, len(strips) - 1)
    for f in chain:
        for j in range(f.nf):
            slots[f.start + j] = f.mos.gate
    return strips, slots


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@dataclass
class Pin:
    net: str
    x: float
    zone: str
    kind: str
    y_from: float


class Row:
    """Devices of a list of gates between a VSS rail and a VDD rail.

    Tracks, bottom to top: zone "bot" under the NMOS, "lo" and "hi" between
    the gate contacts, "top" over the PMOS.
    """

    def __init__(self, canvas, gates, x0, y0, x1, tracks, nmos_h, pmos_h):
        self.c = canvas
        self.x0 = x0
        self.x1 = x1
        self.y0 = y0
        n_bot, n_lo, n_hi, n_top = tracks
        self.tracks = {}
        self.tracks["bot"] = [y0 + 1.25 + LEVEL * k for k in range(n_bot)]
        self.y_ntop = self.tracks["bot"][-1] + 0.35 + nmos_h
        self.y_npad = self.y_ntop + POLY_REACH
        self.tracks["lo"] = [self.y_npad + LEVEL * k for k in range(n_lo)]
        self.y_ppad = self.y_npad + LEVEL * (n_lo + n_hi - 1)
        self.tracks["hi"] = [self.y_ppad - LEVEL * k for k in range(n_hi)]
        self.y_pbot = self.y_ppad + POLY_REACH
        self.y_ptop = self.y_pbot + pmos_h
        self.tracks["top"] = [self.y_ptop + 0.35 + LEVEL * k for k in range(n_top)]
        self.y_vdd = self.tracks["top"][-1] + 0.45
        self.top = self.y_vdd + RAIL
        self.nmos_h = nmos_h
        self.pmos_h = pmos_h
        self.pins = []
        self.gate_x = {}
        self.cursor = 0
        self.origin = x0 + TAP_INSET + 1.7
        self.has_pmos = False
        self.taps = []
        last_tap = x0 + TAP_INSET
        for gate in gates:
            if self.strip_x(self.cursor) - last_tap > TAP_SPACING:
                self.add("TAP")
                last_tap = self.taps[-1]
            self.add(gate)
        self.width_used = self.strip_x(self.cursor)

    def strip_x(self, k):
        return self.origin + k * PITCH

    def add(self, gate):
        c = self.c
        start = self.cursor
        if gate == "TAP":
            self.taps.append(self.strip_x(start + 1.5) - 0.5)
            self.cursor = start + 5
            return
        if gate.elements and gate.elements[0].kind == "rhigh":
            self.resistor(gate.elements[0], start)
            self.cursor = start + RES_SLOTS + 1
            self.gate_x[gate.name] = (self.strip_x(start), self.strip_x(start + RES_SLOTS))
            return
        nmos = [m for m in gate.mos if m.kind == "nmos"]
        pmos = [m for m in gate.mos if m.kind == "pmos"]
        n_chain = best_chain(nmos, self.nmos_h) if nmos else []
        n_strips, n_slots = layout_chain(n_chain)
        wanted = {k: net for k, net in enumerate(n_slots) if net}
        p_chain = best_chain(pmos, self.pmos_h, wanted) if pmos else []
        p_strips, p_slots = layout_chain(p_chain)
        if p_chain:
            self.has_pmos = True

        for chain, kind in ((n_chain, "nmos"), (p_chain, "pmos")):
            for f in chain:
                x = self.strip_x(start + f.start) - STRIP
                y = self.y_ntop - f.width if kind == "nmos" else self.y_pbot
                c.pcell(kind, {"w": "%gu" % round(f.width * f.nf, 4), "l": "0.13u", "ng": str(f.nf)}, x, y)

        rail = {"nmos": "VSS", "pmos": "VDD"}
        for strips, kind in ((n_strips, "nmos"), (p_strips, "pmos")):
            for k, item in enumerate(strips):
                if item is None:
                    continue
                net, width = item
                xs = self.strip_x(start + k)
                if kind == "nmos":
                    edge = self.y_ntop - width
                    if net == rail[kind]:
                        c.vwire("metal1", xs, self.y0 + 0.4, edge + 0.1, M1_WIDTH)
                    else:
                        self.pins.append(Pin(net, xs, "bot", "strip", edge + 0.1))
                else:
                    edge = self.y_pbot + width
                    if net == rail[kind]:
                        c.vwire("metal1", xs, edge - 0.1, self.y_vdd + 0.4, M1_WIDTH)
                    else:
                        self.pins.append(Pin(net, xs, "top", "strip", edge - 0.1))

        for k in range(max(len(n_slots), len(p_slots))):
            n_net = n_slots[k] if k < len(n_slots) else None
            p_net = p_slots[k] if k < len(p_slots) else None
            xg = self.strip_x(start + k + 0.5)
            if n_net:
                c.vwire("poly", xg, self.y_ntop, self.y_npad, 0.13)
                c.poly_contact(xg, self.y_npad)
            if p_net:
                c.vwire("poly", xg, self.y_ppad, self.y_pbot, 0.13)
                c.poly_contact(xg, self.y_ppad)
            if n_net and n_net == p_net:
                c.vwire("metal1", xg, self.y_npad, self.y_ppad, PAD)
                self.pins.append(Pin(n_net, xg, "lo", "gate", self.y_npad))
            else:
                if n_net:
                    self.pins.append(Pin(n_net, xg, "lo", "gate", self.y_npad))
                if p_net:
                    self.pins.append(Pin(p_net, xg, "hi", "gate", self.y_ppad))

        used = max(len(n_strips), len(p_strips))
        self.gate_x[gate.name] = (self.strip_x(start), self.strip_x(start + used - 1))
        self.cursor = start + used + 1

    def resistor(self, element, start):
        c = self.c
        xc = self.strip_x(start + RES_SLOTS // 2)
        y_body = self.y_ntop - 0.45 - element.length
        c.pcell("rhigh", {"w": "%gu" % element.width, "l": "%gu" % element.length},
                xc - element.width / 2, y_body)
        low, high = element.nets[0], element.nets[1]
        self.pins.append(Pin(low, xc, "bot", "res", y_body - 0.28))
        self.pins.append(Pin(high, xc, "lo", "res", y_body + element.length + 0.28))

    def draw_frame(self, vss_from, vdd_to, metal2=(False, False)):
        """Rails, ties and NWell; the rails run from vss_from and to vdd_to."""
        c = self.c
        c.box("metal1", vss_from, self.y0, self.x1, self.y0 + RAIL)
        c.box("metal1", self.x0, self.y_vdd, vdd_to, self.top)
        c.ptap(self.x0 + 0.3, self.x1 - 0.3, self.y0 + 0.15, self.y0 + 0.65)
        for (flag, y) in zip(metal2, (self.y0, self.y_vdd)):
            if flag:
                c.box("metal2", min(vss_from, self.x0), y, max(vdd_to, self.x1), y + RAIL)
                x = min(vss_from, self.x0) + 0.4
                while x < max(vdd_to, self.x1) - 0.3:
                    c.square("via1", x, y + RAIL / 2, 0.19)
                    x += 0.6
        # The taps keep 1.5 um inside the well edge, and the row keeps them
        # clear of the PMOS strips, so their Metal1 leaves no notch.
        if self.has_pmos:
            c.box("nwell", self.x0, self.y_pbot - 0.45, self.x1, self.top + 0.35)
            for x in [self.x0 + TAP_INSET, self.x1 - TAP_INSET - 1.0] + self.taps:
                c.ntap(x, self.y_vdd - 0.1, 1.0)


# ----------------------------------------------------------------------------
# Track wiring
# ----------------------------------------------------------------------------

class TracksShort(Exception):
    """Track counts a row needs, keyed by (row, zone)."""

    def __init__(self, needs):
        super().__init__(", ".join("row %d %s needs %d" % (r, z, n) for (r, z), n in sorted(needs.items())))
        self.needs = needs


class Router:
    """One Metal2 track segment per net and zone, one Metal3 column per net."""

    def __init__(self, canvas, rows, x_min, x_max):
        self.c = canvas
        self.rows = rows
        self.x_min = x_min
        self.x_max = x_max
        self.columns = []          # (x, y1, y2, net)
        self.obstacles = []        # Metal3 (x1, x2, y1, y2)
        self.specials = {}         # net -> list of (y, x_lo, x_hi, callback)
        self.fixed = {}            # net -> column x

    def special(self, net, y, x_lo=None, x_hi=None, callback=None):
        self.specials.setdefault(net, []).append((y, x_lo, x_hi, callback))

    def zone_span(self, row, zone):
        ys = row.tracks[zone]
        return min(ys) - 0.3, max(ys) + 0.3

    def free(self, x, y1, y2):
        for cx, c1, c2, _ in self.columns:
            if abs(cx - x) < COLUMN - 1e-6 and y1 < c2 + 0.35 and c1 < y2 + 0.35:
                return False
        for o1, o2, p1, p2 in self.obstacles:
            if x + 0.2 > o1 and x - 0.2 < o2 and y1 < p2 + 0.3 and p1 < y2 + 0.3:
                return False
        return True

    def route(self):
        c = self.c
        groups = {}
        for r, row in enumerate(self.rows):
            for pin in row.pins:
                groups.setdefault(pin.net, {}).setdefault((r, pin.zone), []).append(pin)
        nets = sorted(set(groups) | set(self.specials))
        counts = {}
        column_of = {}

        # ---- columns ---------------------------------------------------------------
        def demand(net):
            segs = groups.get(net, {})
            n_pins = sum(len(v) for v in segs.values())
            return len(segs) > 1 or net in self.specials, n_pins

        order = sorted(nets, key=lambda n: (n not in self.specials, -len(groups.get(n, {}))))
        for net in order:
            segs = groups.get(net, {})
            need, n_pins = demand(net)
            if not need:
                continue
            y1, y2 = 1e9, -1e9
            for (r, zone) in segs:
                a, b = self.zone_span(self.rows[r], zone)
                y1, y2 = min(y1, a), max(y2, b)
            lo_x, hi_x = self.x_min, self.x_max
            for y, x_lo, x_hi, _ in self.specials.get(net, []):
                y1, y2 = min(y1, y - 0.3), max(y2, y + 0.3)
                if x_lo is not None:
                    lo_x, hi_x = max(lo_x, x_lo), min(hi_x, x_hi)
            xs = [p.x for v in segs.values() for p in v]
            if not xs:
                xs = [(lo_x + hi_x) / 2]
            candidates = []
            k0 = math.ceil((lo_x - self.x_min) / COLUMN)
            x = self.x_min + k0 * COLUMN
            while x <= hi_x:
                cost = 0.0
                for v in segs.values():
                    a = min(p.x for p in v)
                    b = max(p.x for p in v)
                    cost += max(0, a - x) + max(0, x - b)
                cost += 0.01 * abs(x - sorted(xs)[len(xs) // 2])
                candidates.append((cost, x))
                x += COLUMN
            for cost, x in sorted(candidates):
                if self.free(x, y1, y2):
                    break
            else:
                raise RuntimeError("no column for %s" % net)
            x = snap(x)
            column_of[net] = x
            self.columns.append((x, y1, y2, net))

        # ---- track packing ---------------------------------------------------------
        assigned = {}
        for r, row in enumerate(self.rows):
            for zone in ("bot", "lo", "hi", "top"):
                segs = []
                for net in nets:
                    pins = groups.get(net, {}).get((r, zone))
                    if not pins:
                        continue
                    xs = [p.x for p in pins]
                    if net in column_of:
                        xs.append(column_of[net])
                    if len(xs) == 1:
                        continue
                    x1, x2 = min(xs) - PAD / 2, max(xs) + PAD / 2
                    if x2 - x1 < 0.52:
                        m = (x1 + x2) / 2
                        x1, x2 = m - 0.26, m + 0.26
                    segs.append((x1, x2, net))
                ends = []
                for x1, x2, net in sorted(segs):
                    for t, end in enumerate(ends):
                        if x1 > end + 0.25:
                            ends[t] = x2
                            break
                    else:
                        t = len(ends)
                        ends.append(x2)
                    if t < len(row.tracks[zone]):
                        assigned[(net, r, zone)] = (row.tracks[zone][t], x1, x2)
                counts[(r, zone)] = len(ends)
        short = {(r, z): n for (r, z), n in counts.items() if n > len(self.rows[r].tracks[z])}
        if short:
            raise TracksShort(short)

        # ---- drawing ---------------------------------------------------------------
        single = {}
        for net in nets:
            for (r, zone), pins in groups.get(net, {}).items():
                key = (net, r, zone)
                if key not in assigned:
                    single[key] = pins
        for (net, r, zone), (y, x1, x2) in assigned.items():
            c.hwire("metal2", x1, x2, y)
            for pin in groups[net][(r, zone)]:
                self.riser(pin, y)
                c.square("via1", pin.x, y, 0.19)
            if net in column_of:
                c.via(2, column_of[net], y)
        for key, pins in single.items():
            for pin in pins:
                self.riser(pin, None)

        for net, x in column_of.items():
            ys = [assigned[(net, r, z)][0] for (r, z) in groups.get(net, {}) if (net, r, z) in assigned]
            for y, _, _, callback in self.specials.get(net, []):
                ys.append(y)
                if callback:
                    callback(x, y)
            if len(ys) > 1:
                c.vwire("metal3", x, min(ys), max(ys))
            else:
                c.square("metal3", x, ys[0], 0.4)
        self.column_of = column_of
        self.groups = groups
        self.assigned = assigned

    def riser(self, pin, y):
        c = self.c
        width = M1_WIDTH if pin.kind == "strip" else PAD
        if y is None:
            y = pin.y_from
        low, high = sorted((pin.y_from, y))
        if pin.kind == "strip":
            c.vwire("metal1", pin.x, low, high, width)
            c.square("metal1", pin.x, y, PAD)
            if high - low < 0.3:
                c.vwire("metal1", pin.x, low - 0.2, high + 0.2, width)
        else:
            # A bare contact pad is under Metal1's minimum area; it grows away
            # from the diffusion, toward the middle of the row.
            if high - low < 0.2:
                if pin.zone == "hi":
                    low = high - 0.2
                else:
                    high = low + 0.2
            c.box("metal1", pin.x - width / 2, low - PAD / 2, pin.x + width / 2, high + PAD / 2)
