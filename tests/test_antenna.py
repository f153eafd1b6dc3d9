import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import antenna  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "antenna.py"

# REPORTS IN THE FORM OF THE KIT'S ANTENNA DECK (KLayout report database)
HEAD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC Run Report at</description>
 <generator>drc: script='antenna.drc'</generator>
 <top-cell>pair</top-cell>
 <categories>
  <category><name>Ant.b_TopMetal1</name><description>7.1 Ant.b_TopMetal1</description></category>
  <category><name>Ant.b_TopMetal2</name><description>7.1 Ant.b_TopMetal2</description></category>
 </categories>
 <cells><cell><name>pair</name></cell></cells>
"""
ITEM = """  <item>
   <category>'{rule}'</category>
   <cell>pair</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>polygon: (91.16,82.8;91.16,83.67;91.36,83.67;91.36,82.8)</value>
    <value>[#has_diode] float: 0</value>
   </values>
  </item>
"""
RULES = {
    "known": ["Ant.b_TopMetal1", "Ant.b_TopMetal1", "Ant.b_TopMetal2"],
    "clean": [],
}


def report(tmp_path, name):
    path = tmp_path / f"{name}.lyrdb"
    if name in RULES:
        items = "".join(ITEM.format(rule=r) for r in RULES[name])
        path.write_text(HEAD + " <items>\n" + items + " </items>\n</report-database>\n")
    elif name == "garbled":
        path.write_text(HEAD + " <items>\n  <item>\n   <category>'Ant.b_TopMetal1'</category>\n")
    elif name == "no_items":
        path.write_text(HEAD + "</report-database>\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_known_report(tmp_path):
    known = report(tmp_path, "known")
    assert antenna.count(known, "pair") == {"Ant.b_TopMetal1": 2, "Ant.b_TopMetal2": 1}
    done = run("--count", known)
    assert done.returncode == 1 and "antenna: 3 errors" in done.stdout


def test_clean_report(tmp_path):
    clean = report(tmp_path, "clean")
    assert antenna.count(clean, "pair") == {}
    done = run("--count", clean)
    assert done.returncode == 0 and "antenna: 0 errors" in done.stdout


def test_report_of_another_cell_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="not 'lockin_psd_pair'"):
        antenna.count(report(tmp_path, "known"), "lockin_psd_pair")


@pytest.mark.parametrize("name", ["garbled", "no_items", "absent"])
def test_unreadable_report_fails(tmp_path, name):
    path = report(tmp_path, name)
    with pytest.raises(antenna.AntennaError):
        antenna.count(path)
    done = run("--count", path)
    assert done.returncode == 1 and done.stdout == "" and "antenna: " in done.stderr


def test_drawn_cells_of_the_project():
    assert antenna.drawn_cells() == {"lockin_psd_pair": "build/gds/lockin_psd_pair.gds"}
