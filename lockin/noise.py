"""Input-referred noise estimate of the channel (R8), from two .noise runs
with the switches static.

ngspice has no periodic noise analysis, so the running mixer is estimated:
- baseband sources (loads, biquads, DACs, bias, switches) are taken at
  100 kHz at the channel output and referred through the channel's
  conversion gain G (the trimmed gain, 1.0 V/V);
- input-side sources (the carrier source's 50 ohm, Rb, R_D, the RF pairs)
  are taken at f_LO at the detector output, referred to the input through
  the static detector gain at f_LO, and scaled by pi/2: a square-wave LO
  folds white noise from every odd harmonic (power sum pi^2/8 over both
  sidebands) while the carrier converts with 2/pi.
Each run (with a points-per-summary of 1, which makes ngspice keep the
per-device contributions) writes `print all` of the noise1 plot: one line
`onoise_<device>[_part] = <V/rtHz>` per source. Only the per-device totals
are summed (a name that extends another name is one of its parts).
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


def is_input_side(device, patterns):
    d = device.lower()
    return any(p in d for p in patterns)


def estimate(bb, lo, h_static, gain, patterns):
    """Input-referred density in V/rtHz.

    bb: totals at 100 kHz at the channel output; lo: totals at f_LO at the
    detector output; h_static: |detector output / differential input| at
    f_LO with static switches; gain: channel conversion gain; patterns:
    substrings that name the input-side devices."""
    if gain <= 0 or h_static <= 0:
        raise NoiseError("gains must be positive")
    inside = [d for d in lo if is_input_side(d, patterns)]
    if not inside:
        raise NoiseError("no input-side device found in the f_LO run")
    base = sum(v * v for d, v in bb.items() if not is_input_side(d, patterns)) / gain ** 2
    inp = sum(lo[d] ** 2 for d in inside) / h_static ** 2 * (math.pi / 2) ** 2
    return math.sqrt(base + inp), math.sqrt(base), math.sqrt(inp)
