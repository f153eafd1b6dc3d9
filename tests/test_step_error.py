import numpy as np
import pytest

from lockin import measure as m
from lockin import step_error as se

PHI = 2 * np.pi * np.arange(8) / 8


def two_phi(amplitude_pct, psi_deg=0.0, gain=0.37):
    return gain * (1 + amplitude_pct / 100 * np.cos(2 * PHI - np.radians(psi_deg)))


def test_same_magnitudes_have_no_error():
    err = se.compare(two_phi(0.5), two_phi(0.5))
    assert err["error_pct"] == pytest.approx(0.0, abs=1e-12)


def test_error_at_right_angles_is_seen():
    # 0.12 % at right angles to a 0.64 % pattern moves phase_var by 0.01 % only
    err = se.compare(two_phi(0.64) + 0.37 * 0.0012 * np.sin(2 * PHI), two_phi(0.64))
    assert err["twophi_error_pct"] == pytest.approx(4 / 3 * 0.12, rel=1e-3)
    assert err["error_pct"] >= err["twophi_error_pct"]


@pytest.mark.parametrize("order", [0, 1])
def test_single_window_change_in_both_orders(order):
    a = two_phi(0.0)
    b = a.copy()
    b[3] *= 1.0009
    first, second = (a, b) if order == 0 else (b, a)
    err = se.compare(first, second)
    assert err["window_error_pct"] == pytest.approx(4 / 3 * 0.09 * 7 / 8, rel=2e-3)


def test_common_gain_is_printed_apart():
    err = se.compare(two_phi(0.2, gain=0.3703), two_phi(0.2, gain=0.37))
    assert err["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert err["gain_change_pct"] == pytest.approx(0.0811, rel=1e-2)


@pytest.mark.parametrize("mags", [[0.37] * 7, [0.37] * 7 + [float("nan")], [0.37] * 7 + [-0.1]])
def test_garbled_magnitudes_fail(mags):
    with pytest.raises(m.MeasureError):
        se.compare(mags, [0.37] * 8)


DECK = """* title
.option reltol=2e-3 klu
.control
tran 20.8333333p 2.07u 0 20.8333333p
wrdata phase1g.txt v(win)
.endc
"""


def test_deck_halved():
    deck, step = se.halved_deck(DECK)
    assert step == pytest.approx(20.8333333e-12)
    (line,) = se.TRAN.findall(deck)
    assert se.spice_number(line[0]) == pytest.approx(step / 2, rel=1e-8)
    assert se.spice_number(line[3]) == pytest.approx(step / 2, rel=1e-8)
    assert line[1:3] == ("2.07u", "0")


@pytest.mark.parametrize("deck", [DECK.replace("tran 20.8333333p 2.07u 0 20.8333333p", ""),
                                  DECK + "tran 10p 1u 0 10p\n",
                                  DECK.replace("0 20.8333333p\n", "0 25p\n"),
                                  DECK.replace("20.8333333p 2.07u", "2x0p 2.07u")])
def test_deck_without_one_clear_tran_fails(deck):
    with pytest.raises(se.StepError):
        se.halved_deck(deck)


def test_runs_of_a_signoff_folder(tmp_path):
    for name in ("tt", "tt_sample_1"):
        (tmp_path / "spec" / "phase1g" / name).mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("* init\n")
    runs, init = se.run_folders(tmp_path)
    assert [r.name for r in runs] == ["tt", "tt_sample_1"] and init.is_file()


def test_runs_of_another_bench(tmp_path):
    (tmp_path / "spec" / "phase1g" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "phase1g_lo" / "ss_cold").mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("* init\n")
    runs, _ = se.run_folders(tmp_path, "phase1g_lo")
    assert [r.name for r in runs] == ["ss_cold"]
    with pytest.raises(se.StepError):
        se.run_folders(tmp_path / "spec", "phase1g_lo")


@pytest.mark.parametrize("leave_out", ["runs", "init"])
def test_signoff_folder_without_runs_or_init_fails(tmp_path, leave_out):
    if leave_out != "runs":
        (tmp_path / "spec" / "phase1g" / "tt").mkdir(parents=True)
    else:
        (tmp_path / "spec" / "phase1g").mkdir(parents=True)
    if leave_out != "init":
        (tmp_path / "spice").mkdir()
        (tmp_path / "spice" / ".spiceinit").write_text("* init\n")
    with pytest.raises(se.StepError):
        se.run_folders(tmp_path)


def test_each_window_printed_at_both_steps(tmp_path):
    mags_h = two_phi(0.02)
    mags_2 = mags_h.copy()
    mags_2[3] *= 1.0003
    row = ("tt", 20.8e-12, 0.02, 0.02, se.compare(mags_h, mags_2), 500.0, mags_h, mags_2)
    lines = se.windows([row])
    assert len(lines) == 2 + 3
    change = lines[-1].split("|")[3:11]
    assert max(abs(float(c)) for c in change) == pytest.approx(0.03 * 7 / 8, abs=2e-4)
    worst = se.report([row], tmp_path / "steps.md", "a test run")
    text = (tmp_path / "steps.md").read_text()
    assert worst == pytest.approx(4 / 3 * 0.03 * 7 / 8, rel=1e-2)
    assert "Run: a test run." in text and text.count("| tt |") == 2
