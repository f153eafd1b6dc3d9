"""Figures from lock-in waveforms: the measurement code of the benches.

Every function takes plain arrays (time in s, voltages in V) as ngspice's
wrdata writes them, possibly on a non-uniform time grid, and raises
MeasureError on input it cannot judge (too short, empty, not finite), so a
bench never prints a figure from a garbled record.
"""
import math

import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for."""


def _check(t, *vs):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time must be finite and non-decreasing")
    out = []
    for v in vs:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise MeasureError("a waveform and its time axis differ in length")
        if not np.all(np.isfinite(v)):
            raise MeasureError("a waveform holds a value that is not finite")
        out.append(v)
    return t, out


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1], trapezoidal on the simulator's grid,
    with the end points interpolated."""
    t, (v,) = _check(t, v)
    if not (t1 > t0):
        raise MeasureError(f"empty window {t0}..{t1}")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s lies outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vv, tt) / (t1 - t0))


def lo_average(t, v, f_lo, t_end, periods):
    """Average of v over a whole number of LO periods ending at t_end: the
    lock-in output's mean with the LO ripple averaged out."""
    if f_lo <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("f_lo must be positive and periods a whole number")
    return window_mean(t, v, t_end - periods / f_lo, t_end)


def lo_average_centred(t, v, f_lo, t_mid, periods):
    """Average over a whole number of LO periods centred on t_mid."""
    half = periods / (2.0 * f_lo)
    return window_mean(t, v, t_mid - half, t_mid + half)


def magnitude(i, q):
    return math.hypot(i, q)


def phase_variation_pct(mags):
    """Half the spread of the magnitudes over their centre, in +-%:
    100 (max - min) / (max + min)."""
    m = np.asarray(mags, dtype=float)
    if m.size < 2 or not np.all(np.isfinite(m)):
        raise MeasureError("phase variation needs two or more finite magnitudes")
    if np.min(m) <= 0:
        raise MeasureError("a magnitude is zero or negative: a dead channel, not a variation")
    return float(100.0 * (m.max() - m.min()) / (m.max() + m.min()))


def phase_harmonic_pct(mags, order=2):
    """Amplitude of the magnitudes' component at order x the input phase over
    their mean, in %, with the magnitudes taken at phases equally spaced over
    a full turn (a discrete Fourier sum, so a rotated pattern reads the same)."""
    m = np.asarray(mags, dtype=float)
    if m.ndim != 1 or m.size <= 2 * order or not np.all(np.isfinite(m)):
        raise MeasureError(f"the {order}phi component needs more than {2 * order} finite magnitudes")
    if np.min(m) <= 0:
        raise MeasureError("a magnitude is zero or negative: a dead channel, not a variation")
    return float(abs(phase_harmonic(m, order)))


def phase_harmonic(mags, order=2):
    """The magnitudes' complex component at order x the input phase, in % of their mean."""
    m = np.asarray(mags, dtype=float)
    phi = 2.0 * np.pi * np.arange(m.size) / m.size
    return complex(100.0 * 2.0 / m.size * np.sum(m * np.exp(-1j * order * phi)) / np.mean(m))


def flatness_db(mags):
    """Largest over smallest magnitude, in dB."""
    m = np.asarray(mags, dtype=float)
    if m.size < 2 or not np.all(np.isfinite(m)) or np.min(m) <= 0:
        raise MeasureError("flatness needs two or more positive finite magnitudes")
    return float(20.0 * math.log10(m.max() / m.min()))


def moving_average(t, v, width):
    """Centred running mean over `width` seconds, on a uniform grid of the
    record's span; returns (tu, vu). Removes the LO ripple before a settling
    measurement without delaying the waveform."""
    t, (v,) = _check(t, v)
    if width <= 0:
        raise MeasureError("the averaging width must be positive")
    n = max(int(round((t[-1] - t[0]) / (width / 20.0))), 2)
    tu = np.linspace(t[0], t[-1], n + 1)
    dt = tu[1] - tu[0]
    # integral of v, so each window's mean is exact on the piecewise-linear record
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    half = width / 2.0
    lo = np.clip(tu - half, t[0], t[-1])
    hi = np.clip(tu + half, t[0], t[-1])
    span = hi - lo
    if np.any(span <= 0):
        raise MeasureError("the record is shorter than the averaging width")
    vu = (np.interp(hi, t, cum) - np.interp(lo, t, cum)) / span
    valid = (tu - half >= t[0]) & (tu + half <= t[-1])
    if valid.sum() < 2 or dt <= 0:
        raise MeasureError("the record is shorter than the averaging width")
    return tu[valid], vu[valid]


def settle_time(t, mag, t_step, initial, final, band_frac=0.01):
    """Time from t_step until mag last leaves final +- band_frac*|final-initial|.

    mag should already have its ripple removed (moving_average). Raises when
    the record ends outside the band (not settled: no figure) or when the step
    is zero."""
    t, (mag,) = _check(t, mag)
    step = abs(final - initial)
    if step <= 0:
        raise MeasureError("the step is zero: nothing to settle")
    band = band_frac * step
    after = t >= t_step
    if not after.any():
        raise MeasureError("the record ends before the step")
    ta, ma = t[after], mag[after]
    outside = np.abs(ma - final) > band
    if outside[-1]:
        raise MeasureError("the magnitude is still outside the band at the end of the record")
    if not outside.any():
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    # interpolate the crossing into the band between samples k and k+1
    e0, e1 = abs(ma[k] - final) - band, abs(ma[k + 1] - final) - band
    frac = e0 / (e0 - e1) if e0 != e1 else 0.0
    return float(ta[k] + frac * (ta[k + 1] - ta[k]) - t_step)


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors (each written as a
    time, value pair); return (t, {name: values})."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns for {names}, found {data.shape[1]} "
                           f"in {data.shape[0]} rows")
    t = data[:, 0]
    cols = {n: data[:, 2 * k + 1] for k, n in enumerate(names)}
    _check(t, *cols.values())
    return t, cols


def windows_from_index(t, index):
    """Contiguous spans of a bench's window-index waveform (a stepped voltage
    equal to the window number): returns [(number, t_start, t_end)] in order."""
    t, (index,) = _check(t, index)
    k = np.rint(index).astype(int)
    if np.any(np.abs(index - k) > 0.05):
        # samples on a ramp between two levels belong to neither window
        keep = np.abs(index - k) <= 0.05
        t, k = t[keep], k[keep]
    spans = []
    start = 0
    for j in range(1, len(k) + 1):
        if j == len(k) or k[j] != k[start]:
            spans.append((int(k[start]), float(t[start]), float(t[j - 1])))
            start = j
    return spans
