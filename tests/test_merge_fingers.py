"""Finger merge of the extracted detector pair, on netlists whose merge is known."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers as mf  # noqa: E402

CASES = Path(__file__).parent / "cases" / "merge"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            params = {k: mf.number(v) for k, v in (w.split("=") for w in words[6:])}
            sides = {words[1]: (params["ad"], params["pd"]), words[3]: (params["as"], params["ps"])}
            found[(words[2], frozenset(sides), params["l"])] = (params["w"], params["ng"], sides)
    return found


def test_four_fingers_become_one_device():
    text, fingers, count = mf.merge((CASES / "four_fingers.spice").read_text())
    assert (fingers, count) == (5, 2)
    w, ng, sides = devices(text)[("G", frozenset({"D", "S"}), 0.2e-6)]
    assert w == pytest.approx(4e-6) and ng == 4
    assert sides["D"] == pytest.approx((0.8e-12, 5.6e-6))
    assert sides["S"] == pytest.approx((1.1e-12, 8.2e-6))
    w, ng, sides = devices(text)[("G", frozenset({"OUT", "S"}), 0.5e-6)]
    assert (w, ng) == (pytest.approx(0.5e-6), 1)


def test_other_elements_kept():
    text, _, _ = mf.merge((CASES / "four_fingers.spice").read_text())
    for line in ("X5 OUT S B rppd w=1u l=3u", "Cw0 B D 1.1e-16", "Cw1 B G 4.4e-16", "Cw2 D S 3.9e-16"):
        assert line in text.splitlines()
    assert text.splitlines()[1] == ".subckt pairtest D G S B OUT"
    assert text.rstrip().endswith(".ends pairtest")


@pytest.mark.parametrize("first, second", [("four_fingers.spice", "four_fingers_swapped.spice"),
                                           ("four_fingers_swapped.spice", "four_fingers.spice")])
def test_drain_and_source_interchangeable(first, second):
    a = devices(mf.merge((CASES / first).read_text())[0])
    b = devices(mf.merge((CASES / second).read_text())[0])
    assert a.keys() == b.keys()
    for key in a:
        assert a[key][0] == pytest.approx(b[key][0]) and a[key][1] == b[key][1]
        for net in a[key][2]:
            assert a[key][2][net] == pytest.approx(b[key][2][net])


def test_shorted_dummy_keeps_its_areas():
    text = """.subckt d A VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=0.2u
X1 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=0.2u
X2 A VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=0.2u
.ends d
"""
    merged, fingers, count = mf.merge(text)
    assert (fingers, count) == (3, 2)
    line = next(l for l in merged.splitlines() if l.startswith("XM0"))
    params = {k: mf.number(v) for k, v in (w.split("=") for w in line.split()[6:])}
    assert params["ad"] + params["as"] == pytest.approx(1.0e-12)
    assert params["pd"] + params["ps"] == pytest.approx(6.8e-6)


@pytest.mark.parametrize("case", ["garbled_no_ends.spice", "garbled_number.spice", "garbled_no_width.spice"])
def test_garbled_netlist_fails(case, tmp_path):
    with pytest.raises(mf.MergeError):
        mf.merge((CASES / case).read_text())
    target = tmp_path / "out.spice"
    script = Path(mf.__file__)
    res = subprocess.run([sys.executable, str(script), str(CASES / case), str(target)], capture_output=True, text=True)
    assert res.returncode == 1 and not target.exists()


def test_missing_netlist_fails(tmp_path):
    script = Path(mf.__file__)
    res = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert res.returncode == 1


def test_suffixes():
    assert mf.number("0.19p") == pytest.approx(0.19e-12)
    assert mf.number("1.38u") == pytest.approx(1.38e-6)
    assert mf.number("2meg") == pytest.approx(2e6)
    assert mf.number("3e-15") == pytest.approx(3e-15)
