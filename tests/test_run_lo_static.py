"""lo_static: how a node's level and swing are read, and the deck's case line."""
import importlib.util
from pathlib import Path

import pytest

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


# HOLD READINGS
def hold_figures(**changed):
    figs = {"lvl_q1": 1.199, "bottom_q1": 1.182, "top_q1": 1.218, "thr_q1": 0.583,
            "lvl_q1b": 0.0002, "bottom_q1b": -0.006, "top_q1b": 0.004, "thr_q1b": 0.583,
            "lvl_q2": 0.152, "bottom_q2": -0.005, "top_q2": 0.403, "thr_q2": 0.583,
            "lvl_q2b": 1.058, "bottom_q2b": 0.797, "top_q2b": 1.21, "thr_q2b": 0.583,
            "lvl_ai": 1.2, "pp_ai": 0.001, "lvl_bi": 0.0, "pp_bi": 0.001,
            "lvl_aq": 0.004, "pp_aq": 0.014, "lvl_bq": 1.2, "pp_bq": 0.002}
    figs.update(changed)
    return figs


def test_hold_margin_known_answer():
    rows = ls.hold_margins(hold_figures(), 1.2)
    assert rows["q2"][:3] == ("VSS", 0.403, 0.583)
    assert abs(rows["q2"][3] - 0.180) < 1e-12
    assert rows["q2b"][:3] == ("VDD", 0.797, 0.583)
    assert abs(rows["q2b"][3] - 0.214) < 1e-12
    assert abs(rows["q1"][3] - 0.599) < 1e-12 and abs(rows["q1b"][3] - 0.579) < 1e-12


def test_the_held_rail_follows_the_node_level():
    rows = ls.hold_margins(hold_figures(lvl_q2=1.1, bottom_q2=0.9), 1.2)
    assert rows["q2"][0] == "VDD" and abs(rows["q2"][3] - 0.317) < 1e-12


def test_worst_margin_in_either_order():
    low = ls.hold_margins(hold_figures(top_q2=0.663, thr_q2=0.641), 1.32)
    high = ls.hold_margins(hold_figures(), 1.2)
    for readings in ({"tt": high, "ff_hot": low}, {"ff_hot": low, "tt": high}):
        key, node, margin = ls.worst(readings)
        assert (key, node) == ("ff_hot", "q2") and abs(margin + 0.022) < 1e-12
    key, node, _ = ls.worst({"a": {"q1": ("VDD", 1, 0.5, 0.2)}, "b": {"q1": ("VDD", 1, 0.5, 0.2)}})
    assert key == "a"


def test_a_crossing_is_blocked_only_by_a_low_other_input():
    figs = hold_figures(top_q2=0.663, thr_q2=0.641)
    rows = ls.hold_margins(figs, 1.32)
    assert ls.crossings(rows, figs, 1.32) == [("q2", rows["q2"][3], True)]
    figs = hold_figures(bottom_q2b=0.55, lvl_bq=1.2)
    rows = ls.hold_margins(figs, 1.2)
    assert [(n, blocked) for n, _, blocked in ls.crossings(rows, figs, 1.2)] == [("q2b", False)]


def test_pins_in_hold():
    figs = {"lvl_loip": 1.2, "pp_loip": 1e-5, "lvl_loin": 1e-7, "pp_loin": 1e-5,
            "lvl_loqp": 1e-7, "pp_loqp": 1e-5, "lvl_loqn": 1.2, "pp_loqn": 1e-5}
    assert ls.pins_in_hold(figs, 1.2) == []
    assert ls.pins_in_hold(dict(figs, pp_loqp=1.1, lvl_loqp=0.6), 1.2) == ["loqp toggling"]
    assert ls.pins_in_hold(dict(figs, lvl_loqp=1.2), 1.2) == ["loqp VDD"]


@pytest.mark.parametrize("changed", [{"thr_q2": float("nan")}, {"top_q2": float("inf")}, {"thr_q1": 0.0},
                                     {"thr_q2b": 1.25}, {"bottom_q1": 40.0}, {"lvl_q1b": None}])
def test_garbled_hold_readings_fail(changed):
    with pytest.raises(ValueError):
        ls.hold_margins(hold_figures(**changed), 1.2)


def test_a_missing_reading_fails():
    figs = hold_figures()
    del figs["thr_q1b"]
    with pytest.raises(ValueError):
        ls.hold_margins(figs, 1.2)
    with pytest.raises(ValueError):
        ls.worst({})


def test_meas_and_echo_lines_are_read_and_garbage_is_not():
    log = ("top_q2              =  4.031562e-01 at=  1.069120e-09\n"
           "lvl_q1              =  1.199601e+00 from=  1.000000e-09 to=  1.100000e-08\n"
           "thr_q1              =  5.830637e-01\n"
           "idd_ma = 2.59306\n"
           "top_q1 = q1\n"
           "No. of Data Rows : 121\n")
    assert ls.parse(log) == {"top_q2": 0.4031562, "lvl_q1": 1.199601, "thr_q1": 0.5830637, "idd_ma": 2.59306}
    with pytest.raises(ValueError):
        ls.parse(log + "thr_q2 = 0.58.3\n")


def test_hold_runs_set_the_case_line():
    line = ls.case_line(0, 1, "0", ls.HOLD_CLOCKS["2 GHz"], 1)
    assert ls.CASE_LINE.fullmatch(line)
    assert line == ".param stop_at=0 sync_held=1 vin=0 f_lo=1e9 hold_run=1"
    assert ls.HOLD_CLOCKS == {"2 GHz": "1e9", "400 MHz": "200e6"}
