"""Input-referred noise estimate of the channel (R8), from two .noise runs
with the switches static.

ngspice has no periodic noise analysis, so the running mixer is estimated:
- baseband sources (loads, biquads, DACs, bias, switches) are taken at
  100 kHz at the channel output and referred through the channel's
  conversion gain G (the trimmed gain, 1.0 V/V);
- input-side sources (the carrier source's 50 ohm, Rb, R_D, the RF pairs
  and their tails) are taken at f_LO at the detector output, referred to the input through
  the static detector gain at f_LO, and scaled by pi/2: a square-wave LO
  folds white noise from every odd harmonic (power sum pi^2/8 over both
  sidebands) while the carrier converts with 2/pi.
Each run (with a points-per-summary of 1, which makes ngspice keep the
per-device contributions) writes `print all` of the noise1 plot: one line
`onoise_<device>[_part] = <V/rtHz>` per source. Only the per-device totals
are summed (a name that extends another name is one of its parts).

A source is input-side when its device touches a net of the carrier path
ahead of the switches, read from the run's flattened netlist (`listing
expand`). Device names are not used, because an extracted pair is
renumbered (X0, X1, ...) while its nets keep the schematic's names.
"""
import math
import re

LINE = re.compile(r"^\s*(onoise_[^=]+?)\s*=\s*([-+0-9.eE]+)\s*$")


class NoiseError(ValueError):
    pass


def read_contributions(text):
    """{device: V/rtHz} of the per-device totals in a `print all` listing."""
    found = {}
    for line in text.splitlines():
        mt = LINE.match(line)
        if mt:
            found[mt.group(1)] = float(mt.group(2))
    found.pop("onoise_spectrum", None)
    if not found:
        raise NoiseError("no onoise_ contributions in the listing")
    names = sorted(found)
    totals = {}
    for n in names:
        if any(n != p and (n.startswith(p + "_") or n.startswith(p + " ")) for p in names):
            continue
        v = found[n]
        if not math.isfinite(v) or v < 0:
            raise NoiseError(f"{n} = {v} is not a noise density")
        totals[n[len("onoise_"):]] = v
    return totals


# INPUT-SIDE NETS
# {pair} is the detector pair's instance path. Every net named here must be
# found in the listing, and every class must hold a noise source.
INPUT_NETS = {
    "carrier source": ("rfp", "rfn"),
    "RF gates": ("{pair}.gp", "{pair}.gn"),
    "common sources": ("{pair}.si1", "{pair}.si2", "{pair}.sq1", "{pair}.sq2"),
}
# R_D's inner taps are found, not named: the extraction gives some of them
# names of its own (net_73_5_83_525). They are the nets that resistor bodies
# join to the common sources.
TAPS_FROM = "common sources"

# nodes of the elements without a model; the others end at their model's name
FIXED_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4}
WITH_MODEL = set("dqjmnz")
LISTED = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")
RESISTOR_MODEL = re.compile(r":res_\w+$")


def read_listing(text):
    """{device: nets} from ngspice's `listing expand` of the run's circuit."""
    return _listing(text)[0]


def read_resistors(text):
    """{resistor: (end, end)} of the listing: plain R elements and the kit's
    resistors, whose nodes are end, body, end, thermal node."""
    return _listing(text)[1]


def _listing(text):
    lines = []
    for raw in text.splitlines():
        mt = LISTED.match(raw)
        if mt:
            lines.append(mt.group(1).strip())
    models = {ln.split()[1].lower() for ln in lines
              if ln.lower().startswith(".model ") and len(ln.split()) > 2}
    devices, resistors = {}, {}
    for ln in lines:
        tokens = ln.lower().split()
        name, kind = tokens[0], tokens[0][0]
        if kind in ".*+":
            continue
        if kind in FIXED_NODES:
            nets = tokens[1:1 + FIXED_NODES[kind]]
            if len(nets) != FIXED_NODES[kind]:
                raise NoiseError(f"listing: {name} has too few nodes")
        elif kind in WITH_MODEL:
            ends = [k for k, t in enumerate(tokens[1:], 1) if t in models]
            if not ends or ends[0] < 3:
                raise NoiseError(f"listing: no model found after the nodes of {name}")
            nets = tokens[1:ends[0]]
            if RESISTOR_MODEL.search(tokens[ends[0]]) and len(nets) >= 3:
                resistors[name] = (nets[0], nets[2])
        else:
            continue
        devices[name] = tuple(nets)
        if kind == "r":
            resistors[name] = tuple(nets)
    if not devices:
        raise NoiseError("the listing holds no device")
    return devices, resistors


def input_side(devices, sources, pair, resistors):
    """The input-side names among sources, and {class: its sources}.

    devices: read_listing of the run; sources: names of the noise sources
    (onoise_ stripped); pair: the detector pair's instance path; resistors:
    read_resistors of the run."""
    classes = {c: {n.format(pair=pair).lower() for n in nets} for c, nets in INPUT_NETS.items()}
    classes["R_D taps"] = taps(classes[TAPS_FROM], resistors)
    present = {n for nets in devices.values() for n in nets}
    for c, nets in classes.items():
        missing = sorted(nets - present)
        if missing:
            raise NoiseError(f"class {c}: no device on {', '.join(missing)}")
    members = {c: set() for c in classes}
    for s in sources:
        nets = devices.get(s.lower())
        if nets is None:
            raise NoiseError(f"noise source {s} is not a device of the listing")
        for c, cn in classes.items():
            if cn.intersection(nets):
                members[c].add(s)
    for c, found in members.items():
        if not found:
            raise NoiseError(f"class {c} holds no noise source")
    return set().union(*members.values()), members


def taps(ends, resistors):
    """Nets joined to the nets `ends` through resistor bodies, ends excluded.
    Ground stops the walk (the extraction ties floating nets to it by 1e15 ohm)."""
    reached, grown = set(ends), True
    while grown:
        grown = False
        for a, b in resistors.values():
            for x, y in ((a, b), (b, a)):
                if x in reached and y not in reached and y != "0":
                    reached.add(y)
                    grown = True
    found = reached - set(ends)
    if not found:
        raise NoiseError("class R_D taps: no resistor joins the common sources")
    return found


def estimate(bb, lo, h_static, gain, inside):
    """Input-referred density in V/rtHz.

    bb: totals at 100 kHz at the channel output; lo: totals at f_LO at the
    detector output; h_static: |detector output / differential input| at
    f_LO with static switches; gain: channel conversion gain; inside: the
    names of the input-side sources."""
    if gain <= 0 or h_static <= 0:
        raise NoiseError("gains must be positive")
    found = [d for d in lo if d in inside]
    if not found:
        raise NoiseError("no input-side device found in the f_LO run")
    base = sum(v * v for d, v in bb.items() if d not in inside) / gain ** 2
    inp = sum(lo[d] ** 2 for d in found) / h_static ** 2 * (math.pi / 2) ** 2
    return math.sqrt(base + inp), math.sqrt(base), math.sqrt(inp)
