"""Corresponding-net table of the drawn pair, on netlists whose figures are known."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import net_table as nt  # noqa: E402

CASES = Path(__file__).parent / "cases" / "net_table"
SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "net_table.py"


def table(name):
    return {row["pair"]: row for row in nt.rows(nt.capacitors((CASES / name).read_text()))}


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_known_netlist():
    rows = table("known.spice")
    assert rows["LOIP/LOQP"]["total"] == pytest.approx((13e-15, 13e-15))
    assert rows["LOIP/LOQP"]["switching"] == pytest.approx((2e-15, 2e-15))
    assert rows["IOP/QOP"]["total"] == pytest.approx((51e-15, 51e-15))
    assert rows["IOP/QOP"]["switching"] == pytest.approx((1e-15, 1e-15))
    assert rows["ai/aq"]["total"] == pytest.approx((42e-15, 42e-15))
    assert rows["si1/sq1"]["total"] == pytest.approx((46e-15, 46e-15))
    assert all(row["met"] for row in rows.values())


@pytest.mark.parametrize("name, sign", [("uneven_q.spice", 1), ("uneven_i.spice", -1)])
def test_unequal_nets_miss_in_both_orders(name, sign):
    rows = table(name)
    assert rows["IOP/QOP"]["total_pct"] == pytest.approx(sign * 100 * 1.5 / 50.25)
    assert not rows["IOP/QOP"]["met"]
    # equal totals, but coupled to a switching net that is not the image
    assert rows["ai/aq"]["total_pct"] == pytest.approx(0.0)
    assert rows["ai/aq"]["coupling_pct"] == pytest.approx(200.0)
    assert not rows["ai/aq"]["met"]
    # the coupling moved onto an LO net adds to that net's total as well
    assert abs(rows["LOIN/LOQN"]["total_pct"]) == pytest.approx(100 * 2 / 11)
    assert rows["bi/bq"]["met"] and rows["si1/sq1"]["met"]


def test_miss_is_printed_not_failed():
    done = run(CASES / "uneven_q.spice")
    assert done.returncode == 0
    assert "MISS" in done.stdout and "5 of 8 pairs" in done.stdout


@pytest.mark.parametrize("name", ["garbled_value.spice", "no_ends.spice", "missing_net.spice"])
def test_garbled_netlist_fails(name):
    with pytest.raises(nt.TableError):
        nt.rows(nt.capacitors((CASES / name).read_text()))
    done = run(CASES / name)
    assert done.returncode == 1 and "net_table" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "absent.spice")
    assert done.returncode == 1 and done.stdout == ""


def test_gate_totals():
    caps = nt.capacitors((CASES / "known.spice").read_text())
    assert nt.gate_totals(caps) == pytest.approx({"gp": 6e-15, "gn": 4e-15})
    done = run(CASES / "known.spice")
    assert done.returncode == 0
    assert "gates of both cells: gp 6.00 fF, gn 4.00 fF" in done.stdout


def test_missing_gate_fails():
    caps = nt.capacitors((CASES / "no_gate.spice").read_text())
    assert all(row["met"] for row in nt.rows(caps))
    with pytest.raises(nt.TableError, match="gn"):
        nt.gate_totals(caps)
    done = run(CASES / "no_gate.spice")
    assert done.returncode == 1 and "net gn" in done.stderr
