"""Figures of the benches that record waveforms: run after a deck, in its run
folder ($SIGNOFF_DIR, or --dir), printing `name = value` lines.

  python3 -m lockin.post settling --f-lo 50e6 --t-step 1e-6 --t-pre 0.2e-6
  python3 -m lockin.post phase1g  --f-lo 1e9 --periods 200 --vin 25e-3 [--record phase1g_lo.txt]
  python3 -m lockin.post noise    --gain 1.0 --pair xdut.xpsd
  python3 -m lockin.post flatness --freqs 50e6,100e6,200e6,500e6,1e9 (as the deck names its files) --periods-max 200 --vin 20e-3

Any record that is missing, short or garbled ends the script with an error
and no figure.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from lockin import measure as m


def settling(folder, f_lo, t_step, t_pre, t_final):
    t, c = m.read_wrdata(folder / "settling.txt", ["i", "q"])
    mag_t, mag = m.moving_average(t, np.hypot(c["i"], c["q"]), 1.0 / f_lo)
    # the magnitude before the step and at the end of the record, each a mean
    # over whole LO periods of the raw outputs (sign-free through hypot after averaging)
    n_pre = int(round(t_pre * f_lo))
    n_fin = int(round(t_final * f_lo))
    i0 = m.lo_average(t, c["i"], f_lo, t_step, n_pre)
    q0 = m.lo_average(t, c["q"], f_lo, t_step, n_pre)
    i1 = m.lo_average(t, c["i"], f_lo, t[-1], n_fin)
    q1 = m.lo_average(t, c["q"], f_lo, t[-1], n_fin)
    initial, final = m.magnitude(i0, q0), m.magnitude(i1, q1)
    ts = m.settle_time(mag_t, mag, t_step, initial, final, 0.01)
    return {"settle_us": ts * 1e6}


def phase1g_magnitudes(folder, f_lo, periods, vin, record="phase1g.txt"):
    t, c = m.read_wrdata(folder / record, ["win", "i", "q"])
    spans = m.windows_from_index(t, c["win"])
    numbers = [s[0] for s in spans]
    if numbers != list(range(9)):
        raise m.MeasureError(f"phase1g: expected windows 0..8 in order, found {numbers}")
    iq = []
    for _, t0, t1 in spans:
        if t1 - t0 < periods / f_lo:
            raise m.MeasureError(f"phase1g: window {t0:.3g}..{t1:.3g} s is shorter than {periods} LO periods")
        iq.append((m.lo_average(t, c["i"], f_lo, t1, periods), m.lo_average(t, c["q"], f_lo, t1, periods)))
    i0, q0 = iq[0]
    return [m.magnitude(i - i0, q - q0) / vin for i, q in iq[1:]]


def phase1g(folder, f_lo, periods, vin, record="phase1g.txt"):
    mags = phase1g_magnitudes(folder, f_lo, periods, vin, record)

    # The spread of eight samples reads down to 0.71 of a 2phi pattern whose
    # peaks fall between them (a delayed LO rotates it), so the figure is the
    # larger of the spread and the 2phi amplitude, which no rotation changes.
    spread = m.phase_variation_pct(mags)
    second = m.phase_harmonic_pct(mags, 2)
    return {"phase_var_pct": max(spread, second), "phase_spread_pct": spread, "phase_2phi_pct": second}


def flatness(folder, freqs, periods_max, window, vin):
    mags = []
    for name in freqs:
        f = float(name)
        t, c = m.read_wrdata(folder / f"flat_{name}.txt", ["i", "q"])
        periods = int(min(periods_max, np.floor(window * f)))
        if periods < 1:
            raise m.MeasureError(f"flatness: no whole LO period of {f:.3g} Hz in {window} s")
        mags.append(m.magnitude(m.lo_average(t, c["i"], f, t[-1], periods),
                                m.lo_average(t, c["q"], f, t[-1], periods)) / vin)
    return {"flatness_db": m.flatness_db(mags)}


def noise_est(folder, gain, pair):
    from lockin import noise
    try:
        bb = noise.read_contributions((folder / "noise_bb.txt").read_text())
        lo = noise.read_contributions((folder / "noise_lo.txt").read_text())
        listing = (folder / "noise_netlist.txt").read_text()
        devices, resistors = noise.read_listing(listing), noise.read_resistors(listing)
        text = (folder / "ac_lo.txt").read_text()
    except (OSError, noise.NoiseError) as exc:
        raise m.MeasureError(f"noise: {exc}") from exc
    h = [float(x) for x in re.findall(r"h_static\s*=\s*([-+0-9.eE]+)", text)]
    if len(h) != 1:
        raise m.MeasureError("noise: ac_lo.txt holds no single h_static")
    try:
        inside, _ = noise.input_side(devices, set(bb) | set(lo), pair, resistors)
        total, base, inp = noise.estimate(bb, lo, h[0], gain, inside)
    except noise.NoiseError as exc:
        raise m.MeasureError(f"noise: {exc}") from exc
    return {"noise_nv": total * 1e9}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="lockin.post")
    ap.add_argument("bench", choices=["settling", "phase1g", "flatness", "noise"])
    ap.add_argument("--gain", type=float, default=1.0)
    ap.add_argument("--pair", default="xdut.xpsd")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--f-lo", type=float, default=None)
    ap.add_argument("--t-step", type=float, default=1e-6)
    ap.add_argument("--t-pre", type=float, default=0.2e-6)
    ap.add_argument("--t-final", type=float, default=0.2e-6)
    ap.add_argument("--periods", type=int, default=200)
    ap.add_argument("--periods-max", type=int, default=200)
    ap.add_argument("--window", type=float, default=200e-9)
    ap.add_argument("--freqs", default="50e6,100e6,200e6,500e6,1e9")
    ap.add_argument("--vin", type=float, default=None)
    ap.add_argument("--record", default="phase1g.txt", help="the phase1g reading's record (phase1g_lo.txt)")
    a = ap.parse_args(argv)
    folder = Path(a.dir)
    try:
        if a.bench == "settling":
            figs = settling(folder, a.f_lo or 50e6, a.t_step, a.t_pre, a.t_final)
        elif a.bench == "phase1g":
            figs = phase1g(folder, a.f_lo or 1e9, a.periods, a.vin or 25e-3, a.record)
        elif a.bench == "noise":
            figs = noise_est(folder, a.gain, a.pair)
        else:
            freqs = [x.strip() for x in a.freqs.split(",") if x.strip()]
            figs = flatness(folder, freqs, a.periods_max, a.window, a.vin or 20e-3)
    except m.MeasureError as exc:
        print(f"lockin.post {a.bench}: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
