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


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


def rect(name, x0, y0, x1, y1):
    # corner and size snapped apart, so a via keeps its exact size on the 5 nm grid
    x, y = snap(min(x0, x1)), snap(min(y0, y1))
    w, h = snap(abs(x1 - x0)), snap(abs(y1 - y0))
    top.shapes(layer(name)).insert(pya.DBox(x, y, x + w, y + h))


def label(metal, text, x, y):
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.DText(text, snap(x), snap(y)))


def place(pcell, params, x, y, rot=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rot, False, snap(x), snap(y))))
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


# ---------------------------------------------------------------- TRACKS AND STUBS
tracks = {}        # net -> (y0, y1)
reach = {}         # net -> [x, ...] that its track must cover
risers = []        # (layer, net, box) of vertical wires and pads, for the short check


def channel(y, nets):
    y = snap(y)
    for net, width in nets:
        tracks[net] = (y, y + width)
        reach.setdefault(net, [])
        y += width + 0.5
    return y - 0.5


def track_mid(net):
    y0, y1 = tracks[net]
    return (y0 + y1) / 2


def riser(metal, net, x, y_from, y_to, width=0.4):
    """Vertical wire from a pad at y_from to the net's track (or to y_to when given a number)."""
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
    risers.append((metal, net, pya.DBox(x - hw, lo, x + hw, hi)))


def pad_up(net, x, y, lo, hi, width=0.4, on_bar=False):
    """Via stack on a point of a wire in `lo`, up to the layer a riser starts on.
    On a source or drain bar the bar is the bottom pad, since a larger pad would
    come too close to the other bar."""
    hw = width / 2
    hh = 0.2 if width >= 0.36 else 0.25       # M3/M4 minimum area 0.144 um2
    stack(x - hw, y - hh, x + hw, y + hh, lo, hi, not on_bar)
    for k in range(METALS.index(lo) + 1, METALS.index(hi) + 1):
        if METALS[k] in ("M3", "M5"):
            risers.append((METALS[k], net, pya.DBox(x - hw, y - hh, x + hw, y + hh)))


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


# ================================================================ FLOORPLAN
XC = 75.0          # centre line of the interleaved rows
YC = 60.0          # bottom of the transistor core (the VSS rail)

# ---------------------------------------------------------------- INPUT CAPACITORS (bottom edge)
# C_c 51.5 um squares; top plate (gate side) taken north on TopMetal1 to a TopVia1.
# The strips start 9 um above the caps' corner and the pin labels sit near it, so
# the wiring holds for any C_c side from 16 um up (the gn cap's plate must reach x = 70).
place("cmim", {"w": "51.5u", "l": "51.5u"}, 1.0, 1.0)
place("cmim", {"w": "51.5u", "l": "51.5u"}, 55.0, 1.0)
label("M5", "RFP", 6.0, 1.0)
label("M5", "RFN", 60.0, 1.0)
X_GP, X_GN = 4.0, 7.3
rect("TM1", X_GP - 0.82, 10.0, X_GP + 0.82, 55.0)
topvia(X_GP, 54.2)
rect("TM1", 70.0, 10.0, 71.64, 58.64)
rect("TM1", X_GN - 0.82, 57.0, 71.64, 58.64)
topvia(X_GN, 57.82)

# C_B (IBPSD) and C_V (VCMRF), bottom plates on VSS
place("cmim", {"w": "25.8u", "l": "25.8u"}, 109.5, 1.0)
place("cmim", {"w": "25.8u", "l": "25.8u"}, 109.5, 28.5)
rect("M5", 115.0, 27.0, 130.0, 28.5)
X_CB, X_CV = 159.0, 161.0
rect("TM1", 130.0, 12.0, X_CB + 0.82, 13.64)
topvia(X_CB, 12.82)
rect("TM1", 130.0, 40.0, X_CV + 0.82, 41.64)
topvia(X_CV, 40.82)

# ---------------------------------------------------------------- RAILS
X_RAIL0, X_RAIL1 = 12.0, 153.0
rect("M1", X_RAIL0, YC, X_RAIL1, YC + 2.0)
rect("M4", X_RAIL0, YC, X_RAIL1, YC + 2.0)
ties = [(X_RAIL0 + 1.0, X_RAIL1 - 1.0, YC + 0.2, YC + 1.8)]
# the tie stops short of R_R, whose body crosses the rail
place("ptap1", {"w": "1u", "l": "130u"}, X_RAIL0 + 1.5 + 130.0, YC + 0.5, 90)
label("M1", "VSS", X_RAIL0 + 0.5, YC + 1.0)
rect("M5", 119.5, 54.9, 121.5, YC + 2.0)
rect("V4", 120.405, YC + 0.9, 120.595, YC + 1.09)

# ---------------------------------------------------------------- TAIL ROW (gates north)
y_tail = YC + 3.0
tail_fingers, tail_gap = 15, 1.0
order = ["si1", "sq1", "si2", "sq2"]
seg_w = tail_fingers * 0.88 + 0.3
bias_w = 2 * 1.18 + tail_gap
row_w = 8 * seg_w + 7 * tail_gap + bias_w + tail_gap
x = XC - row_w / 2
segments = []
for half in (order, list(reversed(order))):
    for net in half:
        segments.append((net, x))
        x += seg_w + tail_gap
    if half is order:
        x_bias = x
        x += bias_w + tail_gap

# ---------------------------------------------------------------- CHANNEL 1: tails up, RF pair down
ch1_top = channel(YC + 6.0, [("IBPSD", 0.6), ("nd", 0.6), ("npd", 0.6), ("xr", 0.6),
                             ("si1", 1.0), ("si2", 1.0), ("sq1", 1.0), ("sq2", 1.0),
                             ("gp", 0.8), ("gn", 0.8)])

for net, xs in segments:
    m = Mos("nmos", xs, y_tail, 0.5, 1.63, tail_fingers, True, net, "VSS", "IBPSD")
    m.stub("gate", m.gate_x(7), "M3", "IBPSD")
    for k in (2, 12):
        m.stub("near", m.strip(k), "M5", net)
    for k in (1, 5, 9, 13):
        m.stub("far", m.strip(k), "M3", YC + 1.0)
        rect("V3", m.strip(k) - 0.095, YC + 0.905, m.strip(k) + 0.095, YC + 1.095)
# x30 mirror input and the replica's sink share the tail row at its centre
for i, net in enumerate(("nd", "npd")):
    m = Mos("nmos", x_bias + i * (1.18 + tail_gap), y_tail, 0.5, 1.63, 1, True, net, "VSS", "IBPSD")
    m.stub("gate", m.gate_x(0), "M3", "IBPSD", 0.3)
    m.stub("near", m.strip(0), "M5", net, 0.3)
    m.stub("far", m.strip(1), "M3", YC + 1.0, 0.3)
    rect("V3", m.strip(1) - 0.095, YC + 0.905, m.strip(1) + 0.095, YC + 1.095)

# ---------------------------------------------------------------- R_D (I and Q interleaved, dummies at the ends)
y_rd = ch1_top + 2.2
rd = Units(XC - 8 * PITCH + 1.5, y_rd, 16)
# Tie the dummies to the VSS rail, because a floating dummy leaves a net
# without a DC path and the extracted operating point fails on it.
for i, dx in ((0, 1.3), (15, 0.7)):
    rd.dummy(i)
    xd, yd = rd.sx(i) + dx, rd.y + (BOT_T[0] + BOT_T[1]) / 2
    pad_up("VSS", xd, yd, "M1", "M5")
    riser("M5", "VSS", xd, yd, YC + 1.0)
    rect("V4", xd - 0.095, YC + 0.905, xd + 0.095, YC + 1.095)
for c, (s1, s2) in enumerate((("si1", "si2"), ("sq1", "sq2"))):
    u = [1 + c + 2 * k for k in range(7)]      # slots of units 1..7
    rd.link([u[0], u[1]], "bottom", c)
    rd.link([u[1], u[2]], "top", c)
    rd.link([u[2], u[3]], "bottom", c)
    rd.link([u[3], u[4]], "top", c)
    rd.link([u[4], u[5], u[6]], "bottom", c)
    rd.link([u[5], u[6]], "top", c)
    rd.drop(u[0], s1, s1)
    rd.drop(u[5], s2, s2, 0.3 if c == 0 else 0.5)      # Q drop clear of the sq2 tail riser (V4.b)

# ---------------------------------------------------------------- RF PAIR ROW (gates south)
y_rf = y_rd + TOP_T[1] + 1.5 + 1.2
rf_fingers, rf_gap = 15, 1.0
rf_w = rf_fingers * 0.58 + 0.3
rf_order = [("MI1", "ai", "gp", "si1"), ("MQ1", "aq", "gp", "sq1"),
            ("MI2", "bi", "gn", "si2"), ("MQ2", "bq", "gn", "sq2")]
x = XC - (8 * rf_w + 7 * rf_gap) / 2
rf_segments = []
for half in (rf_order, list(reversed(rf_order))):
    for seg in half:
        rf_segments.append((seg, x))
        x += rf_w + rf_gap
x_rf_end = x

ch2_base = y_rf + 0.87 + 0.28 + 0.9
ch2_top = channel(ch2_base, [("VSS@2", 1.0), ("ai", 1.0), ("bi", 1.0), ("aq", 1.0), ("bq", 1.0), ("VCMRF", 0.6)])

# substrate tie under the VSS track, for the RF and switch rows (latch-up rule LU.b)
y0, _ = tracks["VSS@2"]
x0, x1 = XC - 50.0, x_rf_end + 6.0
place("ptap1", {"w": "1u", "l": "%.1fu" % (x1 - x0)}, x1, y0, 90)
reach["VSS@2"] += [X_RAIL0 - 1.5, x1]
ties.append((x0 + 0.5, x1 - 0.5, y0 + 0.1, y0 + 0.9))
link_vss = X_RAIL0 - 1.5

for (name, drain, gate, source), xs in rf_segments:
    m = Mos("nmos", xs, y_rf, 0.2, 0.87, rf_fingers, False, source, drain, gate)
    m.stub("gate", m.gate_x(7), "M3", gate)
    for k in (2, 12):
        m.stub("near", m.strip(k), "M3", source)
    for k in (5, 9):
        m.stub("far", m.strip(k), "M3", drain)

# cascode of the mirror input and the replica finger, gates north to VCMRF
x = x_rf_end + 1.0
m = Mos("nmos", x, y_rf, 0.2, 0.87, 1, True, "IBPSD", "nd", "VCMRF")
m.stub("gate", m.strip(1), "M3", "VCMRF", 0.3)
m.stub("near", m.strip(0), "M3", "IBPSD", 0.3)
m.stub("far", m.strip(1), "M3", "nd", 0.3)
x += 0.88 + 1.5
m = Mos("nmos", x, y_rf, 0.2, 0.87, 1, True, "VCMRF", "xr", "VCMRF")
m.stub("gate", m.gate_x(0), "M3", "VCMRF", 0.3)
m.box("M2", m.x, -0.52, m.x + 0.88, 0.3)        # diode: gate pad joined to the drain bar
m.stub("far", m.strip(1), "M3", "xr", 0.3)

# ---------------------------------------------------------------- SWITCH QUADS (gates north)
y_sw = ch2_top + 0.9
sw_fingers, sw_gap = 8, 1.0
sw_w = sw_fingers * 0.58 + 0.3
quad = [("SI1", "ION", "LOIP", "ai"), ("SQ1", "QON", "LOQP", "aq"),
        ("SI2", "IOP", "LOIP", "bi"), ("SQ2", "QOP", "LOQP", "bq"),
        ("SI3", "IOP", "LOIN", "ai"), ("SQ3", "QOP", "LOQN", "aq"),
        ("SI4", "ION", "LOIN", "bi"), ("SQ4", "QON", "LOQN", "bq")]
sw_row_w = 16 * sw_w + 15 * sw_gap
x = XC - sw_row_w / 2
sw_segments = []
for half in (quad, list(reversed(quad))):
    for seg in half:
        sw_segments.append((seg, x))
        x += sw_w + sw_gap

ch3_base = y_sw + 2.6 + 0.52 + 0.7
lo_nets = [("LOIP", 0.8), ("LOIN", 0.8), ("LOQP", 0.8), ("LOQN", 0.8)]
out_nets = [("IOP", 1.0), ("ION", 1.0), ("QOP", 1.0), ("QON", 1.0)]
ch3_top = channel(ch3_base, lo_nets + out_nets + [("npd@3", 0.6), ("VCMRF@3", 0.6)])

for (name, drain, gate, source), xs in sw_segments:
    m = Mos("nmos", xs, y_sw, 0.2, 2.6, sw_fingers, True, drain, source, gate)
    m.stub("gate", m.gate_x(4), "M3", gate)
    for k in (0, 8):
        m.stub("near", m.strip(k), "M3", drain)
    for k in (3, 5):
        m.stub("far", m.strip(k), "M5", source)
lo_span = (XC - sw_row_w / 2 - 2.0, XC + sw_row_w / 2 + 2.0)
for net, _ in lo_nets + out_nets:
    reach[net] += list(lo_span)

# ---------------------------------------------------------------- R_L (I and Q interleaved, dummies at the ends)
y_rl = ch3_top + 3.2
rl = Units(XC - 5 * PITCH + 0.5, y_rl, 10)
y_vdd = y_rl + TOP_T[1] + 0.8
for i in (0, 9):
    rl.dummy(i)
    rect("M1", rl.sx(i) + 0.7, y_rl + TOP_T[0], rl.sx(i) + 1.3, y_vdd + 1.0)      # dummy on VDD
chains = [("IOP", 1, 8), ("QOP", 2, 7), ("ION", 3, 6), ("QON", 4, 5)]
for level, (out, a, b) in enumerate(reversed(chains)):
    rl.link([a, b], "bottom", level)
    rect("M1", rl.sx(a) + 0.7, y_rl + TOP_T[0], rl.sx(a) + 1.3, y_vdd + 1.0)
    rl.drop(b, out, out)

# ---------------------------------------------------------------- PMOS MIRROR OF THE REPLICA (gates south)
y_p = y_vdd - 4.45 - 0.28 - 0.6
x_p = 138.0
for i, drain in enumerate(("npd", "VCMRF")):
    m = Mos("pmos", x_p + i * 7.32, y_p, 1.0, 4.45, 4, False, drain, "VDD", "npd")
    m.stub("gate", m.gate_x(1), "M5", "npd@3")
    for k in (0, 4):
        m.stub("near", m.strip(k), "M5", drain + "@3")
    for k in (1, 3):
        m.stub("far", m.strip(k), "M3", y_vdd + 1.0)
        rect("V3", m.strip(k) - 0.095, y_vdd + 0.905, m.strip(k) + 0.095, y_vdd + 1.095)
x_ntap = x_p + 2 * 7.32 - 0.5
place("ntap1", {"w": "1u", "l": "4.45u"}, x_ntap, y_p)
rect("M1", x_ntap + 0.08, y_p + 0.15, x_ntap + 0.92, y_vdd + 1.0)
rect("NWell", x_p - 0.8, y_p - 0.9, x_ntap + 1.6, y_p + 4.45 + 0.9)

# VDD rail
rect("M1", X_RAIL0, y_vdd, x_ntap + 1.0, y_vdd + 2.0)
rect("M4", X_RAIL0, y_vdd, x_ntap + 1.0, y_vdd + 2.0)
ties.append((X_RAIL0 + 1.0, x_ntap, y_vdd + 0.2, y_vdd + 1.8))
label("M1", "VDD", X_RAIL0 + 0.5, y_vdd + 1.0)

# ---------------------------------------------------------------- OUTPUT CAPACITORS C_1 (top edge)
y_tv = y_vdd + 2.9
y_cap = y_tv + 1.5
for x0, top_net, bottom_net, x_top, x_bottom in ((12.0, "IOP", "ION", 20.0, 30.0),
                                                  (44.0, "ION", "IOP", 52.0, 62.0),
                                                  (76.0, "QON", "QOP", 90.0, 100.0),
                                                  (108.0, "QOP", "QON", 116.0, 126.0)):
    place("cmim", {"w": "28.7u", "l": "28.7u"}, x0, y_cap)
    rect("TM1", x_top - 0.82, y_tv - 0.82, x_top + 0.82, y_cap + 3.0)
    topvia(x_top, y_tv)
    riser("M5", top_net, x_top, y_tv, top_net)
    riser("M5", bottom_net, x_bottom, y_cap - 0.3, bottom_net)

# ---------------------------------------------------------------- BIAS COLUMNS (east side)
def link(x, a, b, net):
    y = track_mid(a)
    rect("V4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    reach[a].append(x)
    riser("M5", net, x, y, b)


link(155.0, "npd", "npd@3", "npd")
link(157.0, "VCMRF", "VCMRF@3", "VCMRF")
riser("M5", "IBPSD", X_CB, 12.82, "IBPSD")
riser("M5", "VCMRF", X_CV, 40.82, "VCMRF")

# R_R ~21 k, from the VSS rail north to the switch band, then back down to its track
x_rr = 150.75
y_rr = y_sw + 1.3 - 40.3 - 0.28
place("rppd", {"w": "0.5u", "l": "40.3u"}, x_rr, y_rr)
rect("M1", x_rr + 0.02, y_rr - 0.43, x_rr + 1.3, y_rr - 0.13)
rect("M1", x_rr + 0.9, y_rr - 0.43, x_rr + 1.3, YC + 1.5)
pad_up("xr", x_rr + 0.25, y_rr + 40.58, "M1", "M5")
riser("M5", "xr", x_rr + 0.25, y_rr + 40.58, "xr")

# ---------------------------------------------------------------- R_B (west side)
# bottom head on its own gate track, top to VCMRF on Metal4
y_vm = track_mid("VCMRF")
for xg, net, y_cc in ((X_GP, "gp", 54.2), (X_GN, "gn", 57.82)):
    y_bottom = track_mid(net)
    y_top = y_bottom + 19.72
    place("rppd", {"w": "1u", "l": "19.16u"}, xg - 0.5, y_bottom + 0.28)
    stack(xg - 0.35, y_top - 0.2, xg + 0.35, y_top + 0.2, "M1", "M4")
    rect("M4", xg - 0.35, min(y_top, y_vm) - 0.2, xg + 0.35, max(y_top, y_vm) + 0.2)
    reach["VCMRF"].append(xg)
    reach[net].append(xg)
    pad_up(net, xg, y_bottom, "M1", "M5")
    riser("M5", net, xg, y_cc, y_bottom)

# VSS rail to the tie track of channel 2
rect("M1", link_vss - 0.5, YC, X_RAIL0, YC + 2.0)
rect("M4", link_vss - 0.5, YC, X_RAIL0, YC + 2.0)
rect("V4", link_vss - 0.095, YC + 0.905, link_vss + 0.095, YC + 1.095)
riser("M5", "VSS", link_vss, YC + 1.0, "VSS@2")

# ---------------------------------------------------------------- TIES AND RAIL VIAS
# M1 to M4 stacks every 4 um along the rails and the tie track, where no riser passes
for x0, x1, y0, y1 in ties:
    x = x0
    while x + 0.8 <= x1:
        box = pya.DBox(x - 0.6, y0, x + 1.4, y1)
        if any(m == "M3" and box.overlaps(b) for m, _, b in risers):
            x += 0.5
            continue
        stack(x, y0, x + 0.8, y1, "M1", "M4")
        x += 4.0

# ---------------------------------------------------------------- TRACKS AND PORTS
for name, (y0, y1) in tracks.items():
    xs = reach[name]
    rect("M4", min(xs) - 0.5, y0, max(xs) + 0.5, y1)
for net in ("IBPSD", "LOIP", "LOIN", "LOQP", "LOQN", "IOP", "ION", "QOP", "QON"):
    label("M4", net, min(reach[net]), track_mid(net))

# a short between risers of two nets is a slip of this script, so stop before writing
shorts = 0
for i, (ma, na, ba) in enumerate(risers):
    for mb, nb, bb in risers[i + 1:]:
        if ma == mb and ba.enlarged(0.2, 0.2).overlaps(bb) and (na != nb or not ba.overlaps(bb)):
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
