import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


@pytest.mark.parametrize("order", ["a", "b"])
def test_min_typ_max_in_either_order(order):
    text = plot.characteristics([CASES / order], [CASES / "limits.toml"], "a test run")
    assert row(text, "magnitude gain") == ("| magnitude gain | 0.93 | 1 | 1.05 | V/V | min 0.9, max 1.1 | "
                                           f"{plot.EXTRACTED} |")
    assert "Run: a test run." in text


def test_row_without_values_reads_not_measured():
    text = plot.characteristics([CASES / "a"], [CASES / "limits.toml"], "a test run")
    assert row(text, "model against transistors").endswith("| max 5 | not measured in this run |")


@pytest.mark.parametrize("folder", ["garbled", "missing"])
def test_garbled_or_missing_values_fail(folder):
    with pytest.raises(SystemExit, match="cannot read"):
        plot.characteristics([CASES / folder], [CASES / "limits.toml"], "a test run")


def test_lo_curve_from_a_signoff_run_folder(tmp_path, monkeypatch):
    import numpy as np
    from tests import test_lo
    run = tmp_path / "lockin" / "spec" / "lo" / "ss_cold_f_ck_2000000000.0_mode_0"
    run.mkdir(parents=True)
    t = np.arange(0, 33e-9, 1e-12)
    test_lo.write(run / "lo_base.txt", t, test_lo.running(t, 0.0))
    monkeypatch.setattr(plot, "HERE", tmp_path)
    plot.plot_lo(tmp_path / "lockin", "a test run")
    assert (tmp_path / "datasheet_lo_phases.png").stat().st_size > 0
