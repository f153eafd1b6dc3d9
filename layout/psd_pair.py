import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "lockin_psd_pair.gds")
PNG = os.path.join(ROOT, "doc", "psd_pair_layout.png")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lockin_psd_pair")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0),
}
TEXT = {"M1": (8, 25), "M4": (50, 25), "M5": (67, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5"]

# The core is drawn twice: once as written (the upper half and the centre
# channel), once turned 180 deg about (XC, YC) with every I net exchanged for
# its Q counterpart, so each I net sees exactly what its Q net sees.
XC, YC = 78.0, 108.0
SWAP = {"LOIP": "LOQP", "LOIN": "LOQN", "IOP": "QOP", "ION": "QON",
        "ai": "aq", "bi": "bq", "si1": "sq1", "si2": "sq2"}
SWAP.update({q: i for i, q in list(SWAP.items())})
turned = [False]


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


def net_of(key):
    net = key.split("@")[0]
    return SWAP.get(net, net) if turned[0] else net


def turn_box(x0, y0, x1, y1):
    if turned[0]:
        return (round(2 * XC - x1, 3), round(2 * YC - y1, 3), round(2 * XC - x0, 3), round(2 * YC - y0, 3))
    return (x0, y0, x1, y1)


def rect(name, x0, y0, x1, y1):
    # corner and size snapped apart, so a via keeps its exact size on the 5 nm grid
    x, y = snap(min(x0, x1)), snap(min(y0, y1))
    w, h = snap(abs(x1 - x0)), snap(abs(y1 - y0))
    top.shapes(layer(name)).insert(pya.DBox(*turn_box(x, y, round(x + w, 3), round(y + h, 3))))


def label(metal, text, x, y):
    x, y = snap(x), snap(y)
    if turned[0]:
        x, y = round(2 * XC - x, 3), round(2 * YC - y, 3)
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.DText(net_of(text), x, y))


def place(pcell, params, x, y, rot=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    trans = pya.DCplxTrans(1, rot, False, snap(x), snap(y))
    if turned[0]:
        trans = pya.DCplxTrans(1, 180, False, 2 * XC, 2 * YC) * trans
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


# ---------------------------------------------------------------- VIAS
def via_fill(name, x0, y0, x1, y1, size, space):
    nx = max(1, int((x1 - x0 - size) // (size + space)) + 1)
    ny = max(1, int((y1 - y0 - size) // (size + space)) + 1)
    sx = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
    sy = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            x = round(sx + i * (size + space), 3)
            y = round(sy + j * (size + space), 3)
            rect(name, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, lo, hi, bottom=True):
    """Metal pads lo..hi on one box, vias between; the box is the metal, vias sit 0.05 inside."""
    a, b = METALS.index(lo), METALS.index(hi)
    for k in range(a if bottom else a + 1, b + 1):
        rect(METALS[k], x0, y0, x1, y1)
    for k in range(a, b):
        # wide arrays need the larger via space (V1.b1)
        via_fill("V%d" % (k + 1), x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.19, 0.29)


def topvia(x, y):
    rect("TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("M5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    rect("TM1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def via4(x, y):
    rect("V4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---------------------------------------------------------------- TRACKS AND STUBS
tracks = {}        # key -> (y0, y1); a key is a net, or net@tag for a second track
reach = {}         # key -> [x, ...] that its track must cover
risers = []        # (layer, net, box) of vertical wires and pads, turned, for the short check


def channel(y, nets):
    y = snap(y)
    for key, width in nets:
        tracks[key] = (y, round(y + width, 3))
        reach.setdefault(key, [])
        y = round(y + width + 0.5, 3)
    return round(y - 0.5, 3)


def track_mid(key):
    y0, y1 = tracks[key]
    return (y0 + y1) / 2


def image_mid(key):
    """Centre line of the track that the turn puts where key's image lies: the
    lower half's copy of net SWAP(key), seen from the upper half."""
    return 2 * YC - track_mid(key)


def note(metal, net, x0, y0, x1, y1):
    risers.append((metal, net_of(net), pya.DBox(*turn_box(x0, y0, x1, y1))))


def riser(metal, net, x, y_from, y_to, width=0.4):
    """Vertical wire from a pad at y_from to the track y_to (a key), or to the height y_to."""
    hw = width / 2
    if isinstance(y_to, str):
        reach[y_to].append(x)
        y_end = track_mid(y_to)
        via = "V3" if metal == "M3" else "V4"
        rect(via, x - 0.095, y_end - 0.095, x + 0.095, y_end + 0.095)
    else:
        y_end = y_to
    lo, hi = min(y_from, y_end) - 0.2, max(y_from, y_end) + 0.2
    rect(metal, x - hw, lo, x + hw, hi)
    note(metal, net, x - hw, lo, x + hw, hi)


def pad_up(net, x, y, lo, hi, width=0.4, on_bar=False):
    """Via stack on a point of a wire in `lo`, up to the layer a riser starts on.
    On a source or drain bar the bar is the bottom pad, since a larger pad would
    come too close to the other bar."""
    hw = width / 2
    hh = 0.2 if width >= 0.36 else 0.25       # M3/M4 minimum area 0.144 um2
    stack(x - hw, y - hh, x + hw, y + hh, lo, hi, not on_bar)
    for k in range(METALS.index(lo) + 1, METALS.index(hi) + 1):
        if METALS[k] in ("M3", "M4", "M5"):
            note(METALS[k], net, x - hw, y - hh, x + hw, y + hh)


def image_key(key):
    net, at, tag = key.partition("@")
    return SWAP.get(net, net) + at + tag


def joiner(key, x, y_top, y_bottom, width=0.6):
    """M5 column between a track of the upper half and the lower half's track of
    the same net (the image of image_key(key)); the turned pass draws its image."""
    reach[key].append(x)
    reach[image_key(key)].append(2 * XC - x)
    via4(x, y_top)
    via4(x, y_bottom)
    rect("M5", x - width / 2, y_bottom - 0.3, x + width / 2, y_top + 0.3)
    note("M5", key, x - width / 2, y_bottom - 0.3, x + width / 2, y_top + 0.3)


# ---------------------------------------------------------------- MOS SEGMENT
class Mos:
    """One PCell instance of ng fingers with its gate strap, near bar (inside the active)
    and far bar (beyond the active, on the side away from the gate)."""

    def __init__(self, model, x, y, l, wf, ng, gate_top, near, far, gate):
        x, y = snap(x), snap(y)
        self.x, self.y, self.l, self.wf, self.ng, self.gate_top = x, y, l, wf, ng, gate_top
        self.p = round(l + 0.38, 3)
        self.width = round(ng * self.p + 0.3, 3)
        self.nets = {"near": near, "far": far, "gate": gate}
        place(model, {"w": "%.3fu" % (wf * ng), "l": "%.2fu" % l, "ng": str(ng)}, x, y)

        # gate strap
        g0, g1 = self.strip(0), self.strip(ng)
        self.box("GatPoly", g0, -0.50, g1, -0.14)
        n = int((g1 - g0 - 0.14 - 0.16) // 0.40) + 1
        c0 = g0 + (g1 - g0 - (n - 1) * 0.40 - 0.16) / 2
        for i in range(n):
            self.box("Cont", c0 + i * 0.4, -0.40, c0 + i * 0.4 + 0.16, -0.24)
        m0, m1 = c0 - 0.05, c0 + (n - 1) * 0.4 + 0.21
        if m1 - m0 < 0.36:
            # one finger: widen the strap's Metal1 to its minimum area (M1.d)
            m0, m1 = (m0 + m1) / 2 - 0.18, (m0 + m1) / 2 + 0.18
        self.box("M1", m0, -0.45, m1, -0.19)

        # source and drain bars
        self.box("M2", x, 0.12, x + self.width, wf - 0.27)
        self.box("M2", x, wf - 0.02, x + self.width, wf + 0.28)
        rows = int((wf - 0.39 - 0.1 - 0.19) // 0.48) + 1
        r0 = 0.12 + (wf - 0.39 - (rows - 1) * 0.48 - 0.19) / 2
        for k in range(ng + 1):
            xs = self.strip(k)
            if k % 2 == 0:
                for j in range(rows):
                    ry = r0 + j * 0.48
                    self.box("V1", xs - 0.095, ry, xs + 0.095, ry + 0.19)
                    self.box("M1", xs - 0.105, ry - 0.05, xs + 0.105, ry + 0.24)
            else:
                self.box("M1", xs - 0.105, wf - 0.10, xs + 0.105, wf + 0.33)
                self.box("V1", xs - 0.095, wf + 0.035, xs + 0.095, wf + 0.225)

    def strip(self, k):
        return round(self.x + 0.15 + k * self.p, 3)

    def gate_x(self, i):
        return round(self.x + 0.34 + i * self.p + self.l / 2, 3)

    def gy(self, yl):
        return round(self.y + (self.wf - yl if self.gate_top else yl), 3)

    def box(self, name, x0, yl0, x1, yl1):
        rect(name, x0, self.gy(yl0), x1, self.gy(yl1))

    def mid(self, term):
        return {"near": self.gy((0.12 + self.wf - 0.27) / 2),
                "far": self.gy(self.wf + 0.13), "gate": self.gy(-0.32)}[term]

    def stub(self, term, x, metal, to, width=0.4):
        """term's bar (or the gate strap) up to metal at x, then a riser to track `to`."""
        net = self.nets[term]
        y = self.mid(term)
        if term == "gate":
            # via1 inside the strap, then a 0.4 um M2 pad clear of the near bar
            self.box("M1", x - 0.15, -0.45, x + 0.15, -0.19)
            self.box("V1", x - 0.095, -0.415, x + 0.095, -0.225)
            self.box("M2", x - 0.2, -0.52, x + 0.2, -0.12)
        pad_up(net, x, y, "M2", metal, width, on_bar=True)
        riser(metal, net, x, y, to, width)


# ---------------------------------------------------------------- RESISTOR UNITS
UNIT_W, UNIT_L, PITCH = 2.0, 2.825, 3.0
TOP_T, BOT_T = (2.955, 3.255), (-0.43, -0.13)


class Units:
    def __init__(self, x, y, count):
        self.x, self.y = snap(x), snap(y)
        for i in range(count):
            place("rppd", {"w": "2u", "l": "2.825u"}, self.sx(i), self.y)

    def sx(self, i):
        return round(self.x + i * PITCH, 3)

    def link(self, slots, end, level):
        """Join one end (top or bottom) of several units with an M2 line `level` steps away."""
        if end == "top":
            ly = self.y + TOP_T[1] + 0.45 + level * 0.55
            t = self.y + TOP_T[0]
        else:
            ly = self.y + BOT_T[0] - 0.45 - level * 0.55
            t = self.y + BOT_T[1]
        xs = [self.sx(i) + 1.0 for i in slots]
        for xm in xs:
            rect("M1", xm - 0.3, t, xm + 0.3, ly + (0.3 if end == "top" else 0))
            rect("V1", xm - 0.095, ly + 0.055, xm + 0.095, ly + 0.245)
        rect("M2", min(xs) - 0.3, ly, max(xs) + 0.3, ly + 0.3)

    def dummy(self, i):
        rect("M1", self.sx(i) + 0.7, self.y + BOT_T[0], self.sx(i) + 1.3, self.y + TOP_T[1])

    def drop(self, i, net, to, dx=0.3):
        """Top terminal of unit i down (or up) to a track in M5."""
        x, y = self.sx(i) + dx, self.y + (TOP_T[0] + TOP_T[1]) / 2
        pad_up(net, x, y, "M1", "M5")
        riser("M5", net, x, y, to)


# ================================================================ ONE HALF OF THE CORE
# Upper half from the centre channel up: switch row, source channel, RF row,
# tail channel, tail row, VSS rail; at the west end the I cell's joiners, R_D,
# R_L and C_1. The turned pass draws the lower half, the Q cell's east end and
# the centre channel's other half.
QUAD = [("SI1", "ION", "LOIP", "ai"), ("SQ1", "QON", "LOQP", "aq"),
        ("SI2", "IOP", "LOIP", "bi"), ("SQ2", "QOP", "LOQP", "bq"),
        ("SI3", "IOP", "LOIN", "ai"), ("SQ3", "QOP", "LOQN", "aq"),
        ("SI4", "ION", "LOIN", "bi"), ("SQ4", "QON", "LOQN", "bq")]
RF = [("MI1", "ai", "gp", "si1"), ("MQ1", "aq", "gp", "sq1"),
      ("MI2", "bi", "gn", "si2"), ("MQ2", "bq", "gn", "sq2")]
TAILS = ["si1", "sq1", "si2", "sq2"]
# joiner columns west of the rows, innermost first
JOIN = {net: round(XC - 30.5 - 1.4 * k, 3)
        for k, net in enumerate(["ai", "VSS", "bi", "si1", "gp", "IBPSD", "gn", "si2", "VDD"])}
Y_RAIL = round(YC + 43.85, 3)
Y_DIODE = round(YC - 47.7, 3)
# centre channel: the order reverses under I<->Q, so the turn maps it onto itself
CENTRE = [("VDD@0a", 1.0), ("IOP", 1.0), ("ION", 1.0), ("VSS@0a", 0.8),
          ("LOIP", 0.8), ("LOIN", 0.8), ("LOQN", 0.8), ("LOQP", 0.8),
          ("VSS@0b", 0.8), ("QON", 1.0), ("QOP", 1.0), ("VDD@0b", 1.0)]


def half():
    tracks.clear()
    reach.clear()
    ties = []

    # ------------------------------------------------------------ CHANNELS
    channel(YC - 8.15, CENTRE)
    y_sw = snap(YC + 8.15 + 0.7 + 0.52)
    # nets in phase side by side (ai with aq, si1 with sq1, gp with si1, ...), and a
    # shield between the two sides of the RF pair
    ch2_top = channel(y_sw + 2.88 + 0.9, [("VSS@2a", 1.0), ("ai", 1.0), ("aq", 1.0), ("VSS@2c", 1.0),
                                          ("bq", 1.0), ("bi", 1.0), ("VSS@2b", 1.0)])
    y_rf = snap(ch2_top + 0.9 + 0.28)
    ch1_top = channel(y_rf + 0.87 + 0.52 + 0.7, [("VSS@1a", 1.0), ("gp", 0.8), ("si1", 1.0), ("sq1", 1.0),
                                                  ("VSS@1c", 1.0), ("sq2", 1.0), ("si2", 1.0), ("gn", 0.8),
                                                  ("IBPSD", 0.6), ("VSS@1b", 1.0)])
    y_tail = snap(ch1_top + 0.7 + 0.52)
    # both switch rows hang on the centre tracks, so each spans both rows' width
    for key, _ in CENTRE:
        reach[key] += [XC - 26.0, XC + 26.0]
    tracks["VSS@rail"] = (Y_RAIL, Y_RAIL + 2.0)
    reach["VSS@rail"] = [XC - 29.0, XC + 29.0]

    # ------------------------------------------------------------ SWITCH ROW (gates down)
    # Shifted 1.485 um east, so the drains of this row and of the turned row below
    # the channel never share an x (the rows' risers cross in the channel).
    x = XC - (8 * 4.94 + 7 * 1.0) / 2 + 1.485
    for name, drain, gate, source in QUAD:
        m = Mos("nmos", x, y_sw, 0.2, 2.6, 8, False, drain, source, gate)
        m.stub("gate", m.gate_x(4), "M5", gate)
        for k in (0, 8):
            m.stub("near", m.strip(k), "M3", drain)
        for k in (3, 5):
            m.stub("far", m.strip(k), "M3", source)
        x += 4.94 + 1.0

    # substrate tie under the first VSS track of the source channel (latch-up rule LU.b)
    y0, _ = tracks["VSS@2a"]
    x0, x1 = XC - 26.5, XC + 26.5
    place("ptap1", {"w": "1u", "l": "%.1fu" % (x1 - x0)}, x1, y0, 90)
    ties.append((x0 + 0.5, x1 - 0.5, y0 + 0.1, y0 + 0.9))

    # ------------------------------------------------------------ RF PAIR ROW (gates up)
    x = XC - (4 * 9.0 + 3 * 1.0) / 2
    for name, drain, gate, source in RF:
        m = Mos("nmos", x, y_rf, 0.2, 0.87, 15, True, source, drain, gate)
        m.stub("gate", m.gate_x(7), "M3", gate)
        for k in (2, 12):
            m.stub("near", m.strip(k), "M3", source)
        for k in (5, 9):
            m.stub("far", m.strip(k), "M5", drain)
        x += 9.0 + 1.0

    # ------------------------------------------------------------ TAIL ROW (gates down)
    x = XC - (4 * 13.5 + 3 * 1.0) / 2
    for net in TAILS:
        m = Mos("nmos", x, y_tail, 0.5, 1.63, 15, False, net, "VSS", "IBPSD")
        m.stub("gate", m.gate_x(7), "M5", "IBPSD")
        for k in (2, 12):
            m.stub("near", m.strip(k), "M5", net)
        for k in (1, 5, 9, 13):
            m.stub("far", m.strip(k), "M3", Y_RAIL + 1.0)
            rect("V3", m.strip(k) - 0.095, Y_RAIL + 0.905, m.strip(k) + 0.095, Y_RAIL + 1.095)
        x += 13.5 + 1.0

    rect("M1", XC - 29.0, Y_RAIL, XC + 29.0, Y_RAIL + 2.0)
    place("ptap1", {"w": "1u", "l": "56u"}, XC + 28.0, Y_RAIL + 0.5, 90)
    ties.append((XC - 28.0, XC + 28.0, Y_RAIL + 0.2, Y_RAIL + 1.8))

    # ------------------------------------------------------------ JOINERS (west end)
    for net, partner in (("ai", "aq"), ("bi", "bq"), ("si1", "sq1"), ("si2", "sq2"),
                         ("gp", "gp"), ("gn", "gn"), ("IBPSD", "IBPSD")):
        joiner(net, JOIN[net], track_mid(net), image_mid(partner))
    # The gate joiners run on below the lower channel and the IBPSD and VDD ones
    # above the upper, because one end of each feeds the shared parts; the turn
    # gives every such end its image, so both cells see the same stubs.
    for net, y_end in (("gp", YC - 49.0), ("gn", YC - 49.0), ("IBPSD", YC + 50.0)):
        y_from = image_mid(net) if y_end < YC else track_mid(net)
        rect("M5", JOIN[net] - 0.3, min(y_from, y_end), JOIN[net] + 0.3, max(y_from, y_end))
        note("M5", net, JOIN[net] - 0.3, min(y_from, y_end), JOIN[net] + 0.3, max(y_from, y_end))

    # antenna diodes under the gate joiners, below the lower VSS rail
    # The C_c top plates exceed the kit's metal-to-gate ratio on gp and gn (Ant.b), so
    # each gate gets the smallest dpantenna here and its image from the turned pass.
    # A dantenna passes the deck as well, but its model stalls the start-up transient.
    for net in ("gp", "gn"):
        x, y = JOIN[net], Y_DIODE
        place("dpantenna", {"w": "0.48u", "l": "0.48u"}, x - 0.24, y - 0.24)
        pad_up(net, x, y, "M1", "M5")

    # their NWell, tied to VDD by an ntap under the VDD joiner
    x = JOIN["VDD"]
    place("ntap1", {"w": "1u", "l": "1u"}, x - 0.5, Y_DIODE - 0.5)
    pad_up("VDD", x, Y_DIODE, "M1", "M5")
    rect("NWell", x - 0.74, Y_DIODE - 0.74, JOIN["gp"] + 0.55, Y_DIODE + 0.74)

    x = JOIN["VSS"]
    joiner("VSS@rail", x, track_mid("VSS@rail"), image_mid("VSS@rail"))
    for tag in ("2a", "2b", "2c", "1a", "1b", "1c"):
        key = "VSS@" + tag
        via4(x, track_mid(key))
        via4(x, image_mid(key))
        reach[key] += [x, 2 * XC - x]
    for key in ("VSS@0a", "VSS@0b"):
        via4(x, track_mid(key))
        reach[key].append(x)
    # VDD joiner, from the diodes' ntap up to the bias band
    x = JOIN["VDD"]
    via4(x, track_mid("VDD@0a"))
    via4(x, track_mid("VDD@0b"))
    reach["VDD@0a"].append(x)
    reach["VDD@0b"].append(x)
    rect("M5", x - 0.3, Y_DIODE - 0.3, x + 0.3, YC + 50.0)
    note("M5", "VDD", x - 0.3, Y_DIODE - 0.3, x + 0.3, YC + 50.0)

    # ------------------------------------------------------------ R_L (west end, under the channel)
    # one cell's loads, IOP on units 1 and 4, ION on 2 and 3, dummies on VDD
    rl = Units(XC - 60.5, YC - 11.9, 6)
    rl.link([1, 4], "bottom", 1)
    rl.link([2, 3], "bottom", 0)
    rl.drop(1, "VDD", "VDD@0a")
    rl.drop(2, "VDD", "VDD@0a")
    rl.drop(4, "IOP", "IOP")
    rl.drop(3, "ION", "ION")
    for i in (0, 5):
        rl.dummy(i)
        rl.drop(i, "VDD", "VDD@0a")

    # ------------------------------------------------------------ R_D (west end, over the channel)
    # 5 units in series and 2 in parallel; the chain's ends reach the si joiners on Metal4
    rd = Units(XC - 69.5, YC + 9.65, 9)
    rd.link([1, 2], "bottom", 0)
    rd.link([2, 3], "top", 0)
    rd.link([3, 4], "bottom", 0)
    rd.link([4, 5], "top", 0)
    rd.link([5, 6, 7], "bottom", 0)
    rd.link([6, 7], "top", 0)
    for slot, net, lift in ((1, "si1", 4.6), (6, "si2", 5.4)):
        xd, yd = rd.sx(slot) + 0.3, rd.y + (TOP_T[0] + TOP_T[1]) / 2
        pad_up(net, xd, yd, "M1", "M5")
        riser("M5", net, xd, yd, rd.y + lift)
        via4(xd, rd.y + lift)
        rect("M4", xd - 0.3, rd.y + lift - 0.25, JOIN[net] + 0.3, rd.y + lift + 0.25)
        via4(JOIN[net], rd.y + lift)
    # dummies on VDD, from their lower heads down to the channel's VDD track
    for slot in (0, 8):
        rd.dummy(slot)
        xd, yd = rd.sx(slot) + 1.0, rd.y + (BOT_T[0] + BOT_T[1]) / 2
        pad_up("VDD", xd, yd, "M1", "M5")
        riser("M5", "VDD", xd, yd, "VDD@0b")

    # ------------------------------------------------------------ C_1 (west end)
    # XC1IA over R_D (top plate IOP), XC1IB under R_L (top plate ION)
    x_cap = XC - 72.8
    y_a = YC + 17.5
    place("cmim", {"w": "28.7u", "l": "28.7u"}, x_cap, y_a)
    rect("TM1", 12.0 - 0.82, YC + 2.0 - 0.82, 12.0 + 0.82, y_a + 3.0)
    topvia(12.0, YC + 2.0)
    riser("M5", "IOP", 12.0, YC + 2.0, "IOP")
    riser("M5", "ION", 15.0, y_a - 0.3, "ION")
    y_b = YC - 44.2
    place("cmim", {"w": "28.7u", "l": "28.7u"}, x_cap, y_b)
    rect("TM1", 9.0 - 0.82, y_b + 25.7, 9.0 + 0.82, YC - 2.0 + 0.82)
    topvia(9.0, YC - 2.0)
    riser("M5", "ION", 9.0, YC - 2.0, "ION")
    riser("M5", "IOP", 6.5, y_b + 29.0, "IOP")

    # ------------------------------------------------------------ RAIL AND TIE VIAS
    # M1 to M4 stacks every 4 um along the rail and the tie track, where no riser passes
    for x0, x1, y0, y1 in ties:
        x = x0
        while x + 0.8 <= x1:
            box = pya.DBox(*turn_box(x - 0.6, y0, x + 1.4, y1))
            if any(m == "M3" and box.overlaps(b) for m, _, b in risers):
                x += 0.5
                continue
            stack(x, y0, x + 0.8, y1, "M1", "M4")
            x += 4.0

    # ------------------------------------------------------------ TRACKS
    for key, (y0, y1) in tracks.items():
        xs = reach[key]
        if not xs:
            raise SystemExit("track %s reaches nothing" % key)
        rect("M4", min(xs) - 0.5, y0, max(xs) + 0.5, y1)
    return dict(tracks), {k: list(v) for k, v in reach.items()}


upper_tracks, upper_reach = half()
for net in ("LOIP", "LOIN", "LOQP", "LOQN", "IOP", "ION", "QOP", "QON"):
    label("M4", net, min(upper_reach[net]), track_mid(net))
turned[0] = True
half()
turned[0] = False
tracks.clear()
tracks.update(upper_tracks)


# ================================================================ SHARED PARTS (drawn once)
# ---------------------------------------------------------------- INPUT CAPACITORS (bottom edge)
# C_c 51.5 um squares; top plate (gate side) taken north on TopMetal1 to a TopVia1.
# The strips start 9 um above the caps' corner and the pin labels sit near it, so
# the wiring holds for any C_c side from 16 um up (the gn cap's plate must reach x = 70).
place("cmim", {"w": "51.5u", "l": "51.5u"}, 1.0, 1.0)
place("cmim", {"w": "51.5u", "l": "51.5u"}, 55.0, 1.0)
label("M5", "RFP", 6.0, 1.0)
label("M5", "RFN", 60.0, 1.0)
X_GP, X_GN = 4.0, 43.5
rect("TM1", X_GP - 0.82, 10.0, X_GP + 0.82, 55.0)
topvia(X_GP, 54.2)
rect("TM1", 70.0, 10.0, 71.64, 58.64)
rect("TM1", X_GN - 0.82, 57.0, 71.64, 58.64)
topvia(X_GN, 57.82)

# gate lines on Metal4 under the core to the west joiners; the gn strip stops east of
# the lower C_1, which it would otherwise couple to ION alone
for xg, yg, net in ((X_GP, 54.2, "gp"), (X_GN, 57.82, "gn")):
    xj = JOIN[net]
    via4(xg, yg)
    rect("M4", min(xg, xj) - 0.3, yg - 0.3, max(xg, xj) + 0.3, yg + 0.3)
    via4(xj, yg)
    rect("M5", xj - 0.3, yg - 0.3, xj + 0.3, YC - 48.0)
    note("M5", net, xj - 0.3, yg - 0.3, xj + 0.3, YC - 48.0)

# ---------------------------------------------------------------- BIAS BAND (top edge)
# Bias nets come up the west IBPSD and VDD joiners and the east gp and gn joiners,
# above the upper VSS rail, which screens the band from the tail row.
band = {}
y = snap(YC + 51.0)
for key, width in (("VSS@b", 1.0), ("gp@b", 0.6), ("gn@b", 0.6), ("VCMRF@b", 0.6), ("xr@b", 0.6),
                   ("nd@b", 0.6), ("npd@b", 0.6), ("IBPSD@b", 0.6), ("VDD@b", 1.0)):
    tracks[key] = (y, round(y + width, 3))
    reach[key] = []
    y = round(y + width + 0.5, 3)
band_top = round(y - 0.5, 3)

for x, key, start in ((JOIN["IBPSD"], "IBPSD@b", upper_tracks["IBPSD"]),
                      (JOIN["VDD"], "VDD@b", upper_tracks["VDD@0b"]),
                      (2 * XC - JOIN["gp"], "gp@b", upper_tracks["gp"]),
                      (2 * XC - JOIN["gn"], "gn@b", upper_tracks["gn"])):
    y0 = (start[0] + start[1]) / 2
    reach[key].append(x)
    via4(x, track_mid(key))
    rect("M5", x - 0.3, y0 - 0.3, x + 0.3, track_mid(key) + 0.3)
    note("M5", key, x - 0.3, y0 - 0.3, x + 0.3, track_mid(key) + 0.3)
# VSS track of the band joined to the rail below on Metal4
rect("M4", XC - 1.0, Y_RAIL + 1.0, XC + 1.0, tracks["VSS@b"][1])
reach["VSS@b"] += [XC]

# x30 mirror input, replica sink, cascode, replica finger, PMOS mirror (gates up)
y_dev = snap(band_top + 0.9 + 0.28)
# one-finger gates are tapped over the far strip, clear of the near riser
for x, l, wf, near, far, gate in ((66.0, 0.5, 1.63, "nd", "VSS", "IBPSD"),
                                  (68.5, 0.5, 1.63, "npd", "VSS", "IBPSD"),
                                  (71.0, 0.2, 0.87, "IBPSD", "nd", "VCMRF"),
                                  (73.0, 0.2, 0.87, "VCMRF", "xr", "VCMRF")):
    m = Mos("nmos", x, y_dev, l, wf, 1, True, near, far, gate)
    m.stub("gate", m.strip(1), "M5", gate + "@b", 0.3)
    m.stub("near", m.strip(0), "M3", near + "@b", 0.3)
    m.stub("far", m.strip(1), "M3", far + "@b", 0.3)
x_p = 76.0
for i, drain in enumerate(("npd", "VCMRF")):
    m = Mos("pmos", x_p + i * 7.32, y_dev, 1.0, 4.45, 4, True, drain, "VDD", "npd")
    m.stub("gate", m.gate_x(1), "M5", "npd@b")
    for k in (0, 4):
        m.stub("near", m.strip(k), "M3", drain + "@b")
    for k in (1, 3):
        m.stub("far", m.strip(k), "M3", "VDD@b")
x_ntap = x_p + 2 * 7.32 - 0.5
place("ntap1", {"w": "1u", "l": "4.45u"}, x_ntap, y_dev)
pad_up("VDD", x_ntap + 0.5, y_dev + 0.6, "M1", "M3")
riser("M3", "VDD", x_ntap + 0.5, y_dev + 0.6, "VDD@b")
rect("NWell", x_p - 0.8, y_dev - 0.9, x_ntap + 1.6, y_dev + 4.45 + 0.9)


def bar(params, x_end, y, length, width, ends):
    """Resistor lying east-west (PCell turned 90 deg), heads down to band tracks on Metal3."""
    place("rppd", params, x_end, y, 90)
    for x, key in ((x_end + 0.28, ends[0]), (x_end - length - 0.28, ends[1])):
        yh = y + width / 2
        pad_up(key, x, yh, "M1", "M3", 0.3)
        riser("M3", key, x, yh, key, 0.3)


# R_R ~21 k over the devices; R_B 5 k each, gp and gn to VCMRF
y_rr = snap(y_dev + 6.5)
bar({"w": "0.5u", "l": "40.3u"}, 104.5, y_rr, 40.3, 0.5, ("VSS@b", "xr@b"))
bar({"w": "1u", "l": "19.16u"}, 123.0, y_rr + 2.0, 19.16, 1.0, ("gp@b", "VCMRF@b"))
bar({"w": "1u", "l": "19.16u"}, 121.0, y_rr + 4.0, 19.16, 1.0, ("gn@b", "VCMRF@b"))

# C_B (IBPSD) and C_V (VCMRF); their bottom plates share one Metal5 tab down to the band's VSS track
y_vss = track_mid("VSS@b")
for x0, y0, net in ((5.0, YC + 56.0, "IBPSD"), (36.0, band_top + 1.8, "VCMRF")):
    place("cmim", {"w": "25.8u", "l": "25.8u"}, x0, y0)
    xt = x0 + 27.6
    rect("TM1", x0 + 20.0, y0 + 10.0, xt + 0.82, y0 + 11.64)
    topvia(xt, y0 + 10.82)
    riser("M5", net, xt, y0 + 10.82, net + "@b")
rect("M5", 31.0, YC + 56.0, 35.6, YC + 57.0)
rect("M5", 34.7, y_vss - 0.3, 35.6, band_top + 2.5)
via4(35.0, y_vss)
reach["VSS@b"].append(35.0)

# ---------------------------------------------------------------- TRACKS AND PORTS
for key in [k for k in tracks if k.endswith("@b")]:
    y0, y1 = tracks[key]
    xs = reach[key]
    if not xs:
        raise SystemExit("track %s reaches nothing" % key)
    rect("M4", min(xs) - 0.5, y0, max(xs) + 0.5, y1)
label("M4", "IBPSD", JOIN["IBPSD"], track_mid("IBPSD@b"))
label("M4", "VDD", JOIN["VDD"], track_mid("VDD@b"))
label("M1", "VSS", XC, Y_RAIL + 1.0)

# a short between risers of two nets is a slip of this script, so stop before writing
shorts = 0
for i, (ma, na, ba) in enumerate(risers):
    for mb, nb, bb in risers[i + 1:]:
        if ma == mb and na != nb and ba.enlarged(0.2, 0.2).overlaps(bb):
            print("risers of %s and %s touch on %s at %s" % (na, nb, ma, ba))
            shorts += 1
if shorts:
    raise SystemExit(1)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
bbox = top.dbbox()
print("lockin_psd_pair: %.1f x %.1f um = %.0f um2 -> %s" % (bbox.width(), bbox.height(), bbox.area(), GDS))

# ---------------------------------------------------------------- PICTURE
view = pya.LayoutView()
view.load_layout(GDS)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.zoom_fit()
view.save_image(PNG, 900, 1000)
print("picture written by this script -> %s" % PNG)
