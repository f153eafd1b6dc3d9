"""The gain-code finder sets the code it is asked for, bit by bit."""
import importlib.util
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


def test_include_holds_one_view():
    spec = importlib.util.spec_from_file_location("write_codes", ROOT / "trim" / "write_codes.py")
    wc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(wc)
    codes = [{"process": p, "process_id": k, "view": v, "gain_code": c, "run": "r"}
             for k, p in enumerate(("tt", "ss", "ff")) for v, c in (("schematic", 4), ("extracted", 11))]
    inc = wc.render(codes)
    assert "process_id == 1 ? 11 : process_id == 2 ? 11 : 11" in inc
    assert "schematic" not in inc.replace("* Gain", "")
    with pytest.raises(ValueError):
        wc.render([c for c in codes if c["view"] == "schematic"])
