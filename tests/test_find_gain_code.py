"""The gain-code finder sets the code it is asked for, bit by bit."""
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("find_gain_code", ROOT / "trim" / "find_gain_code.py")
fg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fg)


@pytest.mark.parametrize("code,bits", [(9, [1, 0, 0, 1]), (6, [0, 1, 1, 0]), (15, [1, 1, 1, 1])])
def test_deck_sets_the_code_bits(code, bits):
    d = fg.deck_for(code)
    for k, b in enumerate(bits):
        assert f".param gt{k}_v = {{vdd*{b}}}" in d
    assert ".include $ROOT/trim/codes.inc" not in d   # the recorded code is not used
    assert "{phase}" not in d


def test_out_of_range_code_fails():
    with pytest.raises(ValueError):
        fg.deck_for(16)


def test_record_writes_only_its_process(tmp_path, monkeypatch):
    (tmp_path / "trim").mkdir()
    text = (ROOT / "trim" / "codes.toml").read_text()
    (tmp_path / "trim" / "codes.toml").write_text(text)
    monkeypatch.setattr(fg, "ROOT", tmp_path)
    fg.record("ff", 11, "a run", view="schematic")
    import tomllib
    codes = {c["process_id"]: c for c in tomllib.loads((tmp_path / "trim" / "codes.toml").read_text())["code"] if c["view"] == "schematic"}
    assert codes[2]["gain_code"] == 11 and codes[2]["run"] == "a run"
    old = {c["process_id"]: c for c in tomllib.loads(text)["code"] if c["view"] == "schematic"}
    assert codes[0] == old[0] and codes[1] == old[1]


def test_record_keeps_the_other_view(tmp_path, monkeypatch):
    (tmp_path / "trim").mkdir()
    text = (ROOT / "trim" / "codes.toml").read_text()
    (tmp_path / "trim" / "codes.toml").write_text(text)
    monkeypatch.setattr(fg, "ROOT", tmp_path)
    fg.record("tt", 3, "another run", view="schematic")
    import tomllib
    codes = {(c["process_id"], c["view"]): c for c in tomllib.loads((tmp_path / "trim" / "codes.toml").read_text())["code"]}
    old = {(c["process_id"], c["view"]): c for c in tomllib.loads(text)["code"]}
    assert codes[(0, "schematic")]["gain_code"] == 3
    assert codes[(0, "extracted")] == old[(0, "extracted")]


def test_extracted_view_needs_the_merged_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(fg, "EXTRACTED_PAIR", tmp_path / "none.spice")
    with pytest.raises(FileNotFoundError):
        fg.cells_of("extracted")
    assert fg.cells_of("schematic")[0] == "lockin_psd_pair"


def write_codes():
    spec = importlib.util.spec_from_file_location("write_codes", ROOT / "trim" / "write_codes.py")
    wc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(wc)
    return wc


def test_include_holds_one_view():
    wc = write_codes()
    codes = [{"process": p, "process_id": k, "view": v, "gain_code": c, "run": "r"}
             for k, p in enumerate(("tt", "ss", "ff")) for v, c in (("schematic", 4), ("extracted", 11))]
    inc = wc.render(codes)
    assert "process_id == 1 ? 11 : process_id == 2 ? 11 : 11" in inc
    assert "schematic" not in inc.replace("* Gain", "")
    with pytest.raises(ValueError):
        wc.render([c for c in codes if c["view"] == "schematic"])


def test_crossing_processes_have_their_own_ids():
    assert fg.PROCESS_ID == {"tt": 0, "ss": 1, "ff": 2, "ss_bcs": 3, "ff_wcs": 4}


def test_record_finds_a_crossing_process(tmp_path, monkeypatch):
    (tmp_path / "trim").mkdir()
    text = (ROOT / "trim" / "codes.toml").read_text()
    (tmp_path / "trim" / "codes.toml").write_text(text)
    monkeypatch.setattr(fg, "ROOT", tmp_path)
    fg.record("ff_wcs", 6, "a run")
    import tomllib
    codes = {(c["process_id"], c["view"]): c for c in tomllib.loads((tmp_path / "trim" / "codes.toml").read_text())["code"]}
    old = {(c["process_id"], c["view"]): c for c in tomllib.loads(text)["code"]}
    assert codes[(4, "extracted")]["gain_code"] == 6 and codes[(4, "extracted")]["run"] == "a run"
    assert {k: v for k, v in codes.items() if k != (4, "extracted")} == {k: v for k, v in old.items() if k != (4, "extracted")}


@pytest.mark.parametrize("best,codes,open_end", [
    (9, [8, 9, 10], False), (8, [8, 9, 10], True), (10, [8, 9, 10], True),
    (0, [0, 1, 2], False), (15, [13, 14, 15], False),
])
def test_code_at_an_open_end_is_not_final(best, codes, open_end):
    assert fg.at_open_end(best, codes) == open_end


FIVE = [("tt", 9), ("ss, res wcs, cap wcs", 7), ("ff, res bcs, cap bcs", 11),
        ("ss, res bcs, cap bcs", 12), ("ff, res wcs, cap wcs", 6)]


def five_processes():
    return [{"process": p, "process_id": k, "view": v, "gain_code": c if v == "extracted" else 4, "run": "r"}
            for k, (p, c) in enumerate(FIVE) for v in ("schematic", "extracted")]


def test_include_holds_five_processes():
    inc = write_codes().render(five_processes())
    assert ".param gain_code = {process_id == 1 ? 7 : process_id == 2 ? 11 : process_id == 3 ? 12 : process_id == 4 ? 6 : 9}" in inc
    for k, (p, c) in enumerate(FIVE):
        assert f"* process_id {k}: {p}, extracted: code {c} (run: r)" in inc
    assert "schematic" not in inc.replace("* Gain", "")


@pytest.mark.parametrize("drop", [2, 3])
def test_include_needs_the_locked_ids_and_no_gap(drop):
    with pytest.raises(ValueError):
        write_codes().render([c for c in five_processes() if c["process_id"] != drop])


def test_ngspice_picks_each_process_code(tmp_path):
    """ngspice reads the five-way chain of codes.inc as meant, bits included."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / "codes.inc").write_text(write_codes().render(five_processes()))
    for k, (_, code) in enumerate(FIVE):
        (tmp_path / "codes.sp").write_text(f"""* gain code chain
.param vdd=1
.param process_id={k}
.include codes.inc
vc c 0 {{gain_code}}
vb0 b0 0 {{gt0_v}}
vb1 b1 0 {{gt1_v}}
vb2 b2 0 {{gt2_v}}
vb3 b3 0 {{gt3_v}}
.control
set num_threads=1
op
print v(c) v(b0) v(b1) v(b2) v(b3)
.endc
.end
""")
        res = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, capture_output=True, text=True,
                             env=dict(os.environ, HOME=str(tmp_path)), timeout=120)
        assert res.returncode == 0, res.stdout + res.stderr
        got = {name: float(value) for name, value in re.findall(r"^v\((\w+)\) = ([-+0-9.eE]+)", res.stdout, re.M)}
        assert got["c"] == code
        assert [got[f"b{bit}"] for bit in range(4)] == [(code >> bit) & 1 for bit in range(4)]
