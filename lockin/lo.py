"""Figures of the lo bench from its records (python3 -m lockin.lo [--dir RUN_FOLDER])."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lockin import measure as m

COLUMNS = ["vdd", "ckp", "ckn", "syncb", "loip", "loin", "loqp", "loqn", "ilo", "hold", "q1b"]
SKIP_PERIODS = 10


def crossings(t, v, direction):
    # linear interpolation between the two timepoints around each zero crossing
    s = np.sign(v)
    if direction > 0:
        k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        k = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def record(path):
    t, c = m.read_wrdata(path, COLUMNS)
    return t, c


def lo_period(t, c):
    rise = crossings(t, c["loip"] - c["loin"], +1)
    if rise.size < 4:
        raise m.MeasureError(f"fewer than four LOIP rising crossings ({rise.size})")
    steps = np.diff(rise[-4:])
    period = float(np.mean(steps))
    if np.max(np.abs(steps - period)) > 1e-3 * period:
        raise m.MeasureError("LOIP's last crossings are not periodic")
    return period


def window(t, c):
    period = lo_period(t, c)
    release = crossings(t, c["syncb"] - 0.5 * c["vdd"], +1)
    if release.size != 1:
        raise m.MeasureError(f"expected one SYNCB release, found {release.size}")
    rise = crossings(t, c["loip"] - c["loin"], +1)
    start = rise[rise > release[0] + SKIP_PERIODS * period]
    if start.size == 0:
        raise m.MeasureError("no LOIP rise after the skipped periods")
    n = int(np.floor((t[-1] - start[0]) / period + 1e-6))
    if n < 10:
        raise m.MeasureError(f"only {n} whole LO periods after the skipped ones")
    return period, start[0], start[0] + n * period, n


def fundamental(t, v, t0, t1, period):
    # first harmonic of the sign of v over [t0, t1], exact for a piecewise constant wave
    w = 2 * np.pi / period
    edges = np.sort(np.concatenate([crossings(t, v, +1), crossings(t, v, -1)]))
    edges = edges[(edges > t0) & (edges < t1)]
    points = np.concatenate([[t0], edges, [t1]])
    mid = 0.5 * (points[:-1] + points[1:])
    level = np.sign(np.interp(mid, t, v))
    return np.sum(level * (np.exp(-1j * w * points[1:]) - np.exp(-1j * w * points[:-1])) / (-1j * w))


def quadrature_deg(t, c, t0, t1, period):
    i = fundamental(t, c["loip"] - c["loin"], t0, t1, period)
    q = fundamental(t, c["loqp"] - c["loqn"], t0, t1, period)
    # positive: Q lags I by more than a quarter period
    return float((np.degrees(np.angle(i / q)) - 90.0 + 180.0) % 360.0 - 180.0)


def cross_level(t, c, t0, t1):
    levels = []
    for p, n in (("loip", "loin"), ("loqp", "loqn")):
        d = c[p] - c[n]
        for direction in (+1, -1):
            for tc in crossings(t, d, direction):
                if t0 <= tc <= t1:
                    levels.append(np.interp(tc, t, c[p]) / np.interp(tc, t, c["vdd"]))
    if not levels:
        raise m.MeasureError("no LO crossing in the window")
    return float(np.min(levels))


def launch_edges(t, c, lo_times):
    # the CKP rise that launched each LO edge: the last one before the I latch's
    # node q1b fell for it (clock to q1b is under half a clock period)
    ck = crossings(t, c["ckp"] - c["ckn"], +1)
    fall = crossings(t, c["q1b"] - 0.5 * c["vdd"], -1)
    out = []
    for tl in lo_times:
        f = fall[fall < tl]
        if f.size == 0:
            raise m.MeasureError(f"no fall of q1b before the LO edge at {tl:.4g} s")
        e = ck[ck < f[-1]]
        if e.size == 0:
            raise m.MeasureError(f"no CKP rise before q1b's fall at {f[-1]:.4g} s")
        out.append(e[-1])
    return np.array(out), ck


def base_figures(path):
    t, c = record(path)
    period, t0, t1, n = window(t, c)
    quad = quadrature_deg(t, c, t0, t1, period)
    rise = crossings(t, c["loip"] - c["loin"], +1)
    rise = rise[(rise >= t0) & (rise <= t1)]
    launched, _ = launch_edges(t, c, rise)
    sel = (t >= t0) & (t <= t1)
    idd = -np.trapezoid(c["ilo"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    return {
        "quad_deg": quad,
        "quad_err_deg": abs(quad),
        "cross_min": cross_level(t, c, t0, t1),
        "idd_ma": 1e3 * idd,
        "delay_ps": 1e12 * float(np.mean(rise - launched)),
    }


def sync_counts(path):
    t, c = record(path)
    release = crossings(t, c["syncb"] - 0.5 * c["vdd"], +1)
    if release.size != 4:
        raise m.MeasureError(f"expected four SYNCB releases, found {release.size}")
    hold_fall = crossings(t, c["hold"] - 0.5 * c["vdd"], -1)
    lo_rise = crossings(t, c["loip"] - c["loin"], +1)
    ck = crossings(t, c["ckp"] - c["ckn"], +1)
    counts = []
    for r in release:
        h = hold_fall[hold_fall > r]
        first = lo_rise[lo_rise > r]
        if h.size == 0 or first.size == 0:
            raise m.MeasureError(f"no retiming or no LOIP rise after the release at {r:.4g} s")
        retime = ck[ck < h[0]]
        if retime.size == 0:
            raise m.MeasureError(f"no CKP rise before hold fell at {h[0]:.4g} s")
        launched, _ = launch_edges(t, c, first[:1])
        counts.append(int(np.count_nonzero((ck > retime[-1]) & (ck <= launched[0]))))
    return counts


def crossing_times(path):
    t, c = record(path)
    period, t0, t1, _ = window(t, c)
    out = []
    for p, n in (("loip", "loin"), ("loqp", "loqn")):
        for direction in (+1, -1):
            x = crossings(t, c[p] - c[n], direction)
            out.append(x[(x >= t0) & (x <= t1)])
    return out, quadrature_deg(t, c, t0, t1, period)


def step_shift(path_h, path_half):
    # largest move of an LO crossing in the window, and of the quadrature, from h to h/2
    times_h, quad_h = crossing_times(path_h)
    times_2, quad_2 = crossing_times(path_half)
    worst = 0.0
    for a, b in zip(times_h, times_2):
        if a.size == 0 or b.size == 0:
            raise m.MeasureError("no LO crossing to compare")
        k = np.clip(np.searchsorted(b, a), 1, b.size - 1)
        near = np.where(np.abs(b[k] - a) < np.abs(b[k - 1] - a), b[k], b[k - 1])
        worst = max(worst, float(np.max(np.abs(near - a))))
    return worst, quad_h - quad_2


def figures(folder):
    folder = Path(folder)
    if (folder / "lo_sync.txt").is_file():
        counts = sync_counts(folder / "lo_sync.txt")
        figs = {f"sync_edge_{k}": v for k, v in enumerate(counts)}
        figs["sync_edge"] = max(counts, key=lambda v: (abs(v - 2), v))
        return figs
    base = base_figures(folder / "lo_base.txt")
    if not (folder / "lo_duty.txt").is_file():
        return base
    skew_n = base_figures(folder / "lo_skew_n.txt")["quad_deg"] - base["quad_deg"]
    skew_p = base_figures(folder / "lo_skew_p.txt")["quad_deg"] - base["quad_deg"]
    return {
        "quad_skew_n_deg": skew_n,
        "quad_skew_p_deg": skew_p,
        "quad_skew_deg": max(abs(skew_n), abs(skew_p)),
        "quad_duty_deg": base_figures(folder / "lo_duty.txt")["quad_deg"] - base["quad_deg"],
    }


def main(argv=None):
    ap = argparse.ArgumentParser(prog="lockin.lo")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    a = ap.parse_args(argv)
    try:
        figs = figures(a.dir)
    except m.MeasureError as exc:
        print(f"lockin.lo: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
