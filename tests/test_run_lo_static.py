"""lo_static: how a node's level and swing are read, and the deck's case line."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_lo_static", ROOT / "sizing" / "run_lo_static.py")
ls = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ls)


def test_static_nodes_read_as_their_rail():
    assert ls.state(1.2, 0.0, 1.2) == "VDD"
    assert ls.state(6.8e-8, 4e-5, 1.2) == "VSS"
    assert ls.state(1.0, 0.01, 1.08) == "VDD"


def test_a_bumping_latch_node_keeps_its_rail_with_ripple():
    assert ls.state(0.113, 0.256, 1.2) == "VSS ripple"
    assert ls.state(1.083, 0.279, 1.2) == "VDD ripple"


def test_clock_nodes_toggle_and_a_stuck_node_reads_mid_rail():
    assert ls.state(0.6, 1.35, 1.2) == "toggling"
    assert ls.state(0.6, 0.01, 1.2) == "mid-rail"


def test_every_case_sets_the_single_case_line():
    assert len(ls.CASE_LINE.findall(ls.DECK)) == 1
    for stop_at, sync_held, vin in ls.CASES.values():
        assert stop_at in (-1, 0, 1) and sync_held in (0, 1)
        assert not (stop_at and sync_held)
