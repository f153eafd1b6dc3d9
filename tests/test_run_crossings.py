"""Crossing runs: the extraction named like the schematic, and how a run is shown."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_crossings", ROOT / "sizing" / "run_crossings.py")
rc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rc)

SCHEMATIC = """.subckt cell VDD VSS A B G
XSW out G mid VSS sg13_lv_nmos w=4u l=0.2u ng=2
XTAIL mid B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XTWIN mid2 B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends cell
"""
MERGED = """.subckt cell VDD VSS A B G
XM0 mid G out VSS sg13_lv_nmos w=4e-06 l=0.2u ng=2 ad=1p as=2p pd=3u ps=4u
XM1 VSS B mid VSS sg13_lv_nmos w=2e-06 l=0.5u ng=1 ad=5p as=6p pd=7u ps=8u
XM2 VSS B mid VSS sg13_lv_nmos w=2e-06 l=0.5u ng=1 ad=5p as=6p pd=7u ps=8u
C0 out VSS 1f
.ends cell
"""


def line_of(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def test_swapped_device_takes_the_schematic_name_and_order():
    text = rc.named_like_schematic(MERGED, SCHEMATIC, ["xsw"])
    words = line_of(text, "XSW")
    assert words[1:5] == ["out", "G", "mid", "VSS"]
    assert "ad=2p" in words and "as=1p" in words and "pd=4u" in words and "ps=3u" in words
    assert "XM0" not in text and "C0 out VSS 1f" in text


def test_device_in_schematic_order_keeps_its_diffusions():
    text = rc.named_like_schematic(MERGED.replace("XM0 mid G out", "XM0 out G mid"), SCHEMATIC, ["XSW"])
    words = line_of(text, "XSW")
    assert words[1] == "out" and "ad=1p" in words and "ps=4u" in words


def test_two_devices_on_the_same_nets_fail():
    with pytest.raises(ValueError, match="matches 2"):
        rc.named_like_schematic(MERGED, SCHEMATIC, ["XTAIL"])


def test_device_missing_from_the_extraction_fails():
    with pytest.raises(ValueError, match="matches 0"):
        rc.named_like_schematic(MERGED, SCHEMATIC, ["XTWIN"])


def test_name_not_in_the_schematic_fails():
    with pytest.raises(ValueError, match="no transistor"):
        rc.named_like_schematic(MERGED, SCHEMATIC, ["XNONE"])


BENCH = rc.Bench("blk", "block", {"a": ("", [], None)}, [("g", "gain", rc.Ref("0.9 to 1.1", 0.9, 1.1))])
CASE = rc.CASES[1]


def result(**kw):
    base = {"case": CASE.name, "bench": "blk", "run": "a", "rc": 0, "figs": {"g": 1.0},
            "transient": False, "failed_meas": [], "cpu": 1.0}
    base.update(kw)
    return base


@pytest.mark.parametrize("kw,why", [
    ({"rc": 1}, "ngspice returned 1"),
    ({"figs": {}}, "no figure printed"),
    ({"transient": True}, "transient"),
    ({"rc": None, "error": "RuntimeError: boom"}, "boom"),
])
def test_a_failed_run_is_shown_failed(kw, why):
    figures, reasons = rc.collect(BENCH, CASE, [result(**kw)])
    assert figures is None and why in reasons[0]
    assert rc.cell(BENCH, CASE, figures, "g", BENCH.rows[0][2]) == "failed"


def test_a_run_that_never_came_back_is_failed():
    figures, reasons = rc.collect(BENCH, CASE, [])
    assert figures is None and reasons == ["a: no result"]


def test_transient_op_allowed_where_the_bench_says():
    bench = rc.Bench("blk", "block", {"a": ("", [], None)}, BENCH.rows, transient_op_fails=False)
    figures, reasons = rc.collect(bench, CASE, [result(transient=True)])
    assert reasons == [] and figures == {"g": 1.0}


@pytest.mark.parametrize("value,shown", [(1.0, "1"), (0.8812, "**0.8812 outside**"), (1.1043, "**1.104 outside**")])
def test_values_outside_the_limit_are_marked(value, shown):
    figures, _ = rc.collect(BENCH, CASE, [result(figs={"g": value})])
    assert rc.cell(BENCH, CASE, figures, "g", BENCH.rows[0][2]) == shown


def test_missing_figure_is_shown_missing():
    figures, _ = rc.collect(BENCH, CASE, [result(figs={"other": 1.0})])
    assert rc.cell(BENCH, CASE, figures, "g", None) == "missing"


def test_limit_of_one_corner_is_judged_there_alone():
    ref = rc.limit_ref("channel.idd_ma")
    assert ref.high == 3.5 and ref.only == ("tt",)
    assert not ref.outside("1", 9.0) and ref.outside("tt", 9.0)
    gain = rc.limit_ref("channel.mag_gain")
    assert (gain.low, gain.high, gain.only) == (0.9, 1.1, ())


def test_notes_above_the_marker_are_kept(tmp_path):
    doc = tmp_path / "crossings.md"
    doc.write_text("# Crossing runs\n\nWhy these cases.\n\n" + rc.MARKER + "\nold table\n")
    rc.write_doc(doc, rc.MARKER + "\nnew table\n")
    text = doc.read_text()
    assert text.startswith("# Crossing runs\n\nWhy these cases.\n\n") and "new table" in text and "old" not in text


def test_missing_extraction_stops_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rc, "MERGED_PAIR", tmp_path / "none.spice")
    monkeypatch.setattr(rc, "execute", lambda job: pytest.fail("a run started"))
    assert rc.main(["--out", str(tmp_path / "runs"), "--doc", str(tmp_path / "doc.md")]) == 2
    assert "make extract" in capsys.readouterr().err
    assert not (tmp_path / "doc.md").exists()


def test_each_case_runs_with_its_own_process():
    cases = {c.name: (c.mos, c.passives, c.process_id) for c in rc.CASES}
    assert cases == {"tt": ("tt", "typ", 0), "1": ("ss", "wcs", 1), "2": ("ff", "bcs", 2),
                     "3": ("ss", "bcs", 3), "4": ("ff", "wcs", 4)}


INCLUDE = """* process_id 0: tt, extracted: code 9 (run: a)
* process_id 1: ss, res wcs, cap wcs, extracted: code 7 (run: b)
* process_id 2: ff, res bcs, cap bcs, extracted: code 11 (run: c)
* process_id 3: ss, res bcs, cap bcs, extracted: code 12 (run: d, 2026-12-23: 0.99 / 1.01)
* process_id 4: ff, res wcs, cap wcs, extracted: code 8 (run: none)
.param gain_code = {process_id == 1 ? 7 : process_id == 2 ? 11 : process_id == 3 ? 12 : process_id == 4 ? 8 : 9}
"""


def test_gain_code_of_each_case_is_read_from_the_include():
    codes = rc.gain_codes(INCLUDE)
    shown = [rc.gain_code_of(codes, c) for c in rc.CASES]
    assert shown == ["9 (extracted)", "7 (extracted)", "11 (extracted)", "12 (extracted)",
                     "8 (extracted, not found by a run)"]


def test_case_without_a_branch_is_shown_with_the_code_it_falls_to():
    three = "\n".join(line for line in INCLUDE.splitlines() if "process_id 3" not in line and "process_id 4" not in line)
    three = three.replace(" : process_id == 3 ? 12 : process_id == 4 ? 8", "")
    codes = rc.gain_codes(three)
    assert rc.gain_code_of(codes, rc.CASES[3]) == "9 (extracted), tt's: no code of its own"
    assert rc.gain_code_of(codes, rc.CASES[1]) == "7 (extracted)"
