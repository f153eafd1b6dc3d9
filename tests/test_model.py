"""The channel model's equations on known answers, its parameter fits on
synthetic data, the pair's netlist read by nets, and records that must fail."""
import math
from pathlib import Path

import numpy as np
import pytest

from lockin import model as m

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).resolve().parents[1]


# DETECTOR

def test_detector_gain_tends_to_the_resistor_ratio():
    assert m.detector_gain_dc(1e9, 800.0, 2200.0) == pytest.approx(4 / math.pi * 800 / 2200, rel=1e-6)
    assert m.detector_gain_dc(1.0, 800.0, 2200.0) == pytest.approx(2 / math.pi * 800 / 2200, rel=1e-12)
    assert m.detector_gain_dc(3.84, 800.0, 2200.0) == pytest.approx(0.36734, rel=1e-4)


def test_commutation_and_degeneration_known_points():
    assert m.commutation(1e9, 0.0) == pytest.approx(1.0)
    assert m.commutation(1e9, 0.5e-9) == pytest.approx(2 / math.pi)
    assert m.degeneration_boost(1e9, 3.8, 1e15) == pytest.approx(1.0)
    assert m.degeneration_boost(2e9, 1.0, 2e9) == pytest.approx(2 / abs(1.5 - 0.5j))
    assert m.rf_pole(5e9, 1 / (2 * math.pi * 5e9)) == pytest.approx(1 / math.sqrt(2))


def test_rf_pole_fit_recovers_a_known_pole():
    tau = 1 / (2 * math.pi * 7e9)

    def other(f):
        return m.degeneration_boost(f, 3.8, 4e9)

    def gain(f):
        return 0.367 * other(f) * m.rf_pole(f, tau)

    assert m.fit_rf_pole(gain(1e9) / gain(1e8), 1e8, 1e9, other) == pytest.approx(tau, rel=1e-6)
    assert m.fit_rf_pole(other(1e9) / other(1e8) * 1.01, 1e8, 1e9, other) == 0.0


# BIQUAD

def test_biquad_of_known_gm_and_c():
    gm, c = 225e-6, 17.9e-12
    fig = m.biquad_figures(2 * gm, gm, gm, math.sqrt(2) * gm, 0.0, 0.0, c)
    assert fig["gain"] == pytest.approx(2.0)
    assert fig["f0"] == pytest.approx(gm / (2 * math.pi * c))
    assert fig["f0"] == pytest.approx(2.0006e6, rel=1e-4)
    assert fig["q"] == pytest.approx(1 / math.sqrt(2))
    h0 = m.biquad_response(1.0, 2 * gm, gm, gm, math.sqrt(2) * gm, 0.0, 0.0, c)
    h_f0 = m.biquad_response(fig["f0"], 2 * gm, gm, gm, math.sqrt(2) * gm, 0.0, 0.0, c)
    assert abs(h0) == pytest.approx(2.0, rel=1e-9)
    assert abs(h_f0) == pytest.approx(2.0 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(h_f0)) == pytest.approx(-90.0)


def test_biquad_gain_counts_node_conductances():
    assert m.biquad_figures(3.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0)["gain"] == pytest.approx(1.0)
    assert m.biquad_figures(3.0, 1.0, 1.0, 1.0, 0.0, 0.0, 1.0)["gain"] == pytest.approx(3.0)
    gm1, gm2, gm3, gmq, g1, g2 = 709.6e-6, 237.3e-6, 237.3e-6, 290.0e-6, 57.3e-6, 11.05e-6
    c = m.biquad_capacitance(gm2, gm3, gmq, g1, g2, 2.075e6)
    fig = m.biquad_figures(gm1, gm2, gm3, gmq, g1, g2, c)
    assert fig["f0"] == pytest.approx(2.075e6)
    assert abs(m.biquad_response(1.0, gm1, gm2, gm3, gmq, g1, g2, c)) == pytest.approx(fig["gain"], rel=1e-9)
    assert np.angle(m.biquad_response(fig["f0"], gm1, gm2, gm3, gmq, g1, g2, c)) == pytest.approx(-math.pi / 2)


# INPUT COUPLING

def coupling_set(cc_pf=4.0, rb=5000.0, cg_pf=0.12, loss=1.034):
    return {"coupling_loss": loss, "cg_pf": cg_pf, "cc_pf": cc_pf, "rb_ohm": rb}


def test_coupling_corner_and_band():
    p = coupling_set(cg_pf=1e-9, loss=1.0)
    corner = 1 / (2 * math.pi * 4e-12 * 5000.0)
    assert corner == pytest.approx(7.958e6, rel=1e-3)
    assert m.coupling(corner, p) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert m.coupling(1e3 * corner, p) == pytest.approx(1.0, rel=1e-5)
    assert m.coupling(200e6, coupling_set()) == pytest.approx(1 / 1.034, rel=2e-3)


def test_coupling_fit_recovers_the_network():
    f = np.geomspace(1e6, 4e9, 19)
    truth = coupling_set()
    w = 2 * np.pi * f
    h = 1 / (truth["coupling_loss"] + 1j * (w * 50 * 0.12e-12 - 1 / (w * 4e-12 * 5000.0)))
    p, misfit = m.fit_coupling(f, h, 5000.0)
    assert p["cc_pf"] == pytest.approx(4.0, rel=1e-6)
    assert p["cg_pf"] == pytest.approx(0.12, rel=1e-6)
    assert p["coupling_loss"] == pytest.approx(1.034, rel=1e-6)
    assert misfit < 1e-9


def test_small_coupling_capacitor_spoils_the_flatness():
    params = {"g_det0": 0.367, "x": 3.84, "f_deg_ghz": 4.0, "t_switch_ps": 5.0, "tau_rf_ps": 22.6, "bq_gain": 2.8}
    good = m.magnitude_gain(m.GRID, dict(params, **coupling_set()))
    bad = m.magnitude_gain(m.GRID, dict(params, **coupling_set(cc_pf=0.4, loss=1.31)))
    assert m.flatness_db(m.GRID, good, m.BAND) < 0.5
    assert m.flatness_db(m.GRID, bad, m.BAND) > 1.5


# I/Q ERRORS

def responses(g_i, th_i, g_q, th_q):
    def at(phi):
        return g_i * math.cos(phi - th_i), -g_q * math.sin(phi - th_q)
    return at(0.0) + at(math.pi / 2)


def brute_variation(g_i, th_i, g_q, th_q):
    phi = np.linspace(0, 2 * np.pi, 20001)
    mag = np.hypot(g_i * np.cos(phi - th_i), g_q * np.sin(phi - th_q))
    return 100 * (mag.max() - mag.min()) / (mag.max() + mag.min())


def test_iq_errors_from_two_phases():
    i0, q0, i90, q90 = responses(1.0, math.radians(-11.0), 1.02, math.radians(-9.5))
    iq = m.iq_errors(i0, q0, i90, q90)
    assert iq["gain_err"] == pytest.approx(0.02, rel=1e-9)
    assert iq["phase_err_deg"] == pytest.approx(1.5, rel=1e-9)
    i0, q0, i90, q90 = responses(1.0, 0.0, 1.0, math.radians(-1.5))
    assert m.iq_errors(i0, q0, i90, q90)["phase_err_deg"] == pytest.approx(-1.5, rel=1e-9)


def test_variation_of_a_known_gain_and_phase_error():
    assert m.phase_variation_pct(1.0, 0.0, 1.02, 0.0) == pytest.approx(100 * 0.02 / 2.02, rel=1e-9)
    d = math.radians(2.0)
    expected = 100 * (math.sqrt(1 + math.sin(d)) - math.sqrt(1 - math.sin(d))) / \
        (math.sqrt(1 + math.sin(d)) + math.sqrt(1 - math.sin(d)))
    assert m.phase_variation_pct(1.0, 0.0, 1.0, d) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.7457, rel=1e-3)
    args = (1.0, math.radians(-11.0), 0.992, math.radians(-10.1))
    assert m.phase_variation_pct(*args) == pytest.approx(brute_variation(*args), rel=1e-4)
    assert m.phase_variation_pct(1.0, 0.3, 1.0, 0.3) == pytest.approx(0.0, abs=1e-9)


def test_phasor_of_a_sine():
    t = np.linspace(0, 1e-8, 100001)
    v = 0.02 * np.sin(2 * np.pi * 1e9 * t + 0.4)
    c = np.trapezoid(v * np.cos(2 * np.pi * 1e9 * t), t) / 1e-8
    s = np.trapezoid(v * np.sin(2 * np.pi * 1e9 * t), t) / 1e-8
    amplitude, phase = m.phasor(c, s)
    assert amplitude == pytest.approx(0.02, rel=1e-6)
    assert phase == pytest.approx(0.4, rel=1e-6)


# THE PAIR'S NETLIST

def test_pair_found_by_nets_in_a_renumbered_netlist():
    net = m.pair_netlist((CASES / "pair_renumbered.spice").read_text())
    assert net["rf_q"] == ["x2", "x3"]
    assert net["switch_i"] == ["x4", "x5"]
    assert net["unit"] == ("2u", "2.825u")
    assert net["rb"] == ("1u", "19.16u")
    assert net["n_load_units"] == pytest.approx(2.0)
    assert net["n_degeneration_units"] == pytest.approx(5.5)


def test_pair_schematic_reads_as_designed():
    net = m.pair_netlist((ROOT / "cells" / "lockin_psd_pair.spice").read_text())
    assert net["rf_q"] == ["xmq1", "xmq2"]
    assert net["switch_i"] == ["xsi1", "xsi3"]
    assert net["n_load_units"] == pytest.approx(2.0)
    assert net["n_degeneration_units"] == pytest.approx(5.5)


def test_netlist_without_the_pair_fails():
    with pytest.raises(m.ModelError):
        m.pair_netlist(".subckt other a b\nr1 a b 1k\n.ends other\n")


# RECORDS

def test_good_record_reads():
    rec = m.read_record(CASES / "good.txt", m.PAIR_TRAN)
    assert rec["ripple_2c_v"] == pytest.approx(-3.85026e-05)
    assert len(rec) == len(m.PAIR_TRAN)


@pytest.mark.parametrize("name, words", [
    ("missing.txt", "no gate_s_v"),
    ("not_a_number.txt", "not a number"),
    ("not_finite.txt", "not finite"),
    ("twice.txt", "twice"),
    ("truncated.txt", "not a 'name = value' line"),
    ("no_equals.txt", "not a 'name = value' line"),
    ("absent.txt", "no record"),
])
def test_bad_record_fails(name, words):
    with pytest.raises(m.RecordError, match=words):
        m.read_record(CASES / name, m.PAIR_TRAN)


def test_deck_fields_must_all_be_filled():
    assert m.fill(".include @HEADER@\nlet g = @n.xpsd.@RF@.nsg13_lv_nmos[gm]", {"HEADER": "h", "RF": "xm4"}) == \
        ".include h\nlet g = @n.xpsd.xm4.nsg13_lv_nmos[gm]"
    with pytest.raises(m.ModelError, match="RF"):
        m.fill("let g = @n.xpsd.@RF@.nsg13_lv_nmos[gm]", {})


def test_bench_exits_non_zero_on_a_garbled_record(tmp_path, monkeypatch, capsys):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text((CASES / "pair_renumbered.spice").read_text())
    garbled = (CASES / "not_finite.txt").read_text()

    def fake_run(self, name, deck):
        run_dir = self.folder / name
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "record.txt").write_text(garbled)
        return run_dir, ""

    monkeypatch.setattr(m.Simulator, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main() == 1
    assert "bias" in capsys.readouterr().err


def test_model_error_is_a_magnitude():
    params = {"g_det0": 0.367, "x": 3.84, "f_deg_ghz": 4.0, "t_switch_ps": 5.0, "tau_rf_ps": 22.6, "bq_gain": 2.8}
    params.update(coupling_set())
    for mag_model, expected in ((0.94, 6.0), (1.06, 6.0), (1.0, 0.0)):
        result, _ = m.figures(dict(params, mag_model=mag_model), 1.0)
        assert result["model_err_pct"] == pytest.approx(expected, abs=1e-9)
