import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import antenna  # noqa: E402

CASES = Path(__file__).parent / "cases" / "antenna"
SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "antenna.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_known_report():
    assert antenna.count(CASES / "known.lyrdb", "pair") == {"Ant.b_TopMetal1": 2, "Ant.b_TopMetal2": 1}
    done = run("--count", CASES / "known.lyrdb")
    assert done.returncode == 1 and "antenna: 3 errors" in done.stdout


def test_clean_report():
    assert antenna.count(CASES / "clean.lyrdb", "pair") == {}
    done = run("--count", CASES / "clean.lyrdb")
    assert done.returncode == 0 and "antenna: 0 errors" in done.stdout


def test_report_of_another_cell_fails():
    with pytest.raises(antenna.AntennaError, match="not 'lockin_psd_pair'"):
        antenna.count(CASES / "known.lyrdb", "lockin_psd_pair")


@pytest.mark.parametrize("name", ["garbled.lyrdb", "no_items.lyrdb", "absent.lyrdb"])
def test_unreadable_report_fails(name):
    with pytest.raises(antenna.AntennaError):
        antenna.count(CASES / name)
    done = run("--count", CASES / name)
    assert done.returncode == 1 and done.stdout == "" and "antenna: " in done.stderr


def test_drawn_cells_of_the_project():
    assert antenna.drawn_cells() == {"lockin_psd_pair": "build/gds/lockin_psd_pair.gds"}
