"""Measurement code of the benches, on signals whose answer is known."""
import math

import numpy as np
import pytest

from lockin import measure as m

F = 200e6


def lockin_like(t, dc, ripple=0.3, f=F):
    """A detector-like output: dc plus LO-rate ripple at f and 2f."""
    return dc + ripple * np.sin(2 * np.pi * f * t + 0.4) + 0.5 * ripple * np.sin(4 * np.pi * f * t)


def nonuniform_grid(t_end, n=4000, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, n)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * t_end / t[-1]


def test_lo_average_removes_ripple_on_uneven_grid():
    t = nonuniform_grid(100e-9, 20000)
    v = lockin_like(t, 0.0123)
    got = m.lo_average(t, v, F, 100e-9, 10)
    assert got == pytest.approx(0.0123, abs=2e-5)


def test_lo_average_is_not_half_or_double():
    t = np.linspace(0, 50e-9, 5001)
    v = lockin_like(t, -0.02)
    got = m.lo_average(t, v, F, 50e-9, 4)
    assert got == pytest.approx(-0.02, rel=1e-3)        # sign kept, no factor 2


def test_window_outside_record_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(m.MeasureError):
        m.lo_average(t, np.zeros_like(t), F, 10e-9, 5)   # 25 ns window in a 10 ns record


def test_garbled_waveforms_fail():
    t = np.linspace(0, 1e-8, 11)
    with pytest.raises(m.MeasureError):
        m.window_mean(t, np.full(10, 1.0), 0, 1e-8)      # length differs
    bad = np.ones(11)
    bad[4] = np.nan
    with pytest.raises(m.MeasureError):
        m.window_mean(t, bad, 0, 1e-8)
    with pytest.raises(m.MeasureError):
        m.window_mean(t[::-1], np.ones(11), 0, 1e-8)     # time runs backwards


def test_magnitude_of_known_iq():
    assert m.magnitude(0.6, -0.8) == pytest.approx(1.0)
    assert m.magnitude(-0.6, 0.8) == pytest.approx(1.0)


def test_phase_variation_known_and_order_free():
    mags = [1.02, 0.98, 1.0, 1.01]
    assert m.phase_variation_pct(mags) == pytest.approx(2.0)
    assert m.phase_variation_pct(mags[::-1]) == pytest.approx(2.0)
    assert m.phase_variation_pct([0.98, 1.02]) == m.phase_variation_pct([1.02, 0.98])


def test_phase_variation_dead_channel_fails():
    with pytest.raises(m.MeasureError):
        m.phase_variation_pct([1.0, 0.0, 1.0])
    with pytest.raises(m.MeasureError):
        m.phase_variation_pct([1.0])


def two_phi_pattern(a, rotation_deg, mean=1.0, n=8):
    """Magnitudes at input phases 0, 360/n, .. deg of mean (1 + a cos(2 (phi - rotation)))."""
    phi = np.radians(360.0 / n * np.arange(n))
    return mean * (1 + a * np.cos(2 * (phi - math.radians(rotation_deg))))


def test_two_phi_amplitude_between_the_samples():
    # peaks midway between samples: the spread reads 0.71 of the amplitude
    mags = two_phi_pattern(0.042, 22.5)
    assert m.phase_variation_pct(mags) == pytest.approx(4.2 * math.cos(math.radians(45)), rel=1e-9)
    assert m.phase_variation_pct(mags) == pytest.approx(2.97, abs=0.005)
    assert m.phase_harmonic_pct(mags) == pytest.approx(4.2, rel=1e-9)


@pytest.mark.parametrize("rotation", [0.0, 5.0, 22.5, 30.0, 67.5, 90.0, 135.0])
def test_two_phi_amplitude_free_of_rotation(rotation):
    mags = two_phi_pattern(0.042, rotation, mean=0.37)
    assert m.phase_harmonic_pct(mags) == pytest.approx(4.2, rel=1e-9)


def test_two_phi_amplitude_on_the_samples():
    mags = two_phi_pattern(0.042, 0.0)
    assert m.phase_variation_pct(mags) == pytest.approx(4.2, rel=1e-9)
    assert m.phase_harmonic_pct(mags) == pytest.approx(4.2, rel=1e-9)


def test_two_phi_amplitude_ignores_other_harmonics():
    phi = np.radians(45.0 * np.arange(8))
    mags = 1 + 0.03 * np.cos(phi) + 0.01 * np.cos(3 * phi + 0.4) + 0.02 * np.cos(2 * phi - 0.7)
    assert m.phase_harmonic_pct(mags) == pytest.approx(2.0, rel=1e-9)


def test_two_phi_amplitude_unequal_and_order_free():
    mags = [1.03, 0.97, 1.01, 0.99, 1.02, 0.96, 1.0, 1.04]
    ref = m.phase_harmonic_pct(mags)
    z = np.sum(np.asarray(mags) * np.exp(-2j * np.radians(45.0 * np.arange(8)))) / 4
    assert ref == pytest.approx(100 * abs(z) / np.mean(mags), rel=1e-12)
    assert ref > 0.5
    # reversed order (phase negated) and every rotation by whole samples read the same
    assert m.phase_harmonic_pct(mags[::-1]) == pytest.approx(ref, rel=1e-12)
    for k in range(1, 8):
        assert m.phase_harmonic_pct(mags[k:] + mags[:k]) == pytest.approx(ref, rel=1e-12)


def test_two_phi_amplitude_refuses_bad_input():
    with pytest.raises(m.MeasureError):
        m.phase_harmonic_pct([1.0, 1.01, 0.99, 1.0])          # 2phi not resolved by four samples
    with pytest.raises(m.MeasureError):
        m.phase_harmonic_pct([1.0] * 7 + [float("nan")])
    with pytest.raises(m.MeasureError):
        m.phase_harmonic_pct([1.0] * 7 + [0.0])
    with pytest.raises(m.MeasureError):
        m.phase_harmonic_pct([])


def test_flatness_known_and_order_free():
    assert m.flatness_db([1.0, 2.0]) == pytest.approx(20 * math.log10(2))
    assert m.flatness_db([2.0, 1.0, 1.5]) == pytest.approx(20 * math.log10(2))
    with pytest.raises(m.MeasureError):
        m.flatness_db([1.0, -1.0])


def second_order_step(t, t0, v0, v1, f0=2e6, q=0.7071):
    """Step response of a Butterworth low-pass from v0 to v1 at t0."""
    w0 = 2 * np.pi * f0
    a = w0 / (2 * q)
    wd = w0 * math.sqrt(1 - 1 / (4 * q * q))
    x = np.clip(t - t0, 0, None)
    y = 1 - np.exp(-a * x) * (np.cos(wd * x) + a / wd * np.sin(wd * x))
    return v0 + (v1 - v0) * y


def test_settle_time_of_butterworth_step():
    t = np.linspace(0, 3e-6, 30001)
    v = second_order_step(t, 1e-6, 0.010, 0.025)
    got = m.settle_time(t, v, 1e-6, 0.010, 0.025, 0.01)
    # analytic: a 2 MHz Butterworth low-pass settles to 1 % in about 0.53 us
    tt = t[t >= 1e-6]
    err = np.abs(second_order_step(tt, 1e-6, 0.010, 0.025) - 0.025) > 0.00015
    expect = tt[np.nonzero(err)[0][-1]] - 1e-6
    assert got == pytest.approx(expect, abs=2e-9)
    assert 0.45e-6 < got < 0.62e-6


def test_settle_time_falling_step_and_unsettled_record():
    t = np.linspace(0, 3e-6, 30001)
    v = second_order_step(t, 1e-6, 0.025, 0.010)
    rise = m.settle_time(t, second_order_step(t, 1e-6, 0.010, 0.025), 1e-6, 0.010, 0.025)
    fall = m.settle_time(t, v, 1e-6, 0.025, 0.010)
    assert fall == pytest.approx(rise, abs=2e-9)
    short = t < 1.2e-6
    with pytest.raises(m.MeasureError):
        m.settle_time(t[short], v[short], 1e-6, 0.025, 0.010)


def test_moving_average_removes_ripple_without_delay():
    t = nonuniform_grid(3e-6, 60000)
    clean = second_order_step(t, 1e-6, 0.010, 0.025)
    noisy = clean + 0.004 * np.sin(2 * np.pi * 50e6 * t)
    tu, vu = m.moving_average(t, noisy, 1 / 50e6)
    ref = second_order_step(tu, 1e-6, 0.010, 0.025)
    assert np.max(np.abs(vu - ref)) < 2e-4
    s = m.settle_time(tu, vu, 1e-6, 0.010, 0.025)
    s0 = m.settle_time(t, clean, 1e-6, 0.010, 0.025)
    assert s == pytest.approx(s0, abs=10e-9)


def test_windows_from_index():
    t = np.linspace(0, 9, 91)
    idx = np.floor(t / 3).clip(0, 2)
    spans = m.windows_from_index(t, idx)
    assert [s[0] for s in spans] == [0, 1, 2]
    assert spans[1][1] == pytest.approx(3.0) and spans[1][2] == pytest.approx(5.9)


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    t = np.linspace(0, 1, 5)
    rows = np.column_stack([t, t * 2, t, t * 3])
    np.savetxt(p, rows)
    tt, cols = m.read_wrdata(p, ["a", "b"])
    assert np.allclose(cols["b"], t * 3)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(p, ["a", "b", "c"])
    p.write_text("1 2 3 4\nnot numbers\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(p, ["a", "b"])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
