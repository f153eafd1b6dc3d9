"""lockin.post on records whose figures are known."""
import math

import numpy as np
import pytest

from lockin import post
from lockin.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def write(path, t, *cols):
    rows = []
    for c in cols:
        rows += [t, c]
    np.savetxt(path, np.column_stack(rows))


def phase1g_record(path, gains, zero=(0.004, -0.003), f=1e9, tw=250e-9, ripple=0.01):
    """Nine windows: window 0 holds only the zero-input outputs, window k the
    outputs for phase (k-1)*45 deg with magnitude gains[k-1] x 25 mV."""
    t = np.linspace(0, 9 * tw, 9 * 2500 + 1)
    win = np.minimum(np.floor(t / tw), 8)
    i = np.full_like(t, zero[0])
    q = np.full_like(t, zero[1])
    for k in range(1, 9):
        sel = win == k
        ph = math.radians(45 * (k - 1))
        i[sel] += gains[k - 1] * 25e-3 * math.cos(ph)
        q[sel] += gains[k - 1] * 25e-3 * math.sin(ph)
    i += ripple * np.sin(2 * np.pi * 2 * f * t)
    q += ripple * np.cos(2 * np.pi * 2 * f * t)
    write(path, t, win, i, q)


def test_phase1g_known_variation(tmp_path):
    gains = [0.37, 0.36, 0.37, 0.38, 0.37, 0.36, 0.37, 0.38]
    phase1g_record(tmp_path / "phase1g.txt", gains)
    figs = post.phase1g(tmp_path, 1e9, 200, 25e-3)
    expect = 100 * (0.38 - 0.36) / (0.38 + 0.36)
    assert figs["phase_var_pct"] == pytest.approx(expect, rel=1e-3)


def two_phi_gains(a, rotation_deg, mean=0.37):
    return [mean * (1 + a * math.cos(2 * math.radians(45 * k - rotation_deg))) for k in range(8)]


def test_phase1g_rotated_pattern_reads_its_amplitude(tmp_path):
    # 4.2 % with its peaks midway between the samples: the spread alone reads 2.97 %
    phase1g_record(tmp_path / "phase1g.txt", two_phi_gains(0.042, 22.5))
    figs = post.phase1g(tmp_path, 1e9, 200, 25e-3)
    assert figs["phase_spread_pct"] == pytest.approx(2.97, abs=0.01)
    assert figs["phase_2phi_pct"] == pytest.approx(4.2, rel=1e-3)
    assert figs["phase_var_pct"] == pytest.approx(4.2, rel=1e-3)


def test_phase1g_pattern_on_the_samples(tmp_path):
    phase1g_record(tmp_path / "phase1g.txt", two_phi_gains(0.042, 0.0))
    figs = post.phase1g(tmp_path, 1e9, 200, 25e-3)
    assert figs["phase_spread_pct"] == pytest.approx(4.2, rel=1e-3)
    assert figs["phase_var_pct"] == pytest.approx(4.2, rel=1e-3)


def spike_gains():
    gains = [0.37] * 8
    gains[3] = 0.385
    return gains


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gains, larger", [(spike_gains(), "spread"),          # one high phase
                                           (two_phi_gains(0.02, 22.5), "2phi")])  # a turned pattern
def test_phase1g_takes_the_larger_part(tmp_path, gains, larger, reverse):
    gains = gains[::-1] if reverse else gains
    phase1g_record(tmp_path / "phase1g.txt", gains)
    figs = post.phase1g(tmp_path, 1e9, 200, 25e-3)
    spread = 100 * (max(gains) - min(gains)) / (max(gains) + min(gains))
    z = sum(g * complex(math.cos(math.radians(90 * k)), -math.sin(math.radians(90 * k)))
            for k, g in enumerate(gains)) / 4
    second = 100 * abs(z) / (sum(gains) / 8)
    assert figs["phase_spread_pct"] == pytest.approx(spread, rel=1e-3)
    assert figs["phase_2phi_pct"] == pytest.approx(second, rel=1e-3)
    assert (spread > 1.2 * second) if larger == "spread" else (second > 1.2 * spread)
    assert figs["phase_var_pct"] == pytest.approx(max(spread, second), rel=1e-3)


def test_phase1g_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.phase1g(tmp_path, 1e9, 200, 25e-3)


def test_phase1g_missing_window_fails(tmp_path):
    phase1g_record(tmp_path / "phase1g.txt", [0.37] * 8)
    data = np.loadtxt(tmp_path / "phase1g.txt")
    np.savetxt(tmp_path / "phase1g.txt", data[data[:, 1] < 7.5])
    with pytest.raises(MeasureError):
        post.phase1g(tmp_path, 1e9, 200, 25e-3)


def test_phase1g_value_not_finite_fails(tmp_path):
    phase1g_record(tmp_path / "phase1g.txt", two_phi_gains(0.042, 22.5))
    data = np.loadtxt(tmp_path / "phase1g.txt")
    data[-100, 5] = np.nan
    np.savetxt(tmp_path / "phase1g.txt", data)
    with pytest.raises(MeasureError):
        post.phase1g(tmp_path, 1e9, 200, 25e-3)


def test_phase1g_zero_window_is_subtracted(tmp_path):
    gains = [0.37] * 8
    phase1g_record(tmp_path / "phase1g.txt", gains, zero=(0.02, 0.02))
    assert post.phase1g(tmp_path, 1e9, 200, 25e-3)["phase_var_pct"] == pytest.approx(0.0, abs=1e-3)


def test_phase1g_short_window_fails(tmp_path):
    phase1g_record(tmp_path / "phase1g.txt", [0.37] * 8, tw=150e-9)
    with pytest.raises(MeasureError):
        post.phase1g(tmp_path, 1e9, 200, 25e-3)


def test_phase1g_garbled_record_fails():
    with pytest.raises(MeasureError):
        post.phase1g(CASES / "garbled_phase1g", 1e9, 200, 25e-3)


def test_flatness_known(tmp_path):
    freqs = ["50e6", "100e6", "200e6", "500e6", "1e9"]
    gains = [0.37, 0.368, 0.366, 0.36, 0.33]
    for name, g in zip(freqs, gains):
        f = float(name)
        t = np.linspace(0, 260e-9, 26001)
        i = np.full_like(t, g * 20e-3 * 0.6) + 0.01 * np.sin(2 * np.pi * 2 * f * t)
        q = np.full_like(t, g * 20e-3 * 0.8)
        write(tmp_path / f"flat_{name}.txt", t, i, q)
    figs = post.flatness(tmp_path, freqs, 200, 200e-9, 20e-3)
    assert figs["flatness_db"] == pytest.approx(20 * math.log10(0.37 / 0.33), rel=1e-3)
    (tmp_path / "flat_1e9.txt").unlink()
    with pytest.raises(MeasureError):
        post.flatness(tmp_path, freqs, 200, 200e-9, 20e-3)


def test_settling_of_known_step(tmp_path):
    from tests.test_measure import second_order_step
    f = 50e6
    t = np.linspace(0, 2.2e-6, 44001)
    mag = second_order_step(t, 1e-6, 0.010, 0.025)
    i = mag * math.cos(0.5) + 0.002 * np.sin(2 * np.pi * 2 * f * t)
    q = mag * math.sin(0.5)
    write(tmp_path / "settling.txt", t, i, q)
    figs = post.settling(tmp_path, f, 1e-6, 0.2e-6, 0.2e-6)
    tt = t[t >= 1e-6]
    err = np.abs(second_order_step(tt, 1e-6, 0.010, 0.025) - 0.025) > 0.00015
    expect = (tt[np.nonzero(err)[0][-1]] - 1e-6) * 1e6
    assert figs["settle_us"] == pytest.approx(expect, abs=0.02)


def test_cli_fails_without_record(tmp_path, capsys):
    assert post.main(["phase1g", "--dir", str(tmp_path)]) == 1
    assert "phase1g" in capsys.readouterr().err


def test_cli_reads_the_named_record(tmp_path, capsys):
    # phase1g_lo writes its own record; the same reading must find it and no other
    phase1g_record(tmp_path / "phase1g_lo.txt", two_phi_gains(0.042, 22.5))
    assert post.main(["phase1g", "--dir", str(tmp_path)]) == 1
    capsys.readouterr()
    assert post.main(["phase1g", "--dir", str(tmp_path), "--record", "phase1g_lo.txt"]) == 0
    figs = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figs["phase_var_pct"]) == pytest.approx(4.2, rel=1e-3)
