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
    fg.record("ff", 11, "a run")
    import tomllib
    codes = {c["process_id"]: c for c in tomllib.loads((tmp_path / "trim" / "codes.toml").read_text())["code"]}
    assert codes[2]["gain_code"] == 11 and codes[2]["run"] == "a run"
    old = {c["process_id"]: c for c in tomllib.loads(text)["code"]}
    assert codes[0] == old[0] and codes[1] == old[1]
